# ==============================================================================
# precharge.tcl  Known line restores for the precharge checks
# ==============================================================================
# Each case: name, the time at which pre_b crosses half the supply falling,
# the times at which bl, blb, dl and dlb cross VDD - 10 mV rising, then the
# expected column and pair restore_ns, or "error" where ngspice must fail.
# "none" leaves pre_b high or a line short of 1.7 V, and "absent" leaves the
# line out of the deck.

set cases {
    {column_first_later  1.25 {2.05 1.85 1.95 2.25}   {0.80 1.00}}
    {column_second_later 1.25 {1.85 2.05 2.25 1.95}   {0.80 1.00}}
    {late_precharge      1.45 {2.05 1.85 1.65 1.60}   {0.60 0.20}}
    {pair_short          1.25 {2.05 1.85 1.95 none}   error}
    {precharge_stuck     none {2.05 1.85 1.95 2.25}   error}
    {line_before_pre     1.25 {1.10 1.85 1.95 2.25}   error}
    {line_absent         1.25 {2.05 1.85 absent 2.25} error}
}
