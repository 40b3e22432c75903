# Data-line split at sense enable far above its target

## Failure

The read bench at tt (schematic) measured a data-line split of 725 mV at SAE,
against a target of 150 to 400 mV at tt in the watbank architecture, section 3
(Budgets). The specification's row only asks for at least 60 mV, so the row is met,
but the extra split costs read energy and delays the next precharge.

## Cause

The split grows with cell current times the time from word line to SAE. The read
current is 136 uA at tt (read SNM bench), against about 80 uA in the budget, because
the pull-down was widened to 1.00 um for the cell ratio. The word line to SAE time
is 0.49 ns (replica fall 0.10 ns and the chain to SAE 0.39 ns), against 0.35 ns in
the budget. The replica falls fast, so the chain delay sets most of the window.

## Fix

None yet. The window can be shortened by fewer chain stages, or the replica can
switch at a lower trip point. Either change must be checked at ss_hot, where the
split must still exceed 60 mV.
