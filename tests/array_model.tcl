#!/usr/bin/env tclsh
# ==============================================================================
# array_model.tcl  Runs the array model's known-answer cases
# ==============================================================================
# Usage: tclsh tests/array_model.tcl
# A case that misses is printed as MISS. It fails the run unless tests/misses
# lists it with its reason.

set root [file dirname [file dirname [file normalize [info script]]]]
source $root/tests/harness.tcl
cd $root

set folder [file join build tests array_model]
file mkdir $folder
set image [file join $folder array_model_cases.vvp]

if {[catch {exec iverilog -g2012 -s array_model_cases -o $image \
                tests/cases/array_model_cases.sv model/watbank_array.sv 2>@1} output]} {
    puts $output
    puts stderr "array_model: compile failed"
    exit 1
}
if {[catch {exec vvp -n $image 2>@1} output]} {
    puts $output
    puts stderr "array_model: simulation failed"
    exit 1
}

# Each case prints one pass or MISS line; the hazard lines in between are
# the model's own reports
set listed [listed_misses $root]
set misses 0
set cases 0
foreach line [split $output \n] {
    if {![regexp {^(pass|MISS)\s+(.*?)\s+hazards} $line -> verdict name]} continue
    puts $line
    incr cases
    if {$verdict eq "MISS" && [string map {" " _ , ""} $name] ni $listed} { incr misses }
}
if {![regexp -line {^(\d+) passed, (\d+) failed$} $output summary passed failed]
        || $passed + $failed != $cases || $cases == 0} {
    puts stderr "array_model: the case count is missing or does not match"
    exit 1
}
puts $summary
exit [expr {$misses > 0}]
