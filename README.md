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
device generators, and one bit's periphery slice is drawn as one cell from them.
The macro is simulated with the extracted bitcell and slice. The row decoder, the
replica column and the array wiring are schematics with estimated wire loads. The
controller is SystemVerilog, synthesised by Yosys onto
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
at commit cba3d0a, which ran `signoff run` on each configuration in signoff/. A
second CI run at 2abdbbc, which changed only documents and the reasons in
signoff/pending, gave the same tables. The later commits tidy the mux and slice
scripts, whose GDS has no shape that differs, and reword a comment of the sense
amplifier's configuration. In
the column headed Netlist, "extracted core" means that the bitcell and the bit
slice (column precharges, column mux with its write buffer, data-line precharge
and sense amplifier, with the slice's own wiring) came from their extracted
layouts, while the row decoder, the replica column (on the extracted precharge),
the controller (kit cells from their SPICE netlists) and the array wiring are
schematics with estimated wire loads; signoff prints such rows as met "on the
schematic", because some of their cells have no layout. "Extracted" means the
block alone, in its own configuration. No figure is from the model, which is not
built.

| Row | Limit | Worst figure | At | Netlist | Run | State |
|---|---|---|---|---|---|---|
| function_typical | 0 errors | 0 errors | tt | extracted core | CI run | met |
| function | 0 errors | 0 errors | all five corners | extracted core | CI run | met |
| read_access | 5 ns | 3.80 ns | sf_cold | extracted core | CI run | met |
| read_access_typical (stretch) | 3 ns | 2.52 ns | tt | extracted core | CI run | met |
| dl_split | at least 60 mV | 270.6 mV | fs_hot | extracted core | CI run | met |
| sa_offset | 6 mV sigma | 3.41 mV sigma, 30 samples | tt | extracted slice | CI run | met |
| rsnm | at least 100 mV, mean minus 3 sigma | 274.2 mV, 30 samples | sf_cold | schematic half cell | CI run | met |
| power | 250 uW | 328.1 uW | tt | extracted core | CI run | not met, pending |
| leakage (stretch) | 1 nA a bit | 12.92 nA a bit | ff_cold at 105 C | extracted core | CI run | not met, pending |
| model_delay | 15% | none | | none | none | model not built, pending |
| logic_failures, logic_reset | 0, 0 | none | | none | none | controller bench not built, pending |
| flow_violations, flow_setup_slack, flow_hold_slack | 0, 0 ns, 0 ns | none | | none | none | flow not built, pending |
| write_flip (own) | 1 ns | 0.897 ns | ss_hot | extracted core | CI run | met |
| write_hold (own) | 162 mV | 0.0002 mV | ss_hot | extracted core | CI run | met |
| ctrl_order (own) | at least 0 ps | 195.5 ps | ff_cold | extracted core, schematic controller | CI run | met |
| ctrl_order_cold (own) | at least 0 ps | 157.5 ps | ss at 1.62 V and -40 C | extracted core, schematic controller | CI run | met |
| sae_in_write (own) | 10% of VDD | 1.69% | fs_hot | extracted core | CI run | met |
| dout_hold (own) | 10% of VDD | 0.004% | fs_hot | extracted core | CI run | met |
| split_over_offset (goal) | at least 6 | 79.4 | | extracted core | CI run | met |
| split margin at each corner (goals) | at least 0 mV | 179.4 mV | fs_hot | extracted core | CI run | met |
| fault bitcell_pass_gate_width | caught | caught by rsnm | | schematic half cell | CI run | met |
| read_current (bitcell configuration) | at least 40 uA | 71.5 uA | ss_hot | extracted | CI run | met |
| precharge restore (precharge configuration) | 3 ns | 1.147 ns | sf_cold | extracted | CI run | met |
| write_flip (column mux configuration) | 1 ns | 0.924 ns | ss_hot | extracted mux, kit buffers too | CI run | met |
| sa_offset (sense amplifier configuration) | 6 mV sigma | 2.57 mV sigma, 30 samples | tt | extracted amplifier, mux and precharge | CI run | met |
| sa_offset (slice configuration) | 6 mV sigma | 3.38 mV sigma, 30 samples | tt | extracted slice | CI run | met |
| layout fault in the column mux | caught | caught by LVS | | extracted | CI run | met |

The offset sigma is 2.57 mV in the sense amplifier's configuration, where the
bench's slice is a schematic of the drawn blocks with no wiring between them, and
3.38 mV (slice configuration) and 3.41 mV (watbank configuration) on the extracted
slice, whose data lines carry about 28 fF each of extracted wire and coupling
capacitance (`signoff extract` at commit cba3d0a). The load was not varied to show
how much of the difference it explains, and the cause of the 0.03 mV between the
two runs of the same deck on the same slice was not looked into.

The design targets of the repair, which are not rows, were met in part: the split
at SAE is at least 270.6 mV at every corner (target 80), but 433.5 mV at tt, above
the 150 to 400 mV target.
The read takes 2.52 ns at tt against 2.0 and 3.80 ns at sf_cold against 3.5, and
the power is 328.1 uW against 200. More than half of the read at tt is the clock
to the word line (1.31 ns), which holds the two delay gates that keep WLEN behind
the address, select and data (the ctrl_order rows); the power is the subject of a
design note and of its pending row.

The macro bench gave the figures below at each corner in the CI run. The power row
is judged at tt alone. CPU time is that of each ngspice process, sampled every
10 s.

| Corner | Errors | read_ns | power_uw | Points a cycle | CPU-min |
|---|---|---|---|---|---|
| tt | 0 | 2.52 | 328.1 | 98.7 | 35.2 |
| ss_hot | 0 | 3.57 | 268.3 | 93.1 | 32.2 |
| ff_cold | 0 | 1.78 | 396.8 | 115.7 | 57.7 |
| sf_cold | 0 | 3.80 | 257.5 | 109.2 | 53.9 |
| fs_hot | 0 | 3.12 | 272.9 | 94.0 | 31.9 |

The read bench printed its timing chain, the split at SAE, the longest read
word-line pulse, the largest excursion of an unselected word line and the energy
of a read and of a write at each corner (CI run, extracted core).

| Corner | clk to WL (ns) | WL to SAE (ns) | SAE to DOUT (ns) | read_ns | split_mv | wl_on_ns | glitch_mv | read_pj | write_pj |
|---|---|---|---|---|---|---|---|---|---|
| tt | 1.31 | 0.56 | 0.57 | 2.43 | 433.5 | 0.70 | 22.8 | 8.09 | 5.25 |
| ss_hot | 1.66 | 0.76 | 0.87 | 3.29 | 304.3 | 1.02 | 23.2 | 6.59 | 4.29 |
| ff_cold | 0.93 | 0.43 | 0.38 | 1.73 | 561.5 | 0.51 | 21.5 | 9.72 | 6.22 |
| sf_cold | 1.83 | 0.89 | 0.79 | 3.50 | 880.2 | 0.91 | 12.3 | 6.28 | 4.17 |
| fs_hot | 1.56 | 0.61 | 0.77 | 2.95 | 270.6 | 0.89 | 26.6 | 6.73 | 4.39 |

The column bench and the sa_offset bench without mismatch gave the split margin
against the amplifier's offset: the smallest split at SAE over three fixed-seed
samples, less six times the offset sigma of the sa_offset row (3.41 mV) and the
magnitude of that corner's systematic offset (CI run, extracted core).

| Corner | Smallest split (mV) | Systematic offset (mV) | Sense time at 60 mV (ns) | Margin (mV) |
|---|---|---|---|---|
| tt | 311.6 | 2.46 | 0.51 | 288.7 |
| ss_hot | 241.0 | 2.23 | 0.77 | 218.3 |
| ff_cold | 441.9 | 2.46 | 0.36 | 418.9 |
| sf_cold | 711.3 | 1.76 | 0.70 | 689.1 |
| fs_hot | 202.4 | 2.46 | 0.66 | 179.4 |

## 5. Layout

The drawn blocks below pass the kit's KLayout DRC deck and Magic's full rules, and
match their schematics in LVS, each in its own configuration (signoff/NAME.toml),
in the CI run. Each configuration also holds one row on its block alone, judged on
the extracted netlist at the five corners.

| Block | Script | Size (um) | Area (um2) | Own row in its configuration |
|---|---|---|---|---|
| bitcell | layout/bitcell.tcl | 4.32 x 1.81 tile | 7.82 a bit | read current at least 40 uA |
| precharge | layout/precharge.tcl | 3.2 x 2.85 | 9.12 | restore within 10 mV in 3 ns |
| column mux and write buffer | layout/column_mux.tcl | 17.28 x 22.75 | 393.1 | write_flip, write_hold |
| sense amplifier | layout/sense_amp.tcl | 14.0 x 37.2 | 520.9 | offset sigma, 30 samples |
| bit slice | layout/slice.tcl | 17.28 x 69.875 | 1207.4 | offset sigma in the slice, 30 samples |

The bitcell tiles with mirrored edges, so neighbours share the supply, bit-line
and tap diffusions. Its bounding box, which signoff reports as 9.37 um2, includes
the well that overlaps the next cell. The sense amplifier's input pair is a
cross-quad and its latch pairs are interdigitated, each row closed by dummies.

The slice is one bit's periphery, four bitcell columns wide, so four slices abut
under the 16 columns of the array. From its top edge, where its metal1 bit-line
ports meet the bitcell's, it holds the four column precharges, the column mux and
write buffer drawn at the bitcell's 4.32 um column pitch, the two data-line
precharges, a channel with the dl and dlb buses, a vss shield and the sae line,
and the sense amplifier turned upside down so that its inputs face the data lines.
Its dl and dlb wiring is mirrored about the amplifier's axis, and the shield keeps
the sae line's coupling equal on both lines (0.58 fF each, from `signoff extract`
on the slice configuration at commit cba3d0a). The select,
data, write-enable, sae and pre_b lines run across its width, so slices join them
by abutment; DOUT leaves on metal3 at its bottom edge. The slice is 1207.4 um2,
or 18.9 um2 for each of the 64 bits of its four columns, beside 7.82 um2 a bit in
the array.

