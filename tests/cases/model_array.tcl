# ==============================================================================
# model_array.tcl  Known block parameters for the array measures
# ==============================================================================
# Each case: name, the known parameters that shape the waveforms, changes to
# the deck, the run length, then the expected {figure value tolerance} or
# {error figure ...}. The deck's changes drop a source (no_<source>) or hold a
# node still (flat_<node>).

set known {
    supply 1.8  c_sae_ff 25  c_pre_ff 30  c_bl_ff 28  c_wl_ff 47  c_dl_ff 51
    i_pt_ua 130  r_cell_kohm 23  r_pc_kohm 15  r_col_kohm 12  v_bl_low_mv 600
    dl_start 1.75
}
set known_low [dict merge $known {
    supply 1.6  c_bl_ff 20  c_dl_ff 70  i_pt_ua 60  r_cell_kohm 40  r_pc_kohm 9
    r_col_kohm 5  v_bl_low_mv 450  dl_start 1.5
}]

# Every figure of a parameter set, capacitances to 0.1 fF and the rest to 0.5%
proc expected {parameters} {
    set wants {}
    foreach name {c_sae_ff c_pre_ff c_bl_ff c_wl_ff c_dl_ff i_pt_ua r_cell_kohm
                  r_pc_kohm r_col_kohm v_bl_low_mv} {
        set value [dict get $parameters $name]
        set tolerance [expr {[string match c_* $name] ? 0.1 : 0.005 * abs($value)}]
        lappend wants [list $name $value $tolerance]
    }
    return $wants
}

set cases [list \
    [list nominal $known {} 46n [expected $known]] \
    [list low_supply $known_low {} 46n [expected $known_low]] \
    [list no_vsae $known no_vsae 46n {error c_sae_ff}] \
    [list flat_wl1 $known flat_wl1 46n {error r_cell_kohm}] \
    [list flat_pre_b $known flat_pre_b 46n {error r_pc_kohm}] \
    [list no_dl $known no_dl 46n {error r_col_kohm}] \
    [list short_run $known {} 40n {error c_sae_ff c_pre_ff c_bl_ff c_wl_ff c_dl_ff
        i_pt_ua r_cell_kohm r_pc_kohm r_col_kohm}] \
]
