#!/usr/bin/env tclsh
# ==============================================================================
# bitline_cap.tcl  Runs the bit-line split and measure on known inputs
# ==============================================================================
# Usage: tclsh tests/bitline_cap.tcl
# A case that misses is printed as MISS. It fails the run unless tests/misses
# lists it with its reason.

set root [file dirname [file dirname [file normalize [info script]]]]
source $root/tests/harness.tcl
source $root/tests/known_answer.tcl
source $root/tests/cases/bitline_cap.tcl

set driver [file join $root tests bitline_cap_driver.py]
set listed [listed_misses $root]
set folder [file join $root build tests bitline_cap]
file mkdir $folder

# Runs the driver; an expectation of "error" needs a non-zero exit and no figure
proc judge_driver {arguments wants} {
    global driver
    set status [catch {exec python3 -B $driver {*}$arguments 2>@1} output]
    if {$wants eq "error"} {
        set ok [expr {$status != 0 && ![regexp -line {^\w+ = } $output]}]
        return [list $ok [expr {$ok ? "failed as it must" : "gave [join [split $output \n] {, }]"}]]
    }
    if {$status != 0} { return [list 0 "exit [lindex [split $output \n] end]"] }
    set ok 1
    set got {}
    foreach want $wants {
        lassign $want name value tolerance
        set printed [figure $output $name]
        if {$printed eq ""} { set printed missing }
        lappend got "$name $printed"
        if {![string is double -strict $printed] || abs($printed - $value) > $tolerance} {
            set ok 0
        }
    }
    return [list $ok [join $got ", "]]
}

# ------------------------------------------------------------------------------
# Split
# ------------------------------------------------------------------------------
foreach case $split_cases {
    lassign $case name capacitances wants
    lassign [judge_driver [concat split $capacitances] $wants] ok got
    tally $listed $name $ok $got
}

# ------------------------------------------------------------------------------
# Measure and log reader on known loads
# ------------------------------------------------------------------------------
foreach case $measure_cases {
    lassign $case name load frequency analysis want
    set deck [file join $folder $name.sp]
    set out [open $deck w]
    puts $out "bit-line capacitance measure case"
    if {$name ne "no_source"} { puts $out "vbl bl 0 dc 1.8 ac 1" }
    puts $out [join $load \n]
    puts $out ".control"
    puts $out [expr {$analysis eq "ac" ? "ac lin 1 $frequency $frequency" : "op"}]
    puts $out ".endc"
    puts $out ".include [measure_file $root bitline_cap.sp]"
    puts $out ".end"
    close $out

    set status 0
    if {[catch {exec ngspice -b $deck 2>@1} log options]} {
        set status [expr {[lindex [dict get $options -errorcode] 0] eq "CHILDSTATUS"
                          ? [lindex [dict get $options -errorcode] 2] : 1}]
    }
    set path [file join $folder $name.log]
    set handle [open $path w]
    puts -nonewline $handle $log
    close $handle
    set wants [expr {$want eq "error" ? "error" : [list [concat c_ff $want]]}]
    lassign [judge_driver [list read $path $status] $wants] ok got
    tally $listed $name $ok $got
}

foreach case $log_cases {
    lassign $case name text status want
    set path [file join $folder $name.log]
    set handle [open $path w]
    puts -nonewline $handle [subst -nocommands -novariables $text]
    close $handle
    set wants [expr {$want eq "error" ? "error" : [list [concat c_ff $want]]}]
    lassign [judge_driver [list read $path $status] $wants] ok got
    tally $listed $name $ok $got
}
finish
