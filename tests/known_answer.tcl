# ==============================================================================
# known_answer.tcl  Judging of measure cases against known figures
# ==============================================================================

# Expected figures are {name value tolerance} triples. An expectation of
# {error name ...} needs an ngspice error and every named figure missing.
proc judge {log wants} {
    set errored [ngspice_failed $log]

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

# Value within tolerance of the expected one, false for a missing figure
proc near {value want tolerance} {
    expr {[string is double -strict $value] && abs($value - $want) <= $tolerance}
}

# Path of a bench's measure file. A missing file fails the whole test, because
# every case that must fail would pass on the include error alone.
proc measure_file {root name} {
    set path [file join $root benches measures $name]
    if {![file exists $path]} {
        puts "MISS   all                  $path is missing"
        puts "0 passed, 1 failed"
        exit 1
    }
    return $path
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

# Cases of {name known changes stop wants}, each written by the caller's
# write_case, run and judged
proc run_known_cases {root test cases} {
    set listed [listed_misses $root]
    set folder [file join $root build tests $test]
    file mkdir $folder
    foreach case $cases {
        lassign $case name known changes stop wants
        set deck [file join $folder $name.sp]
        write_case $deck $known $changes $stop
        catch {exec ngspice -b $deck 2>@1} log
        lassign [judge $log $wants] ok got
        tally $listed $name $ok $got
    }
    finish
}
