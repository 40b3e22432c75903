* ==============================================================================
* watbank.sp  256-bit SRAM macro top level
* ==============================================================================
* Word w, bit b sits in column 4b+w, so slice b owns columns 4b to 4b+3.

.subckt watbank clk ra0 ra1 ra2 ra3 ca0 ca1 we din0 din1 din2 din3
+ dout0 dout1 dout2 dout3 vdd vss

* ------------------------------------------------------------------------------
* Controller
* ------------------------------------------------------------------------------
xctrl clk ra0 ra1 ra2 ra3 ca0 ca1 we din0 din1 din2 din3 stop rwl
+ a0 a1 a2 a3 wlen sel0 sel1 sel2 sel3 sel_b0 sel_b1 sel_b2 sel_b3
+ din_q0 din_q1 din_q2 din_q3 wen we_q pre_b vdd vss watbank_ctrl

* ------------------------------------------------------------------------------
* Row decoder and array
* ------------------------------------------------------------------------------
xdec a0 a1 a2 a3 wlen stop_b wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9
+ wl10 wl11 wl12 wl13 wl14 wl15 rwl vdd vss row_decoder

xarray bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 bl8 bl9 bl10 bl11 bl12 bl13 bl14 bl15
+ blb0 blb1 blb2 blb3 blb4 blb5 blb6 blb7 blb8 blb9 blb10 blb11 blb12 blb13 blb14 blb15
+ wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 vdd vss array

* ------------------------------------------------------------------------------
* Bit slices
* ------------------------------------------------------------------------------
xs0 bl0 bl1 bl2 bl3 blb0 blb1 blb2 blb3 sel0 sel1 sel2 sel3
+ sel_b0 sel_b1 sel_b2 sel_b3 din_q0 wen sae pre_b dout0 vdd vss slice
xs1 bl4 bl5 bl6 bl7 blb4 blb5 blb6 blb7 sel0 sel1 sel2 sel3
+ sel_b0 sel_b1 sel_b2 sel_b3 din_q1 wen sae pre_b dout1 vdd vss slice
xs2 bl8 bl9 bl10 bl11 blb8 blb9 blb10 blb11 sel0 sel1 sel2 sel3
+ sel_b0 sel_b1 sel_b2 sel_b3 din_q2 wen sae pre_b dout2 vdd vss slice
xs3 bl12 bl13 bl14 bl15 blb12 blb13 blb14 blb15 sel0 sel1 sel2 sel3
+ sel_b0 sel_b1 sel_b2 sel_b3 din_q3 wen sae pre_b dout3 vdd vss slice

* ------------------------------------------------------------------------------
* Replica column
* ------------------------------------------------------------------------------
xrep rwl pre_b we_q sae stop stop_b vdd vss replica

* ------------------------------------------------------------------------------
* Estimated wire loads
* ------------------------------------------------------------------------------
* Column select across the four slices
csel0   sel0   vss 15f
csel1   sel1   vss 15f
csel2   sel2   vss 15f
csel3   sel3   vss 15f
cselb0  sel_b0 vss 15f
cselb1  sel_b1 vss 15f
cselb2  sel_b2 vss 15f
cselb3  sel_b3 vss 15f

* Control lines along the slices and the replica
cpre    pre_b  vss 40f
csae    sae    vss 20f
cwen    wen    vss 20f
cdin0   din_q0 vss 10f
cdin1   din_q1 vss 10f
cdin2   din_q2 vss 10f
cdin3   din_q3 vss 10f

* Decoder inputs, the replica word line and the access end
ca0     a0     vss 5f
ca1     a1     vss 5f
ca2     a2     vss 5f
ca3     a3     vss 5f
cwlen   wlen   vss 5f
* The replica word line runs beside a word line, so it carries the metal of 16
* drawn cells (28.5 fF) and 26 gates that its 6 replica cells do not give.
crwl    rwl    vss 45f
cstop   stop   vss 5f
cstopb  stop_b vss 20f
cweq    we_q   vss 20f

.ends watbank
