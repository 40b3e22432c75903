#!/usr/bin/env tclsh
# ==============================================================================
# read_checks.tcl  Runs the macro bench's read checks on known waveforms
# ==============================================================================
# Usage: tclsh tests/read_checks.tcl
# A case that misses is printed as MISS. It fails the run unless tests/misses
# lists it with its reason, so a known miss stays in without stopping CI.

set root [file dirname [file dirname [file normalize [info script]]]]
source $root/scripts/gen_benches.tcl
source $root/tests/harness.tcl
source $root/tests/cases/read_checks.tcl

# ------------------------------------------------------------------------------
# Deck around the generated checks
# ------------------------------------------------------------------------------
proc write_case {path accesses douts nodes} {
    set out [open $path w]
    puts $out "read check case"
    puts $out ".subckt case_cell level=0"
    puts $out "vq q 0 {level}"
    puts $out ".ends case_cell"
    puts $out ".subckt case_array"
    foreach node $nodes {
        lassign $node row column volts
        puts $out "xr${row}c${column} case_cell level=$volts"
    }
    puts $out ".ends case_array"
    puts $out ".subckt case_top"
    puts $out "xarray case_array"
    puts $out ".ends case_top"
    puts $out "xdut case_top"
    puts $out "vdd vdd 0 1.8"
    puts $out "vclk clk 0 pulse(0 1.8 20n 0.1n 0.1n 9.9n 20n)"
    for {set b 0} {$b < 4} {incr b} {
        set wave [lindex $douts $b]
        if {$wave eq ""} continue
        puts $out "vdout$b dout$b 0 $wave"
    }
    puts $out ".control"
    puts $out "tran 0.01n 60n"
    write_read_checks $out $accesses
    puts $out "print errors read_ns"
    puts $out ".endc"
    puts $out ".end"
    close $out
}

# ------------------------------------------------------------------------------
# Cases
# ------------------------------------------------------------------------------
set listed [listed_misses $root]

set folder [file join $root build tests read_checks]
file mkdir $folder
set misses 0
set passed 0
set failed 0
foreach case $cases {
    lassign $case name accesses douts nodes want_errors want_read
    set deck [file join $folder $name.sp]
    write_case $deck $accesses $douts $nodes
    set status [catch {exec ngspice -b $deck 2>@1} log]
    set errored [regexp -line {^Error|no such vector} $log]

    if {$want_errors eq "error"} {
        set ok $errored
        set got [expr {$errored ? "an ngspice error" : "no error"}]
    } else {
        set errors [figure $log errors]
        set read   [figure $log read_ns]
        set ok [expr {!$errored && $errors ne "" && $read ne ""
                      && $errors == $want_errors && abs($read - $want_read) < 0.02}]
        set got "errors $errors, read_ns $read"
    }
    puts [format "%-6s %-15s %s" [expr {$ok ? "pass" : "MISS"}] $name $got]
    if {$ok} { incr passed } else { incr failed }
    if {!$ok && $name ni $listed} { incr misses }
}
puts "$passed passed, $failed failed"
exit [expr {$misses > 0}]
