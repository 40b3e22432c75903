# Supply power above the limit on the drawn core

## Failure

With the bitcell, precharge, column mux and sense amplifier taken from their
extracted layouts, the read bench at tt gave 7.87 pJ a read and 5.08 pJ a write
(run e1), about 320 uW at 50 MHz with reads and writes alternating, against the
specification's 250 uW. The schematic with estimated loads had given 230.3 uW in
the macro bench (run main-macro-tt).

## Cause

A deck of the read bench at tt with one supply source a block (ngspice, run
main-sa-read's netlist) split the energy of a read as follows: sense amplifiers
3.10 pJ for four, controller 1.80 pJ, replica 1.35 pJ, column precharge 0.96 pJ,
decoder 0.57 pJ, data-line precharge 0.33 pJ. A write was dominated by the
controller (1.69 pJ), the column precharge (1.20 pJ) and the data-line precharge
(0.98 pJ).

The sense amplifier resized for offset and sense time (input pair 16/0.5, latch
pairs 10/0.15, tail 12 um) draws about 0.77 pJ a read each, against 0.35 pJ for the
first cut. Most of it is the crowbar current of the wide latch while it
regenerates, and its tail and reset gates also raised the SAE load that the
replica drives. The write path widened for the write_flip row (mux NMOS 2 um,
write stacks 4 um) and the 8 um2 input gates on each data line raised the charge
that a write moves on the data lines.

## Fix

None yet. The power row is listed as pending with this figure. The sense
amplifier is the first target: a narrower latch and tail at the same input pair,
or isolation of its inputs from the data line while it regenerates and during
writes. The precharge devices have room too (column restore 0.96 ns at ss_hot
against 3 ns).
