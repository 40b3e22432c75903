#!/usr/bin/env tclsh
# ==============================================================================
# macro_power.tcl  Runs the macro bench's power measure on known currents
# ==============================================================================
# Usage: tclsh tests/macro_power.tcl
# A case that misses is printed as MISS. It fails the run unless tests/misses
# lists it with its reason.

set root [file dirname [file dirname [file normalize [info script]]]]
source $root/scripts/gen_benches.tcl
source $root/tests/harness.tcl
source $root/tests/known_answer.tcl
source $root/tests/cases/macro_power.tcl

# ------------------------------------------------------------------------------
# Deck around the generated measure
# ------------------------------------------------------------------------------
# The supply is read at 10 ns, as the read checks do, and a current source
# draws the known load from it. A 1 ns step over 400 ns, taken as 20 cycles,
# gives about 21 points a cycle.
proc write_case {path volts load stop supply} {
    set wave "pwl("
    foreach {ns ua} $load { append wave "${ns}n ${ua}u " }
    set wave "[string trimright $wave])"
    set out [open $path w]
    puts $out "macro power measure case"
    if {$supply eq "yes"} {
        puts $out "vdd vdd 0 $volts"
    } else {
        puts $out "rdd vdd 0 1k"
    }
    puts $out "iload vdd 0 $wave"
    puts $out ".control"
    puts $out "tran 1n ${stop}n"
    puts $out "meas tran supply find v(vdd) at=10n"
    write_power_measure $out 100 300 20
    puts $out "print power_uw points_per_cycle"
    puts $out ".endc"
    puts $out ".end"
    close $out
}

# ------------------------------------------------------------------------------
# Cases
# ------------------------------------------------------------------------------
set listed [listed_misses $root]
set folder [file join $root build tests macro_power]
file mkdir $folder
foreach case $cases {
    lassign $case name volts load stop supply want
    set deck [file join $folder $name.sp]
    write_case $deck $volts $load $stop $supply
    catch {exec ngspice -b $deck 2>@1} log
    if {$want eq "error"} {
        lassign [judge $log {error power_uw}] ok got
    } else {
        lassign $want power points
        lassign [judge $log [list [list power_uw $power [expr {0.005 * abs($power)}]] \
                                  [list points_per_cycle $points 2]]] ok got
    }
    tally $listed $name $ok $got
}
finish
