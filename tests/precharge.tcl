#!/usr/bin/env tclsh
# ==============================================================================
# precharge.tcl  Runs the precharge bench's checks on known lines
# ==============================================================================
# Usage: tclsh tests/precharge.tcl
# A case that misses is printed as MISS. It fails the run unless tests/misses
# lists it with its reason.

set root [file dirname [file dirname [file normalize [info script]]]]
source $root/tests/harness.tcl
source $root/tests/known_answer.tcl
source $root/tests/cases/precharge.tcl

set measures [measure_file $root precharge.sp]

# ------------------------------------------------------------------------------
# Deck around the bench's checks
# ------------------------------------------------------------------------------
# Each line ramps from 0 V and crosses 1.79 V at its time, in a 20 ps step
# from 1.78 V to 1.80 V.
proc line_wave {ns} {
    if {$ns eq "none"} { return "pwl(0 0 1.3n 0 3n 1.7)" }
    format "pwl(0 0 %.3fn 0 %.3fn 1.78 %.3fn 1.8)" \
        [expr {$ns - 0.4}] [expr {$ns - 0.01}] [expr {$ns + 0.01}]
}

proc write_case {path pre lines} {
    global measures
    set out [open $path w]
    puts $out "precharge check case"
    puts $out "vsup vdd 0 1.8"
    if {$pre eq "none"} {
        puts $out "vpre pre_b 0 1.8"
    } else {
        puts $out [format "vpre pre_b 0 pwl(0 1.8 %.3fn 1.8 %.3fn 0)" \
                       [expr {$pre - 0.05}] [expr {$pre + 0.05}]]
    }
    foreach node {bl blb dl dlb} ns $lines {
        if {$ns eq "absent"} continue
        puts $out "v$node $node 0 [line_wave $ns]"
    }
    puts $out ".control"
    puts $out "set num_threads=1"
    puts $out "tran 5p 8n"
    puts $out ".endc"
    puts $out ".include $measures"
    puts $out ".end"
    close $out
}

# ------------------------------------------------------------------------------
# Cases
# ------------------------------------------------------------------------------
set listed [listed_misses $root]

set folder [file join $root build tests precharge]
file mkdir $folder
foreach case $cases {
    lassign $case name pre lines want
    set deck [file join $folder $name.sp]
    write_case $deck $pre $lines
    catch {exec ngspice -b $deck 2>@1} log
    set errored [ngspice_failed $log]

    if {$want eq "error"} {
        set ok $errored
        set got [expr {$errored ? "an ngspice error" : "no error"}]
    } else {
        set values [figures $log restore_ns]
        set ok [expr {!$errored && [llength $values] == [llength $want]}]
        foreach value $values expected $want {
            if {!$ok} break
            set ok [expr {[string is double -strict $value] && abs($value - $expected) < 0.002}]
        }
        set got "restore_ns [join $values {, }]"
    }
    tally $listed $name $ok $got
}
finish
