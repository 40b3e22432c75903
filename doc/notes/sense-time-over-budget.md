# Sense time over its budget with long-channel latch devices

## Failure

The sense amplifier resolves a 60 mV split in 0.571 ns at tt (offset bench,
schematic, `signoff sim` at tt), against 0.20 ns for the sense amplifier and SR
latch in the budget table of the watbank architecture, section 3 (Budgets).

## Cause

The latch devices were lengthened to L = 0.5 um to reach 1.5 um2 a device, which
the offset budget of design review finding DR9 asks for. Their gate capacitance slows the
regeneration, and the regeneration time constant sets most of the sense time at a
small split.

## Fix

The latch devices were moved to L = 0.15 um at 10 um (the same 1.5 um2), the
tail was widened to 12 um and the output inverters to 1.26/0.84 um. On the offset
bench with the slice's data-line load, SAE to DOUT at 60 mV is now 0.380 ns at tt
and 0.566 ns at ss_hot on the schematic, and SAE to the SR latch output 0.304 ns
and 0.455 ns (no mismatch). With the extracted layout SAE to DOUT is 0.511 ns at
tt and 0.761 ns at ss_hot. The schematic meets the sum of the budget's
sense-amplifier and DOUT-driver steps (0.40 ns and 0.90 ns), and the extracted
amplifier meets it at ss_hot only. Neither meets the sense-amplifier step alone
(0.20 ns and 0.45 ns): the two NOR stages of the SR latch take about 0.13 ns at
tt, and the wiring of the drawn latch adds about 0.13 ns.

## Seen at the skewed corners

The offset bench without mismatch gave a systematic offset of 11.6 mV at sf_cold,
-6.65 mV at fs_hot and 12.9 mV at ss and -40 C, against -1.79 mV at tt. At sf_cold
with a zero split, outl and outr both still sat at 0.61 V when the bench samples
DOUT, 1.3 ns after SAE, and the skewed buffers had not set the output latch. Small
splits therefore leave the latch unresolved at the slow corners within the bench's
window, and the offset figures there mix offset and regeneration time. The same
change to the latch devices addresses both.
