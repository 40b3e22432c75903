.. ==============================================================================
.. datasheet.rst  Datasheet of the watbank SRAM macro
.. ==============================================================================

=================
watbank datasheet
=================

1. Description
==============

watbank is a 256-bit synchronous single-port SRAM hard macro on SKY130 1.8 V
devices (sky130_fd_pr__nfet_01v8 and sky130_fd_pr__pfet_01v8). It serves as the
sequencer scratchpad and fault log of a power-management chip. The array holds 16
rows of 16 columns, organised as four 4-bit words a row, and bit b of word w sits
in column 4b + w. Each of the four bit slices is four columns wide and contains
the column precharges, a 4:1 transmission-gate column mux with its write buffer,
the data-line precharge and one sense amplifier.

Every access starts on the rising clock edge, when the controller registers the
address, data and write enable. The bit lines and data lines are precharged to VDD
while the clock is low. A replica column times each read. It is a half-scale copy
of a bit line and its data line with eight replica cells, of which three (k = 3)
discharge it at the rate that six would give on a full copy, with half the charge.
The enabled cells return to ground through a read footer that is off in writes,
so the replica fires in reads only. When the replica line crosses the first
inverter's threshold, the timing chain raises DONE, which fires the sense
amplifiers through one inverter (SAE) and withdraws the row decoder's enable. The
replica line is precharged again as soon as RWL and WLEN have both fallen, so SAE
is a pulse and the amplifiers reset while the data lines still float, before the
data lines are precharged. The sense amplifier is a clocked current latch with an
equaliser between its internal nodes, and it resolves into an SR latch. DOUT holds
the last read word until the next read. A write drives one data line of each slice
low for the rest of the high clock phase. The access sequence, its signals and its
special cases are described in the watbank access design, sections 1 and 3.

The block diagram below shows one of the four bit slices. The row decoder, the
array, the replica column and the controller are shared.

::

            clk ra[3:0] ca[1:0] we din[3:0]
                        |
              +---------v----------+   stop  +-----------------+
              |  controller        |<--------|  replica column |
              |  (kit cells)       |   wlen  |  half-scale,    |
              |                    |-------->|  8 cells, k = 3,|
              +--+------+------+---+   we_q  |  read footer,   |
                 |      |      |------------>|  timing chain   |
            a[3:0]   wlen      |             +---+-----^---+---+
                 |      |      |          stop_b |  rwl|   | sae
              +--v------v--+<--|-----------------+     |   |
              | row decoder|---|-----------------------+   |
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

The bitcell, the column precharge, the column mux with its write buffer and the
sense amplifier are drawn by Magic Tcl scripts from the kit's device generators,
and one bit slice is drawn as one cell from them. The row decoder, the replica
column and the array wiring are hand-written SPICE schematics with estimated
routes, each taken from a floorplan distance to the nearest slice. The controller
is SystemVerilog synthesised by Yosys onto sky130_fd_sc_hd cells and simulated as
their transistor netlists, so the whole macro is simulated on transistors.

Inside the macro each block takes VDD through its own 0 V source (controller, row
decoder, array cells, slices, sense amplifiers and replica), and the array's
ground is split off the same way. The sense amplifiers have a supply pin of their
own on the slice (vdd_sa). The benches use these sources to split energy and
leakage by block. The macro itself has one vdd and one vss pin.

2. Operating conditions
=======================

The macro is specified over the conditions below, and it has been simulated at 50
MHz only.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Range
     - Typical
   * - Supply VDD
     - 1.62 to 1.98 V
     - 1.80 V
   * - Temperature
     - -40 to 105 C
     - 27 C
   * - Clock
     - 50 MHz, 50% duty cycle
     - 50 MHz

Back-to-back reads are bounded by the reset of the sense amplifier as well as by
the read access. The amplifier does not charge its internal nodes to VDD between
reads. Its equaliser ties them together while they rise through the latch NMOS
towards a threshold below VDD, the last part in subthreshold, so after a read
they need time to become level again. At 50 MHz the amplifiers get about 18 ns
from the end of one SAE pulse to the next SAE. The offset bench gives them the
same, as back-to-back reads do, and every read resolved there at the five corners
and both crossings without mismatch, with the flip point moving by up to 2.19 mV
with the previous read's data at ss, 1.62 V, -40 C (runs fin_corners and fin_xss,
`signoff sim`, extracted slice). With 3.7 ns, a read of about 95 mV in the model's
sense bench kept the previous read's data at tt (design note Wrong read in the
model's sense bench after a short reset). The least reset interval has not been
characterised, so no clock faster than 50 MHz is specified.

The five corners below bound the ranges. At 1.62 V an ss inverter is within 10% at
-40 and 105 C, with the NMOS slower cold and the PMOS slower hot, so the slow NMOS
is held at both ends (ss_hot and sf_cold). The fast corner is cold, because at
1.98 V the fast devices are fastest at -40 C, and the leakage row moves it to 105
C.

.. list-table::
   :header-rows: 1

   * - Corner
     - Process
     - VDD (V)
     - Temperature (C)
     - Resistors and capacitors
   * - tt
     - tt
     - 1.80
     - 27
     - typical
   * - ss_hot
     - ss
     - 1.62
     - 105
     - high
   * - ff_cold
     - ff
     - 1.98
     - -40
     - low
   * - sf_cold
     - sf
     - 1.62
     - -40
     - typical
   * - fs_hot
     - fs
     - 1.62
     - 105
     - typical

The read bench is also run at two crossings of the ranges. The slow cold crossing
is ss at 1.62 V and -40 C with the high resistors and capacitors of ss_hot, and
the fast hot crossing is ff at 1.62 V and 105 C with the low ones of ff_cold.

In the testbenches of the whole macro each input is driven by a
sky130_fd_sc_hd__buf_2 on a separate bench supply from a source with 0.1 ns edges,
and each DOUT is loaded by the input of a sky130_fd_sc_hd__buf_2 and 10 fF of
wire. The macro powers up from a supply ramp with the clock held low.

3. Ports
========

The macro top (`watbank` in cells/watbank.sp) has the ports below.

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - clk
     - in
     - Clock, accesses start on the rising edge, precharge while low
   * - ra[3:0]
     - in
     - Row address, registered on the rising edge
   * - ca[1:0]
     - in
     - Word (column) address, registered on the rising edge
   * - we
     - in
     - Write enable, registered with the address
   * - din[3:0]
     - in
     - Write data, registered with the address
   * - dout[3:0]
     - out
     - Read data, held until the next read
   * - vdd, vss
     - supply
     - 1.62 to 1.98 V

4. Timing
=========

4.1 Input timing
----------------

The inputs are registered by kit flip-flops (sky130_fd_sc_hd__dfxtp_1) clocked
through the controller's clock buffer. The testbenches of the whole macro (macro,
read and ctrl_order) change the inputs 2 ns after a rising edge and hold them
until 2 ns after the next one, so every simulated access had 18 ns of setup and 2
ns of hold at the macro's pins, at 50 MHz, at all five corners and, in the read
bench, at the two crossings. These are the only margins shown on transistors. The
least setup and hold times have not been characterised, and no Liberty view is
shipped, so a chip's static timing analysis has no arcs for the macro.

