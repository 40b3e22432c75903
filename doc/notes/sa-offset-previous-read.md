# Offset search after a near-metastable first read

## 1. Failure

The sa_offset bench reads twice in each run and judges the second read. Its
search gave both reads the same split, so near the flip point the first read
was nearly metastable too. On the extracted slice at tt the flip point then
depended on how far that first read had discharged xl, xr and tail. Fixing the
first read at +100 mV moved single flip points by up to 8.2 mV for the amplifier
with xl and xr resets and by up to 11.7 mV with an equaliser between xl and xr
in their place. With the equaliser, 2 of 30 searches ended without a flip point
(run eq_a_slice_mc), so the offset row gave no sigma for a circuit that saves a
third of the amplifier's energy.

## 2. Cause

In the macro no read is near metastable. The replica fires SAE at a data line
split of at least 100 mV at every corner, against a specification floor of
60 mV, so the read before any read has resolved fully, with either data. A
first read at the searched split is therefore a condition the macro never
meets. It made the figure depend on the search's path and, with the
equaliser, left the reads either side of the last step on different flip
points.

## 3. Fix

The first read of each search run is now a full read at a fixed split of 60 mV,
the specification's floor. The flip point is searched twice in each sample,
once after a first read of +60 mV and once after one of -60 mV, with nine steps
each. The bench prints both flip points (offset_after_high_mv and
offset_after_low_mv) and their difference (memory_mv). The sample's figure
offset_mv is the one of larger magnitude, so a memory of the last read counts
in the direction that hurts. The run fails if a first read does not give its
own data at the second sense enable, or if any of the four reads 1 mV either
side of the two flip points is unresolved or gives the wrong data. The
sense-time, resolution and energy measures are unchanged.

Both circuits were run on the extracted slice at tt with 30 samples under both
methods. The figures are listed below.

| Circuit | Method | Run | Sigma (mV) | Largest memory (mV) | Unresolved samples |
|---|---|---|---|---|---|
| xl and xr resets | same split | sa_final_mc | 4.15 | 8.2 | 0 |
| equaliser | same split | eq_a_slice_mc | none | 11.7 | 2 |
| xl and xr resets | full first read | eqb_today_mc | 4.22 | 0.23 | 0 |
| equaliser | full first read | eqb_mc | 4.28 | 0.47 | 0 |

Under the old method the largest memory is the largest move of a flip point
between a first read at the sample's own split and one at +100 mV. Under the new
method it is the largest difference between the flip points after +60 and
-60 mV, and the search's step is 0.23 mV. Without mismatch the equaliser shows
a larger memory at two corners (1.41 mV at ss_hot and 5.16 mV at sf_cold), which
the old method could not separate from the search's own history. The systematic
offset rows now carry it.
