<!-- ==========================================================================
     README.md  watbank 256-bit SRAM macro
     ========================================================================== -->

# watbank

## 1. Description

watbank is a 256-bit synchronous SRAM hard macro on SKY130 1.8 V devices, for the
sequencer scratchpad and fault log of a power-management chip. The array holds 16
rows of 16 columns, organised as four 4-bit words a row with the bits of a word
interleaved across four slices. Every access starts on the rising clock edge. The
bit lines are precharged while the clock is low. A half-scale replica column times
each read and takes no part in a write. It fires the sense amplifiers and withdraws
the row decoder's enable, so the word line falls soon after the split has been
sensed, and it is restored as soon as the word line is off, so the sense enable is a
pulse and the amplifiers reset before the data lines are precharged. DOUT holds the
last read word until the next read. The macro is specified to read in 5 ns from the clock edge at the
worst corner, from 1.62 to 1.98 V and -40 to 105 C, with a 50 MHz clock.

The analog blocks are hand-written SPICE subcircuits on sky130_fd_pr__nfet_01v8 and
sky130_fd_pr__pfet_01v8. The bitcell, the column precharge, the column mux with its
write buffer and the sense amplifier are drawn by Magic Tcl scripts from the kit's
device generators, and one bit's periphery slice is drawn as one cell from them. The
macro is simulated with the extracted bitcell and slice. The row decoder, the
replica column and the array wiring are schematics with estimated wire loads. The
controller is SystemVerilog, synthesised by Yosys onto sky130_fd_sc_hd and written
out as a SPICE netlist of kit cells, so the whole macro is simulated on transistors.
The controller also has a self-checking testbench and a reset test in Icarus, and
goes through the kit's stock OpenROAD flow. A real-number SystemVerilog model gives
the read delay and the energy of a read and of a write from the RC and energy
expressions of the reference analysis, with its parameters from block simulations
at each corner.

The watbank datasheet gives the ports, operating conditions, timing at every corner,
read margins, power, leakage, area, the model, the controller's benches and the
changes from the 0.25 um reference design. The access sequence, its signals and its special cases are described in the
watbank access design, section 1.

## 2. Block diagram

The diagram shows one of the four bit slices. The row decoder, the array, the
replica column and the controller are shared.

```text
            clk ra[3:0] ca[1:0] we din[3:0]
                        |
              +---------v----------+   stop  +-----------------+
              |  controller        |<--------|  replica column |
              |  (kit cells)       |   rwl   |  half scale,    |
              |                    |-------->|  k = 3 of 8,    |
              +--+------+------+---+   we_q  |  read footer,   |
                 |      |      |------------>|  timing chain   |
                 |      +------|----wlen---->|                 |
            a[3:0]   wlen      |             +---+---------+---+
                 |      |      |          stop_b |         | sae
              +--v------v--+<--|-----------------+         |
              | row decoder|   |                           |
              | NAND-NOR,  |   | sel, sel_b,  +------------+-----+
              | dummy row  |   | din_q, wen,  | precharge,       |
              +-----+------+   | pre_b        | array 16 x 16    |
                    | wl[15:0] |              +--------+---------+
                    +----------|------------->         | bl, blb (4 columns)
                               |              +--------v---------+
                               +------------->| column mux and   |
                                              | write buffer     |
                                              +--------+---------+
                                                       | dl, dlb
                                              +--------v---------+
                                              | sense amplifier  |<-- sae
                                              | SR latch, DOUT   |
                                              +--------+---------+
                                                       v
                                                    dout[b]
```

## 3. Results

