<!-- ==========================================================================
     README.md  watbank 256-bit SRAM macro
     ========================================================================== -->

# watbank

## 1. Description

watbank is a 256-bit synchronous SRAM hard macro on SKY130 1.8 V devices, for the
sequencer scratchpad and fault log of a power-management chip. The array holds 16
rows of 16 columns, organised as four 4-bit words a row with the bits of a word
interleaved across four slices. Every access starts on the rising clock edge. The
bit lines are precharged while the clock is low. A replica column times each read:
it fires the sense amplifiers and withdraws the row decoder's enable, so the word
line falls soon after the split has been sensed. DOUT holds the last read word
until the next read. The macro is specified to read in 5 ns from the clock edge at
the worst corner, from 1.62 to 1.98 V and -40 to 105 C.

The analog blocks are hand-written SPICE subcircuits on sky130_fd_pr__nfet_01v8 and
sky130_fd_pr__pfet_01v8. The bitcell, the column precharge, the column mux with its
write buffer and the sense amplifier are drawn by Magic Tcl scripts from the kit's
device generators, and the macro is simulated with their extracted netlists. The
row decoder, the replica column and the slice and array wiring are schematics with
estimated wire loads. The controller is SystemVerilog, synthesised by Yosys onto
sky130_fd_sc_hd and written out as a SPICE netlist of kit cells, so the whole
macro is simulated on transistors.

## 2. Block diagram

The diagram shows one of the four bit slices. The row decoder, the array, the
replica column and the controller are shared.

