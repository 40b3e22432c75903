# Order bench found no data edge in a write

## Failure

With the data flops loading on every edge, the order bench stopped at ss,
1.62 V and -40 C (run ctrl_order_cross) because the measures settle_3_din_q1,
settle_3_din_q3, settle_5_din_q1 and settle_5_din_q3 found no crossing. Neither
ctrl_order nor ctrl_order_cold was measured.

## Cause

The bench generator lists, for each cycle, the controller outputs that change
at its edge. Its current version takes din_q from the data of the last write,
as if the data flops loaded in writes only. The controller loads din on every
edge, because a load enable leaves din_q unknown after power-up until the first
write, which the reset test rejects. In the order sequence the read before each
of those writes has already moved din_q1 and din_q3, so the write has no edge
left to measure, and the din_q edges of the reads are not timed at all.

## Fix

The generator takes din_q from the data of the access just before again, as
at commit b3cd7d7, so that din_q is timed in reads and writes alike. The order
figures of the reworked controller came from a copy of the tree with that
bench (run ctrl_tree), and the order bench of the work tree is generated the
same way again.
