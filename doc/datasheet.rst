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
while the clock is low. A replica column times each read. Its bit line falls six
times faster than a selected bit line, and when it crosses the first inverter's
threshold it fires the sense amplifiers and withdraws the row decoder's enable.
The sense amplifier is a clocked current latch that resolves into an SR latch, and
DOUT holds the last read word until the next read. A write drives one data line of
each slice low for the rest of the high clock phase. The access sequence, its
signals and its special cases are described in the watbank access design, section
1.

The block diagram below shows one of the four bit slices. The row decoder, the
array, the replica column and the controller are shared.

::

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

The bitcell, the column precharge, the column mux with its write buffer and the
sense amplifier are drawn by Magic Tcl scripts from the kit's device generators,
and one bit slice is drawn as one cell from them. The row decoder, the replica
column and the array wiring are hand-written SPICE schematics with estimated wire
loads. The controller is SystemVerilog synthesised by Yosys onto sky130_fd_sc_hd
cells and simulated as their transistor netlists, so the whole macro is simulated
on transistors.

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
ns of hold at the macro's pins, at 50 MHz and at all five corners. These are the
only margins shown on transistors. The least setup and hold times have not been
characterised, and no Liberty view is shipped, so a chip's static timing analysis
has no arcs for the macro.

The controller's flow (section 10) times the routed controller with inputs that
may change at the clock edge itself, as flip-flops on the same edge would drive
them. Its hold repair adds delay on those inputs, and hold is then met with 0.192 ns of slack at the fast corner and 0.499 ns at the slow one (CI run at 1e77ebf).
The controller netlist that the transistor benches simulate is Yosys's, without
that delay, and it has not been simulated with inputs that change earlier than 2
ns after the edge.

4.2 Read access
---------------

Read access runs from the clock at half supply at the macro pin to the last DOUT
bit settled within 10% of its rail. The macro bench reads every word of the
checkerboard, its inverse and a data-path pattern, and gives the read access of
the read_access row. The read bench writes and reads the words farthest from the
sense amplifiers and prints the timing chain of its reads. Each step of the chain
is the largest over the bench's reads, so the steps need not add up to the bench's
own read figure. The table gives both benches at every corner (CI run, extracted
core).

.. list-table::
   :header-rows: 1

   * - Corner
     - Read access, macro bench (ns)
     - Read, read bench (ns)
     - Clock to word line (ns)
     - Word line to SAE (ns)
     - SAE to DOUT (ns)
     - Read word-line pulse (ns)
   * - tt
     - 2.52
     - 2.43
     - 1.31
     - 0.56
     - 0.57
     - 0.70
   * - ss_hot
     - 3.57
     - 3.29
     - 1.66
     - 0.76
     - 0.87
     - 1.02
   * - ff_cold
     - 1.78
     - 1.73
     - 0.93
     - 0.43
     - 0.38
     - 0.51
   * - sf_cold
     - 3.80
     - 3.50
     - 1.83
     - 0.89
     - 0.79
     - 0.91
   * - fs_hot
     - 3.12
     - 2.95
     - 1.56
     - 0.61
     - 0.77
     - 0.89

The specification's limit is 5 ns at every corner, and its stretch limit is 3 ns
at tt. The read is 1.20 ns inside the limit at sf_cold, the slowest corner. More
than half of the read at tt is the clock to the word line, which holds the two
delay gates that keep WLEN behind the address, select and data (the ctrl_order
rows of section 11).

.. figure:: plot_read_access.png

   Read access of the macro bench at each corner over the read bench's timing
   chain, CI run at 2cd133b, extracted core.

4.3 Write timing
----------------

A write holds the selected word line and the write drive until the clock falls.
The bitcell_write bench writes a cell through the real column mux and write buffer
on a column of 16 bitcells and times the flip from the word line. The read bench
gives the shortest time from the write drive (wen) to the fall of the word line
over its writes. The table gives both at every corner (CI run, extracted core).

.. list-table::
   :header-rows: 1

   * - Corner
     - Cell flip after the word line (ns)
     - Write drive on the open word line (ns)
   * - tt
     - 0.567
     - 9.14
   * - ss_hot
     - 0.897
     - 8.97
   * - ff_cold
     - 0.392
     - 9.39
   * - sf_cold
     - 0.753
     - 8.71
   * - fs_hot
     - 0.769
     - 8.95

