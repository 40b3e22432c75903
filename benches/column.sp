watbank column bench: data-line split at SAE on one slice's column group
* ==============================================================================
* column.sp  Data-line split at SAE on one column group
* ==============================================================================
.include ../cells/slice.sp

* ------------------------------------------------------------------------------
* Supplies
* ------------------------------------------------------------------------------
* The blocks power up from a ramp with the clock held low.
vdd    vdd    0  pwl(0 0 2n {vdd})
vss    vss    0  0
vbench vbench 0  {vdd}

.subckt bench_driver in out vbench
xbuf in 0 0 vbench vbench out sky130_fd_sc_hd__buf_2
.ends bench_driver

* ------------------------------------------------------------------------------
* Controller outputs through buf_2 on the bench supply
* ------------------------------------------------------------------------------
* Edges every 12 ns with the clock high for 6.5 ns, which leaves a write about
* 5 ns of word line and the lines 5.5 ns of precharge. Registered outputs
* change 0.1 ns after the edge and wlen rises 0.5 ns after it, as clk_d allows.
* wlen falls 0.5 ns before the clock. In a read this stands in for stop
* clearing start_q, because a wlen still high when precharge restores the
* replica would open the word line again, so every read must end through stop_b
* before wlen falls. A write ends when wlen falls, as it does with the clock in
* the macro. The word-line measures fail the run if an access does not end.
vclk    clk_in    0  pwl(0 0 4n 0 4.1n {vdd} 10.5n {vdd} 10.6n 0 16n 0 16.1n
+ {vdd} 22.5n {vdd} 22.6n 0 28n 0 28.1n {vdd} 34.5n {vdd} 34.6n 0 40n 0 40.1n
+ {vdd} 46.5n {vdd} 46.6n 0 52n 0 52.1n {vdd} 58.5n {vdd} 58.6n 0 64n 0 64.1n
+ {vdd} 70.5n {vdd} 70.6n 0 76n 0 76.1n {vdd} 82.5n {vdd} 82.6n 0 88n 0 88.1n
+ {vdd} 94.5n {vdd} 94.6n 0 100n 0 100.1n {vdd} 106.5n {vdd} 106.6n 0 112n 0
+ 112.1n {vdd} 118.5n {vdd} 118.6n 0 124n 0 124.1n {vdd} 130.5n {vdd} 130.6n 0
+ 136n 0 136.1n {vdd} 142.5n {vdd} 142.6n 0)
vwlen   wlen_in   0  pwl(0 0 4.5n 0 4.6n {vdd} 10n {vdd} 10.1n 0 16.5n 0 16.6n
+ {vdd} 22n {vdd} 22.1n 0 28.5n 0 28.6n {vdd} 34n {vdd} 34.1n 0 40.5n 0 40.6n
+ {vdd} 46n {vdd} 46.1n 0 52.5n 0 52.6n {vdd} 58n {vdd} 58.1n 0 64.5n 0 64.6n
+ {vdd} 70n {vdd} 70.1n 0 76.5n 0 76.6n {vdd} 82n {vdd} 82.1n 0 88.5n 0 88.6n
+ {vdd} 94n {vdd} 94.1n 0 100.5n 0 100.6n {vdd} 106n {vdd} 106.1n 0 112.5n 0
+ 112.6n {vdd} 118n {vdd} 118.1n 0 124.5n 0 124.6n {vdd} 130n {vdd} 130.1n 0
+ 136.5n 0 136.6n {vdd} 142n {vdd} 142.1n 0)
va0     a0_in     0  pwl(0 {vdd} 40.1n {vdd} 40.2n 0 76.1n 0 76.2n {vdd} 88.1n
+ {vdd} 88.2n 0 100.1n 0 100.2n {vdd} 112.1n {vdd} 112.2n 0 124.1n 0 124.2n
+ {vdd})
va1     a1_in     0  {vdd}
va2     a2_in     0  {vdd}
va3     a3_in     0  {vdd}
vsel0   sel0_in   0  pwl(0 {vdd} 16.1n {vdd} 16.2n 0 40.1n 0 40.2n {vdd} 52.1n
+ {vdd} 52.2n 0 124.1n 0 124.2n {vdd} 136.1n {vdd} 136.2n 0)
vsel1   sel1_in   0  pwl(0 0 16.1n 0 16.2n {vdd} 28.1n {vdd} 28.2n 0 52.1n 0
+ 52.2n {vdd} 64.1n {vdd} 64.2n 0)
vsel2   sel2_in   0  pwl(0 0 28.1n 0 28.2n {vdd} 40.1n {vdd} 40.2n 0 64.1n 0
+ 64.2n {vdd} 76.1n {vdd} 76.2n 0)
vsel3   sel3_in   0  pwl(0 0 76.1n 0 76.2n {vdd} 124.1n {vdd} 124.2n 0 136.1n
+ 0 136.2n {vdd})
vselb0  sel_b0_in 0  pwl(0 0 16.1n 0 16.2n {vdd} 40.1n {vdd} 40.2n 0 52.1n 0
+ 52.2n {vdd} 124.1n {vdd} 124.2n 0 136.1n 0 136.2n {vdd})
vselb1  sel_b1_in 0  pwl(0 {vdd} 16.1n {vdd} 16.2n 0 28.1n 0 28.2n {vdd} 52.1n
+ {vdd} 52.2n 0 64.1n 0 64.2n {vdd})
vselb2  sel_b2_in 0  pwl(0 {vdd} 28.1n {vdd} 28.2n 0 40.1n 0 40.2n {vdd} 64.1n
+ {vdd} 64.2n 0 76.1n 0 76.2n {vdd})
vselb3  sel_b3_in 0  pwl(0 {vdd} 76.1n {vdd} 76.2n 0 124.1n 0 124.2n {vdd}
+ 136.1n {vdd} 136.2n 0)
vdin    din_in    0  pwl(0 0 40.1n 0 40.2n {vdd} 88.1n {vdd} 88.2n 0 100.1n 0
+ 100.2n {vdd} 112.1n {vdd} 112.2n 0 136.1n 0 136.2n {vdd})
vweq    we_q_in   0  pwl(0 {vdd} 100.1n {vdd} 100.2n 0 124.1n 0 124.2n {vdd}
+ 136.1n {vdd} 136.2n 0)

