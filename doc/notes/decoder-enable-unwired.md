# Replica stop did not reach the decoder enable

## Failure

The first read bench of the replica-ended access at tt (schematic) gave a word
line on for 1.26 ns, longer than the 1.03 ns of the controller-ended access it
replaced, and no energy saved. The crossing times in that deck showed stop_b
falling 0.09 ns after DONE, but the decoder's enable en_b rising only 0.67 ns
later, when WLEN fell through the controller.

## Cause

The row decoder had gained its stop_b port, but its enable NAND2 still took vdd
on its second input, so stop_b went nowhere inside the decoder.

## Fix

The enable NAND2 takes stop_b. The word line then fell 0.33 ns after SAE at tt in
the next read bench run.
