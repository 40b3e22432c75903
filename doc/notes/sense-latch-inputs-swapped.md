# Sense amplifier output latch set from the wrong side

## Failure

In the first cut of the sense amplifier the two NOR gates of the output latch took
setl and setr on the opposite sides, so the latch stored the inverse of the sensed
bit and DOUT read every word inverted.

## Cause

outl falls when dl is the higher line, so setl rises for a stored 1. The gate that
drives qb must take setl. The first netlist gave setl to the gate that drives q.

## Fix

The latch is `xq q qb setr` and `xqb qb q setl`, and DOUT is driven from qb. The
offset bench measures the latch output `xsa.q` for both a rising and a falling
DOUT.