xclk    clk_in    clk    vbench bench_driver
xwlen   wlen_in   wlen   vbench bench_driver
xa0     a0_in     a0     vbench bench_driver
xa1     a1_in     a1     vbench bench_driver
xa2     a2_in     a2     vbench bench_driver
xa3     a3_in     a3     vbench bench_driver
xsel0   sel0_in   sel0   vbench bench_driver
xsel1   sel1_in   sel1   vbench bench_driver
xsel2   sel2_in   sel2   vbench bench_driver
xsel3   sel3_in   sel3   vbench bench_driver
xselb0  sel_b0_in sel_b0 vbench bench_driver
xselb1  sel_b1_in sel_b1 vbench bench_driver
xselb2  sel_b2_in sel_b2 vbench bench_driver
xselb3  sel_b3_in sel_b3 vbench bench_driver
xdin    din_in    din    vbench bench_driver
xweq    we_q_in   we_q   vbench bench_driver

* Write enable and precharge, gated with RWL as in the controller
xwen    rwl we_q wlen vss vss vbench vbench wen_int sky130_fd_sc_hd__and3_1
xwenb   wen_int vss vss vbench vbench wen sky130_fd_sc_hd__buf_4
xpre    clk rwl vss vss vbench vbench pre_b_int sky130_fd_sc_hd__or2_0
xpreb   pre_b_int vss vss vbench vbench pre_b sky130_fd_sc_hd__buf_8

* stop goes back to the controller's inverter
xstop   stop vss vss vbench vbench stop_n sky130_fd_sc_hd__clkinv_1

* ------------------------------------------------------------------------------
* Row decoder and replica column
* ------------------------------------------------------------------------------
xdec a0 a1 a2 a3 wlen stop_b wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9
+ wl10 wl11 wl12 wl13 wl14 wl15 rwl vdd vss row_decoder

xrep rwl wlen we_q sae stop stop_b vdd vss replica

* ------------------------------------------------------------------------------
* Column group: four columns of 16 cells
* ------------------------------------------------------------------------------
* Each word line also carries the 12 cells of its row that are left out,
* 2.63 fF a cell. Their drawn metal is 1.78 fF, the sum of the word line's
* capacitors in the extracted bitcell, and their two pass gates add 0.85 fF
* in a read, found from the charge drawn by one extracted cell's word line.

* Row 0
xr0c0 bl0 blb0 wl0 vdd vss bitcell
xr0c1 bl1 blb1 wl0 vdd vss bitcell
xr0c2 bl2 blb2 wl0 vdd vss bitcell
xr0c3 bl3 blb3 wl0 vdd vss bitcell
cwl0 wl0 vss 31.6f

* Row 1
xr1c0 bl0 blb0 wl1 vdd vss bitcell
xr1c1 bl1 blb1 wl1 vdd vss bitcell
xr1c2 bl2 blb2 wl1 vdd vss bitcell
xr1c3 bl3 blb3 wl1 vdd vss bitcell
cwl1 wl1 vss 31.6f

