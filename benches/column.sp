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
* Edges every 10 ns. Registered outputs change 0.1 ns after the edge and wlen
* rises 0.5 ns after it, as clk_d allows. wlen falls 0.5 ns before the clock,
* which stands in for stop clearing start_q, because a wlen still high when
* precharge restores the replica would open the word line again. Every access
* must end through stop_b before that, and the word-line measures below fail
* the run if one does not.
vclk    clk_in    0  pwl(0 0 5n 0 5.1n {vdd} 10n {vdd} 10.1n 0 15n 0 15.1n {vdd} 20n {vdd} 20.1n 0 25n 0 25.1n {vdd} 30n {vdd} 30.1n 0 35n 0 35.1n {vdd} 40n {vdd} 40.1n 0 45n 0 45.1n {vdd} 50n {vdd} 50.1n 0 55n 0 55.1n {vdd} 60n {vdd} 60.1n 0)
vwlen   wlen_in   0  pwl(0 0 5.5n 0 5.6n {vdd} 9.5n {vdd} 9.6n 0 15.5n 0 15.6n {vdd} 19.5n {vdd} 19.6n 0 25.5n 0 25.6n {vdd} 29.5n {vdd} 29.6n 0 35.5n 0 35.6n {vdd} 39.5n {vdd} 39.6n 0 45.5n 0 45.6n {vdd} 49.5n {vdd} 49.6n 0 55.5n 0 55.6n {vdd} 59.5n {vdd} 59.6n 0)
va0     a0_in     0  pwl(0 {vdd} 15.1n {vdd} 15.2n 0 25.1n 0 25.2n {vdd} 35.1n {vdd} 35.2n 0 45.1n 0 45.2n {vdd} 55.1n {vdd} 55.2n 0)
va1     a1_in     0  {vdd}
va2     a2_in     0  {vdd}
va3     a3_in     0  {vdd}
vsel0   sel0_in   0  pwl(0 0 45.1n 0 45.2n {vdd} 55.1n {vdd} 55.2n 0)
vsel3   sel3_in   0  pwl(0 {vdd} 45.1n {vdd} 45.2n 0 55.1n 0 55.2n {vdd})
vselb0  sel_b0_in 0  pwl(0 {vdd} 45.1n {vdd} 45.2n 0 55.1n 0 55.2n {vdd})
vselb3  sel_b3_in 0  pwl(0 0 45.1n 0 45.2n {vdd} 55.1n {vdd} 55.2n 0)
voff    off_in    0  0
von     on_in     0  {vdd}
vdin    din_in    0  pwl(0 {vdd} 15.1n {vdd} 15.2n 0 25.1n 0 25.2n {vdd} 35.1n {vdd} 35.2n 0 45.1n 0 45.2n {vdd} 55.1n {vdd} 55.2n 0)
vweq    we_q_in   0  pwl(0 {vdd} 25.1n {vdd} 25.2n 0 45.1n 0 45.2n {vdd} 55.1n {vdd} 55.2n 0)

xclk    clk_in    clk    vbench bench_driver
xwlen   wlen_in   wlen   vbench bench_driver
xa0     a0_in     a0     vbench bench_driver
xa1     a1_in     a1     vbench bench_driver
xa2     a2_in     a2     vbench bench_driver
xa3     a3_in     a3     vbench bench_driver
xsel0   sel0_in   sel0   vbench bench_driver
xsel1   off_in    sel1   vbench bench_driver
xsel2   off_in    sel2   vbench bench_driver
xsel3   sel3_in   sel3   vbench bench_driver
xselb0  sel_b0_in sel_b0 vbench bench_driver
xselb1  on_in     sel_b1 vbench bench_driver
xselb2  on_in     sel_b2 vbench bench_driver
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

xrep rwl pre_b we_q sae stop stop_b vdd vss replica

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
+ sel_b0 sel_b1 sel_b2 sel_b3 din wen sae pre_b dout vdd vss slice

xdout   dout vss vss vbench vbench dout_load sky130_fd_sc_hd__buf_2
cdout   dout vss 10f

* ------------------------------------------------------------------------------
* Other three slices
* ------------------------------------------------------------------------------
* Real slices load sel, sel_b, wen, pre_b and SAE as in the macro. Their
* columns have no cells, so each line is its 20 fF of wire and junctions.
xs1 bl4 bl5 bl6 bl7 blb4 blb5 blb6 blb7 sel0 sel1 sel2 sel3
+ sel_b0 sel_b1 sel_b2 sel_b3 din wen sae pre_b dout1 vdd vss slice
xs2 bl8 bl9 bl10 bl11 blb8 blb9 blb10 blb11 sel0 sel1 sel2 sel3
+ sel_b0 sel_b1 sel_b2 sel_b3 din wen sae pre_b dout2 vdd vss slice
xs3 bl12 bl13 bl14 bl15 blb12 blb13 blb14 blb15 sel0 sel1 sel2 sel3
+ sel_b0 sel_b1 sel_b2 sel_b3 din wen sae pre_b dout3 vdd vss slice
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
csel0   sel0   vss 15f
csel1   sel1   vss 15f
csel2   sel2   vss 15f
csel3   sel3   vss 15f
cselb0  sel_b0 vss 15f
cselb1  sel_b1 vss 15f
cselb2  sel_b2 vss 15f
cselb3  sel_b3 vss 15f
cpre    pre_b  vss 40f
csae    sae    vss 20f
cwen    wen    vss 20f
cdin    din    vss 10f
ca0     a0     vss 5f
ca1     a1     vss 5f
ca2     a2     vss 5f
ca3     a3     vss 5f
cwlen   wlen   vss 5f
crwl    rwl    vss 45f
cstop   stop   vss 5f
cstopb  stop_b vss 20f
cweq    we_q   vss 20f