Every figure below is from the CI run, which built everything from source in a fresh
clone of main at commit 3f5d026 and ran the sign-off command on each configuration
in signoff/. In the column headed Netlist, "extracted core" means that the bitcell
and the bit slice (column precharges, column mux with its write buffer, data-line
precharge and sense amplifier, with the slice's own wiring) came from their
extracted layouts, while the row decoder, the replica column (on the extracted
precharge), the controller (kit cells from their SPICE netlists) and the array
wiring are schematics with estimated routes. The kit's schematic netlists of the
controller's cells carry no junction areas and none of the cells' layout
parasitics, so the clock to WLEN and the read access on a chip are longer than
the read_access rows give, and the power row leaves out the same parasitics, so a
chip draws more. signoff prints such rows as met "on the schematic", because some
of their cells have no layout. The model's rows compare the model, on parameters
from block simulations of the extracted core, with a transistor read of the
extracted core. The rows of the drawn blocks' own configurations are in the
watbank datasheet, section 11.

| Row | Limit | Worst figure | At | Netlist | Run | State |
|---|---|---|---|---|---|---|
| function_typical | 0 errors | 0 errors | tt | extracted core | CI run at 3f5d026 | met |
| function | 0 errors | 0 errors | all five corners | extracted core | CI run at 3f5d026 | met |
| read_access | 5 ns | 3.81 ns | sf_cold | extracted core | CI run at 3f5d026 | met |
| read_access_typical (stretch) | 3 ns | 2.55 ns | tt | extracted core | CI run at 3f5d026 | met |
| dl_split | at least 60 mV | 169.9 mV | ss_hot | extracted core | CI run at 3f5d026 | met |
| sa_offset | 6 mV sigma | 4.58 mV sigma, 30 samples | ss_hot, worst of five corners | extracted slice | CI run at 3f5d026 | met |
| rsnm | at least 100 mV, mean minus 3 sigma | 274.2 mV, 30 samples | sf_cold | schematic half cell | CI run at 3f5d026 | met |
| power | 250 uW | 261.3 uW | tt | extracted core | CI run at 3f5d026 | not met, pending |
| leakage (stretch) | 1 nA a bit | 10.29 nA a bit | ff_cold at 105 C | extracted core | CI run at 3f5d026 | not met, pending |
| model_delay | 15% | 3.36% | fs_hot | model against extracted core | CI run at 3f5d026 | met |
| logic_failures | 0 | 0 | fast and slow timing sets | RTL in Icarus | CI run at 3f5d026 | met |
| logic_reset | 0 | 0 | power-up | RTL and gate netlist in Icarus | CI run at 3f5d026 | met |
| flow_violations | 0 | 0 | routed | routed controller | CI run at 3f5d026 | met |
| flow_setup_slack | at least 0 ns | 0.928 ns | slow Liberty, 5% derate | routed controller | CI run at 3f5d026 | met |
| flow_hold_slack | at least 0 ns | 0.165 ns | fast Liberty, 5% derate | routed controller | CI run at 3f5d026 | met |
| write_flip (own) | 1 ns | 0.896 ns | ss_hot | extracted core | CI run at 3f5d026 | met |
| write_hold (own) | 162 mV | 0.0002 mV | ss_hot | extracted core | CI run at 3f5d026 | met |
| ctrl_order (own) | at least 0 ps | 280.9 ps | ff_cold | extracted core, schematic controller | CI run at 3f5d026 | met |
| ctrl_order_cold (own) | at least 0 ps | 388.8 ps | ss at 1.62 V and -40 C | extracted core, schematic controller | CI run at 3f5d026 | met |
| sa_resolve_cold (own) | at least 0 of VDD | 0.034 of VDD | ss at 1.62 V and -40 C | extracted slice | CI run at 3f5d026 | met |
| sae_in_write (own) | 10% of VDD | 1.50% | fs_hot | extracted core | CI run at 3f5d026 | met |
| dout_hold (own) | 10% of VDD | 0.005% | tt | extracted core | CI run at 3f5d026 | met |
| flow_order (own) | at least 0 ps | 351 ps | fast Liberty | routed controller with its parasitics | CI run at 3f5d026 | met |
| model_split (own, stretch) | 15% | 136.4% | ff_cold | model against extracted core | CI run at 3f5d026 | not met, pending |
| split_over_offset (goal) | at least 6 | 37.0 |  | extracted core | CI run at 3f5d026 | met |
| split margin at each corner (goals) | at least 0 mV | 69.0 mV | fs_hot | extracted core | CI run at 3f5d026 | met |
| fault bitcell_pass_gate_width | caught | caught by rsnm |  | schematic half cell | CI run at 3f5d026 | met |
| fault replica_footer_gate | caught | caught by sae_in_write |  | extracted core | CI run at 3f5d026 | met |
| fault ctrl_precharge_early | caught | caught by logic_failures |  | RTL in Icarus | CI run at 3f5d026 | met |

The offset sigma is sampled over seeds 1 to 30 at every corner, on an offset bench
that reads as the macro does: two read cycles 20 ns apart with the precharges
cycling, and the split drawn on bit lines that float on their 16 drawn cells. It
is 4.04, 4.58, 3.38, 3.17 and 4.28 mV at tt, ss_hot, ff_cold, sf_cold and fs_hot.
The amplifier's latch NMOS, which set most of the spread at the slow corners, are
12/0.15 in two 6 um units, and its DOUT driver's PMOS 1.68/0.18, so it resolves in
time at the slow, low-supply, cold crossing (design note Sense amplifier offset
sigma above its limit).

The power row is not met. The design is held to an energy budget by block at tt
(watbank access design, section 4), and the read bench prints each block's energy
of a read and of a write beside its share. A read and a write take 6.07 and 4.43
pJ at tt in the read bench of the CI run, against 8.08 and 5.35 pJ before the
energy repair, so the design target of 225 uW (9.0 pJ for a read and a write) is
not reached either. The four sense amplifiers, whose input pair and latch NMOS
are sized for the offset, take 1.87 pJ of a read against their 1.0 pJ share, and
the controller 1.52 and 1.65 pJ against 1.2 pJ. The design note Supply power above
the limit on the drawn core records the four attempts and where the energy goes,
and the row is listed in signoff/pending with the other open items.

The model's read delay is within 3.36% of a transistor read of the extracted core
at every corner, with the replica window from equation 7 on the replica's own
lines. Its split at SAE, the figure that the RC expression sets, is off by 49 to
136% and misses the project's own 15% stretch row at every corner. With the
bit-line load doubled, on the transistors and in the model, the delay still
agreed within 2.36% (record at commit 6d3d33a). The model, its parameters and its
records are in the watbank datasheet, section 9, and the controller's benches in
section 10.

The plots below are drawn from the run folder of the CI run at 3f5d026. The read
access of the macro bench stands over the timing chain of the read bench, whose
steps are each the largest over its reads. The split at SAE is shown against six
offset sigmas plus the systematic offset of each corner, and the energy of a read
and of a write by block.

![Read access at each corner](doc/plot_read_access.png)

![Data-line split at SAE at each corner](doc/plot_split.png)

![Energy a cycle by block at each corner](doc/plot_energy.png)

## 4. First run

On a fresh machine with the tools of section 8 installed, the first command below
builds everything from source and runs the read bench at typical. In a few CPU-min
it prints the timing chain by block (clock to WLEN, WLEN to word line, word line to
SAE, SAE to DOUT), the split at SAE, and the energy of a read and of a write by
block, each beside its budget at tt. The second runs the tests that CI runs.

```
make && signoff sim signoff/watbank.toml read --corner tt
make test
```

The macro bench, which writes and reads the whole checkerboard and gives the
function, read access and power rows, takes about 30 CPU-min at tt (CI run at
0902e39):

```
signoff sim signoff/watbank.toml macro --corner tt
```

The model bench prints the model's read delay, split and energies beside those of
a short transistor read, with every block parameter, in about 8 CPU-min at tt (CI
run at 0902e39):

```
signoff sim signoff/watbank.toml model --corner tt
```

`bash .ci/run` builds from source, prints signoff/pending, runs `signoff run` on
each configuration in signoff/ and then `make test`. Every measure behind a row
has known-answer cases in `make test`, which runs in seconds. `make
din-swap` reruns the macro bench at tt on a copy with two data bits crossed, and
`make model-sensitivity` runs the read bench at tt on a copy whose bit lines carry
a second C_BL, beside the model with C_BL doubled (about 15 CPU-min).

`make plots` draws the plots of this README and of the datasheet into doc/ with
gnuplot, from a sign-off run folder (`SIGNOFF_RUN`, by default build/signoff). Every
title names the run (`PLOT_OPTIONS='-label NAME'`, by default the commit of the
clone that holds the folder) and the netlist. The butterfly needs the snm bench's
curves, which `signoff sim signoff/watbank.toml snm --corner tt --samples 0` writes
into build/signoff beside the sign-off folder. The committed plots of the read
access, the split and the energy came from the run folder of the CI run at
3f5d026 with the command below. Its butterfly, drawn from the run's first
mismatch sample for want of a run without mismatch, was not kept. The committed
butterfly came from that `signoff sim` run without mismatch on the circuits of
commit 2c2e722, whose bitcell is the same.

```
make plots SIGNOFF_RUN=FOLDER PLOT_OPTIONS='-label "CI run at 3f5d026"'
```

## 5. Layout

The drawn blocks below pass the kit's KLayout DRC deck and Magic's full rules, and
match their schematics in LVS, each in its own configuration (signoff/NAME.toml), in
the CI run. Each configuration also holds one row on its block alone, judged on the
extracted netlist at the five corners. Their sizes are given in the watbank
datasheet, section 8.

| Block | Script | Own row in its configuration |
|---|---|---|
| bitcell | layout/bitcell.tcl | read current at least 40 uA |
| precharge | layout/precharge.tcl | restore within 10 mV in 3 ns |
| column mux and write buffer | layout/column_mux.tcl | write_flip, write_hold |
| sense amplifier | layout/sense_amp.tcl | offset sigma, 30 samples |
| bit slice | layout/slice.tcl | offset sigma in the slice, 30 samples |

The bitcell tiles with mirrored edges, so neighbours share the supply, bit-line and
tap diffusions. The sense amplifier's input pair is a cross-quad and its latch pairs
are interdigitated, each row closed by dummies.

The slice is one bit's periphery, four bitcell columns wide, so four slices abut
under the 16 columns of the array. From its top edge, where its metal1 bit-line
ports meet the bitcell's, it holds the four column precharges, the column mux and
write buffer drawn at the bitcell's 4.32 um column pitch, the two data-line
precharges, a channel with the dl and dlb buses, a vss shield and the sae line, and
the sense amplifier turned upside down so that its inputs face the data lines. Its
dl and dlb wiring is mirrored about the amplifier's axis, and the shield keeps the
sae line's coupling equal on both lines (0.58 fF each, from `signoff extract` on the
slice configuration at commit cba3d0a). The select, data, write-enable, sae and
pre_b lines run across its width, so slices join them by abutment. DOUT leaves on
metal3 at its bottom edge. The amplifier's own rail is a separate pin, vdd_sa, so
the macro takes the amplifiers' supply current through a source of its own, and the
other rails join vdd on a metal3 strap.

