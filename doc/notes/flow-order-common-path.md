# Order margin of the wen gate negative from the derate alone

## Failure

The first order check on the routed controller gave the inputs of the wen gate
-39.3 ps at the slow corner and -12.0 ps at the fast corner before the rise of wlen,
which stands in for the earliest rise of rwl.

## Cause

The check compared the latest arrival of wlen_int at the wen gate with the earliest
arrival of wlen at its port, both under the 5% derate. The two paths are the same
from clk through the delay chain to the output of the wlen gate, and only
wlen_buffer and a few microns of wire follow on the wlen side. Taking one shared
path at 105% for one end and at 95% for the other spread it by about 10% of 2.2 ns
at the slow corner, more than the buffer delay.

## Fix

flow/sta.tcl credits back the difference between the late and the early arrival at
the last pin that the two paths share, as the clock reconvergence pessimism removal
of a setup check does. Only the parts after that pin stay derated against each other.
The wen gate margin is then 186.9 ps at the slow corner and 68.1 ps at the fast one,
which is the delay of wlen_buffer. For the address, select, data and we_q outputs the
shared pin is the output of the clock buffer, and the credit is about 40 ps at the
slow corner.
