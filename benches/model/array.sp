watbank model bench: bit-line, word-line and data-line parameters of the array
* ==============================================================================
* array.sp  Bit-line, word-line and data-line parameters
* ==============================================================================
.include ../../cells/array.sp

* ------------------------------------------------------------------------------
* Supplies
* ------------------------------------------------------------------------------
vdd    vdd    0  pwl(0 0 2n {vdd})
vss    vss    0  0
vbench vbench 0  {vdd}

.subckt bench_driver in out vbench
xbuf in 0 0 vbench vbench out sky130_fd_sc_hd__buf_2
.ends bench_driver

* ------------------------------------------------------------------------------
* Array and one slice under columns 0 to 3
* ------------------------------------------------------------------------------
xarray bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 bl8 bl9 bl10 bl11 bl12 bl13 bl14 bl15
+ blb0 blb1 blb2 blb3 blb4 blb5 blb6 blb7 blb8 blb9 blb10 blb11 blb12 blb13 blb14 blb15
+ wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 vdd vss array

xs bl0 bl1 bl2 bl3 blb0 blb1 blb2 blb3 sel0 sel1 sel2 sel3
+ sel_b0 sel_b1 sel_b2 sel_b3 din wen sae pre_b dout vdd vdd vss slice
xdout dout vss vss vbench vbench dout_load sky130_fd_sc_hd__buf_2

* The other twelve columns keep their own precharge, as under their slices,
* on a line of their own, so that pre_b carries one slice alone
xpc4  bl4  blb4  pre_x vdd precharge
xpc5  bl5  blb5  pre_x vdd precharge
xpc6  bl6  blb6  pre_x vdd precharge
xpc7  bl7  blb7  pre_x vdd precharge
xpc8  bl8  blb8  pre_x vdd precharge
xpc9  bl9  blb9  pre_x vdd precharge
xpc10 bl10 blb10 pre_x vdd precharge
xpc11 bl11 blb11 pre_x vdd precharge
xpc12 bl12 blb12 pre_x vdd precharge
xpc13 bl13 blb13 pre_x vdd precharge
xpc14 bl14 blb14 pre_x vdd precharge
xpc15 bl15 blb15 pre_x vdd precharge

* Cell (0, 0) holds 0, so word line 0 draws the read current from bl0.
* Cell (1, 1) holds 1, so word line 1 discharges blb1, which floats.
.ic v(xarray.xr0c0.q)=0 v(xarray.xr0c0.qb)={vdd}
.ic v(xarray.xr1c1.q)={vdd} v(xarray.xr1c1.qb)=0

* ------------------------------------------------------------------------------
* Drive
* ------------------------------------------------------------------------------
* bl0 and wl0 are held by sources behind 100 ohm, whose charge gives C_BL,
* C_DL and C_WL. Steps of bl0 are 0.3 V, about the split that a read develops.
* pre_b and sae are driven behind 200 ohm, so the charge of an edge gives the
* load of one slice on each. SAE fires once while the data lines are held by
* the precharge.
vbl0   bl0_src 0 pwl(0 0 2n {vdd} 8n {vdd} 8.02n {vdd-0.3} 12n {vdd-0.3} 12.02n {vdd}
+ 37n {vdd} 37.02n {vdd-0.3})
rbl0   bl0_src bl0 100
vwl0   wl0_src 0 pwl(0 0 14n 0 14.05n {vdd} 18n {vdd} 18.05n 0)
rwl0   wl0_src wl0 100

vpre   pre_src 0 pwl(0 0 5n 0 5.05n {vdd} 20n {vdd} 20.05n 0 24n 0 24.05n {vdd}
+ 28n {vdd} 28.05n 0 32n 0 32.05n {vdd})
rpre   pre_src pre_b 200
xprex  pre_src pre_x vbench bench_driver
vsae   sae_src 0 pwl(0 0 3n 0 3.05n {vdd} 4n {vdd} 4.05n 0)
rsae   sae_src sae 200

* Word line 1 rises through the decoder's always-selected dummy row, so the
* cell current develops under a real word-line edge
vwlen  wlen_in 0 pwl(0 0 25n 0 25.05n {vdd} 27n {vdd} 27.05n 0)
xwlen  wlen_in wlen vbench bench_driver
xdec   vss vss vss vss wlen vdd d0 d1 d2 d3 d4 d5 d6 d7 d8 d9
+ d10 d11 d12 d13 d14 d15 wl1 vdd vss row_decoder
vsel0  sel0_in 0 pwl(0 0 34n 0 34.05n {vdd})
vselb0 selb0_in 0 pwl(0 {vdd} 34n {vdd} 34.05n 0)
xsel0  sel0_in  sel0    vbench bench_driver
xselb0 selb0_in sel_b0  vbench bench_driver

* Idle inputs
vsel1 sel1 0 0
vsel2 sel2 0 0
vsel3 sel3 0 0
vselb1 sel_b1 0 {vdd}
vselb2 sel_b2 0 {vdd}
vselb3 sel_b3 0 {vdd}
vwen wen 0 0
vdin din 0 0
vwl2 wl2 0 0
vwl3 wl3 0 0
vwl4 wl4 0 0
vwl5 wl5 0 0
vwl6 wl6 0 0
vwl7 wl7 0 0
vwl8 wl8 0 0
vwl9 wl9 0 0
vwl10 wl10 0 0
vwl11 wl11 0 0
vwl12 wl12 0 0
vwl13 wl13 0 0
vwl14 wl14 0 0
vwl15 wl15 0 0

* ------------------------------------------------------------------------------
* Run
* ------------------------------------------------------------------------------
.control
set num_threads=1
save v(vdd) v(bl0) v(blb1) v(wl0) v(wl1) v(pre_b) v(xs.dl) i(vbl0) i(vwl0) i(vpre) i(vsae)
tran 0.01n 46n
.endc

.include ../measures/model_array.sp
.end