The pictures are rendered from build/gds by `make pictures`.

| Bitcell, and four tiled | Precharge | Column mux | Sense amplifier |
|---|---|---|---|
| ![bitcell](doc/layout_bitcell.png) ![tile](doc/layout_bitcell_2x2.png) | ![precharge](doc/layout_precharge.png) | ![mux](doc/layout_column_mux.png) | ![sense amplifier](doc/layout_sense_amp.png) |

| Bit slice |
|---|
| ![slice](doc/layout_slice.png) |

The bitcell configuration's bitline_cap bench tiles the extracted bitcell 16 high
and splits the bit-line capacitance. Its metal part is 2.6 to 4.3 times the access
transistors' drain junctions, where Delay and Energy Consumption Analysis of
Conventional SRAM (section III, equation 2) takes a tenth of them. The table and
what it means for the design are in the watbank datasheet, section 12.3.

## 6. Sign-off

The project needs `signoff`, the sign-off command installed on the build machine
(`signoff help` documents it). It runs every bench of each configuration in signoff/
at the five corners of the specification, with fixed-seed mismatch where a row asks
for it, and judges each figure against the locked limits. For a drawn block it also
requires zero DRC errors and an LVS match and simulates the extracted netlist. Only
a last line of `SIGNOFF PASS` is signed off. A last line of `SIGNOFF OPEN` means
that everything that failed is listed in signoff/pending, which CI prints.

