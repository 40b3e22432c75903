# Systematic offset of the first sense amplifier layout

## Failure

The first layout of the sense amplifier gave a mean offset of 11.9 mV over 30
samples at tt on its extracted netlist (`signoff run signoff/sense_amp.toml`,
first run in folder sense-layout-run), against 0.1 mV on the schematic. The sigma
of the row was met, but a systematic offset of that size takes a fifth of the
60 mV split.

## Cause

The routing was not mirrored. Extracted wiring capacitance was 13.5 fF on outl
and 10.8 fF on outr: the outl gate track ran beside the sae track and the tap
line, the supply tracks next to outl were longer than those next to outr, and
the tail track lay beside xl only. A difference of 1 fF on the latch outputs
moves the flip point by about 4 mV.

## Fix

Every track that carries one net of a pair now has a mirror image with the same
neighbours: xl and xr lie either side of tail over the input rows, the gate
tracks of dl and dlb lie between vss shields and swap places from row to row, the
latch gates reach their drain tracks on short metal2 stubs of equal length, a
vss shield separates the outl and outr tracks, and sae climbs on two mirrored
columns. The buffers and NOR gates were centred on the amplifier's axis. The
wiring capacitance is now 13.85 fF on outl and 13.89 fF on outr, and the
systematic offset 1.5 to 2.5 mV at the five corners (extracted, no mismatch).
