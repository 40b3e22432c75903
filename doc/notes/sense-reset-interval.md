# Wrong read in the model's sense bench after a short reset

## Failure

The model bench at tt (run f-model-tt) stopped because its sense block
simulation found no DOUT rise in its third read. That read put about 95 mV on
the data lines towards a 1, and DOUT stayed at the 0 of the read before it.
The reads of that bench came 7 ns apart, so the amplifiers had about 3.7 ns
between the end of one SAE pulse and the next SAE.

## Cause

The amplifier no longer resets xl and xr to vdd. Its equaliser pulls them
together, and they rise towards vdd less a threshold through the latch NMOS,
in subthreshold for the last part of the way (design notes on the
amplifier's energy and on the equaliser). After a read that pulled one side
down, the two sides are not yet equal a few nanoseconds later, and the next
read follows the last one's data. In the macro at 50 MHz the amplifiers have
about 18 ns from the end of one SAE pulse to the next SAE, and the offset
bench gives them 8.3 ns.

## Fix

The sense bench reads every 20 ns, as the macro does at 50 MHz. The
amplifier's reset interval bounds the clock rate at which the macro can read
back to back, so the datasheet gives it beside the 50 MHz clock.
