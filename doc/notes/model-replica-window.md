# Model read delay right for the wrong reasons

## Failure

The first model took the replica window from equation 7 of the reference
analysis, applied to the replica column: six cells of R_cell in parallel onto a
line of C_BL and, through R_col, C_DL, down to the first inverter's trip level.
At tt it gave 0.47 ns where the replica's own simulation took 0.11 ns, and its
split at SAE was 724 mV against 446 mV in the transistor read. The read delay
still came out within 10% of the transistors, because its sense time was 0.08 ns
short and the two errors cancelled in part (first model bench run at tt, on the
tree before commit a269555).

## Cause

R_cell and R_col are resistances fitted at half swing. The replica's cells act
as current sources down to the trip level, and the transmission gate adds little
in series with them, so the RC form overstates the replica's time constant about
four times. The replica's own lines are schematic estimates, and the expression
took the extracted core's C_BL and C_DL in their place. Separately, the sense
bench fired SAE from an ideal 200 ohm source, whose edge was faster than the
replica's SAE gate driving four slices, and R_cell was fitted on a word line
stepped by an ideal source.

## Fix

The replica window is the design's own term, taken from the replica's simulation
on its loads (RWL to the first inverter switching, the inverters, done_b to SAE),
and the RC expression is printed beside it as model_replica_rc_ns. The sense
bench fires SAE through the replica into four slices, and R_cell is fitted on a
word line driven by the decoder's dummy row. The delay error at the five corners
then fell to 0.1 to 3.2% (run model-corners at commit d981160), and the split at
SAE, which the model still takes from equation 7, is the figure that shows the
RC form's limit.
