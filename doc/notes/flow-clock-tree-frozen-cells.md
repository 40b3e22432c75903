# Clock tree synthesis stopped on a frozen delay gate

## Failure

In the first run of the stock flow on the controller, clock tree synthesis
stopped with `[ERROR ODB-0370] Attempt to disconnect term A of dont_touch
instance coarse_delay`, so no routed design was written.

## Cause

The kit cells that the RTL places by name are marked dont_touch before the
floorplan, so that no repair resizes or swaps them. The clock reaches coarse_delay,
the wlen gate and the pre_b gate as well as the 18 flops, and TritonCTS split clk_buf
into a tree for the flops and a second tree for those three gate inputs. It also
built a tree on wlen_int, which feeds wlen_buffer and the wen gate. Each tree must
move the input pins of its sinks onto new buffers, which a dont_touch instance
forbids.

## Fix

A hook before the tree (flow/clock_tree.tcl) skips the nets clk_buf and wlen_int
with `set_cts_config -skip_nets`. The RTL's clkbuf_4 then drives all 21 loads
alone, as in the netlist that the order bench simulates, and the flops' clock is
not moved against the delay chain that holds wlen back. The kit cells keep their
dont_touch through the whole run, and flow/sta.tcl checks every one of them by name
and master in the routed design.