The controller's flow (section 10) times the routed controller with inputs that
may change at the clock edge itself, as flip-flops on the same edge would drive
them. Its hold repair adds delay on those inputs. Hold is met with 0.165 ns of
slack at the fast corner and 0.411 ns at the slow one, and setup with 0.927 ns
at the slow corner and 1.676 ns at the fast one (CI run at 2c2e722). The controller
netlist that the transistor benches simulate is Yosys's, without that delay, and
it has not been simulated with inputs that change earlier than 2 ns after the
edge.

4.2 Read access
---------------

Read access runs from the clock at half supply at the macro pin to the last DOUT
bit settled within 10% of its rail. The read bench writes and reads the words
farthest from the sense amplifiers and prints the timing chain of its reads by
block. Each step of the chain is the largest over the bench's reads, so the steps
need not add up to the bench's own read figure. The table gives the chain at
every corner, from the CI run at 3f5d026, and at the two crossings, each from a
`signoff sim` run of the read bench on the same commit, all with the extracted
bitcell and slice and the rest schematic. The controller's kit cells are
simulated from the kit's schematic netlists, which carry no junction areas and
none of the cells' layout parasitics, so on a chip the clock-to-WLEN step and the
read access are longer than the table gives.

.. list-table::
   :header-rows: 1

   * - Corner
     - Run
     - Clock to WLEN (ns)
     - WLEN to word line (ns)
     - Clock to word line (ns)
     - Word line to SAE (ns)
     - SAE to DOUT (ns)
     - Read (ns)
     - Read word-line pulse (ns)
   * - tt
     - CI run
     - 1.015
     - 0.483
     - 1.496
     - 0.352
     - 0.595
     - 2.441
     - 0.706
   * - ss_hot
     - CI run
     - 1.274
     - 0.712
     - 1.984
     - 0.501
     - 0.866
     - 3.346
     - 1.019
   * - ff_cold
     - CI run
     - 0.726
     - 0.359
     - 1.082
     - 0.256
     - 0.414
     - 1.748
     - 0.513
   * - sf_cold
     - CI run
     - 1.589
     - 0.656
     - 2.242
     - 0.492
     - 0.759
     - 3.485
     - 0.897
   * - fs_hot
     - CI run
     - 1.173
     - 0.601
     - 1.774
     - 0.432
     - 0.767
     - 2.968
     - 0.892
   * - ss, 1.62 V, -40 C
     - fin_read_xss
     - 1.342
     - 0.822
     - 2.163
     - 0.563
     - 0.866
     - 3.586
     - 1.062
   * - ff, 1.62 V, 105 C
     - fin_read_xff
     - 1.039
     - 0.481
     - 1.519
     - 0.350
     - 0.638
     - 2.507
     - 0.723

The specification's limit is 5 ns at every corner, and its stretch limit is 3 ns
at tt. The read takes 2.44 ns at tt and 3.59 ns at the slow cold crossing, the
slowest condition, which is 1.41 ns inside the limit. Every step is within its
budget at tt and within the worst-corner budget at every corner and crossing
(watbank access design, section 4). More than half of the read at tt is the clock
to the word line, which holds the two delay gates that keep WLEN behind the
address, select and data (the ctrl_order rows of section 11). The read access of
the macro bench, which reads every word, is given in section 11, and the plot
below sets it over the read bench's timing chain at each corner.

.. figure:: plot_read_access.png

   Read access of the macro bench over the timing chain of the read bench at
   each corner, CI run at 3f5d026, extracted bitcell and slice.

4.3 Write timing
----------------

A write holds the selected word line and the write drive until the clock falls.
The bitcell_write bench writes a cell through the real column mux and write buffer
on a column of 16 bitcells and times the flip from the word line. The change to
the replica, amplifier and controller left the cell, the mux and the write buffer
as they were. The flip is given from the CI run at 2c2e722 (extracted bitcell
and slice, the rest schematic). It was not rerun at the crossings. The
read bench gives the shortest time from the write drive (wen) to the fall of the
word line over its writes (runs f-read-tt to f-read-xff as in section 4.2,
extracted bitcell and slice, the rest schematic). The table gives both.

.. list-table::
   :header-rows: 1

   * - Corner
     - Cell flip after the word line, CI run at 2c2e722 (ns)
     - Write drive on the open word line, f-read runs (ns)
   * - tt
     - 0.566
     - 9.03
   * - ss_hot
     - 0.895
     - 8.80
   * - ff_cold
     - 0.392
     - 9.32
   * - sf_cold
     - 0.751
     - 8.39
   * - fs_hot
     - 0.768
     - 8.88
   * - ss, 1.62 V, -40 C
     - not run
     - 8.61
   * - ff, 1.62 V, 105 C
     - not run
     - 9.01

The project's own row write_flip holds the flip within 1 ns of the word line. The
macro keeps its write drive on for at least 8.39 ns (sf_cold), about nine times
the slowest flip.

5. Read margins
===============

The replica must fire SAE only once the data-line split is at least 100 mV and at
least six offset sigmas plus the amplifier's systematic offset, at every corner
and crossing (watbank access design, section 1). The specification's floor is 60
mV.

The offset bench reads as the macro does. It runs two read cycles 20 ns apart,
as back-to-back reads at 50 MHz, with the column and data-line precharges turning
off and on as in a read of the macro at tt. The selected bit lines float on their
16 drawn cells, and a current pulse on the lower line, ending 0.5 ns before SAE,
draws the split. The flip point of the second read is found after a full first
read of +60 mV and after one of -60 mV, and the larger is kept, so the memory of
the previous read counts in the direction that hurts (design note Offset search
after a near-metastable first read). It is read as the split on dl and dlb at SAE,
in the two reads either side of it. The untrimmed offset sigma over 30 fixed-seed
samples on the extracted slice is at most 4.58 mV, at ss_hot, against the
specification's 6 mV (CI run at 3f5d026). Without mismatch the same bench gives
the systematic offset and the sense time at a 60 mV split at each corner (same CI
run) and at the two crossings (runs fin_xss and fin_xff, `signoff sim` on the same
commit). The read bench gives the smallest split at SAE over its reads (the runs
of section 4.2). The table gives each corner and crossing.

.. list-table::
   :header-rows: 1

   * - Corner
     - Split at SAE, read bench (mV)
     - Offset sigma (mV)
     - Systematic offset (mV)
     - Six sigmas plus offset (mV)
     - Sense time at 60 mV (ns)
     - Split above 100 mV (mV)
     - Split above six sigmas plus offset (mV)
   * - tt
     - 196.6
     - 4.04
     - 2.87
     - 27.1
     - 0.541
     - 96.6
     - 169.5
   * - ss_hot
     - 169.9
     - 4.58
     - 2.39
     - 29.9
     - 0.800
     - 69.9
     - 140.0
   * - ff_cold
     - 222.3
     - 3.38
     - 2.75
     - 23.0
     - 0.384
     - 122.3
     - 199.3
   * - sf_cold
     - 295.3
     - 3.17
     - 1.99
     - 21.0
     - 0.727
     - 195.3
     - 274.3
   * - fs_hot
     - 181.1
     - 4.28
     - 2.61
     - 28.3
     - 0.687
     - 81.1
     - 152.8
   * - ss, 1.62 V, -40 C
     - 202.1
     - not sampled, 4.58 taken
     - 2.15
     - 29.7
     - 0.820
     - 102.1
     - 172.4
   * - ff, 1.62 V, 105 C
     - 180.3
     - not sampled, 4.58 taken
     - 3.24
     - 30.7
     - 0.581
     - 80.3
     - 149.6

