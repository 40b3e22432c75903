# ==============================================================================
# read_checks.tcl  Known DOUT waveforms for the macro bench's read checks
# ==============================================================================
# Each case: name, accesses, DOUT PWL per bit, storage-node levels by cell
# {row column volts}, then the expected errors and read_ns, or "error" where
# ngspice must report the missing input. Edges are at 20 ns and 40 ns, and the
# clock crosses 50% 0.05 ns after each.

set read_pair {{r 0 0 15} {r 1 0 0}}
set nodes_good {
    {0 0 1.8} {0 4 1.8} {0 8 1.8} {0 12 1.8}
    {1 0 0}   {1 4 0}   {1 8 0}   {1 12 0}
}
set fast  "pwl(0 0 21n 0 22n 1.8 41n 1.8 42n 0)"
set slow2 "pwl(0 0 21n 0 22n 1.8 43n 1.8 44n 0)"
set slow1 "pwl(0 0 22n 0 23n 1.8 41n 1.8 42n 0)"

set cases [list \
    [list slow_second $read_pair [list $fast $fast $fast $slow2] $nodes_good 0 3.85] \
    [list slow_first  $read_pair [list $fast $fast $fast $slow1] $nodes_good 0 2.85] \
    [list stuck_bit   $read_pair [list $fast $fast 0 $fast] $nodes_good 1 18.95] \
    [list flipped_node $read_pair [list $fast $fast $fast $fast] \
        [lreplace $nodes_good 6 6 {1 8 1.8}] 1 1.85] \
    [list missing_output $read_pair [list $fast $fast $fast {}] $nodes_good error error] \
]
