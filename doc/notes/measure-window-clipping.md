# Measures that gave a figure from a short run

## 1. Failure

The known-answer tests of the bench measures ran each measure on waveforms
that stop early. The leakage measure, run on a case that ends at 150 ns, printed
leak_na_per_bit = -0, a figure that passes the leakage row, with no error. The
model bench's array and sense measures gave figures from a run that ended inside
their last window. The offset bench printed offset_mv next to the errors of
failed sense-time measures, and the column bench printed its running smallest
split after a read that had no SAE.

## 2. Cause

ngspice's avg, integ and max clip their from and to window to the run without
an error, and give zero when the run ends before the window starts. In the
offset bench a failed meas left its counters empty, so the final check did not
parse and was taken as false, which was the passing side. The column bench kept
one running minimum over its cycles, so a cycle that failed left the earlier
cycles' value in place.

## 3. Fix

The leakage, model array, model sense and model path measures, and the macro
bench's power, check the run's last time point and, when it ends before their
last window, print an error and drop their figures. The macro bench's power had
no test of its own until then, and its avg window has the same hazard, although
a short macro run also fails the read checks of its later cycles. The offset bench's check is written so that false fails, and
offset_mv is printed only when every read resolved. The column bench's figures
are a chain through each of its cycles, so a failed cycle leaves nothing to
print. signoff voids a run on any ngspice error, so no wrong figure reached a
row in the runs so far. Each fault has a case in `make test` that must fail.
