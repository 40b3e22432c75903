# Slice wells and supply rails left apart at the first assembly

## Failure

The first LVS of the assembled slice (`signoff extract signoff/slice.toml
slice`) did not match: the mux's n-well, with the bodies of its nine PMOS
devices, was a net of its own, and then the well of the left data-line
precharge was. dl and dlb could not be matched either, because the devices on
them had floating bodies.

## Cause

Each block ties its own well to its own vdd rail, and the slice joins the rails
on a metal3 strap at its right edge. The script put a via stack on the strap
for the amplifier's and the data-line precharge's rails and missed the mux's
tap rail. The data-line precharge's rail was drawn only from the right cell to
the strap, so the left cell's rail stayed apart.

## Fix

A via stack joins the mux's tap rail to the strap, and the data-line precharge
rail runs from the left cell to the strap. LVS matches, with Magic's DRC count
at zero.
