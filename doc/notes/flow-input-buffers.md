# Port buffers of the stock flow on rwl and stop

## Failure

With the flow's default port buffering, global placement put a
sky130_fd_sc_hd__clkdlybuf4s15_1 behind each of the 13 inputs, rwl and stop
included. At the slow corner the buffer added 0.38 ns between rwl and the wen and
pre_b gates, and 0.34 ns between stop and the clear of start_q. The run still met
timing, with 0.70 ns of setup slack on the path from the fall of rwl to pre_b.

## Cause

rwl and stop are handshakes from the replica and the decoder's dummy row. A delay
on rwl shortens the write drive and starts the precharge later, and a delay on stop
holds the word line on longer at the end of a read. None of this is in the netlist
that the transistor-level benches simulate.

## Fix

The configuration sets DONT_BUFFER_PORTS = 1. The outputs already leave through the
RTL's own buffers, which the flow could not buffer anyway because they are
dont_touch. With no port buffers, the worst setup slack rose to 1.085 ns on the same
path and no hold buffer was needed.