The pictures are rendered from build/gds by `make pictures`.

| Bitcell, and four tiled | Precharge | Column mux | Sense amplifier |
|---|---|---|---|
| ![bitcell](doc/layout_bitcell.png) ![tile](doc/layout_bitcell_2x2.png) | ![precharge](doc/layout_precharge.png) | ![mux](doc/layout_column_mux.png) | ![sense amplifier](doc/layout_sense_amp.png) |

| Bit slice |
|---|
| ![slice](doc/layout_slice.png) |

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
bench, with one ngspice thread and one job, measured with `/usr/bin/time` while
up to seven of them shared the machine (run cpu-slice, at commit cba3d0a with
the documents of the next commit), except the macro bench, whose time is that of
its ngspice process in the CI run.

| Configuration | Bench | CPU at tt | Runs in the CI run |
|---|---|---|---|
| watbank | macro | 35.2 min (98.7 points a cycle) | 5 corners |
| watbank | read | 236 s | 5 corners |
| watbank | ctrl_order | 305 s for its two runs (tt and -40 C) | 5 corners and the cold crossing |
| watbank | column | 60 s a sample | 3 samples at each of the 5 corners |
| watbank | sa_offset | 13 s a run | 5 corners without mismatch, 30 samples at tt |
| watbank | snm | 0.4 s a sample | 30 samples at each of the 5 corners |
| watbank | bitcell_write | 5.2 s | 5 corners |
| watbank | leakage | 48 s (at 105 C) | ff_cold at 105 C |
| bitcell | bitcell_read | 2.2 s | 5 corners |
| bitcell | bitline_cap | 3.8 s | 5 corners |
| column_mux | bitcell_write | 5.9 s | 5 corners |
| precharge | precharge | 2.1 s | 5 corners |
| sense_amp | sa_offset | 13 s a run | 30 samples at tt |
| slice | sa_offset | 13 s a run | 30 samples at tt |

The macro bench is over its budget of 25 CPU-min a corner at every corner: 35.2
CPU-min at tt, 32.2 at ss_hot, 57.7 at ff_cold, 53.9 at sf_cold and 31.9 at
fs_hot in the CI run, so its time-out is 110 minutes. On the schematic its matrix
had 15,344 equations for 2877 MOSFETs, because the kit's models carry a body
resistor network. The CI run took 61 minutes on 8 cores, within the 100 minutes
allowed for the extracted views; its ngspice processes, sampled every 10 s, add up
to 285 CPU-min, of which 211 are the macro bench (runs shorter than the sampling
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
