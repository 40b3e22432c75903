.. ==============================================================================
.. design.rst  Access sequence of the watbank macro
.. ==============================================================================

=====================
watbank access design
=====================

1. Access sequence
==================

Every access starts on the rising clock edge. The controller registers the row
address, the one-hot column select, the data and the write enable (we_q). The
select complements sel_b are driven by inverters from the select flops, so the
select is registered once.
The edge also sets start_q. WLEN = start_q AND clk AND clk_d, where clk_d is the
clock through the two delay gates. WLEN passes a dummy predecode stage in the
row decoder, so the enable reaches the final NOR3 gates after the predecode
lines. The selected word line and the replica word line RWL rise together.

The replica column ends every read and takes no part in a write. It is a
half-scale copy of a bit line and its data line: 8 replica cells on a line
with half the junctions, wire and amplifier input of a bit line and a data
line, so that k = 3 enabled cells discharge it at the rate that 6 would give on
a full copy, with half the charge. The enabled cells sit on RWL and return to
ground through a read footer, an NMOS whose gate is rd = NOT we_q, so they
discharge the replica bit line in reads only. rd settles with we_q before WLEN,
so the footer never switches while RWL is high, and no gate stands between RWL
and the cells. When the replica bit line crosses the first inverter's
threshold, the timing chain raises DONE. SAE follows DONE through one inverter
next to the replica, and stop_b = NAND(DONE, rd) falls at the same time. stop_b
withdraws the decoder's enable, so the word line and RWL fall soon after SAE,
and stop clears start_q in the controller, so WLEN falls. k and the chain are
sized so that the data-line split at SAE is between 100 and 300 mV at tt and at
least 100 mV, and at least six offset sigmas plus the systematic offset, at
every corner and crossing.

The replica's own precharge is gated by RWL and WLEN rather than by pre_b, so
the replica bit line is restored as soon as both have fallen. WLEN falls first
in a read, because stop clears start_q. It must, because stop_b returns high
with DONE, and the decoder's enable would otherwise reopen the word line. DONE,
SAE, stop and stop_b therefore fall again within about a nanosecond, and SAE is
a pulse. The sense amplifiers
latch DOUT into their SR latches within the pulse and reset while the data
lines still float at the level that the read and the amplifiers' kickback left.
The charge that the input pair's channels took from the data lines then returns
to them, instead of being drawn again from the supply when the data lines are
precharged with the amplifiers still on. The data lines and bit lines are
precharged at the clock's fall, as before.

In a write, wen = we_q AND WLEN AND RWL drives one data line of each slice low
through the write stacks. The footer is off, so the replica bit line only
shares its charge with the footer node and the cells' storage nodes, at most
about 0.3 V by hand estimate against a trip level about 0.8 V below vdd. DONE,
SAE and stop_b stay inactive, and the word line falls with the clock. stop_b
keeps its own rd gate, so a replica that fired in a write by a fault could raise
SAE but could never end the write word line early. A write ended by a delay
chain after DONE was built and measured earlier. It raised the energy of every cycle, because the half-selected bit
lines are fully discharged within about 0.3 ns of the word line in either case,
so writes keep the whole high phase. start_q stays set after a write, so the
next WLEN waits on clk_d.

The bit lines and data lines are precharged while pre_b = clk OR RWL is low, and
the replica bit line while RWL and WLEN are both low.

The signals below take part in the sequence.

.. list-table::
   :header-rows: 1

   * - Signal
     - Source
     - Function
   * - start_q
     - controller flop
     - set by each rising edge, cleared by stop in reads
   * - clk_d
     - controller, two delay gates
     - holds WLEN until the register outputs have settled
   * - WLEN
     - controller
     - start_q AND clk AND clk_d
   * - sel, sel_b
     - controller, four select flops
     - one-hot column select, and its complement through inverters
   * - din_q
     - controller, four data flops
     - registered data
   * - we_q
     - controller
     - registered write enable, to the replica
   * - RWL
     - row decoder, dummy row
     - replica word line, follows WLEN through the decoder
   * - rd
     - replica, inverter of we_q
     - gate of the read footer under the k replica cells
   * - DONE
     - replica
     - replica bit line below the first inverter's threshold
   * - SAE
     - replica, inverter
     - DONE, so reads only, a pulse that ends when the replica line is restored
   * - stop_b, stop
     - replica, NAND2 and inverter
     - DONE AND NOT we_q, active low and high, to the decoder and the
       controller
   * - wen
     - controller
     - we_q AND WLEN AND RWL
   * - pre_b
     - controller
     - clk OR RWL, precharge when low

