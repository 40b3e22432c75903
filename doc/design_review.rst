.. ==============================================================================
.. design_review.rst  Review findings of the watbank plan
.. ==============================================================================

========================
watbank design review
========================

1. Scope
========

The plan was reviewed before design work by working concrete cases through it
(sequences of the controller, headroom and timing at the worst corner, and the
CPU time of the longest run). Findings DR1 to DR10 come from that review, and O1
and O2 from a second reading of the access sequence. The first circuit was then
read block by block with its read bench rerun (findings R1 to R8, section 3), and
the change to the access sequence that followed was reviewed by one reviewer
given only the specification and the changed design (findings A1 to A5,
section 4). The model, logic and flow benches were read by one more reviewer
(findings M1 to M7, section 7). The drawn core was then read again and the energy
repair that followed was reviewed twice before it was built (findings R9 to R13,
A6 to A10 and P1 to P3, section 8). Findings made after sign-off are in
section 9. Each finding is listed with the fix carried into the design and the
bench or run that covers it.

Section 2 speaks of the schematic with estimated wire loads. The runs of
sections 3 to 6 use the drawn bitcell, precharge, column mux and sense amplifier
from their extracted layouts, unless a run is marked schematic; the CI run of
section 5 and the runs named x-slice use the extracted bitcell and the bit slice
drawn as one cell from those blocks.

2. Findings
===========

The table gives each failing case, its severity, the fix, and the bench or run
that covers it with the state of that run.

