# Write through the drawn mux missed the flip time at ss_hot

## Failure

The first sign-off run of the drawn column mux (`signoff run signoff/column_mux.toml`)
gave a write flip time of 1.113 ns at ss_hot on the extracted netlist, against
the write_flip limit of 1 ns. The other corners passed.

## Cause

The write bench now raises wen after the word line, as the controller does, so
about 0.5 ns of the 1 ns at ss_hot passes before the write stack turns on. The
drawn mux also adds about 10 fF of wire to each data line. The 2 um stack in
series with the 1 um mux NMOS could not pull the bit line low in what was left.

## Fix

The write stacks went from 2 um to 4 um a device and the mux NMOS from 1 um to
2 um. Wider stacks alone gained little, since the pass gate then limits the
current. The extracted flip time at ss_hot is now 0.946 ns.

The off width of the write path to ground doubled. The leakage bench at ff_cold
and 105 C on schematics gave 5.67 nA a bit with the new sizes and 9.06 nA a bit
with the old ones. The extra off width cannot explain a fall of that size, and
its cause was not studied.
