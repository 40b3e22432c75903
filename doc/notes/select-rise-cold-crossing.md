# Select rise after WLEN at the slow cold crossing

## Failure

With sel on buf_2 and sel_b on inv_2 from the same select flop, the order bench
gave -8.47 ps at ss, 1.62 V and -40 C. In the write of cycle 3, sel1 crossed
half supply 1082.8 ps after the clock and WLEN 1074.3 ps after it. At ff_cold
the margin fell to 106.1 ps, against 195.5 ps before, with sel again the last
output.

## Cause

The select flop now drives the sel buffer and the sel_b inverter, 6.2 fF of
inputs in place of 2.4 fF, and a buf_2 raises the 33 fF of sel more slowly
than a buf_4. The rise of sel passes the flop and two buffer stages, so it is
the slowest output, and at the cold crossing the registers slow down more than
the delay gates.

## Fix

sel keeps its buf_4. sel_b stays on inv_2, because an inv_1 in its place gained
about 40 ps on the rise of sel and lost about 175 ps on the rise of sel_b, in a
simulation of the controller alone with lumped line loads. The order bench then
gave 134.6 ps at the slow cold crossing and 169.5 ps at ff_cold, with the rise
of sel still the last output at both.
