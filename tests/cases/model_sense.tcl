# ==============================================================================
# model_sense.tcl  Known sense times, splits and charge for the sense measures
# ==============================================================================
# Each case: name, the known values that shape the waveforms, changes to the
# deck, the run length, then the expected {figure value tolerance} or
# {error figure ...}. Sense times are given per read (2 and 4 fall, 3 and 5
# rise), and each figure is the slower read of its pair.

set known {
    supply 1.8  t_2 0.60  t_3 0.50  t_4 0.55  t_5 0.45
    dl_2 1.70  dlb_2 1.79  dl_4 1.40  dlb_4 1.78  q_fall 0.2  q_rise 0.3
}
set rise_slower [dict merge $known {t_2 0.50 t_3 0.60 t_4 0.45 t_5 0.55}]
set swapped [dict merge $known {dl_2 1.79 dlb_2 1.70 q_fall 0.3 q_rise 0.2}]

set wants_known {
    {t_sa_small_ns 0.60 0.005} {t_sa_large_ns 0.55 0.005}
    {split_small_mv 90 0.5} {split_large_mv 380 0.5} {e_sa_pj 0.45 0.002}
}
set all_figures {t_sa_small_ns t_sa_large_ns split_small_mv split_large_mv e_sa_pj}

set cases [list \
    [list fall_slower $known {} 107n $wants_known] \
    [list rise_slower $rise_slower {} 107n $wants_known] \
    [list split_reversed $swapped {} 107n {
        {t_sa_small_ns 0.60 0.005} {t_sa_large_ns 0.55 0.005}
        {split_small_mv -90 0.5} {split_large_mv 380 0.5} {e_sa_pj 0.45 0.002}}] \
    [list no_dout_rise_3 $known no_dout_rise_3 107n {error t_sa_small_ns}] \
    [list no_sae_4 $known no_sae_4 107n {error t_sa_large_ns split_large_mv}] \
    [list no_dlb $known no_dlb 107n {error split_small_mv split_large_mv}] \
    [list no_vdds $known no_vdds 107n {error e_sa_pj}] \
    [list short_run $known {} 100n [concat error $all_figures]] \
]
