# ==============================================================================
# order.tcl  Order margins from OpenSTA arrival times
# ==============================================================================
# A path is a dict of its arrival in ns at the pin that it was asked for
# (time), its pins from the start (pins) and the arrival at each data point
# (times). Every procedure raises an error on a missing or unreadable arrival.

proc finite {value what} {
    if {![string is double -strict $value] || abs($value) > 1e6} {
        error "$what is not a finite number ($value)"
    }
    return $value
}

# Last pin of the run that two paths share from their start, or ""
proc shared_pin {early late} {
    set shared ""
    foreach early_pin [dict get $early pins] late_pin [dict get $late pins] {
        if {$early_pin ne $late_pin} break
        set shared $early_pin
    }
    return $shared
}

# Margin in ps from the latest arrival of one path to the earliest of another.
# late_at is a command that gives the latest rising arrival at a pin. Both
# paths leave clk on its rising edge through the same non-inverting cells up
# to their last shared pin, where one edge cannot be early and late at once,
# so the derate's spread there is credited back, as the clock reconvergence
# pessimism removal of a setup check would.
proc order_margin_ps {early late late_at} {
    foreach {name path} [list early $early late $late] {
        if {![dict exists $path time]} { error "the $name path has no arrival" }
        set time($name) [finite [dict get $path time] "the arrival of the $name path"]
    }
    set credit 0.0
    set shared [shared_pin $early $late]
    if {$shared ne ""} {
        if {![dict exists $early times $shared]} {
            error "no early arrival at the shared pin $shared"
        }
        set early_shared [finite [dict get $early times $shared] "the early arrival at $shared"]
        set late_shared  [finite [{*}$late_at $shared] "the late arrival at $shared"]
        set credit [expr {$late_shared - $early_shared}]
    }
    return [expr {($time(early) - $time(late) + $credit) * 1000.0}]
}

# Smallest of a list {label margin ...} as {margin label}, the first on a tie
proc earliest_margin {margins} {
    if {[llength $margins] == 0 || [llength $margins] % 2} {
        error "no label and margin pairs in {$margins}"
    }
    set worst ""
    foreach {label margin} $margins {
        finite $margin "the margin of $label"
        if {$worst eq "" || $margin < [lindex $worst 0]} {
            set worst [list $margin $label]
        }
    }
    return $worst
}

# Smallest of some figures over every corner, from a dict of each corner's
# results
proc worst_over_corners {figures keys} {
    if {[dict size $figures] == 0} { error "no corner results" }
    set margins {}
    dict for {corner values} $figures {
        foreach key $keys {
            if {![dict exists $values $key]} { error "the $corner corner gives no $key" }
            lappend margins "$corner $key" [dict get $values $key]
        }
    }
    lindex [earliest_margin $margins] 0
}

# The flow's order_ps: the smaller of the output and wen-input margins at the
# worst corner
proc flow_order_ps {figures} {
    worst_over_corners $figures {outputs_ps wen_inputs_ps}
}