The smallest split is 169.9 mV at ss_hot, 69.9 mV above the 100 mV floor, which
binds at every condition because six sigmas and the offset come to at most 30.7
mV. At tt the split is 196.6 mV, inside the design range of 100 to 300 mV. The
sigma was not sampled at the crossings, and the largest of the five corners
(ss_hot) is taken there. The sign of the systematic offset is dropped, which is
the conservative side. The column bench samples mismatch in a slice's column group
with the real decoder and replica. In the CI run its smallest split over three
samples was 134.7 mV at tt, 113.9 mV at ss_hot, 160.5 mV at ff_cold, 181.6 mV at
sf_cold and 97.2 mV at fs_hot, below the design floor of 100 mV at fs_hot and at
least 69.0 mV above six sigmas of its own corner plus the systematic offset at
every corner.

.. figure:: plot_split.png

   Smallest split at SAE of the column and read benches against six offset
   sigmas plus the systematic offset at each corner, CI run at 3f5d026,
   extracted bitcell and slice.

The offset sigma at tt is 4.09 mV in the sense amplifier's own configuration,
whose slice wiring is schematic, and 4.02 mV in the slice's configuration (CI
run). The latch NMOS set most of the spread: a threshold shift on one of them
moves the flip point by about 0.7 of the shift at ss_hot, against about 1.07 for
an input device and under 0.02 for every other device, and they are drawn as two
6/0.15 units a device (design note Sense amplifier offset sigma above its limit).
The equaliser between the amplifier's internal nodes, which replaced their resets
to VDD, takes the energy of a sense at tt from 0.584 to 0.398 pJ (design note
Sense latch equaliser and the previous read's split). The internal nodes recover
slowest when cold, so the flip point moves with the previous read's data by up to
0.52 mV at sf_cold and 2.19 mV at the slow cold crossing, and at none of the five
corners by more than that. At the slow cold crossing the bench's reads 1 mV either
side of the flip point resolve with the least margin, 0.034 of VDD, which the own
row sa_resolve_cold holds.

The read static noise margin is measured by the Seevinck method on the bitcell's
half-cell schematic, with both bit lines at VDD and the word line on. Its mean
minus three sigma over 30 samples is 274.2 mV at sf_cold, the worst corner,
against the specification's 100 mV (CI run at 2c2e722). The half cell's devices are those of the drawn cell, and a DC
margin sees no wiring capacitance. The butterfly below is the same bench at tt
without mismatch.

.. figure:: plot_butterfly.png

   Read butterfly at tt without mismatch, snm bench by `signoff sim` on the
   circuits of commit 2c2e722, schematic half cell. The dotted squares are the largest of each
   lobe.

The read bench also prints the largest excursion of an unselected word line in any
of its cycles: 20.4 mV at tt, 20.8 mV at ss_hot, 20.3 mV at ff_cold, 11.6 mV at
sf_cold, 23.1 mV at fs_hot, 12.8 mV at the slow cold crossing and 22.4 mV at the
fast hot crossing. With the read footer off in writes, SAE stays below 1.63% of
VDD in every write and DOUT moves by at most 0.012% of VDD (same runs).

6. Power and energy
===================

The power row is the average supply power of the macro bench, which alternates
reads and writes at 50 MHz, and it is judged at tt. The read bench gives the
energy drawn from VDD over a whole 20 ns cycle, precharge included, averaged over
its reads and over its writes. The table gives both at every corner (CI run at
3f5d026, extracted bitcell and slice, the rest schematic).

.. list-table::
   :header-rows: 1

   * - Corner
     - Supply power, macro bench (uW)
     - Energy a read (pJ)
     - Energy a write (pJ)
   * - tt
     - 261.3
     - 6.07
     - 4.43
   * - ss_hot
     - 217.6
     - 5.00
     - 3.68
   * - ff_cold
     - 311.4
     - 7.36
     - 5.37
   * - sf_cold
     - 204.1
     - 4.61
     - 3.54
   * - fs_hot
     - 222.2
     - 5.10
     - 3.77

The specification's limit is 250 uW at tt, which allows 5.0 pJ a cycle, and the
row is not met. Like every figure of the whole macro, the power leaves out the
junction areas and layout parasitics of the controller's kit cells, which are
simulated from the kit's schematic netlists, so a chip draws more. The read and
write energies at tt average 5.25 pJ a cycle, or 263 uW at 50 MHz, a little above
the macro bench. The two benches
differ in their access patterns: every read of the read bench changes DOUT, and
most reads of the macro bench do not. Before the energy repair the macro bench
gave 328.1 uW (CI run at 1e77ebf). The design note Supply power above the limit
on the drawn core records the four attempts, and section 6.1 splits the energy by
block against the budget.

.. figure:: plot_energy.png

   Energy of a read and of a write by block at each corner from the read bench,
   CI run at 3f5d026, extracted bitcell and slice.

6.1 Energy by block
-------------------

Each block takes its supply through its own 0 V source in the macro netlist, and
the read bench prints the energy drawn through each over a whole 20 ns cycle,
averaged over its reads and over its writes. The sense amplifiers' figure holds
the four amplifiers with their SR latches, DOUT drivers and DOUT loads, and the
replica's holds its timing chain and the SAE line. The controller's and the
decoder's hold the lines that they drive, the word line included, the slices'
hold the precharges, muxes, write buffers and data lines, and the array's is the
cells' own supply. The table gives each block at tt beside its budget from the
watbank access design, section 4 (CI run at 3f5d026, extracted bitcell and slice,
the rest schematic).

.. list-table::
   :header-rows: 1

   * - Block
     - Read (pJ)
     - Read budget (pJ)
     - Write (pJ)
     - Write budget (pJ)
   * - sense amplifiers
     - 1.865
     - 1.0
     - 0.046
     - 0.05
   * - replica, timing chain and SAE line
     - 0.775
     - 0.6
     - 0.028
     - 0.15
   * - controller and its lines
     - 1.522
     - 1.2
     - 1.650
     - 1.2
   * - row decoder and word line
     - 0.563
     - 0.6
     - 0.575
     - 0.6
   * - slices without the amplifiers
     - 1.349
     - 1.3
     - 2.047
     - 1.9
   * - array cells
     - 0.000
     - 0.1
     - 0.087
     - 0.1
   * - total
     - 6.074
     - 4.8
     - 4.432
     - 4.0

A read and a write together take 10.51 pJ at tt against the design's 9.0 pJ. The
decoder and the array meet their shares, and so do the amplifiers and the replica
in a write, where neither fires. Four blocks miss.

- The sense amplifiers take 1.87 pJ a read against 1.0 pJ. Each draws about 0.38
  pJ a sense on the offset bench at tt, mostly the channel charge of the input
  pair, which keeps 8 um2 a device for the offset sigma, and the charge of the
  latch's own nodes and the drawn wiring. The latch NMOS are 12/0.15 for the
  offset at the slow corners (design note Sense amplifier offset sigma above its
  limit). Resetting the amplifiers while the data
  lines float removed 0.64 pJ of recharge after SAE, and what is left cannot be
  cut while the pair holds the offset (design notes Sense amplifier energy and
  sizing and Supply power above the limit on the drawn core).
- The controller takes 1.52 pJ a read and 1.65 pJ a write against 1.2 pJ. pre_b
  switches every cycle and costs about 0.46 pJ a cycle with its gate and driver,
  and the data flops load on every edge, so din_q follows din in most reads.
  Loading the data in writes alone would save about 0.3 pJ a read, but it needs a
  load enable that leaves din_q known after power-up (design note Controller
  energy over its budget).
- The replica takes 0.78 pJ a read against 0.6 pJ. About 0.34 pJ of it is the
  SAE line, which carries the four amplifiers' tail and reset gates (26.3 fF each
  at tt, design note Sense amplifier energy and sizing). The rest, its own line,
  chain and the stop and stop_b routes, was not split further.