2. Ports
========

The ports of the blocks that take part in the sequence are given below.

.. list-table::
   :header-rows: 1

   * - Block
     - Inputs
     - Outputs
   * - controller
     - clk ra[3:0] ca[1:0] we din[3:0] stop rwl
     - a[3:0] wlen sel[3:0] sel_b[3:0] din_q[3:0] wen we_q pre_b
   * - row decoder
     - a[3:0] wlen stop_b
     - wl[15:0] rwl
   * - replica
     - rwl wlen we_q
     - sae stop stop_b

3. Special cases
================

- Power-up with the clock low. WLEN contains clk, so no word line, RWL or wen
  is on. pre_b is low, so the replica bit line is precharged, DONE and stop
  are low, stop_b is high and SAE is low whatever we_q and start_q hold.
- A read whose DONE never comes. SAE never fires and DOUT keeps the last read
  data. The word line stays on until the clock falls, and precharge resumes
  with the low clock. start_q is still set at the next edge, so WLEN waits on
  clk_d alone. The order bench times this case with a runt clock pulse.
- A late DONE, after the clock has fallen. RWL falls about a decoder delay
  after the clock (1.0 to 2 ns), and from then on the replica line is held at
  vdd by its own precharge, so DONE cannot come, SAE does not fire and DOUT
  keeps the last read data. A DONE inside that window fires a shortened SAE,
  and DOUT is then undefined for that cycle. No stored bit is touched, because
  no word line is on. A 50 MHz clock never causes either case.
- A write. The footer is off, so DONE stays low, SAE cannot fire and
  DOUT holds the last read data. The read bench holds SAE low and DOUT steady in
  every write (rows sae_in_write and dout_hold).

4. Budgets
==========

The macro is designed to an energy and a time budget by block at tt, 1.8 V and
27 C. The read bench prints every figure below beside its budget, each block's
energy from its own supply source in the macro netlist (vm_ctrl, vm_dec,
vm_array, vm_slice, vm_sa and vm_rep), so that a miss points at its block.

The energy budget is a mean over the reads and over the writes of the read
bench. A block that cannot meet its share is recorded in a design note with its
figure, and the share is taken from another block.

.. list-table::
   :header-rows: 1

   * - Block
     - Read (pJ)
     - Write (pJ)
   * - sense amplifiers, four, with the SR latch, DOUT driver and DOUT load
     - 1.0
     - 0.05
   * - replica column, timing chain and SAE line
     - 0.6
     - 0.15
   * - controller with the lines that it drives
     - 1.2
     - 1.2
   * - row decoder and word line
     - 0.6
     - 0.6
   * - slices without the amplifiers (precharge, mux, write buffer, data lines)
     - 1.3
     - 1.9
   * - array cells, own supply
     - 0.1
     - 0.1
   * - total
     - 4.8
     - 4.0

A read and a write together must stay at or under 9.0 pJ, with 5.0 pJ a read
and 4.0 pJ a write as design targets. The mean of 4.4 pJ a cycle gives 220 uW at
50 MHz, within the design target of 225 uW for the macro bench at tt and the
specification's limit of 250 uW.

The time budget runs from the clock at 50% to the last DOUT bit within 10% of
its rail, in the worst read of the read bench. The worst corner is the slow,
low-supply, cold crossing (ss, 1.62 V, -40 C), where every step is slowest.

.. list-table::
   :header-rows: 1

   * - Block
     - Step
     - tt (ns)
     - Worst corner (ns)
   * - controller
     - clock to WLEN, with the two delay gates that order WLEN behind the
       registers
     - 1.05
     - 1.70
   * - row decoder
     - WLEN to word line
     - 0.50
     - 0.85
   * - replica
     - word line to SAE
     - 0.40
     - 0.60
   * - sense amplifier
     - SAE to DOUT, with the SR latch and DOUT driver
     - 0.60
     - 0.90
   * - macro
     - clock to DOUT, stretch limit 3 ns at tt and limit 5 ns at every corner
     - 2.55
     - 4.05