The project's own row write_flip holds the flip within 1 ns of the word line. The
macro keeps its write drive on for at least 8.71 ns, about ten times the slowest
flip.

5. Read margins
===============

The sense amplifier must fire only once the data-line split exceeds six times its
untrimmed offset sigma. The offset sigma is 3.41 mV over 30 fixed-seed samples at
tt on the extracted slice. The column bench gives the smallest split at SAE over
its reads on one slice's column group, with the real decoder and replica, under
mismatch. The sa_offset bench without mismatch gives the amplifier's systematic
offset and its sense time with a 60 mV split. The margin is the smallest split
over three samples, less six sigmas and the magnitude of that corner's systematic
offset. The table gives each corner (CI run, extracted core).

.. list-table::
   :header-rows: 1

   * - Corner
     - Smallest split, column bench (mV)
     - Smallest split, read bench (mV)
     - Systematic offset (mV)
     - Sense time at 60 mV (ns)
     - Margin (mV)
   * - tt
     - 311.6
     - 433.5
     - 2.46
     - 0.51
     - 288.7
   * - ss_hot
     - 241.0
     - 304.3
     - 2.23
     - 0.77
     - 218.3
   * - ff_cold
     - 441.9
     - 561.5
     - 2.46
     - 0.36
     - 418.9
   * - sf_cold
     - 711.3
     - 880.2
     - 1.76
     - 0.70
     - 689.1
   * - fs_hot
     - 202.4
     - 270.6
     - 2.46
     - 0.66
     - 179.4

The sigma is taken from the sa_offset row, which is sampled at tt alone, so the
offset spread at the other corners is not judged. The worst of three samples is no
statistic of the split, and the sign of the systematic offset is dropped, which is
the conservative side.

.. figure:: plot_split.png

   Smallest split at SAE of the column and read benches against six offset
   sigmas plus the systematic offset, CI run at 2cd133b, extracted core.

The offset sigma is 2.57 mV in the sense amplifier's own configuration, where the
bench's slice joins the extracted amplifier, mux and precharge with no wiring
between them, and 3.38 mV (slice configuration) and 3.41 mV (watbank
configuration) on the extracted slice, whose data lines carry about 28 fF each of
wire and coupling capacitance (signoff extract at commit cba3d0a). The load was not varied to show how much of the
difference it explains, and the cause of the 0.03 mV between the two runs of the
same deck on the same slice was not looked into.

The read static noise margin is measured by the Seevinck method on the bitcell's
half-cell schematic, with both bit lines at VDD and the word line on. Its mean
minus three sigma over 30 samples is 274.2 mV at sf_cold, the worst corner,
against the specification's 100 mV. The half cell's devices are those of the drawn
cell, and a DC margin sees no wiring capacitance. The butterfly below is the same
bench at tt without mismatch.

.. figure:: plot_butterfly.png

   Read butterfly at tt without mismatch, snm bench by `signoff sim` at commit
   3bc5048, schematic half cell. The dotted squares are the largest of each
   lobe.

The read bench also prints the largest excursion of an unselected word line in any
of its cycles: 22.8 mV at tt, 23.2 mV at ss_hot, 21.5 mV at ff_cold, 12.3 mV at
sf_cold and 26.6 mV at fs_hot (CI run, extracted core).

6. Power and energy
===================

The power row is the average supply power of the macro bench, which alternates
reads and writes at 50 MHz, and it is judged at tt. The read bench gives the
energy drawn from VDD over a whole 20 ns cycle, precharge included, averaged over
its reads and over its writes. The table gives both at every corner (CI run,
extracted core).

.. list-table::
   :header-rows: 1

   * - Corner
     - Supply power, macro bench (uW)
     - Energy a read (pJ)
     - Energy a write (pJ)
   * - tt
     - 328.1
     - 8.09
     - 5.25
   * - ss_hot
     - 268.3
     - 6.59
     - 4.29
   * - ff_cold
     - 396.8
     - 9.72
     - 6.22
   * - sf_cold
     - 257.5
     - 6.28
     - 4.17
   * - fs_hot
     - 272.9
     - 6.73
     - 4.39