- The slices take 2.05 pJ a write against 1.9 pJ and 1.35 pJ a read against 1.3
  pJ. A write discharges the bit lines of every half-selected column of the row
  within about 0.3 ns of the word line, about 0.9 pJ a write, and an early write
  end did not save it (design notes Supply power above the limit on the drawn
  core and Early write end raised the energy of every cycle). The read's excess
  of 0.05 pJ was not split.

The tables below give the energy by block of a read and of a write at every corner
and crossing (the runs of section 4.2, extracted bitcell and slice, the rest
schematic). The budget is set at tt only.

.. list-table::
   :header-rows: 1

   * - Read (pJ)
     - Amplifiers
     - Replica
     - Controller
     - Decoder
     - Slices
     - Array
     - Total
   * - tt
     - 1.865
     - 0.775
     - 1.522
     - 0.563
     - 1.349
     - 0.000
     - 6.074
   * - ss_hot
     - 1.596
     - 0.628
     - 1.226
     - 0.461
     - 1.091
     - 0.000
     - 5.001
   * - ff_cold
     - 2.178
     - 0.933
     - 1.894
     - 0.683
     - 1.669
     - 0.001
     - 7.358
   * - sf_cold
     - 1.178
     - 0.595
     - 1.180
     - 0.451
     - 1.207
     - -0.000
     - 4.611
   * - fs_hot
     - 1.667
     - 0.640
     - 1.248
     - 0.482
     - 1.059
     - 0.001
     - 5.096
   * - ss, 1.62 V, -40 C
     - 1.282
     - 0.596
     - 1.156
     - 0.446
     - 1.180
     - -0.000
     - 4.661
   * - ff, 1.62 V, 105 C
     - 1.560
     - 0.651
     - 1.293
     - 0.488
     - 1.076
     - 0.001
     - 5.069

.. list-table::
   :header-rows: 1

   * - Write (pJ)
     - Amplifiers
     - Replica
     - Controller
     - Decoder
     - Slices
     - Array
     - Total
   * - tt
     - 0.046
     - 0.028
     - 1.650
     - 0.575
     - 2.047
     - 0.087
     - 4.432
   * - ss_hot
     - 0.050
     - 0.025
     - 1.341
     - 0.466
     - 1.751
     - 0.046
     - 3.678
   * - ff_cold
     - 0.046
     - 0.035
     - 2.080
     - 0.684
     - 2.348
     - 0.178
     - 5.371
   * - sf_cold
     - 0.034
     - 0.019
     - 1.282
     - 0.450
     - 1.608
     - 0.142
     - 3.535
   * - fs_hot
     - 0.057
     - 0.042
     - 1.364
     - 0.490
     - 1.779
     - 0.038
     - 3.769
   * - ss, 1.62 V, -40 C
     - 0.043
     - 0.021
     - 1.265
     - 0.450
     - 1.754
     - 0.056
     - 3.590
   * - ff, 1.62 V, 105 C
     - 0.056
     - 0.055
     - 1.391
     - 0.504
     - 1.652
     - 0.081
     - 3.738

The energy follows the supply, so ff_cold at 1.98 V draws the most, in every block
of a read and in the total of a write.
At tt the read bench's mean of 5.25 pJ a cycle would give about 263 uW at 50 MHz
with reads and writes alternating, against the specification's 250 uW, and the
macro bench gives 261.3 uW.

7. Leakage
==========

The leakage bench holds the macro idle with the clock and every input low and
takes the supply current from a transient after 200 ns of settling. It splits the
current by block through the macro's supply sources. The bit lines' current
through the idle cells enters through the slices' precharge, so the bench takes
it as the array's ground current less the cells' own supply current, and it
counts the rest of the slices' current as their own devices. At ff_cold and 105 C
the macro draws 2.63 uA, or 10.29 nA a bit, against the specification's stretch
limit of 1 nA a bit, which is missed (CI run at 3f5d026, extracted bitcell and
slice, the rest schematic). No other corner was run. The table gives the split.

.. list-table::
   :header-rows: 1

   * - Block
     - Leakage (nA)
     - Leakage a bit of the macro (nA)
   * - sense amplifiers, four
     - 968.4
     - 3.78
   * - replica column
     - 895.0
     - 3.50
   * - row decoder
     - 721.5
     - 2.82
   * - array cells, own supply
     - 35.6
     - 0.14
   * - controller
     - 27.8
     - 0.11
   * - bit lines, through the cells
     - 3.1
     - 0.01
   * - slices' own devices
     - -18.3
     - -0.07
   * - total
     - 2633.1
     - 10.29

The cells and bit lines draw 38.7 nA, or 0.15 nA a bit, so the array alone is
well inside the limit. The amplifiers, the replica and the decoder draw 98% of the
current, through their minimum-length (0.15 um) devices that sit off across the
full supply in the idle state. In each amplifier SAE is low, so the 4 um tail NMOS
is off with its drain held up by the input pair and the latch from the reset
outputs, and each output buffer and latch gate holds one device off. The DOUT
driver's PMOS is 0.18 um long, so it leaks 4 nA off where a 0.15 um device of
half its width leaks 75 nA, and the amplifiers draw 952 nA with DOUT high and
968 nA with DOUT low (design note Sense amplifier offset sigma above its limit). In the replica the footer is on and the line precharged, so the SAE driver's
6 um PMOS is off, the largest off device of the block, beside one device of each
gate of the timing chain, the access end and the precharge enable. In the decoder
every row and the dummy row is deselected, with the NMOS of the first inverter
off, and the address inverters and predecode gates each hold off devices. The
word-line drivers' PMOS and the cells' pass gates are 0.18 um long and the cells'
pull-ups 0.30 um. The split by device was not simulated.

The slices' own devices show -18.3 nA, so the slices' supply returns a small
current to vdd. It must enter the slices' nets from lines driven by other blocks,
and its path was not traced.

8. Area
=======

The drawn blocks have the sizes below. Every one passes the kit's KLayout DRC deck
and Magic's full rules and matches its schematic in LVS, in its own configuration,
in the CI run.

.. list-table::
   :header-rows: 1

   * - Block
     - Size (um)
     - Area (um2)
   * - bitcell tile
     - 4.32 x 1.81
     - 7.82
   * - column precharge
     - 3.2 x 2.85
     - 9.12
   * - column mux and write buffer
     - 17.28 x 22.75
     - 393.1
   * - sense amplifier
     - 14.0 x 40.2
     - 562.9
   * - bit slice
     - 17.28 x 72.875
     - 1259.3

