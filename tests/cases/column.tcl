# ==============================================================================
# column.tcl  Known cycles for the column bench's measures
# ==============================================================================
# Cycles start every 12 ns from 4 ns as in the bench. Writes are cycles 1 to 8
# and 11, reads are 9, 10 and 12. Each case gives the word-line time of every
# write in ns (wen rising to the word line falling), then for each read the
# data-line split at SAE with the read's own data positive (mV), SAE after
# the word line (ns) and the word-line pulse (ns). A fault, if any, follows.
# The expected split_mv, wl_to_sae_ns, wl_on_ns and write_on_ns close the
# case, or "error" where the run must fail.

set cases {
    {smallest_in_10 {5.0 5.0 5.0 5.0 4.2 5.0 5.0 5.0 5.0}
        {{180 0.30 0.70} {150 0.40 0.65} {170 0.35 0.80}} {}
        {150 0.40 0.80 4.2}}
    {smallest_in_12 {5.0 5.0 5.0 5.0 5.0 5.0 5.0 5.0 4.4}
        {{180 0.45 0.90} {170 0.40 0.65} {140 0.35 0.60}} {}
        {140 0.45 0.90 4.4}}
    {smallest_in_9  {4.6 5.0 5.0 5.0 5.0 5.0 5.0 5.0 5.0}
        {{120 0.30 0.70} {170 0.20 0.85} {160 0.55 0.60}} {}
        {120 0.55 0.85 4.6}}
    {wrong_data_10  {5.0 5.0 5.0 5.0 5.0 5.0 5.0 5.0 5.0}
        {{180 0.30 0.70} {-150 0.30 0.70} {170 0.30 0.70}} {}
        {-150 0.30 0.70 5.0}}
    {missing_sae_10 {5.0 5.0 5.0 5.0 5.0 5.0 5.0 5.0 5.0}
        {{180 0.30 0.70} {150 0.30 0.70} {170 0.30 0.70}} {no_sae 10}
        error}
    {unended_write_3 {5.0 5.0 11.0 5.0 5.0 5.0 5.0 5.0 5.0}
        {{180 0.30 0.70} {150 0.30 0.70} {170 0.30 0.70}} {}
        error}
    {missing_dlb    {5.0 5.0 5.0 5.0 5.0 5.0 5.0 5.0 5.0}
        {{180 0.30 0.70} {150 0.30 0.70} {170 0.30 0.70}} {no_node dlb}
        error}
}
