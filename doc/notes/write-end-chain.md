# Early write end raised the energy of every cycle

## Failure

The replica first ended writes too, through an eight-stage chain of long-channel
inverters after DONE, so that the write word line would not stay on for the whole
high phase. On the read bench at tt with the drawn bitcell, precharge, mux and sense
amplifier, the read cost 8.12 pJ and the write 5.43 pJ (run main-sa-read). With
the chain removed and writes ended by the clock again, the same bench gave 7.87 pJ
and 5.08 pJ (run e1).

## Cause

DONE switches in reads as well as writes, so the chain's eight inverters, each
with gates of L = 0.5 um, switched in every cycle. The saving the early end was
meant to bring does not exist: a half-selected bit line of 14.4 fF is discharged
by a 130 uA cell in about 0.2 ns, so it reaches 0 V long before any practical
write end, and a held-low bit line draws no further current.

## Fix

stop_b is NAND(DONE, NOT we_q) and ends reads only. Writes keep the whole high
phase, and start_q stays set after a write, so the next WLEN waits on clk_d. The
review finding on the write pulse length (A1 in the design review) no longer
applies.
