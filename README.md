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

RESULTS_TABLE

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

BITLINE_TABLE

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
CPU_MACRO_TT CPU-min. `bash .ci/run` builds from source, prints signoff/pending, runs
`signoff run` on each configuration in signoff/ and then `make test`. `make
din-swap` reruns the macro bench at tt on a copy with two data bits crossed.

## 8. Simulation cost

CPU_TABLE

## 9. Tools

Yosys (with read_slang), ngspice, Magic, Tcl with tcllib, GNU make and patch, the
SKY130 PDK under `$PDK_ROOT` (sky130_fd_pr and sky130_fd_sc_hd), and `signoff`.
`make pictures` also needs the klayout Python module (`$PYTHON_EXE`).

## 10. Open items

Rows not met and parts not built are listed in signoff/pending with their figures
and reasons. The findings of the watbank design review and the runs that cover them
are kept with the design documents, and each design failure met so far has a
design note with its cause and fix.
