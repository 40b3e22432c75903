# Leakage bench drivers wired in the wrong pin order

## Failure

The first leakage bench instantiated its sky130_fd_sc_hd__buf_2 input drivers with
the pins in a different order from the kit's subcircuit, so the drivers did not hold
the macro's inputs at a defined level and the standby current could not be read.

## Cause

The kit's subcircuit orders its pins A VGND VNB VPB VPWR X, with the output last.

## Fix

Every buf_2 instance in the leakage bench and in the bench generator is written as
`A 0 0 vbench vbench X`, in the order read from the kit's cell netlist.