The bitcell tiles with mirrored edges, so its bounding box of 9.37 um2 includes
the n-well that overlaps the next cell. Tiled 16 by 16, the array would be 69.12
um by 28.96 um (2002 um2), and four slices abut under it in the same width (5037
um2). The slice is 19.7 um2 for each of the 64 bits of its four columns. The array
and slice figures are computed from the pitches, because the array and the four
slices have not been assembled into one layout. The row decoder, the replica
column and the controller are not drawn, so the area of the whole macro is not
known.

9. Real-number model
====================

model/watbank_model.sv is a real-number SystemVerilog model of the read delay
and of the energy of a read and of a write. It is written from the RC and energy
expressions of Delay and Energy Consumption Analysis of Conventional SRAM
(Azizi-Mazreah et al.), sections III to V, with the terms that this macro adds
named as such. Its parameters come from three block simulations that the model
bench runs at the same corner, on the extracted bitcell and slice and on the
schematics of the decoder, replica and controller.

The table below lists the parameters and the block simulation that gives each.

.. list-table::
   :header-rows: 1

   * - Symbol
     - Meaning
     - Block simulation
   * - C_BL, C_DL
     - Bit-line and data-line capacitance
     - Array bench: charge of a 0.3 V step on a bit line held by a source,
       with its column unselected and then selected
   * - C_WL
     - Word-line capacitance of a row of 16 cells
     - Array bench: charge of the word line from 0 V to VDD
   * - C_RBL, C_RDL
     - Replica bit line and replica data line
     - Path bench: charge that the replica's three enabled cells draw in a
       read, up to the first inverter's trip and up to the word line's fall,
       against the fall of both lines at those two instants
   * - R_cell
     - Cell driver and access transistor in series
     - Array bench: half-swing time of a floating bit line after a word line
       driven by the decoder's dummy row, R = t / (0.69 C_BL)
   * - R_col
     - Column mux transmission gate
     - Array bench: time constant of the data line behind a step of its bit line
   * - R_PC
     - Column precharge
     - Array bench: half-way restore time of a discharged bit line
   * - V_trip
     - Replica line level at which the first inverter's output leaves its rail
     - Path bench
   * - I_PT
     - Cell read current at a bit line held at VDD
     - Array bench
   * - T_CK, T_DEC, T_SKEW
     - Clock to WLEN, WLEN to word line, word line to RWL
     - Path bench: controller, decoder and replica on their loads
   * - T_INV, T_CHAIN
     - The replica's first two inverters once the line has reached V_trip,
       and done_b to SAE
     - Path bench
   * - T_ON
     - Word-line pulse of a read and of a write
     - Path bench
   * - T_SA
     - SAE to DOUT within 10% of its rail, at two splits
     - Sense bench: four slices with SAE from the replica, reads 20 ns apart
   * - E_path, E_SA
     - Energy of the controller, decoder and replica, and of one sense
       amplifier, a cycle
     - Path and sense benches

The read delay is the clock-to-word-line path, the replica window and the sense
time:

.. math::

   T_{read} = (T_{CK} + T_{DEC}) + (T_{SKEW} + T_{REP} + T_{INV} + T_{CHAIN}) + T_{SA}(\Delta V)

The replica window T_REP is equation 7 of section V applied to the replica
column. Its three enabled cells act in parallel, and its first inverter reads
the replica bit line ahead of the replica's mux gate, so both of the replica's
line capacitances sit behind the cells' resistance alone and the column-access
term drops out:

.. math::

   \tau_{rep} = \frac{R_{cell}}{k} (C_{RBL} + C_{RDL}), \qquad
   T_{REP} = \tau_{rep} \ln\frac{V_{DD}}{V_{trip}}, \qquad k = 3

The split at SAE follows equation 7 of section V, with the cell onto the bit
line and then through the mux onto the data line, over the window W from the
word line to SAE:

.. math::

   \tau_{read} = R_{cell} C_{BL} + (R_{cell} + R_{col}) C_{DL},
   \qquad \Delta V = V_{DD} \left(1 - e^{-W / \tau_{read}}\right)

The sense time is that of a regenerative latch, logarithmic in its split and
fitted to the two splits of the sense bench. The precharge term of equation 4,
with equation 6 and the data line's two precharge cells, only checks that a line
at 0 V is restored to within 10 mV inside the 10 ns low phase. The bench fails if
it is not. The energies follow equations 1 and 3 of section IV, with one change.
Every line is charged back from the supply, so a line that ends at V_end costs
C V_DD (V_DD - V_end). Equation 1 as printed leaves C V_DD^2 / 2 on a line that
never moved. The half-selected bit lines fall by I_PT T_ON / C_BL, at most to 0
V. The controller, decoder, replica and sense amplifiers are the macro's own
terms.

R_cell, R_col and R_PC are the equivalent resistances of section V. Equation 9
gives them from each device's W/L, mobility and threshold with a factor of 2.5.
Here each is fitted instead, at the same corner, as the resistance that gives
the simulated time of its own transition in the linear RC network of Fig. 2 of
that section. R_cell is taken from the half-swing time of one cell on a bit line
(R = t / (0.69 C_BL)), R_col from the 63% time of the data line behind a step of
its bit line, and R_PC from the half-way restore of a discharged bit line. Every
capacitance is taken from charge, as the table gives. The replica's two lines
are solved from two instants of its own read. At the trip the replica's mux gate
has let the data line fall only about 0.2 V while the bit line has fallen about
1 V, and at the word line's fall both lines are at 0 V, so the two charges give
C_RBL and C_RDL apart.

Four terms of the read remain simulated times, because section V has no
expression for them. The reference's equation 4 takes T_SA as a given sense
delay, and its read starts at the word line, so the clock-to-word-line path
through the controller's flops and the decoder (T_CK and T_DEC), the skew from
the selected word line to RWL (T_SKEW), the replica's inverters and SAE driver
(T_INV and T_CHAIN) and the amplifier's regeneration (the two sense times that
T_SA is fitted to) come from the block simulations at the same corner.

The table below compares the replica window from equation 7 with the replica
line's simulated fall to the first inverter's trip (path bench, CI run at
0902e39, schematic replica). The window from the
equation is 6% long at tt, equal at ss_hot, 21% short at fs_hot and 55% long at
sf_cold, where the first inverter
trips lowest (0.48 V) and the line's fall runs deepest into the cells' linear
region, where one resistance fitted at half swing is least accurate.

.. list-table::
   :header-rows: 1

   * - Corner
     - C_RBL (fF)
     - C_RDL (fF)
     - Equation 7 (ns)
     - Simulated fall (ns)
   * - tt
     - 9.36
     - 25.22
     - 0.130
     - 0.123
   * - ss_hot
     - 9.67
     - 25.73
     - 0.201
     - 0.201
   * - ff_cold
     - 9.05
     - 24.77
     - 0.081
     - 0.075
   * - sf_cold
     - 8.58
     - 25.14
     - 0.257
     - 0.165
   * - fs_hot
     - 9.90
     - 25.94
     - 0.138
     - 0.174

