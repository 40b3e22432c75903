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

None yet. In the macro the split at SAE is far above 60 mV (see the note on the
large data-line split), so the latch starts from a far larger imbalance than on the
offset bench. The sense time at that split has not been measured on its own. The
latch can be made wider at L = 0.3 um, which keeps the area with less capacitance,
once the sa_offset row has been run with 30 samples.

## Seen at the skewed corners

The offset bench without mismatch gave a systematic offset of 11.6 mV at sf_cold,
-6.65 mV at fs_hot and 12.9 mV at ss and -40 C, against -1.79 mV at tt. At sf_cold
with a zero split, outl and outr both still sat at 0.61 V when the bench samples
DOUT, 1.3 ns after SAE, and the skewed buffers had not set the output latch. Small
splits therefore leave the latch unresolved at the slow corners within the bench's
window, and the offset figures there mix offset and regeneration time. The same
change to the latch devices addresses both.
