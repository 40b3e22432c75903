# Sense amplifier offset sigma above its limit

## Failure

The sa_offset row measured 6.46 mV sigma over 30 samples at tt (schematic,
sign-off run 2), against the specification's 6 mV. On the slice's own data-line
load (mux transmission gate, bit line, data-line wire and precharge) the same
circuit gave 7.10 mV (run folder sense-layout-x-base-tt).

## Cause

The input pair at 4 um2 a device set most of the offset. The planning value of
A_VT (5 mV um) underestimates the kit's mismatch model, so the budgeted root sum
of squares of 4.5 mV was not reached even with the latch pairs at 1.5 um2.

## Fix

Five sizings were run, each with 30 fixed-seed samples at tt on the slice's load
(schematic, `signoff sim ... --samples 30`).

| Attempt | Input pair | Latch pairs | Tail | Sigma (mV) | SAE to DOUT (ns) |
|---|---|---|---|---|---|
| 1 | 8/0.5 | 3/0.5 | 4/0.15 | 7.10 | 0.61 |
| 2 | 8/0.5 | 6/0.25 | 8/0.15 | 4.99 | 0.44 |
| 3 | 16/0.5 | 6/0.25 | 8/0.15 | 3.41 | 0.44 |
| 4 | 16/0.5 | 7.5/0.2 | 12/0.15 | 3.37 | 0.39 |
| 5 | 16/0.5 | 10/0.15 | 12/0.15 | 3.12 | 0.39 |

The sense time is the slower polarity at a 60 mV split, the largest of the 30
samples. The fifth sizing was kept, because the fourth left the extracted latch
unresolved at sf_cold (see the note on the unresolved sense latch): 8 um2 for each input device, with the replica's
stand-in for the amplifier input gate doubled to match.

## Failure at the slow corners

The offset row holds at every corner. The offset bench had set its split
through 10 k sources 8 ns before SAE and read again 8.4 ns after the previous
sense enable, which read about three quarters of a read's flip point. With the
bench reading as the macro does (two read cycles 20 ns apart, the precharges
cycling, the split drawn by a current pulse on bit lines that float on their
16 cells and ending 0.5 ns before SAE), the extracted slice gave 6.10 mV sigma
over seeds 1 to 30 at ss_hot, against 6 mV (`signoff sim signoff/watbank.toml
sa_offset --corner ss_hot`, run folder mc_base_ss_ext).

## Cause

The latch NMOS at 6/0.15. The flip point was moved by a threshold shift of
10 mV on one device at a time, on the extracted slice at ss_hot (run folders
E_base): by 1.07 of the shift for an input device and 0.69 for a latch NMOS,
and by under 0.02 for the latch PMOS, the resets, the equaliser, the tail and
the output inverters (schematic, run folder Zall). The kit's mismatch is
1.62 mV on an input device, drawn as eight 2/0.5 fingers, and 5.8 mV on a latch
NMOS, drawn as two 3/0.15 units, because the kit adds mismatch for short and
narrow units. The latch NMOS thus carried 82% of the variance. The sum of the
squares gave 6.15 mV, against 6.10 mV from the samples.

## Fix

Each attempt was drawn, extracted and run without mismatch at the slow corners,
with the shifts above for its sensitivities (extracted, ss_hot). The estimate
is the root sum of squares. The resolve margin is the bench's own check 1.3 ns
after SAE, in fractions of VDD, on reads 1 mV either side of the flip point.

| Attempt | Latch NMOS | Tail | Estimate at ss_hot (mV) | Resolve margin | Result |
|---|---|---|---|---|---|
| 1 | 10/0.25, two 5 um units | 4 um | 4.28 | -0.007 at ss_hot | DOUT at 89% of VDD |
| 2 | 12/0.2, two 6 um units | 8 um | 4.27 | -0.29 at sf_cold | outputs 0.34 V apart |
| 3 | 12/0.15, two 6 um units | 8 um | 4.45 | 0.045 at sf_cold | met, 4.59 mV at ss_hot over 30 samples |
| 4 | 12/0.15, two 6 um units | 4 um | 4.30 | 0.044 at ss_hot | kept |

A longer gate lowers the kit's mismatch but raises the latch's share of the
input and slows it, so at L = 0.25 and 0.2 um a split of 1 mV was not resolved
in time at one of the slow corners. The fourth sizing keeps the tail, and so
the SAE load, of the old design. Over seeds 1 to 30 on the extracted slice it
gives 3.75 mV at tt, 4.19 mV at ss_hot, 3.17 mV at ff_cold, 2.96 mV at
sf_cold and 4.03 mV at fs_hot (`signoff sim signoff/watbank.toml sa_offset`,
run folder mcK4_all), with systematic offsets of 2.2 to 2.9 mV and every
sample resolved. The sense time at a 60 mV split rose from 0.510 to 0.525 ns
at tt and from 0.743 to 0.778 ns at ss_hot, and a sense takes 0.380 pJ at tt
against 0.359 pJ.

The leakage bench's amplifier figure moved from 954 to 1252 nA with this
change, because the SR latches of the four amplifiers came up from the
operating point holding 0 instead of 1. With the latches set alike by an
initial condition, the old and new amplifiers draw 954 and 952 nA holding 1,
and 1254 and 1252 nA holding 0 (ff_cold at 105 C, run folders b_hi to k_lo).
