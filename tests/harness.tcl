# ==============================================================================
# harness.tcl  Shared pieces of the measurement tests
# ==============================================================================

# Figure printed by ngspice as "name = value", or "" when it is missing
proc figure {log name} {
    if {![regexp -line "^$name = (\\S+)" $log -> value]} { return "" }
    return $value
}

# Case names listed in tests/misses, whose failure does not fail the run
proc listed_misses {root} {
    set listed {}
    set file [open $root/tests/misses]
    foreach line [split [read $file] \n] {
        if {[regexp {^\s*(#|$)} $line]} continue
        lappend listed [lindex $line 0]
    }
    close $file
    return $listed
}

# Every value printed under a name, in the order printed
proc figures {log name} {
    lmap {- value} [regexp -all -line -inline "^$name = (\\S+)" $log] { set value }
}

# An ngspice error, a failed measure or a vector that a line used and never got
proc ngspice_failed {log} {
    regexp -line {^\s*Error|no such vector|failed!|is not available} $log
}
