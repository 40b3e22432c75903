# Sense enable coupled into dl more than dlb in the drawn slice

## Failure

The first assembly of the slice (layout/slice.tcl) ran the sa_offset bench at tt
with 30 fixed-seed samples on the extracted slice (`signoff sim
signoff/slice.toml sa_offset --corner tt`, scratch). The offsets ran from -13.7 to
+2.7 mV with a mean of -5.5 mV and a sigma of 3.58 mV, where the sense amplifier's
own configuration had a systematic offset of +2.46 mV.

## Cause

The channel between the data-line precharge and the amplifier held, from the
bottom, the sae line, the dl bus and the dlb bus, 0.6 um apart. The sae line ran
under the whole dl bus with nothing between them, so the extracted netlist gave
dl 1.43 fF to sae and dlb 0.64 fF. When SAE rises, the extra 0.79 fF kicks dl
before the latch decides, and the flip point moved by about 8 mV.

Putting sae between the two buses gave 1.63 and 1.42 fF: the dl bus, lowest,
is met by the mux's dl exit, the precharge's dl line and the amplifier's sae
stub, all crossing the sae line or the bus, where dlb is crossed once.

## Fix

A vss line now runs between the sae line and the buses, tied to the mux's edge
vss columns, and the sae stub meets its line below both buses. Only the two
amplifier inputs cross sae, one each. The extracted coupling is 0.581 fF for dl
and 0.582 fF for dlb. At tt the offset without mismatch is 2.46 mV, as in the
amplifier's own configuration, and the 30 samples have a mean of 0.75 mV and a
sigma of 3.38 mV (scratch runs, extracted slice).
