# Supply power above the limit on the drawn core

## Failure

With the bitcell, precharge, column mux and sense amplifier taken from their
extracted layouts, the read bench at tt gave 7.87 pJ a read and 5.08 pJ a write
(run e1), about 320 uW at 50 MHz with reads and writes alternating, against the
specification's 250 uW, which allows 5.0 pJ a cycle. The schematic with estimated
loads had given 230.3 uW in the macro bench (run main-macro-tt). The macro bench
of the CI run gives the figure of the power row (README, section 3).

## Cause

A deck of the read bench at tt with one supply source a block (ngspice, run
main-sa-read's netlist) split the energy of a read as follows: sense amplifiers
3.10 pJ for four, controller 1.80 pJ, replica 1.35 pJ, column precharge 0.96 pJ,
decoder 0.57 pJ, data-line precharge 0.33 pJ. A write was dominated by the
controller (1.69 pJ), the column precharge (1.20 pJ) and the data-line precharge
(0.98 pJ).

Two floors sit under these figures. A write discharges every bit line of the
selected row, not only the written columns: each half-selected cell pulls its
14.4 fF bit line to 0 V in about 0.2 ns, about 0.9 pJ a write for the row. And the
sense amplifier's input gates (8 um2 each, about 45 to 67 fF a data line) are
charged through the full swing of every written data line, about 1 pJ of the
data-line precharge energy of a write.

The sense amplifier was resized for offset and sense time (input pair 16/0.5,
latch pairs 10/0.15, tail 12 um). Its larger gates load the data lines and the SAE
line that the replica drives.

## Attempts

1. Replica-ended reads: stop_b from the replica withdraws the decoder's enable,
   so the read word line falls 0.41 ns after SAE at tt (review finding R3). The
   read energy did not fall, because the half-selected bit lines are discharged
   within about 0.3 ns either way.
2. An early write end through a delay chain after DONE: 8.12 pJ a read and
   5.43 pJ a write against 7.87 and 5.08 pJ without it (runs main-sa-read and e1),
   so it was removed (design note on the early write end).
3. A smaller sense amplifier, simulated on the schematic of the amplifier with the
   drawn bitcell, precharge and mux extracted, read bench at tt, and the sa_offset
   bench at tt with 30 fixed-seed samples on the schematic (runs p3a, p3b, p3c,
   scratch copies, not committed):

   | Amplifier | read_pj | write_pj | Power at 50 MHz | Offset sigma | read_ns |
   |---|---|---|---|---|---|
   | as built: pair 16/0.5, latch 10/0.15, tail 12 (p3a) | 7.14 | 5.00 | 303 uW | 3.12 mV (sizing 5 of the design note on the offset sigma) | 2.16 |
   | pair 8/0.5, latch 10/0.15, tail 8 (p3c) | 6.24 | 4.78 | 275 uW | 4.85 mV | 2.14 |
   | pair 8/0.5, latch 6/0.15, tail 8 (p3b) | 6.00 | 4.78 | 269 uW | 5.91 mV | 2.11 |

   The replica's stand-in for the amplifier's input gate was halved with the
   pair. Halving the pair and the tail saved 0.90 pJ a read and 0.22 pJ a write;
   the narrower latch saved only 0.24 pJ more, so the latch's regeneration current
   is not the large term it was first taken for. Both cuts raise the offset toward
   the 6 mV limit, and neither reaches 250 uW: taken onto the extracted figures of
   run e1, the better of them gives about 296 uW.

A replica crowbar was also ruled out: the replica alone at tt (scratch deck,
72 fF on SAE, 45 fF on stop_b) pulls its bit line to 0 V, and from the end of the
word-line pulse to the precharge it draws 0.034 fC, so its 0.8 pJ a read is the
charge of its own nodes and the SAE and stop_b lines, not a static path.

## State

The power row stays pending with the CI run's figure. The sense amplifier cannot
close it while it holds the offset row with margin. The remaining terms are the
controller (1.7 to 1.8 pJ a cycle, clocked flops and buffers of kit cells), the
replica and SAE line (about 1.35 pJ a read) and the half-selected bit lines of a
write (about 0.9 pJ); each needs a change to the access sequence or to the
controller, which goes through the design review first.

With the slice drawn as one cell and extracted (CI run at cba3d0a), the macro
bench gave 328.1 uW at tt against 320.1 uW on the drawn leaves with estimated
slice wiring, and the read bench 8.09 pJ a read and 5.25 pJ a write at tt against
7.90 and 5.11 pJ. The slice's select, data and write-enable lines run 17.28 um,
where the leaves' mux was 12.8 um wide; how much of the rise each line carries was
not split out. This is no new attempt on the row, which stays pending.

## Fourth attempt: an energy budget by block

The macro was given an energy budget by block at tt (watbank access design,
section 4), and each block's supply now runs through its own 0 V source, so
the read bench prints the energy of a read and of a write by block. The
runs below are `signoff sim` runs of the read bench at tt on the extracted
bitcell and slice, named by their run folders; r9-tt is the tree after the
first step, f-read-tt the tree committed as 2c2e722.

| Step | Read (pJ) | Write (pJ) | Run |
|---|---|---|---|
| drawn core before the repair (design review table) | 8.08 | 5.35 | scratch copy at b3cd7d7 |
| routes only to the nearest slice | 7.86 | 5.04 | r9-tt |
| resized amplifier, read footer and SAE from DONE, replica k = 6 | 6.76 | 4.40 | i1-tt |
| equaliser between the amplifier's internal nodes | 6.60 | 4.41 | i3-tt |
| replica precharged by RWL, so the amplifiers reset before the data lines | 5.94 | 4.41 | p6-tt |
| half-scale replica | 5.81 | 4.38 | p6b-tt |
| replica precharge also waits for WLEN, controller drivers final | 5.88 | 4.43 | f-read-tt |

The macro bench at tt gave 251.0 uW on the design of run p6b-tt (run
p6b-macro), against 250 uW. The WLEN gate on the replica's precharge, which
keeps the word line from opening twice when stop_b returns (review finding P1),
adds a 90 um route to wlen and about 0.04 pJ a cycle. The CI run at 2c2e722, on
the design as committed, gave 255.6 uW, so the row stays pending with that
figure.

The figures by block at tt against the budget (run f-read-tt) show where the
energy goes.

| Block | Read (pJ) | Budget | Write (pJ) | Budget |
|---|---|---|---|---|
| four amplifiers | 1.69 | 1.0 | 0.05 | 0.05 |
| replica, chain and SAE line | 0.76 | 0.6 | 0.03 | 0.15 |
| controller and its lines | 1.52 | 1.2 | 1.65 | 1.2 |
| decoder and word line | 0.56 | 0.6 | 0.57 | 0.6 |
| slices without the amplifiers | 1.35 | 1.3 | 2.04 | 1.9 |
| array cells | 0.00 | 0.1 | 0.09 | 0.1 |
| total | 5.88 | 4.8 | 4.43 | 4.0 |

The amplifiers cannot meet their share while the input pair keeps 8 um2 a
device for the offset. A waveform of the read bench at tt (run w-i3) showed
that 1.56 of their 2.32 pJ came after SAE fell, charging the input pair's
channels and internal nodes back up with the data lines already precharged.
Resetting the amplifiers before the data-line precharge (the pulsed SAE)
removed 0.64 pJ of it. What is left is mostly the channel charge of the
pair and the latch's own nodes. The controller's share is set by pre_b (about
0.41 pJ a cycle) and by the data lines, which follow din in every read
(design note on the controller's energy). The blocks that meet their shares
do not make up the difference, so the design target of 225 uW is not reached,
and a read and a write together take 10.3 pJ in the read bench at tt against
9.0 pJ.

