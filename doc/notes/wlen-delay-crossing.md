# One WLEN delay stage fell short at the slow cold crossing

## Failure

With clk_d cut to one dlygate4sd3 stage, the order bench gave WLEN 52.6 to 263 ps
after the last address, select, data and we_q output at the five corners, but
-25.6 ps at ss, 1.62 V and -40 C (run cross-ss-cold), so a word line could open on
the old row after a write.

## Cause

After a write, and after a read whose DONE never came, start_q is still set at
the next edge, so WLEN waits on clk_d alone. At the slow cold crossing the
registers and their output buffers slow down more than the delay gate.

## Fix

clk_d passes a dlygate4sd3 and a dlygate4sd1 (0.94 and 0.32 ns at ss, 1.6 V,
-40 C in the kit's Liberty). The order bench then gave 177.5 ps at the slow cold
crossing (run x-order-ss) and 356.6 ps at ff, 1.62 V, 105 C (run x-order-ff). The
crossing is kept as the project's row ctrl_order_cold.
