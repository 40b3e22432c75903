# ==============================================================================
# bitcell_write.tcl  Known cell flips for the write checks
# ==============================================================================
# Each case: name, the word line's two pulses {rise fall} as crossings of half
# the supply, the two flips {time held_mv} at which q and qb cross and the
# level in mV that the written low side then holds, then the expected flip_ns
# and low_end_mv of each write, or "error" where ngspice must fail. A third
# entry in a flip returns the cell at that time, and "none" drops a pulse or
# flip. "absent" in the last field leaves qb out of the cell.

set cases {
    {nominal          {{1.25 3.25} {6.25 8.25}} {{1.70 2.0} {6.85 3.0}}
        {{0.45 0.60} {2.0 3.0}}}
    {slow_first       {{1.25 3.25} {6.25 8.25}} {{2.05 2.0} {6.55 3.0}}
        {{0.80 0.30} {2.0 3.0}}}
    {slow_second      {{1.25 3.25} {6.25 8.25}} {{1.55 2.0} {7.05 3.0}}
        {{0.30 0.80} {2.0 3.0}}}
    {late_word_line   {{1.45 3.25} {6.25 8.25}} {{1.70 2.0} {6.85 3.0}}
        {{0.25 0.60} {2.0 3.0}}}
    {flip_back_second {{1.25 3.25} {6.25 8.25}} {{1.70 2.0} {6.85 3.0 9.5}}
        {{0.45 0.60} {2.0 1800}}}
    {flip_after_pulse {{1.25 3.25} {6.25 8.25}} {{3.60 2.0} {6.85 3.0}} error}
    {no_second_pulse  {{1.25 3.25} none}        {{1.70 2.0} {6.85 3.0}} error}
    {no_first_flip    {{1.25 3.25} {6.25 8.25}} {none {6.85 3.0}}       error}
    {cell_without_qb  {{1.25 3.25} {6.25 8.25}} {{1.70 2.0} {6.85 3.0}} error absent}
}
