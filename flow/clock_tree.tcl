# ==============================================================================
# clock_tree.tcl  Flow hook that keeps the RTL's own clock buffer
# ==============================================================================

# The clkbuf_2 of the RTL drives the 14 flops, the delay chain and the wlen and
# pre_b gates alone. A tree behind it would move the flops' clock against the
# delay chain that holds wlen back, and would rewire the frozen kit cells.
set_cts_config -skip_nets {clk_buf wlen_int}