The sense bench reads every 20 ns, as the macro does at 50 MHz, because the
amplifier's internal nodes become level again through its equaliser over most of
a cycle. With reads 7 ns apart, its third read kept the previous read's data
(design note Wrong read in the model's sense bench after a short reset).

The model bench compares the model with a short transistor read of the whole
macro (benches/model_read.sp: two writes and three reads in the two rows
farthest from the sense amplifiers), from the clock to the last DOUT bit within
10% of its rail. The table gives each corner with the replica window from
equation 7 (CI run at 3f5d026, extracted bitcell and slice, the rest schematic).

.. list-table::
   :header-rows: 1

   * - Corner
     - Model read (ns)
     - Transistor read (ns)
     - Delay error (%)
     - Model split (mV)
     - Transistor split (mV)
     - Split error (%)
     - Model read (pJ)
     - Transistor read (pJ)
     - Model write (pJ)
     - Transistor write (pJ)
   * - tt
     - 2.36
     - 2.42
     - 2.51
     - 453.9
     - 200.0
     - 127.0
     - 6.30
     - 5.81
     - 4.19
     - 4.29
   * - ss_hot
     - 3.26
     - 3.32
     - 1.90
     - 373.2
     - 163.9
     - 127.8
     - 5.25
     - 4.80
     - 3.52
     - 3.56
   * - ff_cold
     - 1.68
     - 1.73
     - 2.42
     - 524.3
     - 221.8
     - 136.4
     - 7.52
     - 6.86
     - 4.94
     - 5.18
   * - sf_cold
     - 3.54
     - 3.48
     - 1.71
     - 428.1
     - 287.5
     - 48.9
     - 4.41
     - 4.41
     - 2.95
     - 3.40
   * - fs_hot
     - 2.85
     - 2.95
     - 3.36
     - 334.6
     - 175.7
     - 90.4
     - 5.34
     - 4.89
     - 3.61
     - 3.65

The read delay agrees within 3.36% at every corner (1.71% at sf_cold to 3.36%
at fs_hot) against the specification's 15%. The clock-to-word-line path, about
60% of the read, is still a block simulation of the same circuits, so the
agreement rests on the replica window and the sense time. Taking the window from
equation 7 in place of the replica's simulated fall moved the delay error by at
most 1.2 points (fs_hot, 1.90 to 3.10%, on the circuits of commit 0902e39), and
its effect on the read is bounded by the sensitivity run below. The split at SAE is where the RC expression shows
its limit. R_cell is one resistance for a current that falls as the bit line
and the cell's internal node move, and the window is counted from the word
line's half-supply crossing, where the access device has barely turned on. No
run has yet separated these two causes. The model's split is 48.9% (sf_cold) to
136.4% (ff_cold) high and 127.0% at tt. The
sense time depends only logarithmically on the split, so the delay hardly
moves. The project's own stretch row model_split holds the split to the same
15% and is missed. The model's read energy is 0.0 to 9.5% above the transistors'
and its write energy 1.1 to 13.2% below, over the five corners.

The sensitivity run (`make model-sensitivity`) loads every bit line of a copy
of the macro with a second C_BL and runs the read bench at tt on it, beside the
model with C_BL doubled. Its record is doc/records/model_sensitivity.txt
(commit 6d3d33a, extracted bitcell and slice, the rest schematic), and the
table below gives it.

.. list-table::
   :header-rows: 1

   * - Load
     - C_BL (fF)
     - Transistor read (ns)
     - Model read (ns)
     - Delay error (%)
     - Transistor split (mV)
     - Model split (mV)
   * - Drawn
     - 27.88
     - 2.397
     - 2.348
     - 2.04
     - 192.8
     - 427.7
   * - Doubled
     - 55.76
     - 2.408
     - 2.351
     - 2.36
     - 139.3
     - 344.3

Doubling the bit-line load lengthens the transistor read by 11 ps and the
model's by 3 ps. The replica sets the instant of SAE whatever the array's bit
lines carry, so the load moves the read only through the split and the sense
time's logarithm of it. The transistor split falls by 28% and the model's by
19%, and the model stays within 15% of the transistors' delay at both loads.

Two records use the model, because they are too long for CI, and each is a make
target whose output is kept in doc/records/. `make model-sweep` runs the model
bench at tt over 1.62, 1.8 and 1.98 V and -40, 27 and 105 C and lists the model
and transistor delays. At the nine points the delay error was 0.25 to 2.81% (run
model-sweep, at commit d981160). `make model-words` runs the model on the
parameters of a tt run with 1 to 16 words a row, which scales the word line and
the half-selected columns. On the parameters of the CI run at 1e77ebf a read
costs 5.71 pJ with one word a row, 6.55 pJ with four and 9.94 pJ with sixteen,
and a write 3.37, 4.22 and 7.60 pJ. Both records were made on the design before
the change of the replica, amplifier and controller and have not been rerun.

The planted fault replica_footer_gate is a slip in the replica, a block whose
write energy the model takes: the read footer has its gate on vdd instead of rd,
so the footer is on in every access. The replica line then falls in a write as in
a read, and SAE fires on the data lines that the write buffer is driving. stop_b
keeps its own rd gate, so the write word line still lasts the whole high phase.
CI must catch it by the sae_in_write row. The model bench on a copy with the
fault applied (signoff sim run fault-model-tt at tt, commit d5c146b) gave a model
write energy of 4.644 pJ against 4.107 pJ without it, and a transistor write of
6.287 pJ against 4.289 pJ, so the fault moves a model figure as well. The
model's read delay does not move, because the fault leaves reads as they are.

10. Controller
==============

The controller, rtl/watbank_ctrl.sv, registers the address, the one-hot column
select, the data and the write enable on the rising edge through kit flip-flops,
sets the start flop, and raises WLEN once a copy of the clock delayed by two kit
delay gates allows it. The replica's stop clears the start flop at the end of a
read. wen is the AND of the registered write enable, WLEN and RWL, and pre_b
holds the precharge on while the clock and RWL are both low. It has no reset pin,
because every output that can disturb the array contains the clock, which is held
low at power-up. The select is registered once, and sel_b is driven by inverters
from the four select flops. The data flops load on every edge, because a load
enable would leave din_q unknown after power-up until the first write, so din_q
follows din in reads as well.

Yosys maps the controller onto 46 sky130_fd_sc_hd cells, 14 of them flip-flops
(13 dfxtp_1 for the registers and one dfrtp_1 for the start flop), where the
controller that registered the select twice took 54 cells and 18 flops. Each
output driver is sized to its line. The table lists the drivers with the loads of
the controller's timing constraints, each the charge of one swing at tt over the
extracted slices, the top level's routes and the decoder and replica gates.

.. list-table::
   :header-rows: 1

   * - Output
     - Driver
     - Load (fF)
   * - a[3:0]
     - buf_1
     - 11
   * - wlen
     - buf_1
     - 20
   * - sel[3:0]
     - buf_4
     - 33
   * - sel_b[3:0]
     - inv_2
     - 29
   * - din_q[3:0]
     - buf_2
     - 27
   * - we_q
     - buf_2
     - 16
   * - wen
     - buf_4
     - 56
   * - pre_b
     - buf_4
     - 122

The clock buffer is a clkbuf_2 for the 14 flops. sel keeps a buf_4 because its rise, two stages behind the select flop, is the last
output before WLEN at the slow cold crossing, and wen keeps one because it sets
the write flip time (design note Select rise after WLEN at the slow cold
crossing). On the order bench the controller settles its outputs 388.8 ps before WLEN at
the slow cold crossing and 280.9 ps at ff_cold (CI run at 2c2e722). Before WLEN
took the route to the replica's precharge, which slows its rise, the margins
were 134.6 and 169.5 ps, with the rise of sel the last output at both (run
ctrl_tree, design note Order bench found no data edge in a write). The read bench gives the controller and its lines 1.52 pJ a read and
1.65 pJ a write at tt against a budget of 1.2 pJ (section 6.1).

Three benches judge the controller beside the transistor-level ctrl_order bench,
and the table below gives their figures (CI run at 2c2e722).

.. list-table::
   :header-rows: 1

   * - Bench
     - What it runs
     - Figure
   * - logic, testbench
     - The RTL in Icarus around a behavioural model of the decoder, array,
       replica and sense amplifiers, at a fast and a slow set of the model's
       delays, with the first access a write and then a read
     - 0 failures
   * - logic, reset test
     - The RTL and the Yosys gate netlist in Icarus, powered up with the clock
       low and every flop unknown
     - 0 outputs unknown after the first edge
   * - flow
     - The kit's stock OpenROAD flow on sky130hd, routed, timed at the slow
       (ss, 1.60 V, -40 C) and fast (ff, 1.95 V, -40 C) Liberty with a 5%
       derate and the flow's extracted parasitics
     - No route violation. Setup slack 0.927 ns slow and 1.676 ns fast, hold slack 0.411 ns slow and 0.165 ns fast, order margin 915.6 ps slow and 351.0 ps fast.

The testbench checks read after write, write after read, the same row in
another column, a row change, back-to-back writes to one word, the first access
after power-up, and a read whose DONE never comes, followed by 256 random
accesses and a read-back of all 64 words. The array model counts as a failure
any word line, write drive and precharge on together, two word lines at once, a
read of lines not restored, an address or select change while a word line is on,
and wen before RWL. Its delays are the model bench's at ff_cold and the largest
of the other corners (tests/cases/logic_timing.txt). The kit's Verilog cell
models give every gate zero delay, so this bench does not see the order that the
delay gates set up. That order is judged by the ctrl_order rows on transistors
and by the flow's order check below.

On the routed netlist the flow checks, at each corner with its own Liberty
loaded, that the address, select, select-bar, data and write-enable outputs have
settled before the earliest rise of WLEN, and that the registered write enable
has settled at the wen gate before it too, taking RWL as no earlier than WLEN. The smallest
margin is the project's own row flow_order.

11. Results
===========

The figures below are from the CI run, which builds everything from source in a
fresh clone of main at commit 3f5d026 and runs `signoff run` on each configuration
in signoff/. The plots of this datasheet are drawn from its run folder. In the
column headed From, "extracted core" means that the bitcell and the bit slice
came from their extracted layouts while the row decoder, the replica column, the
controller and the array wiring are schematics with estimated routes. The
controller's kit cells come from the kit's schematic netlists, without junction
areas or layout parasitics, so the read_access rows give a shorter access than a
chip has (section 4.2). signoff prints such rows as met on the schematic, because
some of their cells have no layout. "Extracted" is a drawn block alone in its own
configuration, and "schematic" is a figure from schematics alone. The model's rows
compare the model, on parameters from block simulations of the extracted core,
with a transistor read of the extracted core. Rows that are pending have their
reason in signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 20 11 13 12 14 8 22

   * - Row
     - Limit
     - Figure
     - At
     - From
     - Run
     - State
   * - function_typical
     - 0 errors
     - 0 errors
     - tt
     - extracted core
     - CI run
     - met
   * - function
     - 0 errors
     - 0 errors
     - every corner
     - extracted core
     - CI run
     - met
   * - read_access
     - 5 ns
     - 3.81 ns
     - sf_cold
     - extracted core
     - CI run
     - met
   * - read_access_typical (stretch)
     - 3 ns
     - 2.55 ns
     - tt
     - extracted core
     - CI run
     - met
   * - dl_split
     - at least 60 mV
     - 169.9 mV
     - ss_hot
     - extracted core
     - CI run
     - met
   * - sa_offset
     - 6 mV sigma
     - 4.58 mV sigma, 30 samples
     - ss_hot, worst of five corners
     - extracted core
     - CI run
     - met
   * - rsnm
     - at least 100 mV, mean minus 3 sigma
     - 274.2 mV, 30 samples
     - sf_cold
     - schematic half cell
     - CI run
     - met
   * - power
     - 250 uW
     - 261.3 uW
     - tt
     - extracted core
     - CI run
     - not met, pending
   * - leakage (stretch)
     - 1 nA a bit
     - 10.29 nA a bit
     - ff_cold at 105 C
     - extracted core
     - CI run
     - not met, pending
   * - model_delay
     - 15%
     - 3.36%
     - fs_hot
     - model against extracted core
     - CI run
     - met
   * - logic_failures
     - 0
     - 0
     - fast and slow timing sets
     - RTL in Icarus
     - CI run
     - met
   * - logic_reset
     - 0
     - 0
     - power-up
     - RTL and gate netlist in Icarus
     - CI run
     - met
   * - flow_violations
     - 0
     - 0
     - routed
     - routed controller
     - CI run
     - met
   * - flow_setup_slack
     - at least 0 ns
     - 0.928 ns
     - slow Liberty, 5% derate
     - routed controller
     - CI run
     - met
   * - flow_hold_slack
     - at least 0 ns
     - 0.165 ns
     - fast Liberty, 5% derate
     - routed controller
     - CI run
     - met
   * - write_flip (own)
     - 1 ns
     - 0.896 ns
     - ss_hot
     - extracted core
     - CI run
     - met
   * - write_hold (own)
     - 162 mV
     - 0.0002 mV
     - ss_hot
     - extracted core
     - CI run
     - met
   * - ctrl_order (own)
     - at least 0 ps
     - 280.9 ps
     - ff_cold
     - extracted core, schematic controller
     - CI run
     - met
   * - ctrl_order_cold (own)
     - at least 0 ps
     - 388.8 ps
     - ss at 1.62 V and -40 C
     - extracted core, schematic controller
     - CI run
     - met
   * - sa_resolve_cold (own)
     - at least 0 of VDD
     - 0.034 of VDD
     - ss at 1.62 V and -40 C
     - extracted core
     - CI run
     - met
   * - sae_in_write (own)
     - 10% of VDD
     - 1.50%
     - fs_hot
     - extracted core
     - CI run
     - met
   * - dout_hold (own)
     - 10% of VDD
     - 0.005%
     - tt
     - extracted core
     - CI run
     - met
   * - flow_order (own)
     - at least 0 ps
     - 351 ps
     - fast Liberty
     - routed controller with its parasitics
     - CI run
     - met
   * - model_split (own, stretch)
     - 15%
     - 136.4%
     - ff_cold
     - model against extracted core
     - CI run
     - not met, pending
   * - column split, worst of 3 samples (own)
     - at least 0 mV
     - 97.2 mV
     - fs_hot
     - extracted core
     - CI run
     - met
   * - offset sigma by corner (own)
     - no limit
     - 4.04, 4.58, 3.38, 3.17 and 4.28 mV
     - tt, ss_hot, ff_cold, sf_cold, fs_hot
     - extracted core
     - CI run
     - measured
   * - split_over_offset (goal)
     - at least 6
     - 37.0
     - 
     - extracted core
     - CI run
     - met
   * - split margin at each corner (goals)
     - at least 0 mV
     - 69.0 mV
     - fs_hot
     - extracted core
     - CI run
     - met
   * - fault bitcell_pass_gate_width
     - caught
     - caught by rsnm
     - 
     - schematic half cell
     - CI run
     - met
   * - fault replica_footer_gate
     - caught
     - caught by sae_in_write
     - 
     - extracted core
     - CI run
     - met
   * - fault ctrl_precharge_early
     - caught
     - caught by logic_failures
     - 
     - RTL in Icarus
     - CI run
     - met
   * - read_current (bitcell configuration)
     - at least 40 uA
     - 71.5 uA
     - ss_hot
     - extracted
     - CI run
     - met
   * - precharge restore (precharge configuration)
     - 3 ns
     - 1.147 ns
     - sf_cold
     - extracted
     - CI run
     - met
   * - write_flip (column mux configuration)
     - 1 ns
     - 0.922 ns
     - ss_hot
     - extracted mux, kit buffers too
     - CI run
     - met
   * - sa_offset (sense amplifier configuration)
     - 6 mV sigma
     - 4.09 mV sigma, 30 samples
     - tt
     - extracted amplifier, mux, precharge and bitcell
     - CI run
     - met
   * - sa_offset (slice configuration)
     - 6 mV sigma
     - 4.02 mV sigma, 30 samples
     - tt
     - extracted slice and bitcell
     - CI run
     - met
   * - layout fault in the column mux
     - caught
     - caught by LVS
     - 
     - extracted
     - CI run
     - met

The design targets of the energy repair (watbank access design, section 4),
which are not rows, were met in part. The split at SAE in the read bench is
between 169.9 and 295.3 mV at every corner and 196.6 mV at tt, within the target
of at least 100 mV and at most 300 mV at tt, but the column bench's worst of three
mismatch samples fell to 97.2 mV at fs_hot. The read takes 2.44 ns at tt in the
read bench against the budget of 2.55 ns. The power is 261.3 uW against the
design target of 225 uW, and a read and a write take 10.51 pJ together in the
read bench at tt against 9.0 pJ.

12. Changes from the reference design
=====================================

The architecture is the conventional SRAM analysed in Delay and Energy Consumption
Analysis of Conventional SRAM (Azizi-Mazreah et al.), checked there in a 0.25 um
process at 2.5 V (section VI). watbank carries it to SKY130 1.8 V devices. The
changes below follow from the lower supply and from the extracted layout.

12.1 Cell ratio
---------------

The pull-down is 0.85/0.15 um (W/L 5.7) and the pass gate 0.42/0.18 um (W/L 2.3),
in cells/bitcell_half.sp and drawn at those sizes by layout/bitcell.tcl, so the
cell ratio is 2.4. Low Power SRAM Design with Reduced Read/Write Time (Yadav et
al.), section 1, gives 1.5 to 2 as the ratio standard for 0.25 um, with a pull-up
ratio below 1.8. The ratio was raised because the read margin must hold at mean
minus three sigma at 1.62 V, with the bit lines precharged to the full supply. The
longer pass gate (L 0.18 um) raises the ratio without widening the pull-down,
which keeps the tile at 7.82 um2, and it sets the read current (71.5 uA at ss_hot,
extracted). The pull-up is 0.42/0.30 um (W/L 1.4, a pull-up ratio of 0.6 against
the pass gate). Its long channel cuts its leakage at ff and 105 C, and it keeps
the pull-up weaker than the pass gate, so a write wins.

12.2 Precharge level
--------------------

The bit lines and data lines are precharged to the full VDD by PMOS pull-ups and
an equaliser while the clock is low, and the replica bit line by a PMOS pull-up
as soon as RWL and WLEN have both fallen. Low Power SRAM Design with
Reduced Read/Write Time, section 4, compares precharge levels of 0.9 V and 1 V.
watbank keeps the full supply for three reasons. The sense amplifier's input pair
is NMOS with its gates on the data lines, so a precharge to VDD gives it the most
overdrive at 1.62 V and at sf_cold. The replica's first inverter times the fall of
its bit line from VDD through its own threshold, which its wide PMOS sets about
0.8 V below VDD, and a line precharged to 0.9 V would start below that threshold. And a reduced level would
need either a reference, which the macro does not have, or an NMOS pull-up whose
level moves with its threshold over the corners. A lower level would cut the
energy of the half-selected bit lines, one of the terms of the missed power row,
but it was not simulated.

12.3 Metal share of the bit-line capacitance
--------------------------------------------

Section III of Delay and Energy Consumption Analysis of Conventional SRAM takes
the metal capacitance of a bit line as 10% of the access transistors' drain
junctions (equation 2). That share does not survive extraction. The bitcell
configuration's bitline_cap bench tiles the extracted bitcell 16 high with a
precharge and one column of the mux at its foot, and splits the bit-line
capacitance as in the table below (CI run).

.. list-table::
   :header-rows: 1

   * - Corner
     - C_BL (fF)
     - Junctions (fF)
     - Metal (fF)
     - Other (fF)
     - Access-transistor junctions (fF)
     - Metal over access junctions
   * - tt
     - 15.02
     - 3.76
     - 7.51
     - 3.75
     - 2.27
     - 3.31
   * - ss_hot
     - 15.97
     - 4.57
     - 7.51
     - 3.89
     - 2.70
     - 2.78
   * - ff_cold
     - 14.23
     - 3.13
     - 7.52
     - 3.58
     - 1.83
     - 4.11
   * - sf_cold
     - 14.32
     - 3.09
     - 7.53
     - 3.70
     - 1.76
     - 4.28
   * - fs_hot
     - 16.46
     - 4.95
     - 7.50
     - 4.01
     - 2.86
     - 2.63

The metal is 2.6 to 4.3 times the access transistors' junctions, where the paper
takes a tenth, so in this core the bit-line wire, not the junctions, is the
largest part of the load. The access transistors are at minimum width and share
their bit-line diffusion with the mirrored neighbour, so their junctions are
small. The other part is the gate and overlap capacitance of the devices on the
line, which the bench does not split further. A model built on the paper's
equations must therefore take C_M from extraction, not from equation 2.

13. Stability, start-up and noise
=================================

No stability or start-up row applies to watbank. The macro holds no feedback
amplifier, because the sense amplifier is a clocked latch, regenerative by design,
that resolves once a cycle from a reset state and is not a linear feedback
loop. It holds no self-biased block either, since it has no bias generator or
reference. Power-up with the clock held low is covered by the macro bench, which
ramps the supply before its first access at every corner.

The macro quotes no noise figure. The read static noise margin is a DC margin of
the cell's transfer curves and the offset sigma is device mismatch, so neither
contains device noise. The noise of a clocked circuit such as the sense amplifier
would be an estimate from an ngspice .noise analysis, because ngspice has no
periodic noise analysis and its devices are silent in transient. No .noise
analysis was run.
