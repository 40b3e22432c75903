#!/usr/bin/env tclsh
# ==============================================================================
# flow_order.tcl  Runs the flow's order margin on known arrival times
# ==============================================================================
# Usage: tclsh tests/flow_order.tcl
# A case that misses is printed as MISS. It fails the run unless tests/misses
# lists it with its reason.

set root [file dirname [file dirname [file normalize [info script]]]]
source $root/tests/harness.tcl
source $root/tests/known_answer.tcl
source $root/flow/order.tcl
source $root/tests/cases/flow_order.tcl

# Latest rising arrival at a pin from a case's table, or "" where it has none
proc table_rise {rises pin} {
    if {![dict exists $rises $pin]} { return "" }
    dict get $rises $pin
}

proc evaluate {kind inputs} {
    switch $kind {
        margin {
            lassign $inputs early late rises
            return [order_margin_ps $early $late [list table_rise $rises]]
        }
        worst { return [earliest_margin [lindex $inputs 0]] }
        flow  { return [flow_order_ps [lindex $inputs 0]] }
        slack { return [worst_over_corners [lindex $inputs 0] setup_ns] }
    }
    error "unknown case kind $kind"
}

# Numbers within 0.01, labels exactly
proc same {got want} {
    if {[llength $got] != [llength $want]} { return 0 }
    foreach value $got answer $want {
        if {[string is double -strict $answer]} {
            if {![string is double -strict $value] || abs($value - $answer) > 0.01} { return 0 }
        } elseif {$value ne $answer} {
            return 0
        }
    }
    return 1
}

set listed [listed_misses $root]
foreach case $cases {
    set kind [lindex $case 0]
    set name [lindex $case 1]
    set inputs [lrange $case 2 end-1]
    set want [lindex $case end]
    set raised [catch {evaluate $kind $inputs} result]
    if {$want eq "error"} {
        set ok $raised
        set got [expr {$raised ? "error: $result" : "no error, $result"}]
    } else {
        set ok [expr {!$raised && [same $result $want]}]
        set got [expr {$raised ? "error: $result" : $result}]
    }
    tally $listed $name $ok $got
}
finish
