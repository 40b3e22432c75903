# ==============================================================================
# sa_offset.tcl  Stand-in latches for the offset search
# ==============================================================================
# Each case: name, the stand-in's flip point after a read of high data and
# after one of low data (mV on dl - dlb), its output swing as a fraction of
# the rails, its time constant, the fraction of the drawn split that reaches
# the lines, a node left out (no_dout, no_outl), then the offset_mv expected,
# or "error" where the run must fail. A swing of 0 never resolves, and 1 ns
# leaves the outputs about 70% of the way to the rails at the sample time.
# The search ends within 0.12 mV of the drawn flip point, so within 0.12 mV
# times the gain on the lines.

set cases {
    {high_larger      3.30   -1.40  1  50p  1.0   {}       3.30}
    {low_larger       1.10   -4.60  1  50p  1.0   {}      -4.60}
    {negative_tens  -27.50  -12.30  1  50p  1.0   {}     -27.50}
    {positive_tenths  0.20    0.55  1  50p  1.0   {}       0.55}
    {light_lines      5.20   -2.10  1  50p  0.8   {}       5.20}
    {heavy_lines     -6.40    1.30  1  50p  1.25  {}      -6.40}
    {never_resolves   3.30   -1.40  0  50p  1.0   {}       error}
    {slow_latch       3.30   -1.40  1  1n   1.0   {}       error}
    {beyond_range    75.00   -1.40  1  50p  1.0   {}       error}
    {missing_output   3.30   -1.40  1  50p  1.0   no_dout  error}
    {missing_outl     3.30   -1.40  1  50p  1.0   no_outl  error}
}

# Figures of every resolved case: a stand-in that settles fully gives a
# resolve margin of 0.1, 10 k on the amplifier supply draws 0.702 pC over
# each 3.9 ns sense window (1.2636 pJ at 1.8 V), and 1 fF on SAE reads 1 fF.
set resolve_margin 0.1
set iterations     18
set sense_pj       1.2636
set sae_ff         1.0
