# Slice's first assembly: a via too close, wells and supply rails left apart

## Failure

The first run of layout/slice.tcl reported two Magic DRC errors (met2.2, metal2
spacing under 0.14 um) beside the via stack that takes DOUT off the sense
amplifier. Once that was clear, the first LVS of the slice (`signoff extract
signoff/slice.toml slice`) did not match: the mux's n-well, with the bodies of its
nine PMOS devices, was a net of its own, and then the well of the left data-line
precharge was. dl and dlb could not be matched either, because the devices on
them had floating bodies.

## Cause

The DOUT via stack sat on the amplifier's dout label, at its own y = 32.4 um,
where its metal2 pad came within 0.11 um of the amplifier's metal2 line at
32.74 um.

Each block ties its own well to its own vdd rail, and the slice joins the rails
on a metal3 strap at its right edge. The script put a via stack on the strap
for the amplifier's and the data-line precharge's rails and missed the mux's
tap rail. The data-line precharge's rail was drawn only from the right cell to
the strap, so the left cell's rail stayed apart.

## Fix

The DOUT via stack moved down the driver's metal1 strap to the amplifier's
y = 31.7 um. A via stack joins the mux's tap rail to the strap, and the
data-line precharge rail runs from the left cell to the strap. Magic's DRC count
is zero and LVS matches.
