<!-- ==========================================================================
     README.md  watbank 256-bit SRAM macro
     ========================================================================== -->

# watbank

## 1. Description

watbank is a 256-bit synchronous SRAM hard macro on SKY130 1.8 V devices, for the
sequencer scratchpad and fault log of a power-management chip. The array holds 16
rows of 16 columns, organised as four 4-bit words a row with the bits of a word
interleaved across four slices. Every access starts on the rising clock edge. The
bit lines are precharged while the clock is low, a replica column times the word
line and fires the sense amplifiers, and DOUT holds the last read word until the
next read. The macro is specified to read in 5 ns from the clock edge at the worst
corner, from 1.62 to 1.98 V and -40 to 105 C.

The analog blocks are hand-written SPICE subcircuits on sky130_fd_pr__nfet_01v8 and
sky130_fd_pr__pfet_01v8. The controller is SystemVerilog, synthesised by Yosys onto
sky130_fd_sc_hd and written out as a SPICE netlist of kit cells, so the whole macro
is simulated on transistors. No block is drawn yet. Every figure below is from the
schematic with estimated wire loads.

## 2. Block diagram

The diagram shows one of the four bit slices. The row decoder, the array, the
replica column and the controller are shared.

```
            clk ra[3:0] ca[1:0] we din[3:0]
                        |
              +---------v----------+   done  +-----------------+
              |  controller        |<--------|  replica column |
              |  (kit cells)       |   rwl   |  k cells on rwl |
              |                    |-------->|  inverter chain |
              +--+------+------+---+         +--------^--------+
            a[3:0]  wlen |      | sel, sel_b, din_q,  | rwl
                 |       |      | wen, sae, pre_b     |
              +--v-------v--+   |            +--------+--------+
              | row decoder |---+----------->|  precharge     |
              | NAND-NOR,   | wl[15:0]       |  array 16 x 16  |
              | dummy row   |--------------->|  6T bitcells    |
              +-------------+                +--------+--------+
                                                      | bl, blb (4 columns)
                                             +--------v--------+
                                             | column mux and  |<-- din_q, wen
                                             | write buffer    |
                                             +--------+--------+
                                                      | dl, dlb
                                             +--------v--------+
                                             | sense amplifier |<-- sae
                                             | SR latch, DOUT  |
                                             +--------+--------+
                                                      v
                                                   dout[b]
```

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

## 5. Sign-off

The project needs `signoff`, the sign-off command installed on the build machine
(`signoff help` documents it). It runs every bench of signoff/watbank.toml at the
five corners of the specification, with fixed-seed mismatch where a row asks for
it, and judges each figure against the locked limits. Only a last line of
`SIGNOFF PASS` is signed off. A last line of `SIGNOFF OPEN` means that everything
that failed is listed in signoff/pending, which CI prints.

## 6. Use

On a fresh machine with the tools of section 8 installed, the first command builds
everything from source and runs the macro bench at typical, and the second runs the
tests that CI runs.

```
make && signoff sim signoff/watbank.toml macro --corner tt
make test
```

`bash .ci/run` builds from source, prints signoff/pending, runs `signoff run` on
each configuration in signoff/ and then `make test`. `make din-swap` reruns the
macro bench at tt on a copy with two data bits crossed (section 7).

## 7. Simulation cost

SIM_COST

## 8. Tools

Yosys (with read_slang), ngspice, Tcl with tcllib, GNU make and patch, the SKY130
PDK under `$PDK_ROOT` (sky130_fd_pr and sky130_fd_sc_hd), and `signoff`.

## 9. Open items

Rows not met and parts not built are listed in signoff/pending with their figures
and reasons. The design review of the plan and its coverage are in
doc/design_review.rst, and each design failure met so far has a note in doc/notes/.
