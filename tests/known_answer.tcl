# ==============================================================================
# known_answer.tcl  Judging of measure cases against known figures
# ==============================================================================

# Expected figures are {name value tolerance} triples. An expectation of
# {error name ...} needs an ngspice error and every named figure missing.
proc judge {log wants} {
    set errored [regexp -line {^\s*Error|no such vector|failed!} $log]

    if {[lindex $wants 0] eq "error"} {
        set present {}
        foreach name [lrange $wants 1 end] {
            if {[figure $log $name] ne ""} { lappend present $name }
        }
        set ok [expr {$errored && $present eq ""}]
        if {$ok} {
            set got "failed as it must"
        } elseif {!$errored} {
            set got "no ngspice error"
        } else {
            set got "still printed $present"
        }
        return [list $ok $got]
    }

    set ok [expr {!$errored}]
    set got {}
    foreach want $wants {
        lassign $want name value tolerance
        set printed [figure $log $name]
        if {$printed eq ""} { set printed missing }
        lappend got "$name $printed"
        if {![string is double -strict $printed] || abs($printed - $value) > $tolerance} {
            set ok 0
        }
    }
    if {$errored} { lappend got "ngspice error" }
    return [list $ok [join $got ", "]]
}

# ------------------------------------------------------------------------------
# Tally
# ------------------------------------------------------------------------------
set passed 0
set failed 0
set misses 0

proc tally {listed name ok got} {
    global passed failed misses
    puts [format "%-6s %-20s %s" [expr {$ok ? "pass" : "MISS"}] $name $got]
    if {$ok} { incr passed } else { incr failed }
    if {!$ok && $name ni $listed} { incr misses }
}

proc finish {} {
    global passed failed misses
    puts "$passed passed, $failed failed"
    exit [expr {$misses > 0}]
}
