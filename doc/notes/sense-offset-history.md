# Offset bench's flip point followed the previous read at ss_hot

## Failure

In the CI run at commit d3743fd, on the drawn core, the sa_offset bench without
mismatch failed its own resolution check at ss_hot in the watbank configuration.
Its search ended at 1.76 mV, and in the read 1 mV above that, DOUT was at 1.13 V
1.3 ns after SAE, falling, where the check asks for a rail within 10% of VDD. The
stretch row sa_systematic_ss_hot had no figure, the goal that takes it (the split
margin at ss_hot) could not be computed, and the run ended with SIGNOFF FAIL. In
the sense amplifier's own configuration the same bench passed at ss_hot by 0.004
of VDD, and with the amplifier's schematic by 0.10 (run p3a, a copy with the
schematic in place of the layout).

## Cause

The bench sets the split through 10 k sources on the bit lines and reads twice
with the same split, judging the second read. The second sense enable came 3.4 ns
after the split stepped to its test value, and the lines settle with a time
constant of about 1.1 ns (the SA input gates, the mux, the data lines and 20 fF a
bit line behind 10 k). Decks of the CI run's extracted netlist at ss_hot (scratch,
ngspice) showed dl - dlb at 2.04 mV just before the second read after a first
read of 1, and at 2.53 mV after a first read of 0, for a source split of 2.5 mV:
the first read's kickback was still on the lines. So the flip point of the second
read followed the first read's data: in steps of 0.1 mV the second read decided
against the first for splits from 2.0 to 2.7 mV. The search found the flip point
that follows a 0 (1.76 mV), and the check 1 mV above it landed on the flip point
that follows a 1, where the latch outputs were still 27 mV apart 0.6 ns after SAE.

In the macro the precharge restores the bit lines and data lines before every
read, so no read starts with the last read's kickback on its lines; the history
was the bench's, not the amplifier's.

A second, smaller cause made the late decision miss the sample time: the falling
DOUT edge goes through the SR latch's stacked PMOS pull-up on qb, which took about
0.2 ns to lift qb, while the rising edge pulls qb down through one NMOS. Over the
sweep, DOUT crossed mid-supply 0.78 to 0.81 ns after SAE where it rose and 0.96 to
1.06 ns where it fell. Doubling every device of the SR latch and the DOUT driver in
the extracted netlist saved only 0.04 ns, because the loads grew with them.

## Fix

The second read now comes 8.3 ns after the split steps, about seven time
constants, and is judged 1.3 ns after its sense enable as before; the check is
unchanged. With that bench (run sa-settle, `signoff sim ... sa_offset --samples 0`
at each corner), both configurations resolve at all five corners with margins of
0.099 to 0.100 of VDD, and the systematic offsets are 2.46 mV at tt, ff_cold and
fs_hot, 2.23 mV at ss_hot and 1.76 mV (watbank) or 1.52 mV (sense amplifier
configuration) at sf_cold. The offset sigma at tt over 30 samples is 2.89 mV in
both configurations, against 2.67 mV with the old bench; the difference was not
traced further.

The slow falling DOUT edge remains, and is the part to change if the sense time
has to fall.
