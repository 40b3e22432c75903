# ==============================================================================
# leakage.tcl  Known block currents for the leakage measures
# ==============================================================================
# Each case: name, block currents in nA through the macro's 0 V sources (vm_*),
# an unmetered current from vdd, the run length, then the expected
# {figure value tolerance} or {error figure ...}. Every current is ten times
# its value until 190 ns and settles by 199 ns, so an average taken outside
# 200 to 220 ns shows. A block left out has no source.

set blocks_ci {ctrl 27.76 dec 721.5 array 32.99 avss 36.11 slice -17.13 sa 953.7 rep 895.0}
set blocks_mixed {ctrl 5 dec 10 array 40 avss 25 slice 60 sa 1 rep 2}
set all_figures {leak_na_per_bit leak_ctrl_na leak_dec_na leak_cells_na
    leak_bitlines_na leak_slice_own_na leak_sa_na leak_rep_na}

set cases [list \
    [list idle_ci $blocks_ci 100 220n {
        {leak_na_per_bit 10.742 0.001} {leak_ctrl_na 27.76 0.01} {leak_dec_na 721.5 0.01}
        {leak_cells_na 32.99 0.01} {leak_bitlines_na 3.12 0.01} {leak_slice_own_na -20.25 0.01}
        {leak_sa_na 953.7 0.01} {leak_rep_na 895.0 0.01}}] \
    [list idle_mixed $blocks_mixed 2417 220n {
        {leak_na_per_bit 10.0 0.001} {leak_ctrl_na 5 0.01} {leak_dec_na 10 0.01}
        {leak_cells_na 40 0.01} {leak_bitlines_na -15 0.01} {leak_slice_own_na 75 0.01}
        {leak_sa_na 1 0.01} {leak_rep_na 2 0.01}}] \
    [list no_replica_meter [dict remove $blocks_ci rep] 100 220n {error leak_rep_na}] \
    [list no_array_meter [dict remove $blocks_ci array] 100 220n \
        {error leak_cells_na leak_bitlines_na leak_slice_own_na}] \
    [list run_short_of_window $blocks_ci 100 210n [concat error $all_figures]] \
    [list run_before_window $blocks_ci 100 150n [concat error $all_figures]] \
]