* Row 2
xr2c0 bl0 blb0 wl2 vdd vss bitcell
xr2c1 bl1 blb1 wl2 vdd vss bitcell
xr2c2 bl2 blb2 wl2 vdd vss bitcell
xr2c3 bl3 blb3 wl2 vdd vss bitcell
cwl2 wl2 vss 31.6f

* Row 3
xr3c0 bl0 blb0 wl3 vdd vss bitcell
xr3c1 bl1 blb1 wl3 vdd vss bitcell
xr3c2 bl2 blb2 wl3 vdd vss bitcell
xr3c3 bl3 blb3 wl3 vdd vss bitcell
cwl3 wl3 vss 31.6f

* Row 4
xr4c0 bl0 blb0 wl4 vdd vss bitcell
xr4c1 bl1 blb1 wl4 vdd vss bitcell
xr4c2 bl2 blb2 wl4 vdd vss bitcell
xr4c3 bl3 blb3 wl4 vdd vss bitcell
cwl4 wl4 vss 31.6f

* Row 5
xr5c0 bl0 blb0 wl5 vdd vss bitcell
xr5c1 bl1 blb1 wl5 vdd vss bitcell
xr5c2 bl2 blb2 wl5 vdd vss bitcell
xr5c3 bl3 blb3 wl5 vdd vss bitcell
cwl5 wl5 vss 31.6f

* Row 6
xr6c0 bl0 blb0 wl6 vdd vss bitcell
xr6c1 bl1 blb1 wl6 vdd vss bitcell
xr6c2 bl2 blb2 wl6 vdd vss bitcell
xr6c3 bl3 blb3 wl6 vdd vss bitcell
cwl6 wl6 vss 31.6f

* Row 7
xr7c0 bl0 blb0 wl7 vdd vss bitcell
xr7c1 bl1 blb1 wl7 vdd vss bitcell
xr7c2 bl2 blb2 wl7 vdd vss bitcell
xr7c3 bl3 blb3 wl7 vdd vss bitcell
cwl7 wl7 vss 31.6f

* Row 8
xr8c0 bl0 blb0 wl8 vdd vss bitcell
xr8c1 bl1 blb1 wl8 vdd vss bitcell
xr8c2 bl2 blb2 wl8 vdd vss bitcell
xr8c3 bl3 blb3 wl8 vdd vss bitcell
cwl8 wl8 vss 31.6f

* Row 9
xr9c0 bl0 blb0 wl9 vdd vss bitcell
xr9c1 bl1 blb1 wl9 vdd vss bitcell
xr9c2 bl2 blb2 wl9 vdd vss bitcell
xr9c3 bl3 blb3 wl9 vdd vss bitcell
cwl9 wl9 vss 31.6f

* Row 10
xr10c0 bl0 blb0 wl10 vdd vss bitcell
xr10c1 bl1 blb1 wl10 vdd vss bitcell
xr10c2 bl2 blb2 wl10 vdd vss bitcell
xr10c3 bl3 blb3 wl10 vdd vss bitcell
cwl10 wl10 vss 31.6f

* Row 11
xr11c0 bl0 blb0 wl11 vdd vss bitcell
xr11c1 bl1 blb1 wl11 vdd vss bitcell
xr11c2 bl2 blb2 wl11 vdd vss bitcell
xr11c3 bl3 blb3 wl11 vdd vss bitcell
cwl11 wl11 vss 31.6f

* Row 12
xr12c0 bl0 blb0 wl12 vdd vss bitcell
xr12c1 bl1 blb1 wl12 vdd vss bitcell
xr12c2 bl2 blb2 wl12 vdd vss bitcell
xr12c3 bl3 blb3 wl12 vdd vss bitcell
cwl12 wl12 vss 31.6f

* Row 13
xr13c0 bl0 blb0 wl13 vdd vss bitcell
xr13c1 bl1 blb1 wl13 vdd vss bitcell
xr13c2 bl2 blb2 wl13 vdd vss bitcell
xr13c3 bl3 blb3 wl13 vdd vss bitcell
cwl13 wl13 vss 31.6f

* Row 14
xr14c0 bl0 blb0 wl14 vdd vss bitcell
xr14c1 bl1 blb1 wl14 vdd vss bitcell
xr14c2 bl2 blb2 wl14 vdd vss bitcell
xr14c3 bl3 blb3 wl14 vdd vss bitcell
cwl14 wl14 vss 31.6f

