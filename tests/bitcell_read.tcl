#!/usr/bin/env tclsh
# ==============================================================================
# bitcell_read.tcl  Runs the bitcell read measures on known waveforms
# ==============================================================================
# Usage: tclsh tests/bitcell_read.tcl
# A case that misses is printed as MISS. It fails the run unless tests/misses
# lists it with its reason.

set root [file dirname [file dirname [file normalize [info script]]]]
source $root/tests/harness.tcl
source $root/tests/known_answer.tcl
source $root/tests/cases/bitcell_read.tcl

# ------------------------------------------------------------------------------
# Deck around the bench's measures
# ------------------------------------------------------------------------------
# The storage nodes sit in a stand-in cell of the bench's instance name, xcell
proc write_case {path waves stop} {
    global root
    set out [open $path w]
    puts $out "bitcell read measure case"
    puts $out ".subckt case_cell"
    foreach node {q qb} {
        if {[dict exists $waves $node]} { puts $out "v$node $node 0 [dict get $waves $node]" }
    }
    puts $out ".ends case_cell"
    puts $out "xcell case_cell"
    if {[dict exists $waves i_cell]} {
        puts $out "vbl bl 0 1.8"
        puts $out "icell bl 0 [dict get $waves i_cell]"
    }
    puts $out ".control"
    puts $out "tran 5p $stop"
    puts $out ".endc"
    puts $out ".include [measure_file $root bitcell_read.sp]"
    puts $out ".end"
    close $out
}

# ------------------------------------------------------------------------------
# Cases
# ------------------------------------------------------------------------------
set listed [listed_misses $root]
set folder [file join $root build tests bitcell_read]
file mkdir $folder

foreach case $cases {
    lassign $case name waves stop wants
    set deck [file join $folder $name.sp]
    write_case $deck $waves $stop
    catch {exec ngspice -b $deck 2>@1} log
    lassign [judge $log $wants] ok got
    tally $listed $name $ok $got
}
finish
