# ==============================================================================
# read_timing.tcl  Known waveforms for the read bench's timing checks
# ==============================================================================
# Four cycles with edges at 20, 40, 60 and 80 ns, the clock crossing 50% 0.05 ns
# after each: a write of 1111, a read of it, a write of 0000 and a read of 0000
# in the next row. Levels are at 1.8 V. Each case gives its waveforms by node
# and the figures expected, or "error" where the run must fail.

set timing_accesses {{w 15 3 15} {r 15 3 15} {w 14 3 0} {r 14 3 0}}

# Supply load: 2 mA in the writes and 1 mA in the reads, so a read costs 36 pJ
# and a write 72 pJ over its 20 ns cycle.
set load "pwl(0 2m 39.99n 2m 40n 1m 59.99n 1m 60n 2m 79.99n 2m 80n 1m 100n 1m)"

# Block supply currents, constant through each cycle: the read value in the
# reads and the write value in the writes. 0.05 mA over 20 ns at 1.8 V is 1.8 pJ.
proc block_load {read write} {
    set read  [expr {[string trimright $read m] * 1e-3}]
    set write [expr {[string trimright $write m] * 1e-3}]
    return "pwl(0 $write 39.99n $write 40n $read 59.99n $read 60n $write 79.99n $write 80n $read 100n $read)"
}

# Loads of the six blocks in the read bench's order, as i_<block> waveforms
proc block_loads {reads writes} {
    set loads {}
    foreach block {sa rep ctrl dec slice array} read $reads write $writes {
        lappend loads i_$block [block_load $read $write]
    }
    return $loads
}

# Cycle 2 reads row 15: word line 41.0 to 42.0 ns, SAE at 41.5 ns, 200 mV on
# the data lines. Cycle 4 reads row 14: word line 81.0 to 82.5 ns, SAE at
# 81.8 ns, 150 mV of the other sign, DOUT falling from 82.0 to 82.2 ns.
# The writes open row 15 from 21.0 to 22.5 ns and row 14 from 61.0 to 61.8 ns,
# with wen rising at 21.2 and 61.3 ns.
set base [dict create \
    wlen "pwl(0 0 40.75n 0 40.85n 1.8 42n 1.8 42.1n 0 80.55n 0 80.65n 1.8 82.5n 1.8 82.6n 0)" \
    {*}[block_loads {0.05m 0.10m 0.15m 0.20m 0.25m 0.30m} \
                    {0.10m 0.05m 0.30m 0.20m 0.90m 0.45m}] \
    wl15 "pwl(0 0 20.95n 0 21.05n 1.8 22.45n 1.8 22.55n 0 40.95n 0 41.05n 1.8 41.95n 1.8 42.05n 0)" \
    wl14 "pwl(0 0 60.95n 0 61.05n 1.8 61.75n 1.8 61.85n 0 80.95n 0 81.05n 1.8 82.45n 1.8 82.55n 0)" \
    wen  "pwl(0 0 21.15n 0 21.25n 1.8 22.6n 1.8 22.7n 0 61.25n 0 61.35n 1.8 62n 1.8 62.1n 0)" \
    wl3  "pwl(0 0 60n 0 60.5n 0.05 61n 0)" \
    sae  "pwl(0 0 41.45n 0 41.55n 1.8 43n 1.8 43.1n 0 60n 0 60.5n 0.09 61n 0 81.75n 0 81.85n 1.8 83n 1.8 83.1n 0)" \
    dl   "pwl(0 1.8 80n 1.8 81.5n 1.65 85n 1.65 85.1n 1.8)" \
    dlb  "pwl(0 1.8 40n 1.8 41.5n 1.6 45n 1.6 45.1n 1.8)" \
    dout "pwl(0 0 42n 0 42.2n 1.8 82n 1.8 82.2n 0)" \
    dout2 "pwl(0 0 42n 0 42.2n 1.8 65n 1.8 65.1n 1.62 65.2n 1.8 82n 1.8 82.2n 0)" \
]

