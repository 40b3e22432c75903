# Read bench counted a power-up pulse on SAE as a read

## Failure

With the read bench moved to a 0.25 ns step, the split at SAE at tt came out as
-681 mV, a wrong polarity. The bench at a 0.05 ns step had given
725 mV.

## Cause

The bench found the split of the n-th read at the n-th rising crossing of SAE
since time zero. In the coarser run SAE crossed half supply once at 1.79 ns, while
the supply was still ramping with the clock low. Every later read was then paired
with the SAE pulse of the read before it, whose data was the opposite.

## Fix

Each read now takes the first SAE rise after its own clock edge, as the word-line
measurements already did. The pulse on SAE during the supply ramp was not studied
further. DOUT is only defined after the first read, and the macro bench, which
powers up the same way, checks the data of every read.

The bench then went back to its 0.05 ns step, because at 0.25 ns the split read
606 mV against 725 mV at 0.05 ns.