The specification's limit is 250 uW at tt, which allows 5.0 pJ a cycle, and the
row is not met. The read and write energies at tt average 6.67 pJ a cycle, or 333
uW at 50 MHz, close to the macro bench's figure. The design note Supply power
above the limit on the drawn core splits the energy by block and records three
attempts to reduce it. The largest remaining terms are the controller's clocked
kit cells (about 1.8 pJ a cycle), the replica and SAE line (about 1.35 pJ a read)
and the fully discharged half-selected bit lines of a write (about 0.9 pJ).

.. figure:: plot_energy.png

   Energy of a read and of a write at each corner from the read bench, CI run
   at 2cd133b, extracted core.

7. Leakage
==========

The leakage bench holds the macro idle with the clock and every input low and
takes the supply current from a transient after 200 ns of settling. At ff_cold and
105 C the macro draws 3.31 uA, or 12.92 nA a bit (CI run, extracted core), against
the specification's stretch limit of 1 nA a bit, which is missed. No other corner
was run, and the current has not been split by block.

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
     - 14.0 x 37.2
     - 520.9
   * - bit slice
     - 17.28 x 69.875
     - 1207.4

The bitcell tiles with mirrored edges, so its bounding box of 9.37 um2 includes
the n-well that overlaps the next cell. Tiled 16 by 16, the array would be 69.12
um by 28.96 um (2002 um2), and four slices abut under it in the same width (4830
um2). The slice is 18.9 um2 for each of the 64 bits of its four columns. The array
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
   * - I_PT
     - Cell read current at a bit line held at VDD
     - Array bench
   * - T_CK, T_DEC, T_SKEW
     - Clock to WLEN, WLEN to word line, word line to RWL
     - Path bench: controller, decoder and replica on their loads
   * - T_REP, T_INV, T_CHAIN
     - RWL to the replica's first inverter switching, that inverter and the
       next, done_b to SAE
     - Path bench
   * - T_ON
     - Word-line pulse of a read and of a write
     - Path bench
   * - T_SA
     - SAE to DOUT within 10% of its rail, at two splits
     - Sense bench: four slices with SAE from the replica
   * - E_path, E_SA
     - Energy of the controller, decoder and replica, and of one sense
       amplifier, a cycle
     - Path and sense benches

The read delay is the clock-to-word-line path, the replica window and the sense
time:

.. math::

   T_{read} = (T_{CK} + T_{DEC}) + (T_{SKEW} + T_{REP} + T_{INV} + T_{CHAIN}) + T_{SA}(\Delta V)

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

Equation 7 applied to the replica column, with six cells onto a line taken as a
bit line and a data line of the extracted core, gives 0.44 ns at tt against 0.11 ns
simulated on the replica itself. Its resistances are fitted at half swing of one
cell, and the replica's own lines are schematic estimates rather than the C_BL and
C_DL that the expression takes. The replica window therefore comes from the
replica's own simulation, and the RC expression is printed beside it.

The model bench compares the model with a short transistor read of the whole
macro (benches/model_read.sp: two writes and three reads in the two rows
farthest from the sense amplifiers), from the clock to the last DOUT bit within
10% of its rail. The table gives each corner (CI run at 1e77ebf).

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
     - 2.38
     - 2.43
     - 2.13
     - 522.2
     - 445.6
     - 17.20
     - 6.55
     - 7.58
     - 4.22
     - 4.99
   * - ss_hot
     - 3.29
     - 3.28
     - 0.19
     - 434.9
     - 295.2
     - 47.30
     - 4.94
     - 6.19
     - 3.50
     - 4.09
   * - ff_cold
     - 1.67
     - 1.73
     - 3.18
     - 615.4
     - 577.4
     - 6.59
     - 8.15
     - 9.12
     - 5.04
     - 5.91
   * - sf_cold
     - 3.49
     - 3.48
     - 0.12
     - 610.5
     - 885.1
     - 31.03
     - 4.89
     - 5.89
     - 3.28
     - 3.95
   * - fs_hot
     - 2.92
     - 2.94
     - 0.58
     - 383.0
     - 259.6
     - 47.53
     - 5.26
     - 6.32
     - 3.60
     - 4.19