# WLEN rises 0.75 ns after the clock in cycle 2 and 0.55 ns after it in
# cycle 4, with the word line 0.2 and 0.4 ns after WLEN. The blocks add up to
# 1.05 mA in the reads, so the reads differ from the total by 1.8 pJ, and to
# the whole 2 mA in the writes.
set timing_expected {
    split_mv 150 clk_to_wl_ns 0.95 wl_to_sae_ns 0.8 sae_to_dout_ns 0.38
    read_ns 2.13 wl_on_ns 1.5 write_on_ns 0.5 glitch_mv 50 sae_write_pct 5 dout_write_pct 10
    read_pj 36 write_pj 72 clk_to_wlen_ns 0.75 wlen_to_wl_ns 0.4
    read_sa_pj 1.8 read_rep_pj 3.6 read_ctrl_pj 5.4 read_dec_pj 7.2 read_slice_pj 9.0 read_array_pj 10.8
    write_sa_pj 3.6 write_rep_pj 1.8 write_ctrl_pj 10.8 write_dec_pj 7.2 write_slice_pj 32.4 write_array_pj 16.2
    unsplit_pj 1.8
}

# Worst word-line pulse, word line to SAE, split and write drive in the first
# read or write instead
set early [dict merge $base [dict create \
    wl15 "pwl(0 0 20.95n 0 21.05n 1.8 21.55n 1.8 21.65n 0 40.95n 0 41.05n 1.8 42.95n 1.8 43.05n 0)" \
    sae  "pwl(0 0 42.05n 0 42.15n 1.8 43n 1.8 43.1n 0 60n 0 60.5n 0.09 61n 0 81.75n 0 81.85n 1.8 83n 1.8 83.1n 0)" \
    dlb  "pwl(0 1.8 40n 1.8 42.1n 1.7 45n 1.7 45.1n 1.8)" \
]]
set early_expected [dict merge $timing_expected \
    [dict create split_mv 100 wl_to_sae_ns 1.1 wl_on_ns 2.0 write_on_ns 0.4]]

# SAE held low in the second read
set no_sae [dict merge $base [dict create \
    sae "pwl(0 0 41.45n 0 41.55n 1.8 43n 1.8 43.1n 0 100n 0)"]]

# DOUT never falls in the second read
set no_dout [dict merge $base [dict create dout "pwl(0 0 42n 0 42.2n 1.8)"]]

# Data lines swapped in every slice, so both reads sense the wrong polarity
set swapped [dict merge $base [dict create dl [dict get $base dlb] dlb [dict get $base dl]]]
set swapped_expected [dict merge $timing_expected [dict create split_mv -200]]

# The word line of the second read is missing from the waveforms
set no_wordline [dict remove $base wl14]

# Other loads, adding up to the whole 1 mA in the reads and to 2.1 mA in the
# writes, so the writes now differ from the total, by 3.6 pJ
set traded [dict merge $base [block_loads {0.10m 0.05m 0.15m 0.20m 0.30m 0.20m} \
                                          {0.05m 0.10m 0.30m 0.25m 0.90m 0.50m}]]
set traded_expected [dict merge $timing_expected [dict create \
    read_sa_pj 3.6 read_rep_pj 1.8 read_ctrl_pj 5.4 read_dec_pj 7.2 read_slice_pj 10.8 read_array_pj 7.2 \
    write_sa_pj 1.8 write_rep_pj 3.6 write_ctrl_pj 10.8 write_dec_pj 9.0 write_slice_pj 32.4 write_array_pj 18.0 \
    unsplit_pj 3.6]]

# The replica's supply source is missing
set no_replica_supply [dict remove $base i_rep]

set timing_cases [list \
    [list timing_late    $base    $timing_expected] \
    [list timing_early   $early   $early_expected] \
    [list swapped_lines  $swapped $swapped_expected] \
    [list missing_sae    $no_sae  error] \
    [list missing_dout   $no_dout error] \
    [list missing_wordline $no_wordline error] \
    [list energy_traded  $traded  $traded_expected] \
    [list missing_supply $no_replica_supply error] \
]
