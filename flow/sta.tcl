# ==============================================================================
# sta.tcl  Slack and output order of the routed controller, one corner
# ==============================================================================

set here    [file dirname [file normalize [info script]]]
set corner  $::env(STA_CORNER)
set results $::env(STA_RESULTS)
set output  $::env(STA_OUTPUT)

source $here/kit_cells.tcl
source $here/order.tcl

proc fail {message} {
    puts stderr "sta: $message"
    exit 1
}

# ------------------------------------------------------------------------------
# Routed design, one corner loaded
# ------------------------------------------------------------------------------
foreach liberty $::env(STA_LIBERTY) {
    read_liberty $liberty
}
read_db $results/6_final.odb
read_sdc $here/watbank_ctrl.sdc
set_propagated_clock [all_clocks]
read_spef $results/6_final.spef

# Only a driver without loads, such as a tie cell's unused output, may go
# without parasitics
with_output_to_variable annotation { report_parasitic_annotation -report_unannotated }
if {![regexp {Found 0 partially unannotated drivers} $annotation]} {
    fail "partly annotated nets in the final SPEF:\n$annotation"
}
foreach line [split $annotation \n] {
    set name [string trim $line]
    if {$name eq "" || [string match Found* $name]} continue
    set net [get_nets -quiet -of_objects [get_pins $name]]
    if {$net ni {"" NULL} && ([get_pins -quiet -of_objects $net -filter "direction == input"] ne ""
                       || [get_ports -quiet -of_objects $net] ne "")} {
        fail "net of $name has loads and no parasitics in the final SPEF"
    }
}

# ------------------------------------------------------------------------------
# Kit cells
# ------------------------------------------------------------------------------
set instances [dict create]
foreach instance [[ord::get_db_block] getInsts] {
    dict set instances [string map {\\ {}} [$instance getName]] $instance
}
dict for {name master} $kit_cells {
    if {![dict exists $instances $name]} {
        fail "kit cell $name is missing from the routed netlist"
    }
    set found [[[dict get $instances $name] getMaster] getName]
    if {$found ne $master} {
        fail "kit cell $name is $found in the routed netlist, not $master"
    }
}

# ------------------------------------------------------------------------------
# Worst slack
# ------------------------------------------------------------------------------
set setup [worst_slack -max]
set hold  [worst_slack -min]
foreach slack [list $setup $hold] {
    if {![string is double -strict $slack] || abs($slack) > 1e6} {
        fail "no constrained path gives a slack ($slack)"
    }
}

# ------------------------------------------------------------------------------
# Path helpers
# ------------------------------------------------------------------------------
# The single path that the options select, as its arrival in ns at one pin,
# its pins from the start, and the arrivals of its data points
proc path_at {pin args} {
    set ends [find_timing_paths {*}$args]
    if {[llength $ends] != 1} {
        fail "[llength $ends] paths for find_timing_paths $args"
    }
    set end [lindex $ends 0]
    set times [dict create]
    foreach point [get_property $end points] {
        dict set times [get_full_name [get_property $point pin]] [get_property $point arrival]
    }
    if {![dict exists $times $pin]} {
        fail "path for find_timing_paths $args does not pass $pin"
    }
    set pins [lreverse [lmap item [[$end path] pins] {get_full_name $item}]]
    return [dict create time [dict get $times $pin] pins $pins times $times]
}

proc latest_rise_ns {pin} {
    dict get [path_at $pin -rise_through [get_pins $pin] -path_delay max] time
}

proc margin_ps {early late} {
    if {[catch {order_margin_ps $early $late latest_rise_ns} margin]} {
        fail $margin
    }
    return $margin
}

proc earliest {margins} {
    if {[catch {earliest_margin $margins} worst]} {
        fail $worst
    }
    return $worst
}

# ------------------------------------------------------------------------------
# Word-line enable
# ------------------------------------------------------------------------------
# wlen rises only once clk_d rises, so its earliest rise is the one through
# the delay chain. The direct clk_buf input of its gate rises earlier but
# cannot raise wlen alone.
set wlen [path_at wlen -through [get_pins fine_delay/X] -rise_to [get_ports wlen] \
              -path_delay min]

# ------------------------------------------------------------------------------
# Outputs settled before wlen rises
# ------------------------------------------------------------------------------
set margins {}
foreach port {a[0] a[1] a[2] a[3] sel[0] sel[1] sel[2] sel[3]
              sel_b[0] sel_b[1] sel_b[2] sel_b[3]
              din_q[0] din_q[1] din_q[2] din_q[3] we_q} {
    foreach edge {-rise_to -fall_to} {
        set late [path_at $port $edge [get_ports $port] -path_delay max]
        lappend margins "$port [string range $edge 1 4]" [margin_ps $wlen $late]
    }
}
lassign [earliest $margins] outputs_ps outputs_end

# ------------------------------------------------------------------------------
# Inputs of the wen gate settled before rwl rises
# ------------------------------------------------------------------------------
# rwl rises one decoder row after wlen. That delay is left out, so rwl is
# taken to rise with wlen at its earliest.
set driver [get_pins -of_objects [get_nets -of_objects [get_pins wen_buffer/A]] \
                -filter "direction == output"]
if {[llength $driver] != 1} {
    fail "wen_buffer/A has [llength $driver] drivers"
}
set gate [get_full_name [get_cells -of_objects $driver]]
set roles [dict create]
foreach pin [get_pins -of_objects [get_cells $gate] -filter "direction == input"] {
    set starts [lmap start [get_fanin -to $pin -startpoints_only -flat] {get_full_name $start}]
    if {"rwl" in $starts} {
        dict lappend roles rwl [get_full_name $pin]
    } elseif {[lsearch -glob $starts write_q*] >= 0} {
        dict lappend roles write [get_full_name $pin]
    } elseif {"clk" in $starts} {
        dict lappend roles enable [get_full_name $pin]
    } else {
        fail "input [get_full_name $pin] of the wen gate $gate starts at $starts"
    }
}
foreach role {rwl write enable} {
    if {![dict exists $roles $role] || [llength [dict get $roles $role]] != 1} {
        fail "the wen gate $gate has no single $role input: $roles"
    }
}

# write_q settles on either edge before rwl can rise. A late wlen_int only
# delays wen, so the enable input sets no order.
set write_pin  [dict get $roles write]
set margins {}
foreach {pin edge} [list $write_pin -rise_through $write_pin -fall_through] {
    set late [path_at $pin $edge [get_pins $pin] -to [get_ports wen] -path_delay max]
    lappend margins "$pin [string range $edge 1 4]" [margin_ps $wlen $late]
}
lassign [earliest $margins] gate_ps gate_end

# ------------------------------------------------------------------------------
# Results
# ------------------------------------------------------------------------------
set handle [open $output w]
puts $handle [list corner        $corner]
puts $handle [list setup_ns      $setup]
puts $handle [list hold_ns       $hold]
puts $handle [list wlen_rise_ns  [dict get $wlen time]]
puts $handle [list outputs_ps    $outputs_ps]
puts $handle [list outputs_end   $outputs_end]
puts $handle [list wen_inputs_ps $gate_ps]
puts $handle [list wen_gate_end  $gate_end]
close $handle
