#!/usr/bin/env tclsh
# ==============================================================================
# logic_timing.tcl  Runs the logic bench on broken timing files
# ==============================================================================
# Usage: tclsh tests/logic_timing.tcl
# A case that misses is printed as MISS. It fails the run unless tests/misses
# lists it with its reason.

set root [file dirname [file dirname [file normalize [info script]]]]
source $root/tests/harness.tcl
cd $root

# Last value printed under a name, or "" when there is none
proc last_figure {output name} {
    set values [regexp -all -line -inline "^$name = (\\S+)$" $output]
    return [lindex $values end]
}

set good_fast "fast 0.35 0.30 0.13 0.38 1.0"
set good_slow "slow 0.65 0.60 0.29 0.87 1.2"

# ------------------------------------------------------------------------------
# Cases
# ------------------------------------------------------------------------------
# Name, file text (none: no file), and what the bench must print on stderr.
# The last case is the good file, which must run and give both figures.
set cases [list \
    [list timing_missing_file  none                                               {cannot be read}] \
    [list timing_missing_set   "# header\n$good_fast\n"                           {timing set slow is missing}] \
    [list timing_garbled_value "$good_fast\nslow 0.65 0.6O 0.29 0.87 1.2\n"       {delay 0.6O is not a positive number}] \
    [list timing_short_line    "$good_fast\nslow 0.65 0.60 0.29 0.87\n"           {expected a name and 5 delays}] \
    [list timing_long_line     "$good_fast\n$good_slow 2.0\n"                     {expected a name and 5 delays}] \
    [list timing_zero_delay    "$good_fast\nslow 0.65 0.60 0 0.87 1.2\n"          {delay 0 is not a positive number}] \
    [list timing_negative      "fast 0.35 -0.30 0.13 0.38 1.0\n$good_slow\n"      {delay -0.30 is not a positive number}] \
    [list timing_twice         "$good_fast\n$good_slow\n$good_fast\n"             {timing set fast given twice}] \
    [list timing_unknown_set   "$good_fast\n$good_slow\ntypical 0.5 0.4 0.2 0.6 1.1\n" {unknown timing set typical}] \
    [list timing_good          "# header\n\n$good_fast\n$good_slow\n"             {}]]

set listed [listed_misses $root]

set folder [file join build tests logic_timing]
file mkdir $folder
set misses 0
set passed 0
set failed 0
foreach case $cases {
    lassign $case name text want
    set path [file join $folder $name.txt]
    file delete $path
    if {$text ne "none"} {
        set handle [open $path w]
        puts -nonewline $handle $text
        close $handle
    }
    set env(SIGNOFF_DIR) [file join $folder $name]
    set status [catch {exec tclsh benches/logic.tcl $path 2>@1} output]

    if {$want eq ""} {
        set failures [last_figure $output failures]
        set unknown  [last_figure $output unknown_outputs]
        set ok  [expr {!$status && $failures eq "0" && $unknown eq "0"}]
        set got [expr {$status ? "exit non-zero" : "failures $failures, unknown_outputs $unknown"}]
    } else {
        set ok [expr {$status && [regexp -- $want $output]}]
        if {!$status || ![regexp -line {^logic: (.*)$} $output -> got]} { set got "exit 0" }
    }
    puts [format "%-6s %-22s %s" [expr {$ok ? "pass" : "MISS"}] $name $got]
    if {$ok} { incr passed } else { incr failed }
    if {!$ok && $name ni $listed} { incr misses }
}
puts "$passed passed, $failed failed"
exit [expr {$misses > 0}]
