#!/usr/bin/env tclsh
# ==============================================================================
# bitcell_write.tcl  Runs the write bench's checks on known flips
# ==============================================================================
# Usage: tclsh tests/bitcell_write.tcl
# A case that misses is printed as MISS. It fails the run unless tests/misses
# lists it with its reason.

set root [file dirname [file dirname [file normalize [info script]]]]
source $root/tests/harness.tcl
source $root/tests/known_answer.tcl
source $root/tests/cases/bitcell_write.tcl

set measures [measure_file $root bitcell_write.sp]

# ------------------------------------------------------------------------------
# Deck around the bench's checks
# ------------------------------------------------------------------------------
# Edges ramp over 0.1 ns about their crossing, and a flip over 0.2 ns
proc point {ns volts} { format "%.3fn %s" $ns $volts }

proc word_line {pulses} {
    set points {0 0}
    foreach pulse $pulses {
        if {$pulse eq "none"} continue
        lassign $pulse rise fall
        lappend points [point [expr {$rise - 0.05}] 0] [point [expr {$rise + 0.05}] 1.8]
        lappend points [point [expr {$fall - 0.05}] 1.8] [point [expr {$fall + 0.05}] 0]
    }
    return "pwl([join $points])"
}

# q starts high. Write 0 takes it to the held level, write 1 takes qb there.
proc cell_nodes {flips} {
    set q  [list 0 1.8]
    set qb [list 0 0]
    set q_level 1.8
    set qb_level 0
    foreach flip $flips side {q qb} {
        if {$flip eq "none"} continue
        lassign $flip ns held_mv back
        set low [expr {$held_mv / 1000.0}]
        if {$side eq "q"} {
            set q_next $low
            set qb_next 1.8
        } else {
            set q_next 1.8
            set qb_next $low
        }
        lappend q  [point [expr {$ns - 0.1}] $q_level]  [point [expr {$ns + 0.1}] $q_next]
        lappend qb [point [expr {$ns - 0.1}] $qb_level] [point [expr {$ns + 0.1}] $qb_next]
        set q_level $q_next
        set qb_level $qb_next
        if {$back ne ""} {
            lassign [list $qb_level $q_level] q_next qb_next
            lappend q  [point [expr {$back - 0.1}] $q_level]  [point [expr {$back + 0.1}] $q_next]
            lappend qb [point [expr {$back - 0.1}] $qb_level] [point [expr {$back + 0.1}] $qb_next]
            set q_level $q_next
            set qb_level $qb_next
        }
    }
    return [list "pwl([join $q])" "pwl([join $qb])"]
}

proc write_case {path pulses flips absent} {
    global measures
    lassign [cell_nodes $flips] q qb
    set out [open $path w]
    puts $out "bitcell write check case"
    puts $out ".subckt case_cell"
    puts $out "vq q 0 $q"
    if {$absent ne "absent"} { puts $out "vqb qb 0 $qb" }
    puts $out ".ends case_cell"
    puts $out "xcell case_cell"
    puts $out "vsup vdd 0 1.8"
    puts $out "vwl wl 0 [word_line $pulses]"
    puts $out ".control"
    puts $out "set num_threads=1"
    puts $out "tran 5p 11n"
    puts $out ".endc"
    puts $out ".include $measures"
    puts $out ".end"
    close $out
}

# ------------------------------------------------------------------------------
# Cases
# ------------------------------------------------------------------------------
set listed [listed_misses $root]

set folder [file join $root build tests bitcell_write]
file mkdir $folder
foreach case $cases {
    lassign $case name pulses flips want absent
    set deck [file join $folder $name.sp]
    write_case $deck $pulses $flips $absent
    catch {exec ngspice -b $deck 2>@1} log
    set errored [ngspice_failed $log]

    if {$want eq "error"} {
        set ok $errored
        set got [expr {$errored ? "an ngspice error" : "no error"}]
    } else {
        set ok [expr {!$errored}]
        set got {}
        foreach figure_name {flip_ns low_end_mv} expected $want limit {0.002 0.1} {
            set values [figures $log $figure_name]
            lappend got "$figure_name [join $values {, }]"
            if {[llength $values] != [llength $expected]} { set ok 0 }
            foreach value $values answer $expected {
                if {![string is double -strict $value] || abs($value - $answer) > $limit} {
                    set ok 0
                }
            }
        }
        set got [join $got "; "]
    }
    tally $listed $name $ok $got
}
finish
