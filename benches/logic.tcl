#!/usr/bin/env tclsh
# ==============================================================================
# logic.tcl  Controller testbench and reset test in Icarus
# ==============================================================================
# Usage: tclsh benches/logic.tcl ?timing_file?
# Runs from the project root, in $SIGNOFF_DIR when signoff starts it.

set timing_file [expr {$argc > 0 ? [lindex $argv 0] : "tests/cases/logic_timing.txt"}]
set run_dir     [expr {[info exists env(SIGNOFF_DIR)] ? $env(SIGNOFF_DIR) : "build/logic"}]
set pdk_root    [expr {[info exists env(PDK_ROOT)] ? $env(PDK_ROOT) : "/opt/pdk"}]
set kit         $pdk_root/sky130A/libs.ref/sky130_fd_sc_hd/verilog

set model    model/watbank_array.sv
set rtl      rtl/watbank_ctrl.sv
set netlist  build/ctrl/watbank_ctrl.v
set bench    benches/logic/ctrl_tb.sv
set reset    benches/logic/ctrl_reset_tb.sv
set columns  {DECODE_NS REPLICA_NS DONE_TO_SAE_NS SENSE_NS PRECHARGE_NS}
set sets     {fast slow}

proc fail {message} {
    puts stderr "logic: $message"
    exit 1
}

# ------------------------------------------------------------------------------
# Timing sets
# ------------------------------------------------------------------------------
# Every line that is not a comment must be a set name and five positive
# delays, and each set must appear exactly once.
proc read_timing {path} {
    global columns sets
    if {![file readable $path]} { fail "timing file $path cannot be read" }
    set handle [open $path r]
    set lines [split [read $handle] \n]
    close $handle

    set timing [dict create]
    set number 0
    foreach line $lines {
        incr number
        if {[regexp {^\s*(#|$)} $line]} continue
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != [llength $columns] + 1} {
            fail "$path:$number: expected a name and [llength $columns] delays: $line"
        }
        set name [lindex $fields 0]
        if {$name ni $sets} { fail "$path:$number: unknown timing set $name" }
        if {[dict exists $timing $name]} { fail "$path:$number: timing set $name given twice" }
        foreach value [lrange $fields 1 end] {
            if {![string is double -strict $value] || $value <= 0} {
                fail "$path:$number: delay $value is not a positive number"
            }
        }
        dict set timing $name [lrange $fields 1 end]
    }
    foreach name $sets {
        if {![dict exists $timing $name]} { fail "$path: timing set $name is missing" }
    }
    return $timing
}

# ------------------------------------------------------------------------------
# Icarus
# ------------------------------------------------------------------------------
# The kit's models are read as libraries, and only the cells in use are
# elaborated. FUNCTIONAL is set and UNIT_DELAY is defined empty, which leaves
# every cell with no delay. With UNIT_DELAY=#1 the flops would take 1 ns and
# the gates none. clk_d would then reach wlen before the start flop has
# settled, the reverse of the circuit, and in the netlist the unknown start
# flop would hold wlen, rwl and stop unknown after the first edge.
proc compile {image top sources delays} {
    global columns kit
    set overrides {}
    foreach column $columns value $delays { lappend overrides -P$top.$column=$value }
    set command [list iverilog -g2012 -Ibenches/logic -DFUNCTIONAL -DUNIT_DELAY= -s $top -o $image \
                     {*}$overrides {*}$sources -l $kit/primitives.v -l $kit/sky130_fd_sc_hd.v]
    if {[catch {exec {*}$command 2>@1} output]} {
        puts $output
        fail "compile of $top failed"
    }
    if {$output ne ""} { puts $output }
}

# Runs one image and returns the value of its single figure line
proc simulate {title image figure args} {
    puts "---- $title"
    if {[catch {exec vvp -n $image {*}$args 2>@1} output]} {
        puts $output
        fail "$title: simulation failed"
    }
    puts $output
    set values [regexp -all -line -inline "^$figure = (\\d+)$" $output]
    if {[llength $values] != 2} { fail "$title: expected one line '$figure = N'" }
    return [lindex $values 1]
}

# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------
set timing [read_timing $timing_file]

foreach source [list $model $rtl $netlist $bench $reset] {
    if {![file readable $source]} { fail "$source is missing" }
}
if {[file mtime $netlist] < [file mtime $rtl]} {
    fail "$netlist is older than $rtl, run make ctrl"
}
file mkdir $run_dir

set failures 0
set unknown  0
foreach name $sets {
    set delays [dict get $timing $name]

    set image [file join $run_dir ctrl_tb_$name.vvp]
    compile $image ctrl_tb [list $bench $model $rtl] $delays
    foreach first {write read} {
        incr failures [simulate "testbench, $name timing, first access a $first" \
                           $image failures +first=$first]
    }

    foreach view [list rtl netlist] source [list $rtl $netlist] {
        set image [file join $run_dir ctrl_reset_${view}_$name.vvp]
        compile $image ctrl_reset_tb [list $reset $model $source] $delays
        incr unknown [simulate "reset test, $view, $name timing" $image unknown_outputs]
    }
}

puts "failures = $failures"
puts "unknown_outputs = $unknown"
