#!/usr/bin/env tclsh
# ==============================================================================
# column.tcl  Runs the column bench's measures on known cycles
# ==============================================================================
# Usage: tclsh tests/column.tcl
# A case that misses is printed as MISS. It fails the run unless tests/misses
# lists it with its reason.

set root [file dirname [file dirname [file normalize [info script]]]]
source $root/tests/harness.tcl
source $root/tests/known_answer.tcl
source $root/tests/cases/column.tcl

# ------------------------------------------------------------------------------
# Waveforms
# ------------------------------------------------------------------------------
set writes     {1 2 3 4 5 6 7 8 11}
set reads      {9 10 12}
set write_rows {15 15 15 14 14 14 15 14 15}
set read_rows  {15 14 15}
set read_data  {1 0 1}

proc cycle_start {cycle} { expr {4.0 + 12.0 * ($cycle - 1)} }

# Pulses from 0 to 1.8 V with 0.1 ns edges, so that each edge crosses half
# the supply 0.05 ns after it starts
proc pulses {edges} {
    set points "0 0"
    foreach {rise fall} [lsort -real $edges] {
        append points [format " %.3fn 0 %.3fn 1.8 %.3fn 1.8 %.3fn 0" \
            $rise [expr {$rise + 0.1}] $fall [expr {$fall + 0.1}]]
    }
    return "pwl($points)"
}

# One data line: 1.8 V, stepping to each read's level 1 ns into its cycle
proc line_wave {levels} {
    set points "0 1.8"
    foreach {cycle level} $levels {
        set start [cycle_start $cycle]
        append points [format " %.3fn 1.8 %.3fn %.4f %.3fn %.4f %.3fn 1.8" \
            [expr {$start + 1.0}] [expr {$start + 1.1}] $level \
            [expr {$start + 3.0}] $level [expr {$start + 3.1}]]
    }
    return "pwl($points)"
}

# ------------------------------------------------------------------------------
# Deck around the bench's measures
# ------------------------------------------------------------------------------
# wen rises 1.5 ns into a write, and the word line falls the write's time
# after it. In a read the word line rises 1.2 ns in and SAE follows it.
proc write_case {path write_times read_values fault} {
    global root writes reads write_rows read_rows read_data
    set wen {}
    set wl(14) {}
    set wl(15) {}
    foreach cycle $writes row $write_rows time $write_times {
        set start [cycle_start $cycle]
        lappend wen [expr {$start + 1.5}] [expr {$start + 6.5}]
        lappend wl($row) [expr {$start + 1.6}] [expr {$start + 1.5 + $time}]
    }
    set sae {}
    set dl {}
    set dlb {}
    foreach cycle $reads row $read_rows data $read_data values $read_values {
        lassign $values split to_sae on
        set start [cycle_start $cycle]
        lappend wl($row) [expr {$start + 1.2}] [expr {$start + 1.2 + $on}]
        if {$fault ne [list no_sae $cycle]} {
            lappend sae [expr {$start + 1.2 + $to_sae}] [expr {$start + 3.0}]
        }
        set low [expr {1.75 - $split / 1000.0}]
        if {$data} {
            lappend dl $cycle 1.75
            lappend dlb $cycle $low
        } else {
            lappend dl $cycle $low
            lappend dlb $cycle 1.75
        }
    }

    set out [open $path w]
    puts $out "column measure case"
    puts $out ".subckt case_slice"
    foreach node {dl dlb} {
        if {$fault eq [list no_node $node]} continue
        puts $out "v$node $node 0 [line_wave [set $node]]"
    }
    puts $out ".ends case_slice"
    puts $out "xs case_slice"
    puts $out "vdd  vdd  0 pwl(0 0 2n 1.8)"
    puts $out "vwen wen  0 [pulses $wen]"
    puts $out "vwl14 wl14 0 [pulses $wl(14)]"
    puts $out "vwl15 wl15 0 [pulses $wl(15)]"
    puts $out "vsae sae  0 [pulses $sae]"
    puts $out ".control"
    puts $out "set num_threads=1"
    puts $out "tran 0.05n 148n"
    puts $out ".endc"
    puts $out ".include [measure_file $root column.sp]"
    puts $out ".end"
    close $out
}

# ------------------------------------------------------------------------------
# Cases
# ------------------------------------------------------------------------------
set listed [listed_misses $root]
set names {split_mv wl_to_sae_ns wl_on_ns write_on_ns}

set folder [file join $root build tests column]
file mkdir $folder
foreach case $cases {
    lassign $case name write_times read_values fault want
    set deck [file join $folder $name.sp]
    write_case $deck $write_times $read_values $fault
    set status [catch {exec ngspice -b $deck 2>@1} log]
    set errored [expr {$status != 0 || [ngspice_failed $log]}]
    set values {}
    foreach figure_name $names { lappend values [figure $log $figure_name] }
    lassign $values split to_sae on write_on

    if {$want eq "error"} {
        set ok [expr {$errored && ![string is double -strict $split]}]
        set got [expr {$ok ? "no split_mv, an ngspice error" : "split_mv '$split', errored $errored"}]
    } else {
        lassign $want want_split want_to_sae want_on want_write_on
        set ok [expr {!$errored
                      && [near $split $want_split 0.01]
                      && [near $to_sae $want_to_sae 0.001]
                      && [near $on $want_on 0.001]
                      && [near $write_on $want_write_on 0.001]}]
        set got "split_mv $split, wl_to_sae_ns $to_sae, wl_on_ns $on, write_on_ns $write_on"
    }
    tally $listed $name $ok $got
}
finish
