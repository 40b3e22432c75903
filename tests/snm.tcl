#!/usr/bin/env tclsh
# ==============================================================================
# snm.tcl  Runs the noise-margin measure on known butterflies
# ==============================================================================
# Usage: tclsh tests/snm.tcl
# A case that misses is printed as MISS. It fails the run unless tests/misses
# lists it with its reason.

set root [file dirname [file dirname [file normalize [info script]]]]
source $root/tests/harness.tcl
source $root/tests/known_answer.tcl
source $root/tests/cases/snm.tcl

# ------------------------------------------------------------------------------
# Deck around the bench's measure
# ------------------------------------------------------------------------------
# The two half-cell curves are B sources on the offset line, centred on half
# the supply, so that qb_in - qb_out is the case's gap. The missing case
# leaves qb_out out.
proc write_case {path name upper lower sweep} {
    global root
    set gap "(v(offset) > 0 ? [string map {o v(offset)} $upper] : [string map {o v(offset)} $lower])"
    set out [open $path w]
    puts $out "snm measure case"
    # With the default tolerances the DC solution stops one Newton step short
    # on the curved sources and leaves 0.03 mV on each peak.
    puts $out ".options reltol=1e-9 vntol=1e-12"
    puts $out "vsweep  sweep  0 0"
    puts $out "eoffset offset 0 sweep 0 1.8"
    puts $out "bqbin   qb_in  0 v = 0.9 + $gap/2"
    if {$name ne "missing_curve"} {
        puts $out "bqbout  qb_out 0 v = 0.9 - $gap/2"
    }
    puts $out ".control"
    puts $out "set num_threads=1"
    puts $out "dc vsweep $sweep"
    puts $out ".endc"
    puts $out ".include [measure_file $root snm.sp]"
    puts $out ".end"
    close $out
}

# ------------------------------------------------------------------------------
# Cases
# ------------------------------------------------------------------------------
set listed [listed_misses $root]

set folder [file join $root build tests snm]
file mkdir $folder
foreach case $cases {
    lassign $case name upper lower sweep want_upper want_lower want_rsnm
    set deck [file join $folder $name.sp]
    write_case $deck $name $upper $lower $sweep
    set status [catch {exec ngspice -b $deck 2>@1} log]
    set errored [expr {$status != 0 || [ngspice_failed $log]}]
    set got_upper [figure $log snm_upper_mv]
    set got_lower [figure $log snm_lower_mv]
    set got_rsnm  [figure $log rsnm_mv]

    if {$want_rsnm eq "error"} {
        set ok [expr {$errored && ![string is double -strict $got_rsnm]}]
        set got [expr {$ok ? "no rsnm_mv, an ngspice error" : "rsnm_mv '$got_rsnm', errored $errored"}]
    } else {
        set ok [expr {!$errored
                      && [near $got_upper $want_upper 0.01]
                      && [near $got_lower $want_lower 0.01]
                      && [near $got_rsnm $want_rsnm 0.01]}]
        set got "upper $got_upper, lower $got_lower, rsnm_mv $got_rsnm"
    }
    tally $listed $name $ok $got
}
finish