.. list-table::
   :header-rows: 1
   :widths: 6 30 12 26 26

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covering test and state
   * - DR1
     - Write drive held on from edge to edge fights the precharge through the low
       phase, costs about 11 pJ a write and leaves the data line near 0.15 V for
       the next read.
     - function, power
     - wen = we_q AND WLEN AND RWL, and pre_b falls only while clk and RWL are
       both low.
     - Macro bench (function, power) and read bench (opposite data read right
       after a write). Both ran at every corner in the CI run at 1e77ebf:
       function met, power not met and pending.
   * - DR2
     - The slow corner taken cold from the kit's Liberty is not the slowest, and
       the fast corner is cold.
     - worst corner missed
     - Corners tt, ss_hot, ff_cold, sf_cold and fs_hot, with leakage at ff and
       105 C.
     - Every row at every corner in the CI run at 1e77ebf. The crossings outside CI (ss
       at 1.62 V and -40 C, ff at 1.62 V and 105 C, and the passives against
       the devices) ran on the shortest bench of each block (section 6). The
       macro bench was not run at the crossings.
   * - DR3
     - At power-up with the clock low a set start flop holds a word line on over
       bit lines never precharged. A read whose DONE never comes stops precharge
       for good.
     - function
     - WLEN = start_q AND clk_d, so no word line is on while the clock is low.
     - Macro bench powers up from a supply ramp with the clock low (ran). The
       logic bench holds DONE low in one read, checks that no word line, write
       drive and precharge are ever on together and that the next access
       works, and its reset test powers the controller up with the clock low
       (logic_failures and logic_reset, CI run at 1e77ebf: 0 and 0).
   * - DR4
     - WLEN and the address leave the flops on the same edge, so the old row
       fires for about 0.15 ns.
     - function
     - WLEN passes a dummy predecode stage matched to the address path, and RWL
       comes from a dummy decoder row.
     - Read bench prints the largest glitch on an unselected word line (22.8 mV
       at tt, 26.6 mV at fs_hot, the CI run at 1e77ebf). Macro bench changes row with
       opposite data between accesses (ran in the CI run at 1e77ebf, 0 errors).
   * - DR5
     - Read delay taken from the paper's precharge-time expression misses by
       +60% or -80%.
     - model_delay
     - The model's read delay is clk to Q, decode, development to the split at
       SAE, DONE to SAE, sense time and the driver.
     - Model bench, with these terms from block simulations at each corner
       and eq. 7 for the split at SAE (model_delay, CI run at 1e77ebf: within 3.18% at every corner).
   * - DR6
     - Under bit interleaving the physical checkerboard writes only 0000 and
       1111, so swapped data or DOUT bits pass.
     - function
     - Macro bench adds a data-path pass of 0101, 1010, 0011 and 1100.
     - Macro bench on a copy with din_q0 and din_q1 crossed (din_swap run,
       section 6, on the schematic; not rerun on the drawn core).
   * - DR7
     - A 0.30 ns window gives about 440 mV of split, not 120 mV, and the
       half-selected bit lines discharge fully.
     - margin
     - Split target 150 to 400 mV at tt and at least 80 mV at every corner.
     - Read bench: 433.5 mV at tt and 270.6 to 880.2 mV over the corners in
       the CI run, on the extracted slice, so 33.5 mV above the target at tt
       (378 mV on the drawn leaves with estimated slice wiring, in the CI run at 1e77ebf
       at d89633f). The earlier miss (725 mV at tt, sign-off run 2) has its
       design note.
   * - DR8
     - Five corners of a 256-cycle macro bench cost 100 to 200 CPU-min.
     - CI time
     - Macro bench held to 250 points a cycle and 25 CPU-min a corner, corners
       run concurrently.
     - The README gives the measured CPU time of each bench at tt and the points
       a cycle of the macro bench. In the CI run at 1e77ebf the macro bench stays near 100
       points a cycle but takes 36.9 CPU-min at tt and 59.9 at ff_cold (CI run at
       1e77ebf; 35.2 and 57.7 at cba3d0a), over its budget, and is listed as
       pending.
   * - DR9
     - A 4 um2 input pair with minimum latch devices gives 6.6 to 10 mV of
       offset.
     - sa_offset
     - Offset budgeted as a root sum of squares, latch pairs at 1.5 um2 each,
       C_DL carried as 45 fF.
     - sa_offset row, 30 samples at tt: 3.41 mV sigma on the extracted slice
       in the CI run at 1e77ebf, met (6.46 mV in sign-off run 2, before the resizing of
       R4). Goal split_over_offset met at 79.4.
   * - DR10
     - The periphery alone leaks about 0.6 nA a bit at minimum L.
     - stretch
     - Leakage split 0.7 nA a bit for the array and 0.3 nA a bit for the
       periphery, with long L in the bitcell pull-up.
     - Leakage row at ff_cold and 105 C: 12.92 nA a bit on the extracted
       bitcell and slice in the CI run at 1e77ebf, a missed stretch row, listed as pending.
   * - O1
     - start_q stays set after a write, so WLEN rises one gate after clk while
       address, select and data still hold the last access. wen pulses on the old
       column and the new row opens onto a low bit line.
     - function
     - WLEN uses clk_d, a copy of the clock delayed by a dlygate4sd3 and a
       dlygate4sd1 (R1), so it rises after the slowest register output has
       settled.
     - ctrl_order bench and its rows (Yosys netlist with lumped loads, the CI
       run at cba3d0a): WLEN rises 328.8 ps after the last address, select or
       data output settles at tt, 195.5 ps at ff_cold, the worst corner, and
       157.5 ps at ss, 1.62 V and -40 C (ctrl_order_cold). The flow bench
       checks the same order on the routed controller (flow_order, CI run at 1e77ebf: 308.4 ps).
   * - O2
     - wen skips the matched delay, so it can rise while the old column select
       is still on and discharge an unselected word's bit lines.
     - function
     - wen = we_q AND WLEN AND RWL, so the write drive waits for the replica word
       line, which follows the matched decoder path.
     - ctrl_order bench prints wen after RWL on the Yosys netlist (342 ps at tt,
       263 ps at ff_cold, the lowest, in the CI run at cba3d0a). The flow bench
       checks on the routed controller, with its extracted wire loads at the
       slow and fast corners, that we_q and the wen gate's other input settle
       before WLEN rises, and so before RWL (flow_order, CI run at 1e77ebf: 308.4 ps).

3. Review of the first circuit
==============================

The findings below were measured on the read bench at tt and sf_cold (commit
5674992, schematic) or shown from the netlists. The runs named in the last
column are `signoff sim` runs of the stated benches at the five corners, with
their output folders under build/signoff.

