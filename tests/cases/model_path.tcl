# ==============================================================================
# model_path.tcl  Known path times, replica lines and charge for the path measures
# ==============================================================================
# Each case: name, the known values that shape the waveforms, changes to the
# deck, the run length, then the expected {figure value tolerance} or
# {error figure ...}. Times are in ns after the clock edge of reads 1 and 3,
# and each path figure is the slower read of the two.

set known {
    supply 1.8
    ck_1 0.95 dec_1 0.50 skew_1 0.010 rep_1 0.15 inv_1 0.10 chain_1 0.12 on_1 0.70
    ck_3 0.90 dec_3 0.60 skew_3 0.020 rep_3 0.12 inv_3 0.08 chain_3 0.14 on_3 0.65
    trip_1 0.80 trip_3 0.75 write_on 9.0
    c_rbl 10 c_rdl 25 dl_trip 0.2
    q_write 1.0 q_read 0.8
}
set reads_swapped [dict merge $known {
    ck_1 0.90 dec_1 0.60 skew_1 0.020 rep_1 0.12 inv_1 0.08 chain_1 0.14 on_1 0.65
    ck_3 0.95 dec_3 0.50 skew_3 0.010 rep_3 0.15 inv_3 0.10 chain_3 0.12 on_3 0.70
    trip_1 0.75 trip_3 0.80
}]
set heavy_data_line [dict merge $known {c_rbl 8 c_rdl 40 dl_trip 0.1}]

set wants_known {
    {t_ck_ns 0.95 0.003} {t_dec_ns 0.60 0.003} {t_skew_ns 0.020 0.003}
    {t_rep_ns 0.15 0.003} {t_inv_ns 0.10 0.003} {t_chain_ns 0.14 0.003}
    {t_wl_read_ns 0.70 0.003} {t_wl_write_ns 9.0 0.003} {v_trip 0.75 0.005}
    {c_rbl_ff 10 0.2} {c_rdl_ff 25 0.5} {e_path_write_pj 1.8 0.01} {e_path_read_pj 1.44 0.01}
}
set all_figures {t_ck_ns t_dec_ns t_skew_ns t_rep_ns t_inv_ns t_chain_ns t_wl_read_ns
                 t_wl_write_ns v_trip e_path_read_pj e_path_write_pj c_rbl_ff c_rdl_ff}

set cases [list \
    [list reads_as_known $known {} 81n $wants_known] \
    [list reads_swapped $reads_swapped {} 81n $wants_known] \
    [list heavy_data_line $heavy_data_line {} 81n \
        [concat [lrange $wants_known 0 8] {{c_rbl_ff 8 0.2} {c_rdl_ff 40 0.8}} \
             [lrange $wants_known 11 12]]] \
    [list no_done_3 $known no_done_3 81n {error t_inv_ns t_chain_ns}] \
    [list no_sae_1 $known no_sae_1 81n {error t_chain_ns}] \
    [list no_data_line $known no_data_line 81n {error c_rbl_ff c_rdl_ff}] \
    [list locked_lines $known locked_lines 81n {error c_rbl_ff c_rdl_ff}] \
    [list no_write_line $known no_write_line 81n {error t_wl_write_ns}] \
    [list short_run $known {} 75n [concat error $all_figures]] \
]
