sa_offset: sense amplifier offset and speed in the bit slice
* ==============================================================================
* sa_offset.sp  Sense amplifier offset search and sense time
* ==============================================================================

* ------------------------------------------------------------------------------
* Splits in mV, dl minus dlb
* ------------------------------------------------------------------------------
* pre is the split of the first read and test that of the second. Each is
* drawn from the lower bit line by a current pulse sized for the nominal line
* load, so the split that the amplifier sees differs from it by the load's
* spread. The measure reads the real split on dl and dlb at SAE.
.param pre     = 0
.param test    = 0
.param cline   = 100f
.param tpulse  = 0.35n

.func idraw(s) {cline*1m*s/tpulse}
.func ibl(s)   {idraw((abs(s) - s)/2)}
.func iblb(s)  {idraw((abs(s) + s)/2)}

* ------------------------------------------------------------------------------
* Supplies
* ------------------------------------------------------------------------------
vdd    vdd    0  {vdd}
vss    vss    0  0
vbench vbench 0  {vdd}
vsa    vdd_sa 0  {vdd}

* ------------------------------------------------------------------------------
* Selected column
* ------------------------------------------------------------------------------
* Column 0 on its 16 cells with their word lines off. The lines float once
* the precharge turns off, so kickback moves them as it does in a read.
xc0  bl0 blb0 vss vdd vss bitcell
xc1  bl0 blb0 vss vdd vss bitcell
xc2  bl0 blb0 vss vdd vss bitcell
xc3  bl0 blb0 vss vdd vss bitcell
xc4  bl0 blb0 vss vdd vss bitcell
xc5  bl0 blb0 vss vdd vss bitcell
xc6  bl0 blb0 vss vdd vss bitcell
xc7  bl0 blb0 vss vdd vss bitcell
xc8  bl0 blb0 vss vdd vss bitcell
xc9  bl0 blb0 vss vdd vss bitcell
xc10 bl0 blb0 vss vdd vss bitcell
xc11 bl0 blb0 vss vdd vss bitcell
xc12 bl0 blb0 vss vdd vss bitcell
xc13 bl0 blb0 vss vdd vss bitcell
xc14 bl0 blb0 vss vdd vss bitcell
xc15 bl0 blb0 vss vdd vss bitcell

* The cell current of each read, 0.35 ns wide and ending 0.5 ns before SAE
* is at half supply, so the split has settled onto the data lines
ibl   bl0  vss pwl(0 0 2.55n 0 2.6n {ibl(pre)}  2.9n {ibl(pre)}  2.95n 0
+                  22.55n 0 22.6n {ibl(test)} 22.9n {ibl(test)} 22.95n 0)
iblb  blb0 vss pwl(0 0 2.55n 0 2.6n {iblb(pre)} 2.9n {iblb(pre)} 2.95n 0
+                  22.55n 0 22.6n {iblb(test)} 22.9n {iblb(test)} 22.95n 0)

* ------------------------------------------------------------------------------
* Slice in the read state
* ------------------------------------------------------------------------------
* Column 0 selected, the other three held off with their bit lines at vdd,
* write drive off. ngspice includes the schematics; signoff drops them where
* the blocks are drawn.
.include ../cells/bitcell_half.sp
.include ../cells/bitcell.sp
.include ../cells/slice.sp
xslice bl0 vdd vdd vdd blb0 vdd vdd vdd vbench vss vss vss
+      vss vbench vbench vbench vss vss sae pre_b dout vdd vdd_sa vss slice

* ------------------------------------------------------------------------------
* Two read cycles, 20 ns apart
* ------------------------------------------------------------------------------
* Back-to-back reads at 50 MHz, clock edges at 1 ns and 21 ns. As in a read
* of the macro at tt, the precharges turn off 0.6 ns after each edge and on
* again 10.6 ns after it, and SAE rises in 0.3 ns. SAE stays high for 1.5 ns,
* past the sample time 1.3 ns after it rises.
vpre   prein  0  pwl(0 0 1.6n 0 1.7n {vdd} 11.6n {vdd} 11.7n 0
+                  21.6n 0 21.7n {vdd} 31.6n {vdd} 31.7n 0)
xbpre  prein vss vss vbench vbench pre_b sky130_fd_sc_hd__buf_2
vsae   saein  0  pwl(0 0 3.2n 0 3.5n {vdd} 4.9n {vdd} 5.0n 0
+                  23.2n 0 23.5n {vdd} 24.9n {vdd} 25.0n 0)
xbsae  saein vss vss vbench vbench saebuf sky130_fd_sc_hd__buf_2
vmsae  saebuf sae 0

* ------------------------------------------------------------------------------
* DOUT load
* ------------------------------------------------------------------------------
xload  dout vss vss vbench vbench doutbuf sky130_fd_sc_hd__buf_2
cdout  dout   vss  10f

.control
set num_threads=1
save v(xslice.dl) v(xslice.dlb) v(sae) v(dout) v(xslice.xsa.q) v(xslice.xsa.outl) v(xslice.xsa.outr) v(vdd)
save i(vsa) i(vmsae)
.endc

* Sense reads, offset search and resolution check
.include measures/sa_offset.sp

.end
