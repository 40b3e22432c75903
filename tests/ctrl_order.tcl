#!/usr/bin/env tclsh
# ==============================================================================
# ctrl_order.tcl  Runs the order bench's checks on known edges
# ==============================================================================
# Usage: tclsh tests/ctrl_order.tcl
# A case that misses is printed as MISS. It fails the run unless tests/misses
# lists it with its reason.

set root [file dirname [file dirname [file normalize [info script]]]]
source $root/tests/harness.tcl
source $root/tests/known_answer.tcl
source $root/tests/cases/ctrl_order.tcl

set measures [measure_file $root ctrl_order.sp]
set outputs  {a0 a1 a2 a3 din_q0 din_q1 din_q2 din_q3
              sel0 sel1 sel2 sel3 sel_b0 sel_b1 sel_b2 sel_b3 we_q}
set default  {clk 0.05 wlen 1.0 rwl 1.2 wen 1.5}
foreach node $outputs { dict set default $node 0.3 }

# ------------------------------------------------------------------------------
# Waveforms
# ------------------------------------------------------------------------------
proc edge_ns {cycle} { expr {20 * $cycle} }

# Crossing time of a node in a cycle, or "none"
proc crossing {moves cycle node} {
    global default
    foreach move $moves {
        lassign $move at name ns
        if {$at == $cycle && $name eq $node} { return $ns }
    }
    return [dict get $default $node]
}

# Ramp of 0.1 ns centred on each crossing
proc ramp {ns from to} {
    format "%.3fn %s %.3fn %s" [expr {$ns - 0.05}] $from [expr {$ns + 0.05}] $to
}

# Output that toggles once in each of the six cycles
proc toggles {moves node} {
    set points {0 0}
    set level 0
    for {set cycle 1} {$cycle <= 6} {incr cycle} {
        set ns [crossing $moves $cycle $node]
        if {$ns eq "none"} continue
        set next [expr {1.8 - $level}]
        lappend points [ramp [expr {[edge_ns $cycle] + $ns}] $level $next]
        set level $next
    }
    return "pwl([join $points])"
}

# Pulse that rises at its crossing and falls 8 ns after the clock edge, or
# 1 ns after a later rise. The clock of cycle 4 is a 0.3 ns runt.
proc pulses {moves node} {
    set points {0 0}
    for {set cycle 1} {$cycle <= 6} {incr cycle} {
        set ns [crossing $moves $cycle $node]
        if {$ns eq "none"} continue
        set fall [expr {$ns < 8 ? 8.0 : $ns + 1}]
        if {$node eq "clk"} { set fall [expr {$cycle == 4 ? 0.35 : 10.05}] }
        set edge [edge_ns $cycle]
        lappend points [ramp [expr {$edge + $ns}] 0 1.8] [ramp [expr {$edge + $fall}] 1.8 0]
    }
    return "pwl([join $points])"
}

proc write_case {path moves absent} {
    global measures outputs
    set out [open $path w]
    puts $out "controller order check case"
    puts $out ".subckt case_dut"
    foreach node {wlen rwl wen} {
        puts $out "v$node $node 0 [pulses $moves $node]"
    }
    foreach node $outputs {
        if {$node in $absent} continue
        puts $out "v$node $node 0 [toggles $moves $node]"
    }
    puts $out ".ends case_dut"
    puts $out "xdut case_dut"
    puts $out "vdd vdd 0 1.8"
    puts $out "vclk clk 0 [pulses $moves clk]"
    puts $out ".control"
    puts $out "set num_threads=1"
    puts $out "tran 0.01n 140n"
    puts $out ".endc"
    puts $out ".include $measures"
    puts $out ".end"
    close $out
}

# ------------------------------------------------------------------------------
# Cases
# ------------------------------------------------------------------------------
set listed [listed_misses $root]
set names     {order_ps clk_q_ns wlen_ns wen_after_rwl_ps}
set tolerance {2 0.002 0.002 2}

set folder [file join $root build tests ctrl_order]
file mkdir $folder
foreach case $cases {
    lassign $case name moves absent want
    set deck [file join $folder $name.sp]
    write_case $deck $moves $absent
    catch {exec ngspice -b $deck 2>@1} log
    set errored [ngspice_failed $log]

    if {$want eq "error"} {
        set ok $errored
        set got [expr {$errored ? "an ngspice error" : "no error"}]
    } else {
        set ok [expr {!$errored}]
        set got {}
        foreach figure_name $names expected $want limit $tolerance {
            set value [figure $log $figure_name]
            lappend got "$figure_name $value"
            if {![string is double -strict $value] || abs($value - $expected) > $limit} {
                set ok 0
            }
        }
        set got [join $got ", "]
    }
    tally $listed $name $ok $got
}
finish
