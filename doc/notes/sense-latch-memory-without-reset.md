# Sense latch without internal-node resets kept the last read

## Failure

A sizing of the sense amplifier without the resets of xl and xr (input pair
16/0.5, latch 4/0.15 NMOS and 2/0.15 PMOS, tail 4 um) gave 2.08 mV offset sigma
over 30 samples at tt on the schematic of the slice, and 0.31 pJ a sense. Drawn
and extracted in the slice, the same circuit gave 5.45 mV sigma (run
sa_f_slice_mc, `signoff sim signoff/slice.toml sa_offset --corner tt --samples 30
-j 3`), above the 4.5 mV that the sizing is held to. Without mismatch, the flip
point of the extracted slice was -0.82 mV after a read of 1 and +0.35 mV after a
read of 0 (scratch copies of the bench with the first read's split fixed at +100
and -100 mV), where the schematic showed no difference at the search's 0.24 mV
step at tt, ss_hot, ff_cold and sf_cold.

## Cause

A read leaves xl, xr and tail at 0 V. Without their own resets they recharge
through the latch NMOS only, in weak inversion, toward one threshold below vdd,
and the input pair joins them through tail. The level reached by the next read
depends on the time since the last one, on the last read's data and on each
device's threshold. On the schematic that happened to cancel part of the latch
NMOS mismatch. The drawn slice adds about 10 fF of wiring to each of xl, xr and
tail, so the nodes were still moving when the next read began, and the flip
point followed the last read and the mismatch draw. Lumped capacitors of those
values on the schematic (2.59 mV) did not reproduce the extracted figure, so the
schematic cannot be trusted for this scheme.

## Fix

xl and xr are reset to vdd again, by 0.42 um PMOS devices. With the resets the
latch NMOS set more of the offset, so they were widened from 4 to 6 um. The
extracted slice then gives 4.15 mV sigma at tt (run sa_final_mc) at 0.58 pJ a
sense.