The read delay agrees within 3.2% (ff_cold) at every corner against the
specification's 15%. It agrees this closely because the clock-to-word-line path
and the replica window, which take about three quarters of the read, are taken
from block simulations of the same circuits. The split at SAE is where the RC
expression shows its limit: it is high by up to half at ss_hot and fs_hot and low
by a third at sf_cold, because R_cell is one resistance for a current that falls
as the bit line and the cell's internal node move. The sense time depends only
logarithmically on the split, so the delay hardly moves. The project's own
stretch row model_split holds the split to the same 15% and is missed at every
corner but ff_cold. The model's read energy is 11 to 20% below the transistors',
and its write energy 14 to 17%. The difference has not been split by block.

Two records use the model, because they are too long for CI, and each is a make
target whose output is kept in doc/records/. `make model-sweep` runs the model
bench at tt over 1.62, 1.8 and 1.98 V and -40, 27 and 105 C and lists the model
and transistor delays. At the nine points the delay error was 0.25 to 2.81% (run
model-sweep, at commit d981160). `make model-words` runs the model on the
parameters of a tt run with 1 to 16 words a row, which scales the word line and
the half-selected columns. On the parameters of the CI run at 1e77ebf a read
costs 5.71 pJ with one word a row, 6.55 pJ with four and 9.94 pJ with sixteen,
and a write 3.37, 4.22 and 7.60 pJ.

The planted fault replica_sae_write_gate is a slip in the replica, a block whose
write energy the model takes: the upper PMOS of the SAE gate has its gate on vss
instead of we_q, so SAE sits near half the supply through every write. CI catches
it by the sae_in_write row. On a copy with the fault, the model bench at tt gave a
model write energy of 12.25 pJ against 4.22 pJ without it (the transistor read's
writes 17.43 against 4.99 pJ), with the read delay unchanged (runs fault-demo and
model-base, `signoff sim` at commit 1e77ebf).

10. Controller
==============