* ------------------------------------------------------------------------------
* Run and measures
* ------------------------------------------------------------------------------
* Cycles 1 and 2 write 1 into row 15 and 0 into row 14 of column 3. Cycles 3
* and 4 read them back, each after the opposite data on its own lines. Cycle 5
* writes 1 into row 15 of column 0, so the read of row 14 in cycle 6 follows
* opposite data on the data lines through another column.
.control
set num_threads=1
save v(vdd) v(sae) v(wen) v(wl14) v(wl15) v(xs.dl) v(xs.dlb)
option klu
tran 0.05n 65n

meas tran supply find v(vdd) at=4n
let half = supply / 2
let split_mv = 1e4
let wl_to_sae_ns = 0
let write_on_ns = 1e3
let wl_on_ns = 0

* Cycle 1: write 1, row 15, column 3
meas tran wen_1 when v(wen)=$&half rise=1 from=5n to=9.5n
meas tran wl_end_1 when v(wl15)=$&half fall=1 from=5n to=9.5n
let write_on_ns = min(write_on_ns, (wl_end_1 - wen_1) * 1e9)

* Cycle 2: write 0, row 14, column 3
meas tran wen_2 when v(wen)=$&half rise=1 from=15n to=19.5n
meas tran wl_end_2 when v(wl14)=$&half fall=1 from=15n to=19.5n
let write_on_ns = min(write_on_ns, (wl_end_2 - wen_2) * 1e9)

* Cycle 3: read 1, row 15, column 3
meas tran wl_3 when v(wl15)=$&half rise=1 from=25n to=29.5n
meas tran wl_off_3 when v(wl15)=$&half fall=1 from=25n to=29.5n
meas tran sae_3 when v(sae)=$&half rise=1 from=25n to=29.5n
meas tran dl_3 find v(xs.dl) when v(sae)=$&half rise=1 from=25n to=29.5n
meas tran dlb_3 find v(xs.dlb) when v(sae)=$&half rise=1 from=25n to=29.5n
let split_mv = min(split_mv, (dl_3 - dlb_3) * 1000)
let wl_to_sae_ns = max(wl_to_sae_ns, (sae_3 - wl_3) * 1e9)
let wl_on_ns = max(wl_on_ns, (wl_off_3 - wl_3) * 1e9)

* Cycle 4: read 0, row 14, column 3
meas tran wl_4 when v(wl14)=$&half rise=1 from=35n to=39.5n
meas tran wl_off_4 when v(wl14)=$&half fall=1 from=35n to=39.5n
meas tran sae_4 when v(sae)=$&half rise=1 from=35n to=39.5n
meas tran dl_4 find v(xs.dl) when v(sae)=$&half rise=1 from=35n to=39.5n
meas tran dlb_4 find v(xs.dlb) when v(sae)=$&half rise=1 from=35n to=39.5n
let split_mv = min(split_mv, (dlb_4 - dl_4) * 1000)
let wl_to_sae_ns = max(wl_to_sae_ns, (sae_4 - wl_4) * 1e9)
let wl_on_ns = max(wl_on_ns, (wl_off_4 - wl_4) * 1e9)

* Cycle 5: write 1, row 15, column 0
meas tran wen_5 when v(wen)=$&half rise=1 from=45n to=49.5n
meas tran wl_end_5 when v(wl15)=$&half fall=1 from=45n to=49.5n
let write_on_ns = min(write_on_ns, (wl_end_5 - wen_5) * 1e9)

* Cycle 6: read 0, row 14, column 3
meas tran wl_6 when v(wl14)=$&half rise=1 from=55n to=59.5n
meas tran wl_off_6 when v(wl14)=$&half fall=1 from=55n to=59.5n
meas tran sae_6 when v(sae)=$&half rise=1 from=55n to=59.5n
meas tran dl_6 find v(xs.dl) when v(sae)=$&half rise=1 from=55n to=59.5n
meas tran dlb_6 find v(xs.dlb) when v(sae)=$&half rise=1 from=55n to=59.5n
let split_mv = min(split_mv, (dlb_6 - dl_6) * 1000)
let wl_to_sae_ns = max(wl_to_sae_ns, (sae_6 - wl_6) * 1e9)
let wl_on_ns = max(wl_on_ns, (wl_off_6 - wl_6) * 1e9)

print split_mv wl_to_sae_ns wl_on_ns write_on_ns
.endc

.end
