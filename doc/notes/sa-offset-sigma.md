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
