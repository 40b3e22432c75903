# Controller energy over its budget

## Failure

The read bench at tt gave the controller, with the lines that it drives,
1.757 pJ a read and 1.828 pJ a write (run ctrl_before_final), against its
budget of 1.2 pJ in both (watbank access design, section 4).

## Cause

Most of it is the lines. Their loads, each the charge of one swing at tt over
four extracted slices, the route capacitors of the top level and the decoder
and replica gates, are given in the controller's timing constraints. pre_b
(128 fF) switches every cycle and costs 0.41 pJ from the supply, and wen
(56 fF) adds 0.18 pJ to every write. The select was also registered twice, in
eight flops, and the drivers were sized for the earlier wire estimates of 15 to
40 fF a line.

The reworked controller splits as below. The split comes from a simulation of
the controller alone at tt on the read bench's ten accesses, with the decoder
and replica netlists and the other lines as lumped capacitors. Its total is
about 0.1 pJ under the read bench's, which also carries the coupling inside the
slices.

| Group                                        | Mean a cycle (fJ) |
|----------------------------------------------|------------------:|
| pre_b gate, driver and line                  |               460 |
| data flops, drivers and lines                |               257 |
| select flops, decode, drivers and lines      |               242 |
| wen gate, driver and line                    |               144 |
| row flops, drivers and lines                 |               105 |
| clock buffer and clock pins                  |                91 |
| delay gates                                  |                62 |
| wlen gate, driver and line                   |                54 |
| we_q flop, driver and line                   |                51 |
| start flop and its clear                     |                38 |
| total                                        |              1504 |

## Fix

The select is registered once. sel_b is driven by inv_2 cells from the four
select flops, so four flops and their decode gates are gone. Every other driver
is sized to its line: pre_b from buf_8 to buf_4, we_q from buf_4 to buf_2, the
address and wlen from buf_2 to buf_1, and the clock buffer from clkbuf_4 to
clkbuf_2 for its 14 flops. sel and wen keep their buf_4 (see the design note
"Select rise after WLEN at the slow cold crossing"). The read bench then gave
1.503 pJ a read and 1.614 pJ a write (run ctrl_final, same work tree), still
over the budget. Clock to WLEN went from 0.867 ns to 0.883 ns.

What is left cannot be cut without a change to the access sequence. In the
read bench din changes in most reads, and din_q follows it because the data
flops load on every edge. With din held in reads, the simulation above gave
1.17 pJ a read and 1.60 pJ a write, in place of 1.43 pJ and 1.55 pJ. Loading
the data in writes only needs a load enable that leaves din_q known after
power-up, and a design review. Until then about 0.3 pJ a read and 0.4 pJ a
write must be taken from another block's share.
