# ==============================================================================
# run.tcl  Controller through the stock OpenROAD flow on sky130hd
# ==============================================================================

package require json

set here   [file dirname [file normalize [info script]]]
set config $here/config.mk

source $here/order.tcl

proc fail {message} {
    puts stderr "flow: $message"
    exit 1
}

foreach name {FLOW_HOME PDK_ROOT} {
    if {![info exists ::env($name)] || ![file isdirectory $::env($name)]} {
        fail "$name does not name a folder"
    }
}
if {[info exists ::env(SIGNOFF_DIR)]} {
    set work [file normalize $::env(SIGNOFF_DIR)]
} else {
    set work [file dirname $here]/build/flow
}

# abc hangs when TMPDIR is a long path or TERM is dumb
set ::env(TMPDIR) /tmp
set ::env(TERM)   xterm
set ::env(PYTHONDONTWRITEBYTECODE) 1

# ------------------------------------------------------------------------------
# Stock flow
# ------------------------------------------------------------------------------
# Every run starts from an empty work folder, so that make rebuilds each stage
set flow_dir $work/orfs
file delete -force $flow_dir
file mkdir $flow_dir
cd $flow_dir

set make [list make -f $::env(FLOW_HOME)/Makefile DESIGN_CONFIG=$config WORK_HOME=$flow_dir]

proc flow_variable {name} {
    global make
    if {[catch {exec {*}$make -s print-$name 2>@1} text]} {
        fail "make print-$name failed: $text"
    }
    if {![regexp -line "^$name: (.*)$" $text -> value] || [string trim $value] eq ""} {
        fail "the flow does not set $name"
    }
    return [string trim $value]
}

set start [clock milliseconds]
if {[catch {exec {*}$make >& $work/flow.log}]} {
    fail "the flow failed, see $work/flow.log"
}
set minutes [expr {([clock milliseconds] - $start) / 60000.0}]

set log_dir     [flow_variable LOG_DIR]
set results_dir [flow_variable RESULTS_DIR]
set corners     [flow_variable CORNERS]

# ------------------------------------------------------------------------------
# Detailed router violations
# ------------------------------------------------------------------------------
set metrics_file $log_dir/5_2_route.json
if {![file exists $metrics_file]} {
    fail "no route metrics in $metrics_file"
}
set handle [open $metrics_file r]
set metrics [json::json2dict [read $handle]]
close $handle
set key detailedroute__route__drc_errors
if {![dict exists $metrics $key] || ![string is integer -strict [dict get $metrics $key]]} {
    fail "$metrics_file holds no $key"
}
set violations [dict get $metrics $key]

# ------------------------------------------------------------------------------
# Timing and order, one corner a session
# ------------------------------------------------------------------------------
set keys {setup_ns hold_ns wlen_rise_ns outputs_ps outputs_end wen_inputs_ps wen_gate_end}
set figures [dict create]
foreach corner $corners {
    set ::env(STA_CORNER)  $corner
    set ::env(STA_LIBERTY) [flow_variable [string toupper $corner]_LIB_FILES]
    set ::env(STA_RESULTS) $results_dir
    set ::env(STA_OUTPUT)  $work/sta_$corner.txt
    file delete $::env(STA_OUTPUT)
    if {[catch {exec openroad -no_init -exit $here/sta.tcl >& $work/sta_$corner.log}]} {
        fail "timing at the $corner corner failed, see $work/sta_$corner.log"
    }
    if {![file exists $::env(STA_OUTPUT)]} {
        fail "timing at the $corner corner wrote no $::env(STA_OUTPUT)"
    }
    set handle [open $::env(STA_OUTPUT) r]
    set values [dict create {*}[read $handle]]
    close $handle
    foreach key $keys {
        if {![dict exists $values $key]} {
            fail "timing at the $corner corner gives no $key"
        }
    }
    foreach key {setup_ns hold_ns wlen_rise_ns outputs_ps wen_inputs_ps} {
        if {![string is double -strict [dict get $values $key]]} {
            fail "timing at the $corner corner gives $key as [dict get $values $key]"
        }
    }
    dict set figures $corner $values
}

# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------
dict for {corner values} $figures {
    dict with values {
        puts [format "%s corner: setup slack %.3f ns, hold slack %.3f ns, wlen rises at %.3f ns" \
                  $corner $setup_ns $hold_ns $wlen_rise_ns]
        puts [format "%s corner: outputs settle %.1f ps before wlen (%s), wen inputs %.1f ps (%s)" \
                  $corner $outputs_ps $outputs_end $wen_inputs_ps $wen_gate_end]
    }
}
puts [format "flow run took %.1f min" $minutes]

if {[catch {list [worst_over_corners $figures setup_ns] [worst_over_corners $figures hold_ns] \
                [flow_order_ps $figures]} worst]} {
    fail $worst
}
lassign $worst setup hold order
puts "route_violations = $violations"
puts [format "setup_slack_ns = %.4f" $setup]
puts [format "hold_slack_ns = %.4f"  $hold]
puts [format "order_ps = %.1f"       $order]
