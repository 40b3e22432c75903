.. ==============================================================================
.. design.rst  Access sequence of the watbank macro
.. ==============================================================================

=====================
watbank access design
=====================

1. Access sequence
==================

Every access starts on the rising clock edge. The controller registers the row
address, the column select and its complement, the data and the write enable
(we_q), and sets start_q. WLEN = start_q AND clk AND clk_d, where clk_d is the
clock through one dlygate4sd3 stage. WLEN passes a dummy predecode stage in the
row decoder, so the enable reaches the final NOR3 gates after the predecode
lines. The selected word line and the replica word line RWL rise together.

The replica column ends every read. k = 6 replica cells discharge the replica
bit line, which carries the load of a bit line and a data line. When it
crosses the first inverter's threshold, the timing chain raises DONE. In a
read, SAE = NOR(done_b, we_q) fires one gate later, next to the replica, and the
replica pulls stop_b = NAND(DONE, NOT we_q) low at the same time. stop_b
withdraws the decoder's enable, so the word line and RWL fall about 0.4 ns
after SAE, and stop clears start_q in the controller. In a write, wen = we_q
AND WLEN AND RWL drives one data line of each slice low through the write
stacks. SAE and stop_b stay inactive, and the word line falls with the clock.

A write ended by a delay chain after DONE was built and measured. It raised the
energy of every cycle, because the chain switches in reads too, while the
half-selected bit lines are fully discharged within about 0.3 ns of the word
line in either case. Writes therefore keep the whole high phase, and start_q
stays set after a write, so the next WLEN waits on clk_d.

The bit lines, data lines and replica bit line are precharged while pre_b =
clk OR RWL is low. DONE, stop and SAE fall once the replica bit line is
restored in the low clock phase.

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
     - controller, one dlygate4sd3
     - holds WLEN until the register outputs have settled
   * - WLEN
     - controller
     - start_q AND clk AND clk_d
   * - we_q
     - controller, buf_4
     - registered write enable, to the replica
   * - RWL
     - row decoder, dummy row
     - replica word line, follows WLEN through the decoder
   * - DONE
     - replica
     - replica bit line below the first inverter's threshold
   * - SAE
     - replica, NOR2
     - DONE AND NOT we_q
   * - stop_b, stop
     - replica, NAND2 and inverter
     - DONE AND NOT we_q, active low and high
   * - wen
     - controller, buf_4
     - we_q AND WLEN AND RWL
   * - pre_b
     - controller, buf_8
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
     - rwl pre_b we_q
     - sae stop stop_b

3. Special cases
================

- Power-up with the clock low. WLEN contains clk, so no word line, RWL or wen is
  on. pre_b is low, so the replica bit line is precharged, DONE and stop are low,
  stop_b is high and SAE is low whatever we_q and start_q hold.
- A read whose DONE never comes. SAE never fires and DOUT keeps the last read
  data. The word line stays on until the clock falls, and precharge resumes
  with the low clock. start_q is still set at the next edge, so WLEN waits on
  clk_d alone. The order bench times this case with a runt clock pulse.
- A late DONE, after the clock has fallen. WLEN and RWL are already low and the
  precharge is restoring the lines, so SAE can fire on a collapsing split. DOUT
  is then undefined for that read. No stored bit is touched, because no word
  line is on.
