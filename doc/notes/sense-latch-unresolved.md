# Sense latch unresolved at its sample time

## Failure

With the offset bench on the slice's data lines and its resolution check, the
first-cut sense amplifier (latch devices 3/0.5, tail 4/0.15) failed at tt and at
sf_cold (`signoff sim signoff/watbank.toml sa_offset --corner tt --samples 0`, run
folder sense-layout-b0). Reads near the flip point left outl and outr less than
half of vdd apart 1.3 ns after SAE, and at sf_cold a zero split left both at about
0.6 V. The old bench read the SR latch's previous state in that case, so the
slow regeneration was counted as 11.6 mV and 12.9 mV of systematic offset at the
slow corners.

## Cause

At L = 0.5 um the latch devices carry little current per unit of gate
capacitance. At sf_cold and 1.62 V the latch NMOS sit near threshold at the
balance point, and the regeneration time constant was about 0.13 ns, too slow to
resolve a split of a fraction of a millivolt within the window.

## Fix

The latch devices were shortened to L = 0.2 um at the same area (7.5 um wide,
1.5 um2), the tail was widened to 12 um and the output inverters to 1.26/0.84 um.
The bench now requires the +-60 mV reads and two reads 1 mV either side of the
flip point to resolve, with opposite data. On the schematic all five corners then
passed this check.

The first layout failed it again at sf_cold (extracted netlist, `signoff sim
signoff/sense_amp.toml sa_offset --corner sf_cold --samples 0`, run folder
sense-layout-excorner-sf_cold): about 12 fF of wiring on each output slowed the
latch, and outl and outr were 0.24 V apart at the sample time. Wider or narrower
latch devices at L = 0.2 um did not help, because they load the outputs as much
as they add gain. The latch devices were moved to L = 0.15 um at 10 um (still
1.5 um2), which gives more transconductance for the same gate area. The
extracted amplifier then resolves at all five corners, with systematic offsets
of 1.5 to 2.5 mV (run folders sense-layout-excorner-*).
