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

The table gives each row of the specification and the project's own rows with the
worst figure over the corners that the row covers. Every figure is from the
schematic with estimated wire loads, from the `signoff run` that CI made at
commit 010fe1b (`bash .ci/run` in a fresh clone, called the CI run below). The
earlier whole run at commit 2fffb3d (sign-off run 2) gave the same figures at every
corner that it finished. No figure is from an extracted layout or from the model
yet.

| Row | Limit | Worst figure | At | Run | State |
|---|---|---|---|---|---|
| function_typical | 0 errors | 0 errors | tt | CI run | met |
| function | 0 errors | 0 errors | all five | CI run | met |
| read_access | 5 ns | 3.81 ns | sf_cold | CI run | met on the schematic, not yet extracted |
| read_access_typical (stretch) | 3 ns | 2.65 ns | tt | CI run | met on the schematic, not yet extracted |
| dl_split | 60 mV | 507.6 mV | fs_hot | CI run | met |
| sa_offset | 6 mV sigma | 6.46 mV sigma, 30 samples | tt | CI run | not met, pending |
| rsnm | 100 mV, mean minus 3 sigma | 305.9 mV, 30 samples | sf_cold | CI run | met |
| power | 250 uW | 228.5 uW | tt | CI run | met |
| leakage (stretch) | 1 nA a bit | 9.06 nA a bit | ff_cold, 105 C | CI run | not met, pending |
| model_delay | 15% | none | | | model not built, pending |
| logic_failures, logic_reset | 0 | none | | | controller bench not built, pending |
| flow_violations, flow_setup_slack, flow_hold_slack | 0, 0 ns, 0 ns | none | | | flow not built, pending |
| write_flip (own) | 1 ns | 0.277 ns | ss_hot | CI run | met |
| ctrl_order (own) | 0 ps | 420.8 ps | ff_cold | CI run | met |
| split_over_offset (goal) | 6 | 78.6 | | CI run | met |
| fault bitcell_pass_gate_width | caught | caught by rsnm | | CI run | met |

The macro bench gave the figures below at each corner. The power row is judged at
tt alone.

| Corner | Errors | read_ns | power_uw | Points a cycle | Run |
|---|---|---|---|---|---|
| tt | 0 | 2.65 | 228.5 | 100.5 | CI run |
| ss_hot | 0 | 3.58 | 188.3 | 99.0 | CI run |
| ff_cold | 0 | 1.85 | 276.2 | 116.9 | CI run |
| sf_cold | 0 | 3.81 | 178.0 | 111.8 | CI run |
| fs_hot | 0 | 3.38 | 190.7 | 98.0 | CI run |

The read bench gave the data-line split at SAE, the longest word-line pulse and the
largest excursion of an unselected word line in the CI run.

| Corner | split_mv | wl_on_ns | glitch_mv |
|---|---|---|---|
| tt | 725.2 | 1.04 | 13.0 |
| ss_hot | 550.7 | 1.53 | 13.5 |
| ff_cold | 983.4 | 0.75 | 12.5 |
| sf_cold | 1136.3 | 1.42 | 6.6 |
| fs_hot | 507.6 | 1.26 | 16.1 |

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

The CPU times below are user time at tt for one run of each bench, measured with
`/usr/bin/time` while other simulations shared the machine. The macro and read
figures are from ngspice runs of the same decks that sign-off run 2 used.

| Bench | CPU at tt | Runs in a whole sign-off |
|---|---|---|
| macro | 36 min (100.5 points a cycle) | 5 corners |
| read | 202 s | 5 corners |
| ctrl_order | 38 s | 5 corners |
| sa_offset | 4.1 s a sample | 30 samples at tt |
| snm | 1.7 s a sample | 30 samples at each of the 5 corners |
| bitcell_write | 1.5 s | 5 corners |
| leakage | 49 s | ff_cold at 105 C |

The macro bench is over its budget of 25 CPU-min a corner, although it stays well
under 250 points a cycle. Its matrix has 15,344 equations for 2877 MOSFETs, because
the kit's models carry a body resistor network, and each Newton iteration takes
about 9 ms. In sign-off run 2 the bench took about 36 CPU-min at tt, ss_hot and
fs_hot, about 55 at sf_cold, and did not finish within 60 minutes at ff_cold, so
its time-out is now 90 minutes. The ff_cold run took 65 CPU-min. Sign-off run 2
took 245 CPU-min against a budget of 200, and 61 minutes on 8 cores, with ff_cold
cut short. The CI run, with the 90-minute time-out, took 272 CPU-min and 67
minutes on 8 cores, including the build and the tests. KLU, a 1 ns step cap, input edges moved onto the falling clock edge and
a relative tolerance of 2e-3 were tried. The last gave two
false read failures at tt and was dropped, and the input edges saved under 3%. The
overrun is listed in signoff/pending.

Each macro or read simulation holds about 2.3 GB, so a whole run with eight at once
needs about 20 GB of memory.

## 8. Tools

Yosys (with read_slang), ngspice, Tcl with tcllib, GNU make and patch, the SKY130
PDK under `$PDK_ROOT` (sky130_fd_pr and sky130_fd_sc_hd), and `signoff`.

## 9. Open items

Rows not met and parts not built are listed in signoff/pending with their figures
and reasons. The findings of the watbank design review and the runs that cover them
are kept with the design documents, and each design failure met so far has a
design note with its cause and fix.
