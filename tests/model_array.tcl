#!/usr/bin/env tclsh
# ==============================================================================
# model_array.tcl  Runs the model bench's array measures on known waveforms
# ==============================================================================
# Usage: tclsh tests/model_array.tcl
# A case that misses is printed as MISS. It fails the run unless tests/misses
# lists it with its reason.

set root [file dirname [file dirname [file normalize [info script]]]]
source $root/tests/harness.tcl
source $root/tests/known_answer.tcl
source $root/tests/cases/model_array.tcl

# ------------------------------------------------------------------------------
# Deck around the bench's measures
# ------------------------------------------------------------------------------
# Currents flow through 0 V meters of the bench's source names, as triangles
# whose area is the known charge, with pulses of other sizes outside each
# window. Node voltages are ramps whose crossings give the known delays.
proc triangle {start width charge} {
    set peak [expr {2.0 * $charge / $width}]
    return [format "%gn 0 %gn %gu %gn 0" $start [expr {$start + $width / 2}] $peak \
                [expr {$start + $width}]]
}

proc write_case {path known changes stop} {
    global root
    dict with known {}
    set half [expr {$supply / 2}]
    set low  [expr {$v_bl_low_mv / 1000.0}]

    # Charges in fC and widths in ns, so peaks come out in uA
    set q_sae   [expr {$c_sae_ff * $supply}]
    set q_pre   [expr {$c_pre_ff * $supply}]
    set q_bl    [expr {$c_bl_ff * 0.3}]
    set q_wl    [expr {$c_wl_ff * $supply}]
    set q_bl_dl [expr {($c_bl_ff + $c_dl_ff) * 0.3}]
    set waves [dict create \
        vsae  "pwl(0 0 [triangle 3.0 0.5 -$q_sae] [triangle 4.2 0.4 [expr {0.5 * $q_sae}]])" \
        vpre  "pwl(0 0 [triangle 5.0 1.0 -$q_pre] [triangle 20.1 0.5 $q_pre])" \
        vwl0  "pwl(0 0 [triangle 14.0 1.0 -$q_wl] [triangle 18.1 0.5 $q_wl])" \
        vbl0  "pwl(0 0 [triangle 8.0 0.5 $q_bl] [triangle 12.0 0.5 -$q_bl]\
               15n 0 15.5n -[expr {0.8 * $i_pt_ua}]u 16n -[expr {0.9 * $i_pt_ua}]u\
               17.9n -[expr {1.1 * $i_pt_ua}]u 18.4n 0 [triangle 37.0 2.0 $q_bl_dl])"]

    # Cell and precharge delays from R C ln 2, in ns
    set cell_delay [expr {0.6931 * $r_cell_kohm * $c_bl_ff * 1e-3}]
    set pc_delay   [expr {0.6931 * $r_pc_kohm * $c_bl_ff * 1e-3}]
    set col_delay  [expr {$r_col_kohm * $c_dl_ff * 1e-3}]

    # blb1 swings at 2 V/ns and crosses its thresholds the known delays after
    # wl1 and pre_b cross half supply (25.5 and 28.5 ns)
    set slope 2.0
    set fall_start [expr {25.5 + $cell_delay - $half / $slope}]
    set fall_end   [expr {$fall_start + ($supply - $low) / $slope}]
    set rise_start [expr {28.5 + $pc_delay - ($supply - $low) / 2 / $slope}]
    set rise_end   [expr {$rise_start + ($supply - $low) / $slope}]
    set blb1 [format "pwl(0 %g %gn %g %gn %g %gn %g %gn %g)" $supply $fall_start $supply \
                  $fall_end $low $rise_start $low $rise_end $supply]
    set wl1    "pwl(0 0 25.4n 0 25.6n $supply 27n $supply 27.2n 0)"
    set pre_b  "pwl(0 0 5n 0 5.2n $supply 20n $supply 20.2n 0 24n 0 24.2n $supply\
                28.4n $supply 28.6n 0 32n 0 32.2n $supply)"

    # dl falls from 37.01 ns at the slope that takes col_delay for 63% of 0.3 V
    set dl_slope [expr {0.3 * 0.6321 / $col_delay}]
    set dl_end [expr {$dl_start - 0.5}]
    set dl [format "pwl(0 %g 37.01n %g %gn %g)" $dl_start $dl_start \
                [expr {37.01 + 0.5 / $dl_slope}] $dl_end]

    if {"flat_wl1" in $changes}  { set wl1 0 }
    if {"flat_pre_b" in $changes} { set pre_b $supply }

    set out [open $path w]
    puts $out "model array measure case"
    puts $out ".subckt case_slice"
    if {"no_dl" ni $changes} { puts $out "vdl dl 0 $dl" }
    puts $out ".ends case_slice"
    puts $out "xs case_slice"
    puts $out "vdd vdd 0 pwl(0 0 2n $supply)"
    dict for {meter wave} $waves {
        if {"no_$meter" in $changes} continue
        puts $out "$meter meter_$meter 0 0"
        puts $out "i_$meter 0 meter_$meter $wave"
    }
    puts $out "vwl1 wl1 0 $wl1"
    puts $out "vblb1 blb1 0 $blb1"
    puts $out "vpre_b pre_b 0 $pre_b"
    puts $out ".control"
    puts $out "tran 0.01n $stop"
    puts $out ".endc"
    puts $out ".include [measure_file $root model_array.sp]"
    puts $out ".end"
    close $out
}

# ------------------------------------------------------------------------------
# Cases
# ------------------------------------------------------------------------------
run_known_cases $root model_array $cases
