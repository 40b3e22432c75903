# Sense latch equaliser and the previous read's split

## Failure

The two PMOS that reset xl and xr to vdd were replaced by one 0.42/0.15 PMOS
between xl and xr, gated by SAE, drawn on the amplifier's axis above the SAE
track. The rest of the sizing was unchanged. On the extracted slice at tt the
energy fell from 0.584 to 0.398 pJ a sense, but 2 of 30 offset searches ended
without a flip point (run eq_a_slice_mc, `signoff sim signoff/slice.toml
sa_offset --corner tt --samples 30 -j 3`), so the row gave no sigma. In both
samples the reads 1 mV either side of the point found did not give opposite
data.

Without mismatch the equaliser met the resolution and sense time at the five
corners (run eq_a_slice_corners, `--samples 0`). The figures are listed below
next to those of the circuit with the xl and xr resets.

| Corner | Offset (mV) | SAE to DOUT (ns) | Energy (pJ) | Resolve margin | Energy with resets (pJ) |
|---|---|---|---|---|---|
| tt | 1.29 | 0.496 | 0.398 | 0.100 | 0.584 |
| ss_hot | 0.35 | 0.724 | 0.262 | 0.068 | 0.458 |
| ff_cold | 1.99 | 0.357 | 0.597 | 0.100 | 0.706 |
| sf_cold | -1.99 | 0.658 | 0.206 | 0.076 | 0.378 |
| fs_hot | 1.29 | 0.626 | 0.348 | 0.100 | 0.487 |

## Cause

The search gives both reads of a run the same split, so near the flip point the
first read is nearly metastable. With the equaliser, xl, xr and tail recover
from that read in weak inversion through the latch NMOS, and the level they
reach by the next read depends on how far the first read had discharged them.
The flip point therefore follows the size of the previous read's split. With
the first read fixed at +100 mV (scratch copies of each sample's run) the flip
points moved by up to 11.7 mV (sample 22, +4.10 mV after a read at its own
split and -7.62 mV after a 100 mV read), and the sigma over the 30 samples was
4.44 mV. The sign of the previous read's data mattered much less. With the
first read fixed at +100 and -100 mV the flip point moved by 0.23 mV, one step
of the search, without mismatch and in samples 4, 10 and 28.

The circuit with the xl and xr resets also depends on the previous read's split
on the extracted slice, but less. In sample 16 its flip point was +3.87 mV after
a read at its own split and -4.34 mV after a 100 mV read. With the first read
fixed at +100 mV its sigma over the same 30 samples was 4.37 mV, against 4.44 mV
with the equaliser, so after a full read the two circuits hold the same offset.

## Fix

The equaliser was first not kept, because the offset row could not be measured
with it, and xl and xr were reset to vdd again. The offset search was then
changed to follow a full read of +60 mV and of -60 mV, as every read in the
macro follows a resolved one (design note on the offset search after a
near-metastable first read). Under that search the equaliser gives 4.28 mV
sigma over 30 samples at tt on the extracted slice (run eqb_mc), against
4.22 mV for the circuit with the resets (run eqb_today_mc, on a scratch copy of
the tree), and every sample finds its flip point. The equaliser is kept, with
the layout above (Magic DRC clean, the outline unchanged).

Both circuits were also run without mismatch at the five corners (runs
eqb_corners and eqb_today_corners, `--samples 0`), and every read resolved. The
figures are listed below. The memory is the flip point after a +60 mV read less
the one after a -60 mV read.

| Corner | Offset, equaliser (mV) | Offset, resets (mV) | Memory, equaliser (mV) | Memory, resets (mV) | SAE to DOUT, equaliser (ns) | SAE to DOUT, resets (ns) | Energy, equaliser (pJ) | Energy, resets (pJ) |
|---|---|---|---|---|---|---|---|---|
| tt | 1.76 | 1.99 | 0.23 | -0.23 | 0.496 | 0.528 | 0.398 | 0.584 |
| ss_hot | 2.23 | 1.52 | 1.41 | -0.47 | 0.724 | 0.785 | 0.262 | 0.458 |
| ff_cold | 2.23 | 2.23 | -0.23 | -0.23 | 0.357 | 0.374 | 0.597 | 0.706 |
| sf_cold | 3.63 | 1.52 | 5.16 | -0.94 | 0.658 | 0.700 | 0.206 | 0.378 |
| fs_hot | 1.76 | 1.52 | 0.23 | -0.23 | 0.626 | 0.677 | 0.348 | 0.487 |

The equaliser is faster and uses 15 to 46% less energy at every corner. Its
memory is larger at sf_cold, where xl and xr recover slowest, and the larger
systematic offset there (3.63 against 1.52 mV) takes 2.1 mV from the split
margin at that corner. The resolve margins of the equaliser are 0.067 at ss_hot
and 0.076 at sf_cold, against 0.031 and 0.044 with the resets.
