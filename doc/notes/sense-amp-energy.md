# Sense amplifier energy and sizing

## 1. Design

The sense amplifier was resized for the least charge a read on its own supply
(vdd_sa, which also feeds the SR latch, the DOUT driver and the DOUT load) and
on SAE, with the offset sigma held at or under 4.5 mV on the extracted slice.
The input pair keeps 8 um2 a device in a common-centroid cross-quad. The sizes
now drawn are listed below.

| Device | Old | New |
|---|---|---|
| Input pair | 16/0.5, nf 8 | 16/0.5, nf 8 |
| Latch NMOS | 10/0.15 | 6/0.15, two 3 um units |
| Latch PMOS | 10/0.15 | 2/0.15, two 1 um units |
| Tail | 12/0.15, six units | 4/0.15, two units |
| Output resets | 0.84 | 0.42 |
| xl and xr resets | 0.84 | none |
| Output equaliser | 1.26 | none |
| xl to xr equaliser | none | 0.42 |
| Output buffers (N/P) | 1.26/0.84 | 0.84/0.84 |
| NOR latch (N/P) | 0.84/1.68 | 0.84/1.68 |
| DOUT driver (N/P) | 1.0/2.0 | 0.84/0.84 |

The amplifier keeps its outline (14.0 by 37.21 um), so the slice is placed as
before.

## 2. Energy measure

The sa_offset bench feeds the slice's vdd_sa pin from its own source. In each of
the two sense-time runs (a 60 mV split after a read of the opposite sign), the
second read's sense enable now falls at 11.5 ns and the run goes on to 14 ns.
The source's charge from 9.9 to 14 ns, the sense and the reset that closes it,
times the supply, is the energy of that read. sense_pj is the mean of the read
that raises DOUT and the one that lowers it. sae_ff is the charge that the
bench's SAE buffer delivers into the slice's sae net on the rising edge,
divided by the supply. On the slice's schematic that net holds only the
amplifier's tail and reset gates.

## 3. Sizings tried

Every sizing below was simulated on the sa_offset bench at tt with 30
fixed-seed samples. The explored sizings ran on a scratch copy of the tree with
the sizing written into cells/sense_amp.sp, with `signoff sim
signoff/slice.toml sa_offset --corner tt --samples 30 --schematic`, so the
slice was schematic. Unless the table says otherwise they used output resets
and an equaliser of 0.42 um, output buffers of 0.84/0.42, NOR gates of 0.42/0.84
and a DOUT driver of 0.42/0.84. The sense time and the energy are the largest of
the 30 samples.

| Run | Pair | Latch N/P | Tail | xl, xr reset | Slice | Sigma (mV) | SAE to DOUT (ns) | Energy (pJ) |
|---|---|---|---|---|---|---|---|---|
| sa_base_slice | 16/0.5 | 10/10 | 12 | 0.84 | extracted | 3.41 | 0.517 | 0.707 |
| S1 | 8/1.0 | 4/4 | 4 | 0.42 | schematic | 4.89 | 0.536 | 0.382 |
| S2 | 16/0.5 | 4/4 | 4 | 0.42 | schematic | 4.37 | 0.451 | 0.426 |
| S3 | 8/1.0 | 4/2 | 4 | 0.42 | schematic | 4.73 | 0.516 | 0.370 |
| S4 | 16/0.5 | 6/2 | 4 | 0.42 | schematic | 3.76 | 0.452 | 0.435 |
| S5 | 16/0.5 | 4/2 | 2 | 0.42 | schematic | 4.01 | 0.489 | 0.404 |
| S6 | 16/0.5 | 4/2 | 4 | none | schematic | 2.08 | 0.410 | 0.318 |
| R2 | 8/1.0 | 4/2 | 4 | none | schematic | 1.73 | 0.474 | 0.293 |
| R3 | 8/1.0 | 2/1 | 2 | none | schematic | 1.98 | 0.464 | 0.255 |
| R4 | 16/0.5 | 2/1 | 2 | none | schematic | 5.33 | 0.425 | 0.278 |
| sa_f_slice_mc | 16/0.5 | 4/2 | 4 | none | extracted | 5.45 | 0.499 | 0.428 |
| sa_final_mc | 16/0.5 | 6/2 | 4 | 0.42 | extracted | 4.15 | 0.536 | 0.585 |
| eq_a_slice_mc | 16/0.5 | 6/2 | 4 | 0.42 equaliser | extracted | not measured | 0.507 | 0.422 |
| eqb_today_mc | 16/0.5 | 6/2 | 4 | 0.42 | extracted | 4.22 | 0.536 | 0.585 |
| eqb_mc | 16/0.5 | 6/2 | 4 | 0.42 equaliser | extracted | 4.28 | 0.507 | 0.422 |

