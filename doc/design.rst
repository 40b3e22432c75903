.. ==============================================================================
.. design.rst  Access sequence of the watbank macro
.. ==============================================================================

=====================
watbank access design
=====================

1. Access sequence as built
===========================

Every access starts on the rising clock edge. The controller registers the row
address, the column select and its complement, the data and write enable, and
sets start_q. WLEN = start_q AND clk AND clk_d, where clk_d is the clock delayed by
two dlygate4sd3 stages. WLEN passes a dummy predecode stage in the row decoder, so
the enable reaches the final NOR3 gates after the predecode lines. The selected
word line and the replica word line RWL rise together.

In a read, k = 4 replica cells discharge the replica bit line. When it crosses the
first inverter's threshold, the replica asserts DONE. The controller clears
start_q and asserts SAE = DONE AND NOT we_q. WLEN, the word line and RWL then fall.
In a write, wen = we_q AND WLEN AND RWL drives one data line of each slice low.
DONE is ignored, so the word line stays on until the clock falls. The bit lines,
data lines and replica bit line are precharged while pre_b = clk OR RWL is low.

The signals below take part in the sequence.

.. list-table::
   :header-rows: 1

   * - Signal
     - Source
     - Function
   * - start_q
     - controller flop
     - set by each rising edge, cleared by DONE in reads
   * - clk_d
     - controller, two dlygate4sd3
     - holds WLEN until the register outputs have settled
   * - WLEN
     - controller
     - start_q AND clk AND clk_d
   * - RWL
     - row decoder, dummy row
     - replica word line, follows WLEN through the decoder
   * - DONE
     - replica
     - replica bit line below the first inverter's threshold
   * - SAE
     - controller, buf_4
     - DONE AND NOT we_q
   * - wen
     - controller, buf_4
     - we_q AND WLEN AND RWL
   * - pre_b
     - controller, buf_8
     - clk OR RWL, precharge when low

2. Changes to the sequence
==========================

The first circuit spends time and energy in three places (watbank design
review, findings R1 to R3). The changes below address them. They are described
here for review and are not built yet.

2.1 Sense enable from the replica
---------------------------------

SAE is generated in the replica column, one gate after the second inverter of
the timing chain, as SAE = NOR(done_b, we_q), where done_b is the chain's second
stage and we_q is a new controller output, the registered write enable. The
controller no longer drives SAE. This removes the controller's input, AND gate
and output buffer from the word-line-to-SAE path, about 0.27 ns at tt and 0.40 ns
at sf_cold. The number of enabled replica cells k is then resized for a split of
150 to 400 mV at tt and at least 80 mV at every corner.

2.2 Word line ended by the replica
----------------------------------

The replica drives a new active-low signal stop_b to the row decoder, where it
takes the second input of the enable NAND2 (now tied to vdd). When stop_b falls,
the enable of every row is withdrawn, so the selected word line and RWL fall
within the NAND2, NOR3 and two inverters of the decoder, without a pass through
the controller. stop_b also replaces DONE at the controller, whose start_q is
cleared by stop = NOT stop_b.

In a read, stop_b = NOT (DONE AND NOT we_q), so the word line falls about one
decoder delay after SAE rises, and the half-selected bit lines stop
discharging near the split at SAE instead of near 0 V.

In a write, stop_b = NOT (done_late AND we_q), where done_late is DONE through a
delay chain in the replica. The write word line and wen (which contains RWL)
then end a fixed time after the replica has fallen, instead of staying on until
the clock falls. The chain is sized so that the word line stays on for at least
twice the flip time of the write_flip bench at every corner and at the
crossings. The replica gate is an AOI22 of (DONE, NOT we_q) and (done_late,
we_q).

Every access therefore ends with start_q cleared. DONE and stop stay asserted
until the low clock phase precharges the replica bit line, so start_q cannot be
set again within the cycle.

2.3 Shorter WLEN delay
----------------------

With start_q cleared at the end of every access, start_q rises at the next edge
from the same clock as the address, select and data registers. clk_d is kept,
because after an access whose DONE never came start_q is still set at the next
edge and WLEN would otherwise follow the clock at once. Its delay is cut to the
shortest chain that keeps the ctrl_order row (WLEN rising after every address,
select and data output has settled) at or above 0 ps at every corner and at the
crossings. The ctrl_order bench gets a cycle whose DONE never comes, so the
clk_d path is timed on its own.

2.4 Ports after the change
--------------------------

The table gives the ports that change.

.. list-table::
   :header-rows: 1

   * - Block
     - Before
     - After
   * - controller
     - in done, out sae
     - in stop, out we_q
   * - replica
     - rwl pre_b done
     - rwl pre_b we_q sae stop stop_b
   * - row decoder
     - a[3:0] wlen
     - a[3:0] wlen stop_b

3. Cases
========

The sequence must hold in the cases below.

- Power-up with the clock low. WLEN contains clk, so no word line, RWL or wen is
  on. pre_b is low, so the replica bit line is precharged, DONE and stop are low,
  stop_b is high and SAE is low whatever we_q holds.
- Read after write. The write ends early, and the bit lines and data lines are
  restored during the whole low phase as before.
- Write after read, and a change of column or row. The address, select and data
  registers settle before WLEN (ctrl_order), and wen waits for RWL.
- A read whose DONE never comes. SAE never fires and DOUT keeps the last read
  data. The word line stays on until the clock falls, precharge resumes with the
  low clock, and at the next edge clk_d holds WLEN until the registers have
  settled.
- A late DONE, after the clock has fallen. WLEN and RWL are already low and the
  precharge is pulling the replica bit line up, so DONE may pulse while the
  replica bit line recovers.
