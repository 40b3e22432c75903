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

The run now uses the KLU solver and a 1 ns step. Over the same 150 ns window the
two changes cut the accepted points from 1005 to 667 and the analysis time from
about 51 s to 43 s (KLU alone had saved 23% in an earlier run at the 0.25 ns step). Moving the input edges onto the falling clock edge saved under
3% and was not kept. Looser tolerances were tried only to locate the cost: a
relative tolerance of 2e-3 saved a further 27% of the iterations, but it would
loosen every figure the bench prints, so the default of 1e-3 stays.

The whole bench at tt is given in the simulation cost section of the README.