* Row 15
xr15c0 bl0 blb0 wl15 vdd vss bitcell
xr15c1 bl1 blb1 wl15 vdd vss bitcell
xr15c2 bl2 blb2 wl15 vdd vss bitcell
xr15c3 bl3 blb3 wl15 vdd vss bitcell
cwl15 wl15 vss 31.6f

* ------------------------------------------------------------------------------
* Slice under test
* ------------------------------------------------------------------------------
xs bl0 bl1 bl2 bl3 blb0 blb1 blb2 blb3 sel0 sel1 sel2 sel3
+ sel_b0 sel_b1 sel_b2 sel_b3 din wen sae pre_b dout vdd vdd vss slice

xdout   dout vss vss vbench vbench dout_load sky130_fd_sc_hd__buf_2
cdout   dout vss 10f

* ------------------------------------------------------------------------------
* Other three slices
* ------------------------------------------------------------------------------
* Real slices load sel, sel_b, wen, pre_b and SAE as in the macro. Their
* columns have no cells, so each line is its 20 fF of wire and junctions.
xs1 bl4 bl5 bl6 bl7 blb4 blb5 blb6 blb7 sel0 sel1 sel2 sel3
+ sel_b0 sel_b1 sel_b2 sel_b3 din wen sae pre_b dout1 vdd vdd vss slice
xs2 bl8 bl9 bl10 bl11 blb8 blb9 blb10 blb11 sel0 sel1 sel2 sel3
+ sel_b0 sel_b1 sel_b2 sel_b3 din wen sae pre_b dout2 vdd vdd vss slice
xs3 bl12 bl13 bl14 bl15 blb12 blb13 blb14 blb15 sel0 sel1 sel2 sel3
+ sel_b0 sel_b1 sel_b2 sel_b3 din wen sae pre_b dout3 vdd vdd vss slice

cbl4   bl4     vss 20f
cblb4  blb4    vss 20f
cbl5   bl5     vss 20f
cblb5  blb5    vss 20f
cbl6   bl6     vss 20f
cblb6  blb6    vss 20f
cbl7   bl7     vss 20f
cblb7  blb7    vss 20f
cbl8   bl8     vss 20f
cblb8  blb8    vss 20f
cbl9   bl9     vss 20f
cblb9  blb9    vss 20f
cbl10  bl10    vss 20f
cblb10 blb10   vss 20f
cbl11  bl11    vss 20f
cblb11 blb11   vss 20f
cbl12  bl12    vss 20f
cblb12 blb12   vss 20f
cbl13  bl13    vss 20f
cblb13 blb13   vss 20f
cbl14  bl14    vss 20f
cblb14 blb14   vss 20f
cbl15  bl15    vss 20f
cblb15 blb15   vss 20f

* ------------------------------------------------------------------------------
* Estimated wire loads, as in the macro's top level
* ------------------------------------------------------------------------------
csel0   sel0   vss 3f
csel1   sel1   vss 3f
csel2   sel2   vss 3f
csel3   sel3   vss 3f
cselb0  sel_b0 vss 3f
cselb1  sel_b1 vss 3f
cselb2  sel_b2 vss 3f
cselb3  sel_b3 vss 3f
cpre    pre_b  vss 3f
csae    sae    vss 2f
cwen    wen    vss 3f
cdin    din    vss 3f
ca0     a0     vss 5f
ca1     a1     vss 5f
ca2     a2     vss 5f
ca3     a3     vss 5f
cwlen   wlen   vss 18f
crwl    rwl    vss 45f
cstop   stop   vss 14f
cstopb  stop_b vss 14f
cweq    we_q   vss 14f

* ------------------------------------------------------------------------------
* Run and measures
* ------------------------------------------------------------------------------
* Cycles 1 to 6 fill the other three columns of rows 15 and 14 with the data
* opposite to column 3, so that their bit lines, which couple into the data
* lines through the mux, move against the split. Cycles 7 and 8 write 1 into
* row 15 and 0 into row 14 of column 3. Cycles 9 and 10 read them back, each
* after opposite data on its own lines. Cycle 11 writes 0 into row 15 of
* column 0, so the read of row 15 in cycle 12 follows opposite data on the
* data lines through another column.
.control
set num_threads=1

* The split at SAE moves by about 7 mV between a step cap of 0.05 ns and one
* of 0.02 ns at tt, and by about 20 mV at 0.1 ns, so the 0.05 ns cap stays.
* A run then costs about 68 CPU-s, and three samples at each of the five
* corners about 17 CPU-min.
save v(vdd) v(sae) v(wen) v(wl14) v(wl15) v(xs.dl) v(xs.dlb)
option klu
tran 0.05n 148n
.endc

* Split, word-line and write timing by cycle
.include measures/column.sp

.end
