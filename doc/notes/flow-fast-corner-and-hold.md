# Flow judged a hot fast corner and a hold that could not fail

## Failure

The first flow bench timed the fast corner with the ff Liberty at 100 C and
1.95 V, and constrained the bench inputs with an input delay of 2.0 ns for both
the latest and the earliest arrival. Its wen order check also compared the
enable input of the wen gate (wlen_int) with the rise of WLEN. It reported hold
slack 0.345 ns and an order margin of 68.1 ps (flow bench by `signoff sim` at
commit ebc9513, the flow's first).

## Cause

At 1.95 V the kit's flops and delay gates are faster at -40 C than at 100 C, as
the macro's own fast corner is cold, so the hot library was not the fast extreme.
With the earliest input arrival at 2.0 ns, every register's D-pin hold had 1.84
ns to spare, and the printed hold slack was only the clock to pre_b path, which
no design change could make negative. A late wlen_int can only delay wen, so
that comparison measured one buffer delay and guarded no hazard.

## Fix

The fast corner is ff at -40 C and 1.95 V. The bench inputs may change at the
clock edge itself (earliest input delay 0), as flip-flops on the same edge would
drive them, and the flow's hold repair adds delay on those inputs: hold slack is
0.499 ns slow and 0.192 ns fast. The wen order is checked on the registered write
enable alone. The order margin is then 308.4 ps (commit 218dc4f, CI run at
1e77ebf).
