#!/usr/bin/env tclsh
# ==============================================================================
# read_timing.tcl  Runs the read bench's timing checks on known waveforms
# ==============================================================================
# Usage: tclsh tests/read_timing.tcl
# A case that misses is printed as MISS. It fails the run unless tests/misses
# lists it with its reason.

set root [file dirname [file dirname [file normalize [info script]]]]
source $root/scripts/gen_benches.tcl
source $root/tests/harness.tcl
source $root/tests/cases/read_timing.tcl

# ------------------------------------------------------------------------------
# Deck around the generated checks
# ------------------------------------------------------------------------------
# Nodes the checks read inside the macro sit in a stand-in hierarchy of the
# same names: xdut.wl<r>, xdut.sae, xdut.wen and xdut.xs<b>.dl and .dlb.
proc write_case {path accesses waves} {
    global load
    set out [open $path w]
    puts $out "read timing case"
    puts $out ".subckt case_slice"
    foreach node {dl dlb} {
        if {[dict exists $waves $node]} { puts $out "v$node $node 0 [dict get $waves $node]" }
    }
    puts $out ".ends case_slice"
    puts $out ".subckt case_top"
    for {set b 0} {$b < 4} {incr b} { puts $out "xs$b case_slice" }
    for {set r 0} {$r < 16} {incr r} {
        set wave [expr {[dict exists $waves wl$r] ? [dict get $waves wl$r] : 0}]
        puts $out "vwl$r wl$r 0 $wave"
    }
    puts $out "vsae sae 0 [dict get $waves sae]"
    puts $out "vwen wen 0 [dict get $waves wen]"
    puts $out "vwlen wlen 0 [dict get $waves wlen]"
    foreach {block - - -} $::energy_blocks {
        if {![dict exists $waves i_$block]} continue
        puts $out "vm_$block supply_$block 0 0"
        puts $out "i_$block 0 supply_$block [dict get $waves i_$block]"
    }
    puts $out ".ends case_top"
    puts $out "xdut case_top"
    puts $out "vdd vdd 0 1.8"
    puts $out "iload vdd 0 $load"
    puts $out "vclk clk 0 pulse(0 1.8 20n 0.1n 0.1n 9.9n 20n)"
    for {set b 0} {$b < 4} {incr b} {
        set wave [expr {[dict exists $waves dout$b] ? [dict get $waves dout$b] : [dict get $waves dout]}]
        puts $out "vdout$b dout$b 0 $wave"
    }
    puts $out ".control"
    puts $out "tran 0.01n 100n"
    write_read_timing $out $accesses
    puts $out ".endc"
    puts $out ".end"
    close $out
}

# ------------------------------------------------------------------------------
# Cases
# ------------------------------------------------------------------------------
set listed [listed_misses $root]

set folder [file join $root build tests read_timing]
file mkdir $folder
set misses 0
set passed 0
set failed 0
foreach case $timing_cases {
    lassign $case name waves expected
    set deck [file join $folder $name.sp]
    write_case $deck $timing_accesses $waves
    catch {exec ngspice -b $deck 2>@1} log
    set errored [regexp -line {^Error|no such vector|failed!} $log]

    if {$expected eq "error"} {
        set ok $errored
        set got [expr {$errored ? "failed as it must" : "no failure"}]
    } else {
        set ok [expr {!$errored}]
        set got {}
        dict for {key want} $expected {
            set value [figure $log $key]
            # Within 1% or 10 ps, mV or pJ of the known answer
            if {$value eq "" || abs($value - $want) > max(0.01 * abs($want), 0.011)} {
                set ok 0
                lappend got "$key $value (want $want)"
            }
        }
        if {$errored} { lappend got "ngspice reported an error" }
        set got [expr {$ok ? "all [dict size $expected] figures" : [join $got {, }]}]
    }
    puts [format "%-6s %-17s %s" [expr {$ok ? "pass" : "MISS"}] $name $got]
    if {$ok} { incr passed } else { incr failed }
    if {!$ok && $name ni $listed} { incr misses }
}
puts "$passed passed, $failed failed"
exit [expr {$misses > 0}]
