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

| Attempt | Latch NMOS | Tail | Estimate at ss_hot (mV) | Least resolve margin | Result |
|---|---|---|---|---|---|
| 1 | 10/0.25, two 5 um units | 4 um | 4.28 | -0.007 at ss_hot | DOUT at 89% of VDD |
| 2 | 12/0.2, two 6 um units | 8 um | 4.27 | -0.29 at sf_cold | outputs 0.34 V apart |
| 3 | 12/0.15, two 6 um units | 8 um | 4.45 | 0.045 at sf_cold | 4.59 mV at ss_hot over 30 samples |
| 4 | 12/0.15, two 6 um units | 4 um | 4.30 | 0.044 at ss_hot | -0.35 at ss, 1.62 V, -40 C |
| 5 | as 4, DOUT driver PMOS 1.68/0.18 | 4 um | 4.30 | 0.034 at ss, 1.62 V, -40 C | kept |

A longer gate lowers the kit's mismatch but raises the latch's share of the
input and slows it, so at L = 0.25 and 0.2 um a split of 1 mV was not resolved
in time at one of the slow corners. The fourth sizing keeps the tail, and so
the SAE load, of the old design. At the slow, low-supply, cold crossing it
decided late enough that DOUT had reached only 84% of VDD by the sample time
after a rising edge (run folder x_xss), where the old amplifier had passed by
0.016. The DOUT driver's PMOS went from 0.84/0.15 to 1.68/0.18, which gives
half as much again of the drive and leaks 4 nA off at ff and 105 C against
75 nA. A stronger latch PMOS or tail did not mend the crossing.

The fifth sizing resolves at every corner and both crossings, with margins of
0.074 at ss_hot and 0.034 at the cold crossing, where the own row
sa_resolve_cold now holds it. Over seeds 1 to 30 on the extracted slice the
fourth sizing gave 3.75 mV at tt, 4.19 mV at ss_hot, 3.17 mV at ff_cold,
2.96 mV at sf_cold and 4.03 mV at fs_hot (`signoff sim signoff/watbank.toml
sa_offset`, run folder mcK4_all), and the fifth 4.04, 4.58, 3.38, 3.17 and
4.28 mV (CI run at 3f5d026). The fifth gives systematic offsets of 2.0 to
2.9 mV, and the sense time at a 60 mV split rose from 0.510 to 0.541 ns at tt
and from 0.743 to 0.800 ns at ss_hot (run folder fin_corners). A sense takes
0.383 pJ at tt in the offset bench against 0.359 pJ. Over a whole read cycle of the read
bench at tt the four amplifiers take 1.87 pJ against 1.69 pJ, and the macro
bench gives 261.3 uW against 255.6 uW (CI runs at 3f5d026 and 0902e39). The
offset bench's energy window, which ends 3.5 ns after SAE, holds about 0.1 pJ of
that rise.

The old amplifier's leakage at ff_cold and 105 C depended on the data held
by its SR latch: the four DOUT drivers' PMOS at 0.84/0.15 leaked 75 nA each
while DOUT was low, so the amplifiers drew 954 nA holding 1 and 1254 nA
holding 0 (run folders b_hi and b_lo). The leakage bench reads whichever
state the operating point gives, which was 1 for the old amplifier and 0 for
the new one. With the 1.68/0.18 driver they draw 968 nA holding 0, and the
macro 10.29 nA a bit, against the 10.21 nA a bit listed before (run folder
fin_leak).
