# Macro bench timed out at every corner

## Failure

In the first whole sign-off run the macro bench was stopped by the 30-minute
time-out of `signoff` at all five corners, so function_typical, function,
read_access, read_access_typical and power had no figure.

## Cause

The macro holds 2877 MOSFETs. The kit's models use a body resistor network, so the
matrix has 15,344 equations, and each Newton iteration spends about 9 ms loading
the devices. The bench also ran with `tran 0.25n`, which caps every step at
0.25 ns. Over the first 150 ns at tt this gave 134 points a cycle and about 60 ms a
point, or about 36 minutes for the 264 cycles. Parsing and subcircuit expansion
take only 13 s of that.

## Fix

The run now uses the KLU solver and a 1 ns step cap. Over the same 150 ns window
the two changes cut the accepted points from 1005 to 667 and the analysis time from
about 51 s to 43 s (KLU alone had saved 23% in an earlier run at the 0.25 ns step).
Moving the input edges onto the falling clock edge saved under 3% and was not kept.
A relative tolerance of 2e-3 saved a further 27% of the iterations, but the whole
bench at tt then reported two false read failures (see the read after a write to
row 15 in the design review, section 4), so the default of 1e-3 stays.

In sign-off run 2 the bench finished in about 36 CPU-min at tt, ss_hot and fs_hot
and about 55 at sf_cold, and ff_cold was still running at the 60-minute time-out.
The time-out of the macro bench was then 90 minutes.

With the drawn bitcell, precharge, column mux and sense amplifier taken from their
extracted netlists, the CI run at commit b7ba2ce took 36.9 CPU-min at tt, 34.9 at
ss_hot, 32.7 at fs_hot, 55.4 at sf_cold and 59.4 at ff_cold, at 93 to 116 points a cycle (CPU
time of each ngspice process, sampled every 10 s). An earlier CI run on the
drawn core ended, cut short, before ff_cold and sf_cold gave a figure, and the
time-out was raised to 110 minutes, about 1.8 times the slowest corner above.
This is still over the budget of 25 CPU-min a corner, which stays open in
signoff/pending.