```
            clk ra[3:0] ca[1:0] we din[3:0]
                        |
              +---------v----------+   stop  +-----------------+
              |  controller        |<--------|  replica column |
              |  (kit cells)       |   rwl   |  k = 6 cells,   |
              |                    |-------->|  timing chain   |
              +--+------+------+---+   we_q  |                 |
                 |      |      |------------>|                 |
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

The access sequence, its signals and its special cases are described in the
watbank access design, section 1.

## 3. Ports

The macro top (`watbank` in cells/watbank.sp) has the ports below.

| Port | Direction | Function |
|---|---|---|
| clk | in | Clock, 50 MHz, accesses start on the rising edge |
| ra[3:0] | in | Row address |
| ca[1:0] | in | Word (column) address |
| we | in | Write enable, registered with the address |
| din[3:0] | in | Write data |
| dout[3:0] | out | Read data, held until the next read |
| vdd, vss | supply | 1.62 to 1.98 V |

## 4. Results

Every figure below is from the CI run: `bash .ci/run` in a fresh clone of main
after commit d89633f (the commits after it change only documents), which ran
`signoff run` on each configuration in signoff/. In the column
headed Netlist, "extracted core" means that the bitcell, the column precharge, the
column mux with its write buffer and the sense amplifier came from their extracted
layouts, while the row decoder, the replica column, the controller (kit cells from
their SPICE netlists) and the slice and array wiring are schematics with estimated
wire loads; signoff prints such rows as met "on the schematic", because some of
their cells have no layout. "Extracted" means the block alone, in its own
configuration. No figure is from the model, which is not built.

| Row | Limit | Worst figure | At | Netlist | Run | State |
|---|---|---|---|---|---|---|
| function_typical | 0 errors | 0 errors | tt | extracted core | CI run | met |
| function | 0 errors | 0 errors | all five corners | extracted core | CI run | met |
| read_access | 5 ns | 3.66 ns | sf_cold | extracted core | CI run | met |
| read_access_typical (stretch) | 3 ns | 2.52 ns | tt | extracted core | CI run | met |
| dl_split | at least 60 mV | 254.9 mV | fs_hot | extracted core | CI run | met |
| sa_offset | 6 mV sigma | 2.89 mV sigma, 30 samples | tt | extracted amplifier on the extracted mux and precharge | CI run | met |
| rsnm | at least 100 mV, mean minus 3 sigma | 274.2 mV, 30 samples | sf_cold | schematic half cell | CI run | met |
| power | 250 uW | 320.1 uW | tt | extracted core | CI run | not met, pending |
| leakage (stretch) | 1 nA a bit | 12.96 nA a bit | ff_cold at 105 C | extracted bitcell | CI run | not met, pending |
| model_delay | 15% | none | | none | none | model not built, pending |
| logic_failures, logic_reset | 0, 0 | none | | none | none | controller bench not built, pending |
| flow_violations, flow_setup_slack, flow_hold_slack | 0, 0 ns, 0 ns | none | | none | none | flow not built, pending |
| write_flip (own) | 1 ns | 0.922 ns | ss_hot | extracted core | CI run | met |
| write_hold (own) | 162 mV | 0.0006 mV | sf_cold | extracted core | CI run | met |
| ctrl_order (own) | at least 0 ps | 205.7 ps | ff_cold | schematic controller | CI run | met |
| ctrl_order_cold (own) | at least 0 ps | 177.5 ps | ss at 1.62 V and -40 C | schematic controller | CI run | met |
| sae_in_write (own) | 10% of VDD | 1.61% | fs_hot | extracted core | CI run | met |
| dout_hold (own) | 10% of VDD | 0.004% | fs_hot | extracted core | CI run | met |
| split_over_offset (goal) | at least 6 | 88.2 | | extracted core | CI run | met |
| split margin at each corner (goals) | at least 0 mV | 176.9 mV | fs_hot | extracted core | CI run | met |
| fault bitcell_pass_gate_width | caught | caught by rsnm | | schematic half cell | CI run | met |
| read_current (bitcell configuration) | at least 40 uA | 71.5 uA | ss_hot | extracted | CI run | met |
| precharge restore (precharge configuration) | 3 ns | 1.147 ns | sf_cold | extracted | CI run | met |
| write_flip (column mux configuration) | 1 ns | 0.958 ns | ss_hot | extracted, kit buffers too | CI run | met |
| sa_offset (sense amplifier configuration) | 6 mV sigma | 2.89 mV sigma, 30 samples | tt | extracted | CI run | met |
| layout fault in the column mux | caught | caught by LVS | | extracted | CI run | met |

The design targets of the repair, which are not rows, were met in part: the split
at SAE is 378 mV at tt (150 to 400) and at least 254.9 mV at every corner (80).
The read takes 2.52 ns at tt against 2.0 and 3.66 ns at sf_cold against 3.5, and
the power is 320.1 uW against 200. More than half of the read at tt is the clock
to the word line (1.31 ns), which holds the two delay gates that keep WLEN behind
the address, select and data (the ctrl_order rows); the power is the subject of a
design note and of its pending row.

The macro bench gave the figures below at each corner in the CI run. The power row
is judged at tt alone. CPU time is that of each ngspice process, sampled every
10 s.

| Corner | Errors | read_ns | power_uw | Points a cycle | CPU-min |
|---|---|---|---|---|---|
| tt | 0 | 2.52 | 320.1 | 98.8 | 35.4 |
| ss_hot | 0 | 3.49 | 262.2 | 95.6 | 33.1 |
| ff_cold | 0 | 1.75 | 387.9 | 116.2 | 56.3 |
| sf_cold | 0 | 3.66 | 250.7 | 108.9 | 52.1 |
| fs_hot | 0 | 3.10 | 267.1 | 93.4 | 31.9 |

The read bench printed its timing chain, the split at SAE, the longest read
word-line pulse, the largest excursion of an unselected word line and the energy
of a read and of a write at each corner (CI run, extracted core).

| Corner | clk to WL (ns) | WL to SAE (ns) | SAE to DOUT (ns) | read_ns | split_mv | wl_on_ns | glitch_mv | read_pj | write_pj |
|---|---|---|---|---|---|---|---|---|---|
| tt | 1.31 | 0.54 | 0.56 | 2.41 | 378.1 | 0.70 | 23.0 | 7.90 | 5.11 |
| ss_hot | 1.66 | 0.73 | 0.87 | 3.26 | 287.8 | 1.02 | 23.0 | 6.45 | 4.19 |
| ff_cold | 0.93 | 0.41 | 0.38 | 1.70 | 494.8 | 0.51 | 21.7 | 9.50 | 6.05 |
| sf_cold | 1.83 | 0.85 | 0.78 | 3.44 | 833.2 | 0.91 | 12.3 | 6.11 | 4.07 |
| fs_hot | 1.56 | 0.59 | 0.76 | 2.92 | 254.9 | 0.89 | 26.8 | 6.57 | 4.29 |

The column bench and the sa_offset bench without mismatch gave the split margin
against the amplifier's offset: the smallest split at SAE over three fixed-seed
samples, less six times the offset sigma of the sa_offset row (2.89 mV) and the
magnitude of that corner's systematic offset (CI run).

| Corner | Smallest split (mV) | Systematic offset (mV) | Sense time at 60 mV (ns) | Margin (mV) |
|---|---|---|---|---|
| tt | 302.6 | 2.46 | 0.50 | 282.8 |
| ss_hot | 234.8 | 2.23 | 0.75 | 215.3 |
| ff_cold | 426.2 | 2.46 | 0.35 | 406.4 |
| sf_cold | 711.6 | 1.76 | 0.68 | 692.5 |
| fs_hot | 196.7 | 2.46 | 0.64 | 176.9 |

## 5. Layout

The drawn blocks below pass the kit's KLayout DRC deck and Magic's full rules, and
match their schematics in LVS, each in its own configuration (signoff/NAME.toml),
in the CI run. Each configuration also holds one row on its block alone, judged on
the extracted netlist at the five corners.

| Block | Script | Size (um) | Area (um2) | Own row in its configuration |
|---|---|---|---|---|
| bitcell | layout/bitcell.tcl | 4.32 x 1.81 tile | 7.82 a bit | read current at least 40 uA |
| precharge | layout/precharge.tcl | 3.2 x 2.85 | 9.12 | restore within 10 mV in 3 ns |
| column mux and write buffer | layout/column_mux.tcl | 12.8 x 22.75 | 291.2 | write_flip, write_hold |
| sense amplifier | layout/sense_amp.tcl | 14.0 x 37.2 | 520.9 | offset sigma, 30 samples |

The bitcell tiles with mirrored edges, so neighbours share the supply, bit-line
and tap diffusions. Its bounding box, which signoff reports as 9.37 um2, includes
the well that overlaps the next cell. The sense amplifier's input pair is a
cross-quad and its latch pairs are interdigitated, each row closed by dummies.

The slice is drawn as these leaves only. Its own wiring is an estimate, and the
column mux was drawn at a 3.2 um column pitch, which must follow the bitcell's
4.32 um before the slice is assembled. The leaves of one slice (four precharges,
the mux, two data-line precharges and the sense amplifier) take 867 um2.

The pictures are rendered from build/gds by `make pictures`.

| Bitcell, and four tiled | Precharge | Column mux | Sense amplifier |
|---|---|---|---|
| ![bitcell](doc/layout_bitcell.png) ![tile](doc/layout_bitcell_2x2.png) | ![precharge](doc/layout_precharge.png) | ![mux](doc/layout_column_mux.png) | ![sense amplifier](doc/layout_sense_amp.png) |

The bit-line capacitance was taken from the extracted bitcell tiled 16 high, with
a precharge and one column of the mux at its foot, in the CI run (bitcell
configuration, bench bitline_cap).

| Corner | C_BL (fF) | Junctions (fF) | Metal (fF) | Other (fF) | Access-transistor junctions (fF) | Metal over access junctions |
|---|---|---|---|---|---|---|
| tt | 15.02 | 3.76 | 7.51 | 3.75 | 2.27 | 3.31 |
| ss_hot | 15.97 | 4.57 | 7.51 | 3.89 | 2.70 | 2.78 |
| ff_cold | 14.23 | 3.13 | 7.52 | 3.58 | 1.83 | 4.11 |
| sf_cold | 14.32 | 3.09 | 7.53 | 3.70 | 1.76 | 4.28 |
| fs_hot | 16.46 | 4.95 | 7.50 | 4.01 | 2.86 | 2.63 |

The metal is 2.6 to 4.3 times the access transistors' drain junctions, where the
reference paper takes it as a tenth of them (its section III, equation 2), so in
this core the bit-line wire, not the junctions, is the largest part of the load.
The other part is what the bench leaves when wiring and junctions are removed:
the gate and overlap capacitance of the devices on the line, which it does not
split further.

## 6. Sign-off

The project needs `signoff`, the sign-off command installed on the build machine
(`signoff help` documents it). It runs every bench of each configuration in
signoff/ at the five corners of the specification, with fixed-seed mismatch where
a row asks for it, and judges each figure against the locked limits. For a drawn
block it also requires zero DRC errors and an LVS match and simulates the
extracted netlist. Only a last line of `SIGNOFF PASS` is signed off. A last line
of `SIGNOFF OPEN` means that everything that failed is listed in signoff/pending,
which CI prints.

## 7. Use

On a fresh machine with the tools of section 9 installed, the first command builds
everything from source and runs the read bench at typical, which prints the timing
chain, the split at SAE and the energy of a read and of a write in about 4
CPU-min. The second runs the tests that CI runs.

```
make && signoff sim signoff/watbank.toml read --corner tt
make test
```

The macro bench (`signoff sim signoff/watbank.toml macro --corner tt`) takes about
35 CPU-min (CI run). `bash .ci/run` builds from source, prints signoff/pending, runs
`signoff run` on each configuration in signoff/ and then `make test`. `make
din-swap` reruns the macro bench at tt on a copy with two data bits crossed.

## 8. Simulation cost

The CPU times below are user and system time at tt of one `signoff sim` of each
bench, measured with `/usr/bin/time` while the CI run's slowest macro corners
shared the machine (run cpu-tt, at commit d3743fd, with the offset bench of
b7ba2ce; the circuits and the other benches are the same), except the macro
bench, whose time is that of its ngspice process in the CI run.

| Configuration | Bench | CPU at tt | Runs in the CI run |
|---|---|---|---|
| watbank | macro | 35.4 min (98.8 points a cycle) | 5 corners |
| watbank | read | 216 s | 5 corners |
| watbank | ctrl_order | 297 s for its two runs (tt and -40 C) | 5 corners and the cold crossing |
| watbank | column | 58 s a sample | 3 samples at each of the 5 corners |
| watbank | sa_offset | 14 s a run | 5 corners without mismatch, 30 samples at tt |
| watbank | snm | 0.7 s a sample | 30 samples at each of the 5 corners |
| watbank | bitcell_write | 5.8 s | 5 corners |
| watbank | leakage | 34 s (at 105 C) | ff_cold at 105 C |
| bitcell | bitcell_read | 2.0 s | 5 corners |
| bitcell | bitline_cap | 3.0 s | 5 corners |
| column_mux | bitcell_write | 6.0 s | 5 corners |
| precharge | precharge | 2.6 s | 5 corners |
| sense_amp | sa_offset | 10 s a run | 30 samples at tt |

The macro bench is over its budget of 25 CPU-min a corner at every corner: 35.4
CPU-min at tt, 33.1 at ss_hot, 56.3 at ff_cold, 52.1 at sf_cold and 31.9 at
fs_hot in the CI run, so its time-out is 110 minutes. On the schematic its matrix
had 15,344 equations for 2877 MOSFETs, because the kit's models carry a body
resistor network. The CI run took 58 minutes on 8 cores, within the 100 minutes
allowed for the extracted views; its ngspice processes, sampled every 10 s, add up
to 264 CPU-min, of which 209 are the macro bench (runs shorter than the sampling
interval are missed). KLU, a 1 ns step cap, input edges moved onto the falling clock edge and a
relative tolerance of 2e-3 were tried; the last gave two false read failures at tt
and was dropped, and the input edges saved under 3%. The overrun is listed in
signoff/pending.

Each macro or read simulation holds about 2.3 GB, so CI runs seven at once.

## 9. Tools

Yosys (with read_slang), ngspice, Magic, Tcl with tcllib, GNU make and patch, the
SKY130 PDK under `$PDK_ROOT` (sky130_fd_pr and sky130_fd_sc_hd), and `signoff`.
`make pictures` also needs the klayout Python module (`$PYTHON_EXE`).

## 10. Open items

Rows not met and parts not built are listed in signoff/pending with their figures
and reasons. The findings of the watbank design review and the runs that cover them
are kept with the design documents, and each design failure met so far has a
design note with its cause and fix.
