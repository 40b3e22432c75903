#!/usr/bin/env tclsh
# ==============================================================================
# leakage.tcl  Runs the leakage measures on known block currents
# ==============================================================================
# Usage: tclsh tests/leakage.tcl
# A case that misses is printed as MISS. It fails the run unless tests/misses
# lists it with its reason.

set root [file dirname [file dirname [file normalize [info script]]]]
source $root/tests/harness.tcl
source $root/tests/known_answer.tcl
source $root/tests/cases/leakage.tcl

# ------------------------------------------------------------------------------
# Deck around the bench's measures
# ------------------------------------------------------------------------------
# The meters sit in a stand-in macro of the bench's instance name, xdut. Each
# block draws its current from vdd, the array's vss meter included.
proc write_case {path blocks other stop} {
    global root
    set out [open $path w]
    puts $out "leakage measure case"
    puts $out ".subckt case_macro vdd"
    dict for {block na} $blocks {
        set settled [expr {$na * 1e-9}]
        set early   [expr {10 * $settled}]
        puts $out "vm_$block vdd supply_$block 0"
        puts $out "i_$block supply_$block 0 pwl(0 0 100n $early 190n $early 199n $settled 220n $settled)"
    }
    puts $out "i_other vdd 0 [expr {$other * 1e-9}]"
    puts $out ".ends case_macro"
    puts $out "xdut vdd case_macro"
    puts $out "vdd vdd 0 pwl(0 0 2n 1.98)"
    puts $out ".control"
    puts $out "tran 1n $stop"
    puts $out ".endc"
    puts $out ".include [measure_file $root leakage.sp]"
    puts $out ".end"
    close $out
}

# ------------------------------------------------------------------------------
# Cases
# ------------------------------------------------------------------------------
set listed [listed_misses $root]
set folder [file join $root build tests leakage]
file mkdir $folder

foreach case $cases {
    lassign $case name blocks other stop wants
    set deck [file join $folder $name.sp]
    write_case $deck $blocks $other $stop
    catch {exec ngspice -b $deck 2>@1} log
    lassign [judge $log $wants] ok got
    tally $listed $name $ok $got
}
finish