## 7. Simulation cost

The CI run at 0902e39 took 68 minutes on 8 cores (1:07:42 wall), and its
processes used 335.1 CPU-min of user and system time, measured with
`/usr/bin/time -v` around `bash .ci/run`. Every ngspice process of that run was
timed on its own, by an `ngspice` on the front of PATH that runs the installed one
under `/usr/bin/time` and logs its deck. They add up to 332.3 CPU-min, split as
below by bench. The faults check reran the read bench at the five corners on a
copy with the replica fault, after the other benches had ended.

The CI run at 45662d1 gave the same figures on every row of every configuration,
with the same benches apart from the measure files' guards and tests. It took 97
minutes (1:37:12 wall) and 422.4 CPU-min. The short benches' ngspice times stayed
within 2% of the run at 0902e39 (the offset bench's samples, for example). The
model bench's decks, unchanged, took 1.5 to 3 times as long, and the macro bench,
whose deck gained only the power measure's guard after its analysis, about 20%
longer (63.2 CPU-min at ff_cold). The cause was not found beyond that. The table
below keeps the run at 0902e39.

| Configuration | Bench | Corners and samples | ngspice runs | CPU-min |
|---|---|---|---|---|
| watbank | macro | 5 corners | 5 | 187.9 |
| watbank | model | 5 corners, four decks each | 20 | 35.3 |
| watbank | read | 5 corners | 5 | 19.4 |
| watbank | read, faults check | 5 corners | 5 | 15.8 |
| watbank | sa_offset | 30 samples at tt, 5 corners without mismatch | 35 | 15.0 |
| sense_amp | sa_offset | 30 samples at tt | 30 | 14.4 |
| watbank | column | 3 samples at each of the 5 corners | 15 | 14.2 |
| watbank | ctrl_order | 5 corners and the cold crossing | 6 | 14.1 |
| slice | sa_offset | 30 samples at tt | 30 | 13.0 |
| watbank | snm, and its faults check | 30 samples at each of the 5 corners | 300 | 1.7 |
| others | bitcell_write, leakage, the drawn blocks' benches, `make test` | | | under 1 each |

The macro bench is over its budget of 25 CPU-min a corner at every corner. Its
points a cycle and the CPU time of its ngspice process in the CI run at 0902e39
are given below.

| Corner | Points a cycle | CPU-min |
|---|---|---|
| tt | 90.2 | 30.2 |
| ss_hot | 87.6 | 28.7 |
| ff_cold | 105.1 | 51.1 |
| sf_cold | 100.9 | 48.7 |
| fs_hot | 88.3 | 29.4 |

Its time-out therefore stays at 110 minutes. On the schematic its matrix had 15,344
equations for 2877 MOSFETs, because the kit's models carry a body resistor
network. Two causes were measured outside CI, on the macro bench's decks of the
CI run at 2c2e722 cut to their first 800 ns and to 2 ns (runs mdiag). First, a
simulation of the whole macro at tt spends about 3.3 CPU-min before its first
time point, of which 45 s is netlist parsing, so the read and ctrl_order benches
are mostly set-up, and the 27 simulations of the whole macro in CI carry about 90
CPU-min of it. Second, at ff_cold each time
point takes 7.9 Newton iterations against 5.2 at tt, with 16% more points. Gear
integration and an iteration limit of 30 a point (itl4) did not lower the CPU
time. KLU, a 1 ns step cap, input edges moved onto the falling clock edge and a
relative tolerance of 2e-3 were tried earlier. The last gave two false read
failures at tt and was dropped, and the input edges saved under 3%.

Two repeats are known and not yet removed. The slice configuration's sa_offset row
runs the same deck on the same extracted slice and bitcell with the same 30 seeds
as the watbank configuration's locked row does at tt, about 30 CPU-min, and gave
4.02 against 4.04 mV in the CI run at 3f5d026, a difference that was not traced. The read bench and the model bench's transistor read
each simulate the whole macro for the same figures (read delay, split and
energies) on two different access sequences. On a machine with 2 cores the run
would take about 300 minutes against CI's limit of 120. The overrun is listed in
signoff/pending.

The CI run at 3f5d026, after the offset bench was made to read as the macro does
and the locked offset row to run at all five corners, took 98 minutes on 8 cores
(1:38:00 wall) and 602.4 CPU-min, measured with `/usr/bin/time -v` around `bash
.ci/run`. Its ngspice processes were not timed one by one. The offset bench now
simulates two 20 ns read cycles, with 16 cells on each selected bit line, 24
times a sample, and costs about one CPU-min a sample: its 155 runs in the watbank
configuration (30 samples at each of five corners and one run without mismatch at
each) took 155.6 CPU-min in a `signoff sim` run on 8 cores (run folder
mcK4_all, 20.6 min wall). The sense amplifier and slice configurations run 30
samples each at tt. The table above keeps the run at 0902e39, whose sa_offset rows
cost 15.0, 14.4 and 13.0 CPU-min.

Each macro or read simulation holds about 2.3 GB, so CI runs seven at once.

## 8. Tools

Yosys (with read_slang), ngspice, Magic, Icarus Verilog (iverilog and vvp, for the
model, the controller's testbench and reset test), OpenROAD with the
OpenROAD-flow-scripts under `$FLOW_HOME` (the controller's flow bench), Tcl with
tcllib, GNU make and patch, the SKY130 PDK under `$PDK_ROOT` (sky130_fd_pr and
sky130_fd_sc_hd), and `signoff`.
`make pictures` also needs the klayout Python module (`$PYTHON_EXE`), and `make
plots` needs gnuplot with its pngcairo terminal (Debian package gnuplot-nox). CI
runs neither target.

## 9. Open items

Rows not met and parts not built are listed in signoff/pending with their figures
and reasons. The findings of the watbank design review and the runs that cover them
are kept with the design documents, and each design failure met so far has a design
note with its cause and fix.
