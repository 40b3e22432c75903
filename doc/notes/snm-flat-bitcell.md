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

The layout key is kept out of signoff/watbank.toml, so rsnm and every macro bench
still run on the schematic bitcell. The drawn cell is judged in its own
configuration, signoff/bitcell.toml. The key can return once the read-margin row
has a bench that works on the whole cell.
