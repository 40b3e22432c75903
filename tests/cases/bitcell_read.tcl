# ==============================================================================
# bitcell_read.tcl  Known cell current and storage nodes for the read bench
# ==============================================================================
# Each case: name, waves by source (i_cell out of bl, q, qb), run length, then
# the expected {figure value tolerance} or {error figure ...}. Sources left out
# are left out of the deck. The current ramps so that a read taken at another
# time than 2.5 ns shows.

set current "pwl(0 0 0.5n 0 2n 60u 3n 100u)"
set reverse "pwl(0 0 0.5n 0 2n -60u 3n -100u)"
set q_early "pwl(0 0 0.3n 0.5 0.45n 0 1n 0.145 1.5n 0.05 2.5n 0.09 3n 0.05)"
set q_late  "pwl(0 0 0.3n 0.5 0.45n 0 1n 0.09 1.5n 0.05 2.5n 0.145 3n 0.05)"
set qb_sag  "pwl(0 1.8 2n 1.8 3n 1.7)"

set good [list i_cell $current q $q_early qb $qb_sag]
set wants_good {{iread_ua 80 0.5} {q_peak_mv 145 1} {qb_end_mv 1710 1}}

set cases [list \
    [list early_peak $good 3n $wants_good] \
    [list late_peak [list i_cell $current q $q_late qb $qb_sag] 3n $wants_good] \
    [list current_into_bl [list i_cell $reverse q $q_early qb $qb_sag] 3n \
        {{iread_ua -80 0.5} {q_peak_mv 145 1} {qb_end_mv 1710 1}}] \
    [list no_storage_node [list i_cell $current qb $qb_sag] 3n {error q_peak_mv}] \
    [list no_bitline_source [list q $q_early qb $qb_sag] 3n {error iread_ua}] \
    [list short_run $good 2n {error iread_ua qb_end_mv}] \
]