.. list-table::
   :header-rows: 1
   :widths: 6 30 12 26 26

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covering test and state
   * - R1
     - The word line rises 1.51 ns after clk at tt, and the two delay gates
       that hold WLEN behind the registers carry about 0.6 ns of it.
     - read time
     - One dlygate4sd3 stage in place of two, kept because a read whose DONE
       never comes leaves start_q set. At ss, 1.62 V and -40 C that stage fell
       26 ps short, so a dlygate4sd1 follows it (design note on the WLEN delay).
     - Read bench prints clock to word line: 1.18 ns at tt and 1.68 ns at
       sf_cold with one stage (run main-c5), 1.31 ns at tt and 1.83 ns at
       sf_cold with both (the CI run at 1e77ebf). ctrl_order, with a runt-clock cycle
       whose access never ends: 195 ps at ff_cold, the lowest of the five
       corners, and 158 ps at the cold crossing (the CI run at 1e77ebf).
   * - R2
     - SAE comes 0.27 to 0.40 ns after DONE through the controller, so the
       split at SAE is 742 mV at tt and 1.2 V at sf_cold.
     - replica does not set the read time
     - SAE = NOR(done_b, we_q) next to the replica, k raised from 4 to 6.
     - Read bench: split 269 mV at tt and 230 to 506 mV over the corners, word
       line to SAE 0.36 ns at tt (run main-c5, before the resized sense
       amplifier, whose larger SAE load gave 0.54 ns and 389 mV at tt in run
       main-sa-read). In the CI run at 1e77ebf: 433.5 mV and 0.56 ns at tt, 270.6 to
       880.2 mV over the corners.
   * - R3
     - The read word line stays on 0.54 to 0.72 ns after SAE, a write keeps it
       for 9.3 ns, and power is 228.5 of 250 uW before extraction.
     - power
     - stop_b from the replica withdraws the decoder's enable in reads. A
       write end after a delay chain was built and dropped (section 4, A1).
     - Read bench: the read word line falls 0.41 ns after SAE at tt (run
       main-c5). The read energy did not fall, because the half-selected bit
       lines are fully discharged within about 0.3 ns either way. The power
       row ran in the CI run at 1e77ebf, 328.1 uW, not met and pending; 255.6 uW after the energy repair (section 5).
   * - R4
     - The offset is 6.46 mV on a lighter load than the slice's, and at the
       slow corners the bench reports regeneration as offset.
     - sa_offset
     - Input pair 16/0.5, latch pairs 10/0.15, tail 12 um; the offset bench
       drives the real column mux and precharge and fails where the latch has
       not resolved 1.3 ns after SAE.
     - sa_offset: 2.67 mV sigma over 30 samples at tt on the extracted
       amplifier (run sense-layout-ext, earlier bench), 3.41 mV on the
       extracted slice in the CI run at 1e77ebf.
       The resolution check failed at ss_hot in the CI run at d3743fd,
       because the bench's lines had not settled between its two reads. That
       is fixed in the bench, and all five corners resolve in the CI run at 1e77ebf
       (section 5). The energy of this amplifier is the subject of the power
       note.
   * - R5
     - The read bench's measures have no end time, so a read whose SAE never
       fires borrows the next read's split.
     - dl_split can pass a missing SAE
     - Every measure of the read and order benches is searched inside its own
       cycle and stored under that cycle's name.
     - `make test`: the read timing checks on known waveforms, where a read
       with SAE held low, a DOUT that never falls and a missing word line
       must each fail the run. All pass in the CI run at 1e77ebf. The offset bench's
       sense-time measures had the same fault and now search only within
       their read (design note on the offset bench's sense-time window),
       shown on one scratch copy. Its search and resolution check now have
       known-answer cases in `make test` (tests/sa_offset.tcl), as do the
       measures of every other bench (design note on measures that gave a
       figure from a short run).
   * - R6
     - The write_flip bench writes through devices typed into the bench.
     - write margin unmeasured
     - The bench writes through the real column mux and precharges on a
       column of 16 real bitcells, with wen after the word line, and judges
       the written node 2.5 ns after the word line falls (own row
       write_hold). The mux NMOS went to 2 um and the write stacks to 4 um.
     - write_flip 0.884 ns at ss_hot, the worst corner, and write_hold met at
       every corner (run main-c5). In the CI run at 1e77ebf: write_flip 0.897 ns at
       ss_hot through the extracted slice, 0.924 ns in the column mux
       configuration; at ss, 1.62 V and -40 C, 0.944 and 0.990 ns (run
       x-slice, section 6).
   * - R7
     - No read in the macro bench follows a write of opposite data on its own
       bit line.
     - function rows weaker than DR1 and DR4 require
     - The alternating pass visits rows of one parity in a run, so 56 of its
       64 reads follow the inverse write two rows away in the same column.
       The read bench has reads after an opposite-data write in another
       column (cycles 8 and 10).
     - Macro bench at tt on the schematic with the new order: 0 errors
       (run main-macro-tt). Macro bench on the drawn core: 0 errors at every
       corner in the CI run at 1e77ebf.
   * - R8
     - No row judges SAE low in writes or DOUT steady through writes.
     - a write that disturbs DOUT passes
     - Read bench prints both, held by the own rows sae_in_write and
       dout_hold at 10% of VDD.
     - sae_in_write 1.77% and dout_hold 0.0002% at their worst corners (run
       main-c5), 1.69% and 0.004% at fs_hot in the CI run at 1e77ebf.

4. Review of the access-sequence change
=======================================

The change described in the watbank access design (SAE and the end of the
access from the replica, one WLEN delay stage) was reviewed before it was
built, by working the controller's sequences through it by hand: read after
write, write after read, same row and other column, row change, back-to-back
writes, power-up with the clock low, and a late or missing DONE. Power-up,
the write after a read, the column and row changes, the missing DONE and the
recovery of stop before the next edge held. The findings are below.

.. list-table::
   :header-rows: 1
   :widths: 6 30 12 26 26

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covering test and state
   * - A1
     - A write ended a fixed time after DONE overlaps wen for only about
       0.41 ns at ss_hot, against about 0.52 ns that a flip through the mux
       and the 45 fF data line needs.
     - blocks function
     - Built first with an eight-stage chain (wen to word-line fall 1.1 ns at
       ff_cold, 2.4 ns at ss_hot). Dropped afterwards, because the chain
       raised the energy of every cycle (read 8.12 to 7.87 pJ and write 5.43
       to 5.08 pJ without it, tt, runs main-sa-read and e1). Writes end with
       the clock.
     - Read bench prints wen to word-line fall (write_on_ns), in the CI run at 1e77ebf
       at every corner.
   * - A2
     - A NOR2 sized like the chain takes about 0.3 ns to lift the 72 fF of
       SAE, which would eat the saving.
     - margin
     - Stacked PMOS at 6 um.
     - Read bench: word line to SAE 0.36 ns at tt (run main-c5), 0.56 ns with
       the resized amplifier in the CI run at 1e77ebf.
   * - A3
     - Cutting clk_d to a 0 ps ctrl_order margin leaves no guard after a read
       whose DONE never came, and we_q is not in the order check.
     - margin
     - we_q on buf_4 and in the order bench. No floor above the row's 0 ps
       was set.
     - ctrl_order 87.6 ps at ss_hot, including we_q and the runt-clock case
       (run main-c5), and at least 158 ps with the second delay gate in the CI
       run.
   * - A4
     - A read DONE after the clock has fallen fires SAE on a collapsing split,
       so DOUT takes that read's offset.
     - cosmetic
     - Stated in the access design as an undefined DOUT for that read.
     - No test covers it, and none ran.
   * - A5
     - stop, stop_b and we_q have no estimated wire loads.
     - cosmetic
     - Loads added in the top level.
     - Read and macro benches, which carry those loads, ran in the CI run at 1e77ebf.

5. Sign-off run
===============

The CI run is the whole run of `bash .ci/run` in a fresh clone of main at commit
2c2e722, after the energy repair of section 8. It is the sign-off of the drawn
core: the bitcell and the bit slice (four column precharges, the column mux and
write buffer, two data-line precharges and the sense amplifier, with the slice's
own wiring) came from their extracted layouts, and the decoder, replica (on the
extracted precharge), controller and array wiring from their schematics with
estimated routes. The drawn blocks and the slice passed DRC, LVS and their own
rows in their own configurations, and the planted layout fault of the column mux
was caught by LVS. In the watbank configuration function_typical, function,
read_access (3.82 ns at sf_cold), dl_split (167.9 mV at ss_hot), sa_offset (4.29
mV sigma), rsnm, model_delay (2.75% at ff_cold), logic_failures and logic_reset (0
and 0), the flow rows (no route violation, setup slack 0.928 ns and hold slack
0.165 ns) and the project's own rows were met at every corner, and the split
exceeded six offset sigmas plus the systematic offset by at least 65.3 mV at every
corner. The power row (255.6 uW at tt), the leakage stretch row (10.21 nA a bit)
and the model_split stretch row (126.2% at ff_cold) were missed. The faults in the
bitcell's half cell, the replica's read footer and the controller were caught by
rsnm, sae_in_write and logic_failures. The macro holds no feedback amplifier and
no self-biased block, so no stability or start-up row applies. The run took 68
minutes on 8 cores and 329.8 CPU-min, of which the macro bench's ngspice
processes took 181.3.

The CI run at 0902e39 followed the model's change to a replica window from
equation 7 and the move of every bench's measures into files with known-answer
tests. It gave the same figures on every row but the model's two, model_delay
3.10% at fs_hot and model_split 131.1% at ff_cold, the same verdicts, and took
68 minutes and 335.1 CPU-min. `make test` passed every case.

Against the CI run at 1e77ebf, before the repair, the read at sf_cold moved from
3.80 to 3.82 ns and at tt from 2.52 to 2.55 ns, the smallest split at SAE from
270.6 to 167.9 mV, the offset sigma from 3.41 to 4.29 mV, the power from 328.1 to
255.6 uW and the leakage from 12.92 to 10.21 nA a bit.

The CI run at 3f5d026 followed the offset bench's change to read as the macro
does, the locked offset row's move to all five corners, and the amplifier's
resizing (finding L2). Every binding row at every corner was met but the power
row, pending at 261.3 uW, and the stretch rows leakage and model_split were
missed as before. The offset sigma was at most 4.58 mV (ss_hot), the read
3.81 ns at sf_cold and the leakage 10.29 nA a bit. The run took 98 minutes and
602.4 CPU-min, and `make test` passed every case.

6. Runs outside CI
==================

The runs below used `signoff sim` and are not part of CI. Unless a run is marked
schematic, the bitcell, precharge, column mux and sense amplifier came from their
extracted layouts.

The corner crossings ran once on each block's shortest bench, without mismatch:
ss_hot taken to -40 C, and ff_cold taken to 105 C at 1.62 V. The order bench first
missed at the slow cold crossing (-25.6 ps, run cross-ss-cold), and clk_d gained a
second delay gate, so that case is now the project's row ctrl_order_cold. Every
other bench worked and met its row at both crossings. The table gives the
figures, from runs cross-ss-cold (sa_offset, snm, bitcell_write, leakage), x-ss2
(read, column), x-order-ss and x-order-ff (ctrl_order) and x-ff2 (the rest).

.. list-table::
   :header-rows: 1

   * - Bench and figure
     - ss_hot at -40 C
     - ff_cold at 105 C, 1.62 V
   * - read, read_ns
     - 3.53
     - 2.46
   * - read, split_mv
     - 524
     - 305
   * - read, clk_to_wl_ns, wl_to_sae_ns, sae_to_dout_ns
     - 1.73, 0.88, 0.93
     - 1.33, 0.52, 0.62
   * - column, split_mv
     - 530
     - 306
   * - ctrl_order, order_ps
     - 177.5
     - 356.6
   * - sa_offset, offset_mv (systematic, offset bench before its second read
       waited for the lines to settle) and t_sa_ns
     - 1.52 and 0.80
     - 1.99 and 0.55
   * - snm, rsnm_mv (schematic half cell)
     - 408
     - 349
   * - bitcell_write, flip_ns
     - 0.962
     - 0.621
   * - leakage, leak_na_per_bit (stretch limit 1)
     - 0.15
     - 6.91

In the column mux configuration, where the kit's buffers are extracted too, the
write flip at the slow cold crossing was 1.005 ns against the project's 1 ns, and
1.017 ns when it was rerun on the drawn core (run xp-cross, mux drawn at a 3.2 um
pitch, 20 fF a data line of estimated slice wiring). After the mux was redrawn at
the bitcell's 4.32 um pitch and the slice drawn, the bench writes through the
slice: the column mux configuration gave 0.990 ns at that crossing (drawn mux, the
slice's other blocks and wiring from schematics, no estimate), and the watbank
configuration 0.944 ns on the extracted bitcell and slice (run x-slice, on the
tree committed as cba3d0a). Both meet the 1 ns, so the crossing is no longer listed in
signoff/pending. The macro bench was not run at the crossings.

The slice was assembled in runs of `signoff extract` and `signoff sim` on the
slice configuration at tt (run x-slice). The first assembly failed Magic's DRC at
the DOUT via, then LVS, with the mux's well and then one data-line precharge's
well apart from vdd, and then gave an offset mean of -5.5 mV over 30 samples,
because the sae line coupled 1.43 fF into dl and 0.64 fF into dlb; a vss shield
now gives 0.581 and 0.582 fF (design notes on the slice's first assembly and on
its sense-enable coupling).

The passives were crossed against the devices in run xp-cross: ss at 1.62 V and
105 C with the low resistance and capacitance corner, and ff at 1.98 V and -40 C
with the high one. The read, ctrl_order, sa_offset, bitcell_write, leakage and
column benches gave the same figures as at ss_hot and ff_cold, whose passives lie
the other way (for example dl_split 287.8 and 494.8 mV, ctrl_order 205.7 ps,
write_flip 0.922 ns, leakage 12.96 nA a bit, and a smallest column split of
234.8 mV over two samples). The design holds no resistor or capacitor of the kit.
The snm bench gave 341.4 mV, mean minus three sigma of three samples, at the low
passives corner, against the row's 100 mV.

For DR6 the macro bench ran at tt on a copy with din_q0 and din_q1 crossed
(`make din-swap`, with the deck of sign-off run 2). It reported 8 errors, all in
the data-path pass: the reads of 0101 and 1010 returned bits 0 and 1 exchanged, on
DOUT and in the storage nodes. The checkerboard and inverse reads, which store
only 0000 and 1111 words, reported none.

The macro bench was also run at tt with a relative tolerance of 2e-3 to save CPU
time. It reported 8 errors, from two reads of row 0 that followed a write to row
15 and returned 0000 in place of 1111, while the storage nodes held the right data.
The same deck at the default tolerance of 1e-3 reported no error, and a read bench
built for that sequence at a 0.05 ns step read it correctly. The looser tolerance
was therefore dropped.

The model bench ran at the five corners on the tree of commit d981160 (run
model-corners, read delay within 0.12 to 3.18% of the transistor read) and at tt
over 1.62, 1.8 and 1.98 V and -40, 27 and 105 C (run model-sweep, 0.25 to 2.81%,
the record of make model-sweep). An earlier first cut, whose replica window came from the
RC expression, was 10% off at tt with two errors in part cancelling (design note
on the model's replica window). At commit 1e77ebf it ran at tt on main (run
model-base) and on a copy with the replica fault applied (run fault-demo): the
model's write energy moved from 4.22 to 12.25 pJ and its read delay stayed at
2.383 ns. The flow bench ran by `signoff sim` at commit 218dc4f with the same
figures as the CI run (run flowcheck). A run of the faults check alone caught all
three planted faults (rsnm, sae_in_write from 15.9 to 74.5% of VDD at the five
corners, and logic_failures), and was stopped before its own clean baseline, which
reruns every row of the specification one at a time. None of the model, logic
and flow benches was run at the corner crossings.

The read bench ran once more at both crossings on the tree committed as
2c2e722, after the energy repair (runs f-read-xss and f-read-xff, extracted
bitcell and slice). At ss, 1.62 V and -40 C the split at SAE was 199.8 mV, the
read 3.55 ns (clock to WLEN 1.34, WLEN to word line 0.82, word line to SAE
0.56, SAE to DOUT 0.84 ns), and a read and a write took 4.53 and 3.59 pJ. At ff,
1.62 V and 105 C the split was 177.6 mV, the read 2.46 ns, and a read and a write
took 4.91 and 3.74 pJ. The other benches were not rerun at the crossings after
the repair.

After the amplifier's resizing (finding L2), the offset bench without mismatch
and the read bench ran at both crossings on the tree of commit 3f5d026 (runs
fin_xss, fin_xff, fin_read_xss and fin_read_xff, extracted bitcell and slice). At
ss, 1.62 V, -40 C the amplifier resolved the reads 1 mV either side of its flip
point with a margin of 0.034 of VDD, its flip point moved by 2.19 mV with the
previous read's data, and the read bench gave a split of 202.1 mV and a read of
3.59 ns. At ff, 1.62 V, 105 C the margin was 0.100 of VDD, the split 180.3 mV
and the read 2.51 ns. The other benches were not rerun at the crossings after
the resizing.

7. Review of the model, logic and flow benches
==============================================

The model, logic and flow benches were read by one reviewer given the
specification and the benches, with runs in a scratch folder. The table gives its
findings, the fix, and the run that covers each.

.. list-table::
   :header-rows: 1

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covering test and state
   * - M1
     - The read delay takes the clock-to-word-line path and the replica window from block simulations, so model_delay moves by 0.4% when R_cell or the line capacitances double, and cannot catch an error in the RC terms.
     - model checked on one figure
     - The replica window is taken from equation 7 (finding R12). The split at SAE is compared with the transistor read as the stretch row model_split.
     - model_split 50.2 to 131.1% (CI run at 0902e39), missed at every corner and pending. The sensitivity run (datasheet, section 9) doubles C_BL in the model and on the transistors.
   * - M2
     - The replica fault is judged by sae_in_write alone, so no run shows the model figure that it moves.
     - claim not shown
     - Runs model-base and fault-demo at tt: the model write energy moved from 4.22 to 12.25 pJ. For the present fault, on the replica's read footer, the model bench at tt moved it from 4.107 to 4.644 pJ (signoff sim run fault-model-tt at commit d5c146b).
     - Ran outside CI (section 6). CI catches the fault by sae_in_write.
   * - M3
     - The sense energy window covered a read that pulls DOUT low and ended at the precharge, so the DOUT load and the reset were missed.
     - energy low
     - Whole read cycle, mean of a fall and a rise of DOUT (design note on the sense energy window).
     - CI run at 1e77ebf: model read energy 11 to 20% below the transistors'.
   * - M4
     - The documents held placeholders and said that the model, logic and flow were not built.
     - false claim
     - Filled from the CI run at 1e77ebf, and the datasheet kept in signoff/pending until then.
     - Read in the README, the datasheet and this review at a19e2fe.
   * - M5
     - The wen order compared the enable input of the wen gate, which can only delay wen.
     - check guards nothing
     - The registered write enable alone (design note on the flow's fast corner and hold).
     - flow_order 308.4 ps in the CI run at 1e77ebf.
   * - M6
     - The flow's fast corner was ff at 100 C, slower at 1.95 V than ff at -40 C.
     - corner missed
     - ff at -40 C and 1.95 V.
     - CI run at 1e77ebf.
   * - M7
     - An earliest input delay of 2.0 ns left every register 1.84 ns of hold, so flow_hold_slack could not fail. The SDC loads pre_b with 40 fF against about 165 fF in the model bench.
     - check cannot fail
     - Inputs may change at the clock edge, and the flow repairs hold. The pre_b load is left at the wire estimate. A retiming outside CI with 165 fF gave 0.983 ns of setup slack.
     - flow_hold_slack 0.192 ns in the CI run at 1e77ebf. The retiming with 165 fF was a scratch run of the review, not repeated.

8. Review of the drawn core and of the energy repair
=====================================================

The macro on the extracted bitcell and slice was read block by block, with the
read bench rerun at tt, at sf_cold and at ss, 1.62 V, -40 C and a 0 V source in
the supply of each block (findings R9 to R13). The repair that followed changed
the controller and the replica, and so the access sequence. It was reviewed
twice before it was built, each time by one reviewer given only the
specification and the changed design: first the controller, the read footer
and SAE from DONE alone (findings A6 to A10), then the replica precharged by
RWL, which makes SAE a pulse, and the half-scale replica (findings P1 to P3).
The table gives each finding, its fix and the run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 6 30 12 26 26

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covering test and state
   * - R9
     - The top level added estimated wire on sel, sel_b, pre_b, sae and wen
       although the drawn slice carries those lines across its own width, so
       that wire was counted twice.
     - power, timing
     - Only the route from the controller or the replica to the nearest
       slice is added, from a floorplan distance stated beside each
       capacitor.
     - Read bench at tt on the extracted core: 7.86 pJ a read and 5.04 pJ a
       write with the routes (run r9-tt), against 8.08 and 5.35 pJ before.
   * - R10
     - Power 328.1 uW at tt against 250 uW. The amplifier, the controller and
       the replica took most of it.
     - binding power row
     - Energy budget by block at tt (watbank access design, section 4),
       printed by the read bench beside each block's figure. Amplifier
       resized, with an equaliser between its internal nodes in place of
       their resets. Controller with the select registered once and drivers
       sized to their lines. Replica at half scale, with its precharge on RWL
       so that the amplifiers reset before the data lines are precharged.
     - CI run at 2c2e722: power 255.6 uW at tt, not met and pending; read
       bench at tt 5.88 pJ a read and 4.43 pJ a write against 8.08 and 5.35
       pJ. The amplifiers, the controller, the replica and the slices stay over
       their shares (design notes on the amplifier's energy, on the
       controller's energy and on power).
   * - R11
     - SAE fired at 270 to 917 mV of split.
     - read time, energy
     - Read footer under the replica cells in place of a gate on the word
       line, SAE from DONE through one inverter, k = 3 on the half-scale
       replica (design note on the replica window).
     - Read bench split in the CI run at 2c2e722: 167.9 mV at ss_hot to
       289.4 mV at sf_cold, 192.8 mV at tt; 199.8 and 177.6 mV at the two
       crossings (section 6). The column bench's worst of three mismatch
       samples fell to 92.8 mV at fs_hot, below the 100 mV floor, and is
       listed in signoff/pending.
   * - R12
     - The model's read delay cannot fail on an error in its RC terms.
     - model checked on one figure
     - The replica window is equation 7 on the replica column, its three
       cells onto its own bit line and data line, whose capacitances the path
       bench takes from the charge that the cells draw. The replica's
       simulated fall is printed beside it and no longer used.
     - `make test`: model_replica_data_line (a heavier replica data line must
       lengthen the read by the worked answer) and
       model_replica_simulated_time (the simulated fall must not move it), and
       the path measures' cases. model_delay 0.89 to 3.10% at the five corners
       (CI run at 0902e39). The clock-to-word-line path
       and the sense time are still block simulations (datasheet, section 9),
       and model_split stays missed and pending.
   * - R13
     - Leakage 12.92 nA a bit at ff and 105 C, not split by block.
     - stretch
     - The leakage bench splits the current by block and separates the bit
       lines from the slices' own devices. The replica's write-stack stand-in
       is a stack of two.
     - 10.21 nA a bit in the CI run at 2c2e722, a missed stretch row; the
       split (run f-leak) is in the watbank datasheet, section 7.
   * - A6
     - Data flops that load only in writes leave din_q unknown after power-up
       until the first write, and the reset test fails on any unknown output.
     - misses a row
     - The data flops load on every edge.
     - logic_reset 0 in the CI run at 2c2e722.
   * - A7
     - The time budget did not add up at tt and had no worst-corner column.
     - read time at risk
     - The budget takes its figures from the read bench and gives the worst
       corner beside tt.
     - Read bench timing chain at every corner in the CI run at 2c2e722,
       within the tt and worst-corner budgets.
   * - A8
     - A slip in the new write gate of the replica would fire the replica in a
       write, and with SAE and stop_b from DONE alone the write word line would
       end early.
     - write margin
     - stop_b keeps its rd gate, so a replica that fired in a write cannot end
       the write. The planted replica fault is now the read footer's gate tied
       to vdd, which sae_in_write must catch.
     - Faults check in the CI run at 2c2e722: caught by sae_in_write.
   * - A9
     - The slice's schematic carries no wire on the lines that it carries.
     - margin
     - None. Every macro bench takes the slice from extraction, which carries
       them, and the drivers were sized on the extracted loads. The slice's
       schematic serves only the column mux configuration's write bench.
     - Read and macro benches on the extracted slice in the CI run at
       2c2e722.
   * - A10
     - The data-line capacitance was stated three ways, and the replica's
       stand-in for an amplifier input was a gate tied across its channel, in
       full inversion.
     - documentation, replica load
     - The stand-in is a copy of the input device biased as the amplifier's
       input sits while the line develops. The data-line capacitance was not
       measured again as one figure.
     - Read bench split at every corner in the CI run at 2c2e722.
   * - P1
     - stop_b returns high when the replica line is restored. If WLEN had not
       fallen by then, the word line and RWL would open a second time. The
       estimated margin was about 0.15 ns at every corner, and nothing held
       the order.
     - margin
     - The replica's precharge waits for WLEN as well as RWL, so DONE and
       stop_b can only return after WLEN is low.
     - Read bench at every corner in the CI run at 2c2e722. A saved waveform
       of the design without the WLEN gate showed one word-line pulse a read
       at ss, 1.62 V, -40 C and at ff_cold (runs p6c-xc and p6c-ff). No run
       with a delay added between stop and the clear was made.
   * - P2
     - A DONE inside the window between the clock's fall and RWL's fall fires
       a shortened SAE, and DOUT is then undefined for that cycle.
     - documentation
     - Stated in the access design's special cases. A 50 MHz clock never
       causes it.
     - None ran.
   * - P3
     - Comments and the access design still described the full replica and a
       replica precharge on pre_b.
     - documentation
     - Updated. The replica's pre_b port became wlen.
     - Read in the files.

9. Later findings
=================

The findings below were made after the CI run at 0902e39, on the benches and
documents as committed. The table gives each one with its fix and the test or
run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 6 30 12 26 26

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covering test and state
   * - L1
     - The benches of the whole macro take the controller's kit cells from the
       kit's schematic netlists, with no junction areas or layout parasitics,
       so the read access and power that they give are below a chip's.
     - documentation
     - Datasheet sections 4.2, 6 and 11, README section 3 and the power row of
       signoff/pending state the omission.
     - None. No bench simulates the kit cells' drawn layouts.
   * - L2
     - The offset bench set its split 8 ns before SAE behind 10 kOhm and read
       low; read as in the macro, 6.10 mV at ss_hot.
     - misses sa_offset
     - Bench as the macro; latch NMOS 12/0.15, DOUT PMOS 1.68/0.18.
     - sa_offset 4.58 mV at worst, CI at 3f5d026.
