# Read SNM bench cannot run on the extracted bitcell

## Failure

With `layout = "build/gds/bitcell.gds"` on the bitcell in signoff/watbank.toml,
`signoff sim signoff/watbank.toml snm read --corner tt -j 2 --out
build/signoff/bitcell-layout-macro` failed all 30 snm samples with
`Error: unknown subckt: xhq qb_in q_out vdd vdd vdd vss bitcell_half`, so the rsnm
row gave no value. The read bench in the same run ran on the extracted cell and gave
a split of 358.16 mV at tt.

## Cause

The snm bench opens the cell's loop by instantiating its two bitcell_half
subcircuits. The extracted netlist holds one flat bitcell subcircuit, and signoff
drops the schematic's copy of a drawn cell, so bitcell_half no longer exists.

## Fix

The half cell moved into a file of its own, cells/bitcell_half.sp, listed as a
cell of its own in signoff/watbank.toml, and the bitcell's schematic instantiates
it twice. The extracted bitcell then serves every macro bench, while the snm
bench still opens the loop on the half cell's schematic. Its devices are the
drawn ones, and a DC margin sees no wiring capacitance, so the read margin is
the same on either view.
