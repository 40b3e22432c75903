# Replica window set by gates, not by the replica line

## Failure

The replica was first retimed with a NOR2 that gave the k replica cells a word
line of their own in reads only, and SAE from an inverter of done_b. With k = 8,
10 and 12 on the extracted slice, the read bench at tt gave a word line to SAE
time of 0.586, 0.583 and 0.581 ns (runs k8, k10 and k12, scratch copies), so
the split at SAE stayed near 360 mV, against at most 300 mV at tt. More
replica cells did not move SAE.

## Cause

A saved waveform of the k = 12 run at tt (run w-k12) showed where the window
went. The gated word line of the replica cells rose 0.13 ns after RWL, the
replica line crossed 0.9 V 0.04 ns later and done_b fell 0.08 ns after that,
but SAE rose 0.30 ns after done_b. The SAE inverter (PMOS 3 um) lifted the
four amplifiers' 12 um tails and reset gates, about 100 fF, so the gates from
RWL to the replica cells and from done_b to SAE held most of the window, and
only the replica line's fall tracked the cells.

## Fix

The replica cells sit on RWL again, and the write gating moved to a read
footer under them (an NMOS on rd = NOT we_q), which is set before WLEN and
adds no gate to the window. SAE is driven from done_b by an inverter sized to
its load. With k = 6, 10 and 14 the split at SAE was 209, 181 and 170 mV at tt
(runs p3-k6, p3-k10 and p3-k14, extracted slice, amplifier as drawn before
its resizing, SAE PMOS 8 um), so k = 6 was kept. With k = 6 the split was
190 mV at fs_hot, 355 mV at sf_cold and 227 mV at ss, 1.62 V, -40 C (same
runs). The SAE driver is sized again for the resized amplifier.
