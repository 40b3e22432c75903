# Systematic offset of the redrawn sense latch

## Failure

The redrawn sense amplifier (latch units 3 um and 1 um tall, with their source
and drain tracks below the units) gave a systematic offset of +4.80 mV at tt on
the extracted slice, and 3.87 to 4.80 mV at the other corners (run
sa_g_slice_corners, `signoff sim signoff/slice.toml sa_offset --corner
tt,ss_hot,ff_cold,sf_cold,fs_hot --samples 0 -j 3`). The layout it replaced gave
2.46 mV.

## Cause

Two couplings that the old layout did not have.

The xl and xr metal2 columns climbed past the latch NMOS to the resets in the
n-well. In an A B B A row the outer units are A at both ends, so both columns ran
beside gate stubs of outr: xr beside its own side's output, xl beside the other
side's. Moving the columns outside the latch reversed the sign (-4.34 mV at tt,
run sa_h_slice_corners).

The li stubs that carry each strip down to its track run side by side between
units. With the old strip order, each outl strip faced an xr strip (A0 to B0 and
B1 to A1), and the outr strips faced each other. The extracted coupling was
0.67 fF from outl to xr against 0.22 fF from outr to xl.

## Fix

xl and xr climb on columns at 2.2 and 11.8 um, outside the latch and clear of
its gate stubs. The B units have their source and drain swapped, so the strips
facing each other between units carry outl and outr, and xr sits beside xr at
the axis. The coupling is now 0.25 fF from outl to xr and 0.20 fF from outr to
xl, and the systematic offset 1.29 to 1.99 mV at the five corners (runs
sa_i_slice_corners and sa_final_corners2).