The base row's sigma is that of the extracted slice before the resizing. Its
sense time and energy come from one run without mismatch (`signoff sim
signoff/slice.toml sa_offset --corner tt --samples 0`). The last two rows ran on
the drawn slice with `signoff sim signoff/slice.toml sa_offset --corner tt
--samples 30 -j 3`, and sa_f_slice_mc had output buffers and a DOUT driver of
0.84/0.84. Without the xl and xr resets the schematic's low sigma did not hold
on the drawn slice (design note on the sense latch without internal-node
resets), so the final sizing restores them and widens the latch NMOS.

The row eq_a_slice_mc replaces the two xl and xr resets with one 0.42 um PMOS
between xl and xr, gated by SAE and drawn on the axis above the SAE track
(Magic DRC clean). Two of its 30 offset searches ended without a flip point, so
the run gives no sigma.

The rows eqb_today_mc and eqb_mc ran after the offset search was changed to
follow a full read of +60 mV and of -60 mV (design note on the offset search
after a near-metastable first read). The rows above them used a first read at
the searched split. Under the new search the two circuits hold the same sigma,
and the equaliser is kept (design note on the sense latch equaliser and the
previous read's split). The circuit with the xl and xr resets ran on a scratch
copy of the tree.

Without mismatch, R3 on its schematic gave a flip point of +-0.12 mV, the
search's own step, at all five corners, with its slowest sense at ss_hot
(0.681 ns). The final sizing's schematic gave the same step at tt. The other
explored sizings were not run at the other corners.

## 4. Final figures

The final sizing with the equaliser on the extracted slice, without mismatch,
gives the following figures (run eqb_corners, `signoff sim signoff/slice.toml
sa_offset --corner tt,ss_hot,ff_cold,sf_cold,fs_hot --samples 0 -j 3`). The
offset is the larger of the flip points after a read of each sign, and the
memory is the flip point after +60 mV less the one after -60 mV.

| Corner | Offset (mV) | Memory (mV) | SAE to q (ns) | SAE to DOUT (ns) | Energy (pJ) | SAE (fF) | Resolve margin |
|---|---|---|---|---|---|---|---|
| tt | 1.76 | 0.23 | 0.404 | 0.496 | 0.398 | 26.3 | 0.100 |
| ss_hot | 2.23 | 1.41 | 0.588 | 0.724 | 0.262 | 25.9 | 0.067 |
| ff_cold | 2.23 | -0.23 | 0.292 | 0.357 | 0.597 | 26.7 | 0.100 |
| sf_cold | 3.63 | 5.16 | 0.538 | 0.658 | 0.206 | 25.8 | 0.076 |
| fs_hot | 1.76 | 0.23 | 0.502 | 0.626 | 0.348 | 26.2 | 0.099 |

The sigma over 30 samples at tt is 4.28 mV on the extracted slice (eqb_mc and
the slice's sign-off run eqb_run_slice) and 4.07 mV in the amplifier's own
configuration, whose slice wiring is schematic (sign-off run eqb_run_amp).
The SAE load of one amplifier is 26.3 fF with the slice's channel at tt.

## 5. Where the energy goes

At tt the kept circuit draws 0.398 pJ a sense on the extracted slice, against
0.584 pJ with the xl and xr resets and 0.707 pJ before the resizing, so four
amplifiers take 1.59 pJ a read where they took 2.83 pJ. In the macro's read
bench at tt, where SAE is a pulse and the amplifiers reset before the data lines
are precharged, the four took 1.69 pJ a read with their DOUT loads (run
f-read-tt). The budget of 1.0 pJ for four is not met.

The input pair is the floor. Its channel fills while tail is low and empties
as tail recharges from xl and xr, so about W*L*Cox*(vdd - Vt) of charge a device
is drawn from vdd_sa every read whatever the pair's shape. Quartering the pair's
area (4/0.5) took 0.20 pJ off the old schematic's 0.585 pJ, so the 8 um2 pair
costs about 0.27 pJ of each sense. The drawn wiring adds about 0.13 pJ more,
mostly the metal2 columns that carry outl, outr, xl, xr and sae over the block's
height. With the equaliser, xl, xr and tail recharge through the latch NMOS only
to about one threshold below vdd, so each read draws less charge for them.
