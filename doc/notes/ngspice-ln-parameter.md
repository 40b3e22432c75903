# Row decoder parameter named after an ngspice function

## Failure

The first row decoder gave its inverter a channel-length parameter `ln`. ngspice
read `{ln}` in the device line as its natural-logarithm function, stopped with a
parse error, and the whole macro netlist failed to load.

## Cause

`ln` is a built-in function of the ngspice expression parser, so it cannot be a
parameter name.

## Fix

The parameters were renamed `lnmos` and `lpmos` in the row decoder's inverter.
