#!/usr/bin/env tclsh
# ==============================================================================
# model.tcl  Model bench: block parameters, model, transistor read
# ==============================================================================

set root   [pwd]
set folder $::env(SIGNOFF_DIR)
set header $::env(SIGNOFF_HEADER)
set cells  $::env(SIGNOFF_NETLIST)
set vdd    $::env(SIGNOFF_VDD)

# Blocks that signoff supplies, extracted where drawn; the levels above them
# come from cells/
set supplied {bitcell slice precharge row_decoder replica watbank_ctrl}

proc fail {message} {
    puts stderr "model: $message"
    exit 1
}

source [file join $root benches measures model_error.tcl]

# ------------------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------------------
# Writes a deck into the run folder with the corner's models and cells, the
# levels above them and the given parameters, runs it, and returns the figures
# that it prints. Any ngspice error, or a figure that is missing, fails.
proc simulate {name source params figures} {
    global root folder header cells supplied
    set handle [open $source r]
    set lines [split [read $handle] \n]
    close $handle

    set deck [file join $folder $name.sp]
    set out [open $deck w]
    puts $out [lindex $lines 0]
    puts $out ".include $header"
    puts $out ".include $cells"
    dict for {key value} $params {
        puts $out ".param $key=$value"
    }
    foreach line [lrange $lines 1 end] {
        if {[regexp {^\.include\s+\S*cells/(\w+)\.sp} $line -> level]} {
            if {$level ni $supplied} {
                puts $out ".include [file join $root cells $level.sp]"
            }
            continue
        }
        # The deck runs from the run folder, where its relative path is void
        if {[regexp {^\.include\s+\S*measures/(\w+)\.sp} $line -> measure]} {
            puts $out ".include [file join $root benches measures $measure.sp]"
            continue
        }
        puts $out $line
    }
    close $out

    set log [file join $folder $name.log]
    if {[catch {exec ngspice -b $deck >& $log}]} {
        fail "$name: ngspice failed, see $log"
    }
    set handle [open $log r]
    set text [read $handle]
    close $handle
    foreach line [split $text \n] {
        if {[regexp {^\s*Error} $line]} { fail "$name: $line" }
    }

    set values [dict create]
    foreach figure $figures {
        if {![regexp -line "^$figure\\s*=\\s*(\\S+)" $text -> value]
            || ![string is double -strict $value]} {
            fail "$name: no figure $figure in $log"
        }
        dict set values $figure $value
    }
    return $values
}

# ------------------------------------------------------------------------------
# Block parameters
# ------------------------------------------------------------------------------
set array [simulate array [file join $root benches model array.sp] {} \
    {c_bl_ff c_wl_ff c_dl_ff i_pt_ua r_cell_kohm r_pc_kohm r_col_kohm c_sae_ff c_pre_ff}]

set sense [simulate sense [file join $root benches model sense.sp] \
    [dict create cbl [dict get $array c_bl_ff]f] \
    {t_sa_small_ns t_sa_large_ns split_small_mv split_large_mv e_sa_pj}]

set path [simulate path [file join $root benches model path.sp] \
    [dict create cwl [dict get $array c_wl_ff]f csae [dict get $array c_sae_ff]f \
         cpre [dict get $array c_pre_ff]f] \
    {t_ck_ns t_dec_ns t_skew_ns t_rep_ns t_inv_ns t_chain_ns t_wl_read_ns
     t_wl_write_ns v_trip e_path_read_pj e_path_write_pj c_rbl_ff c_rdl_ff}]

# ------------------------------------------------------------------------------
# Model
# ------------------------------------------------------------------------------
set params [file join $folder model_params.txt]
set out [open $params w]
puts $out "vdd $vdd"
foreach block [list $array $sense $path] {
    dict for {key value} $block { puts $out "$key $value" }
}
close $out

set binary [file join $folder model.vvp]
if {[catch {exec iverilog -g2012 -o $binary [file join $root model watbank_model.sv]} message]} {
    fail "iverilog: $message"
}
if {[catch {exec vvp -n $binary +params=$params} text]} {
    fail "vvp: $text"
}
set model [dict create]
foreach figure {read_ns split_mv replica_rc_ns t_sa_ns t_wl_ns precharge_ns
                precharge_in_low_phase read_pj write_pj} {
    if {![regexp -line "^$figure = (\\S+)" $text -> value]
        || ![string is double -strict $value]} {
        fail "model printed no $figure"
    }
    dict set model $figure $value
}

# ------------------------------------------------------------------------------
# Transistor read
# ------------------------------------------------------------------------------
set read [simulate read [file join $root benches model_read.sp] {} \
    {read_ns split_mv clk_to_wl_ns wl_to_sae_ns sae_to_dout_ns read_pj write_pj}]

# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------
puts $text
foreach block [list $array $sense $path] {
    dict for {key value} $block { puts "block: $key $value" }
}
dict for {key value} $read { puts "transistor: $key $value" }

set model_ns      [dict get $model read_ns]
set transistor_ns [dict get $read read_ns]
if {![dict get $model precharge_in_low_phase]} {
    fail "precharge of [dict get $model precharge_ns] ns does not end within the low phase"
}

set model_mv      [dict get $model split_mv]
set transistor_mv [dict get $read split_mv]
if {[catch {list [error_pct $model_ns $transistor_ns] [error_pct $model_mv $transistor_mv]} errors]} {
    fail "read delay or split: $errors"
}
puts [format "delay_error_pct = %.2f" [lindex $errors 0]]
puts [format "split_error_pct = %.2f" [lindex $errors 1]]
puts [format "model_read_ns = %.4f" $model_ns]
puts [format "transistor_read_ns = %.4f" $transistor_ns]
puts [format "model_split_mv = %.1f" [dict get $model split_mv]]
puts [format "transistor_split_mv = %.1f" [dict get $read split_mv]]
puts [format "model_read_pj = %.3f" [dict get $model read_pj]]
puts [format "transistor_read_pj = %.3f" [dict get $read read_pj]]
puts [format "model_write_pj = %.3f" [dict get $model write_pj]]
puts [format "transistor_write_pj = %.3f" [dict get $read write_pj]]
puts [format "model_precharge_ns = %.4f" [dict get $model precharge_ns]]
puts [format "model_replica_rc_ns = %.4f" [dict get $model replica_rc_ns]]