The controller, rtl/watbank_ctrl.sv, registers the address, data and write
enable on the rising edge through kit flip-flops, sets the start flop, and
raises WLEN once a copy of the clock delayed by two kit delay gates allows it.
The replica's stop clears the start flop at the end of a read. wen is the AND of
the registered write enable, WLEN and RWL, and pre_b holds the precharge on while
the clock and RWL are both low. It has no reset pin, because every output that
can disturb the array contains the clock, which is held low at power-up. Three
benches judge it beside the transistor-level ctrl_order bench, and the table
below gives their figures (CI run at 1e77ebf).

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
     - No route violation. Setup slack 1.085 ns slow and 1.743 ns fast, hold slack 0.499 ns slow and 0.192 ns fast, order margin 774.6 ps slow and 308.4 ps fast.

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
fresh clone of main at commit 1e77ebf and runs `signoff run` on each configuration
in signoff/. Its analog figures equal those of the CI runs at cba3d0a, 2abdbbc
and 2cd133b, and the plots of this datasheet are drawn from the run folder of the
one at 2cd133b. In
the column headed From, "extracted core" means that the bitcell and the bit slice
came from their extracted layouts while the row decoder, the replica column, the
controller and the array wiring are schematics with estimated wire loads. signoff
prints such rows as met on the schematic, because some of their cells have no
layout. "Extracted slice" is the same netlist for a bench that holds one slice,
"extracted" is a drawn block alone in its own configuration, and "schematic" is a
figure from schematics alone. The model's rows compare the model, on parameters
from block simulations of the extracted core, with a transistor read of the
extracted core. Rows that are pending have their reason in signoff/pending.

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
     - 3.80 ns
     - sf_cold
     - extracted core
     - CI run
     - met
   * - read_access_typical (stretch)
     - 3 ns
     - 2.52 ns
     - tt
     - extracted core
     - CI run
     - met
   * - dl_split
     - at least 60 mV
     - 270.6 mV
     - fs_hot
     - extracted core
     - CI run
     - met
   * - sa_offset
     - 6 mV sigma
     - 3.41 mV sigma, 30 samples
     - tt
     - extracted slice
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
     - 328.1 uW
     - tt
     - extracted core
     - CI run
     - not met, pending
   * - leakage (stretch)
     - 1 nA a bit
     - 12.92 nA a bit
     - ff_cold at 105 C
     - extracted core
     - CI run
     - not met, pending
   * - model_delay
     - 15%
     - 3.18%
     - ff_cold
     - model against extracted core
     - CI run
     - met
   * - logic_failures
     - 0
     - 0
     - fast and slow timing sets
     - RTL and array model in Icarus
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
     - 1.085 ns
     - slow Liberty, 5% derate
     - routed controller
     - CI run
     - met
   * - flow_hold_slack
     - at least 0 ns
     - 0.192 ns
     - fast Liberty, 5% derate
     - routed controller
     - CI run
     - met
   * - write_flip (own)
     - 1 ns
     - 0.897 ns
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
     - 195.5 ps
     - ff_cold
     - extracted core, schematic controller
     - CI run
     - met
   * - ctrl_order_cold (own)
     - at least 0 ps
     - 157.5 ps
     - ss at 1.62 V and -40 C
     - extracted core, schematic controller
     - CI run
     - met
   * - sae_in_write (own)
     - 10% of VDD
     - 1.69%
     - fs_hot
     - extracted core
     - CI run
     - met
   * - dout_hold (own)
     - 10% of VDD
     - 0.004%
     - fs_hot
     - extracted core
     - CI run
     - met
   * - flow_order (own)
     - at least 0 ps
     - 308.4 ps
     - fast Liberty
     - routed controller with its parasitics
     - CI run
     - met
   * - model_split (own, stretch)
     - 15%
     - 47.53%
     - fs_hot
     - model against extracted core
     - CI run
     - not met, pending (stretch)
   * - split_over_offset (goal)
     - at least 6
     - 79.4
     -
     - extracted core
     - CI run
     - met
   * - split margin at each corner (goals)
     - at least 0 mV
     - 179.4 mV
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
   * - fault replica_sae_write_gate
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
     - 0.924 ns
     - ss_hot
     - extracted mux, kit buffers too
     - CI run
     - met
   * - sa_offset (sense amplifier configuration)
     - 6 mV sigma
     - 2.57 mV sigma, 30 samples
     - tt
     - extracted amplifier, mux and precharge
     - CI run
     - met
   * - sa_offset (slice configuration)
     - 6 mV sigma
     - 3.38 mV sigma, 30 samples
     - tt
     - extracted slice
     - CI run
     - met
   * - layout fault in the column mux
     - caught
     - caught by LVS
     -
     - extracted
     - CI run
     - met

The design targets of the first circuit's repair (watbank design review, section
3), which are not rows, were met in part. The split at SAE is at least 270.6 mV at
every corner (target 80 mV), but 433.5 mV at tt, above the target of 150 to 400
mV. The read takes 2.52 ns at tt against a target of 2.0 ns and 3.80 ns at sf_cold
against 3.5 ns, and the power is 328.1 uW against 200 uW.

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

The bit lines, data lines and replica bit line are precharged to the full VDD by
PMOS pull-ups and an equaliser while the clock is low. Low Power SRAM Design with
Reduced Read/Write Time, section 4, compares precharge levels of 0.9 V and 1 V.
watbank keeps the full supply for three reasons. The sense amplifier's input pair
is NMOS with its gates on the data lines, so a precharge to VDD gives it the most
overdrive at 1.62 V and at sf_cold. The replica's first inverter times the fall of
its bit line from VDD through its own threshold, about half the supply, and a line
precharged to 0.9 V would start near that threshold. And a reduced level would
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
that resolves once a cycle from a precharged state and is not a linear feedback
loop. It holds no self-biased block either, since it has no bias generator or
reference. Power-up with the clock held low is covered by the macro bench, which
ramps the supply before its first access at every corner.

The macro quotes no noise figure. The read static noise margin is a DC margin of
the cell's transfer curves and the offset sigma is device mismatch, so neither
contains device noise. The noise of a clocked circuit such as the sense amplifier
would be an estimate from an ngspice .noise analysis, because ngspice has no
periodic noise analysis and its devices are silent in transient. No .noise
analysis was run.
