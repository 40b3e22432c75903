* ==============================================================================
* watbank.sp  256-bit SRAM macro top level
* ==============================================================================
* Word w, bit b sits in column 4b+w, so slice b owns columns 4b to 4b+3.

.subckt watbank clk ra0 ra1 ra2 ra3 ca0 ca1 we din0 din1 din2 din3
+ dout0 dout1 dout2 dout3 vdd vss

* ------------------------------------------------------------------------------
* Block supplies
* ------------------------------------------------------------------------------
* Each block takes vdd through its own 0 V source, so a bench can split the
* supply current by block. The array's vss is split too, so the bit lines'
* current through the cells shows apart from the cells' own supply.
vm_ctrl  vdd       vdd_ctrl  0
vm_dec   vdd       vdd_dec   0
vm_array vdd       vdd_array 0
vm_avss  vss_array vss       0
vm_slice vdd       vdd_slice 0
vm_sa    vdd       vdd_sa    0
vm_rep   vdd       vdd_rep   0

* ------------------------------------------------------------------------------
* Controller
* ------------------------------------------------------------------------------
xctrl clk ra0 ra1 ra2 ra3 ca0 ca1 we din0 din1 din2 din3 stop rwl
+ a0 a1 a2 a3 wlen sel0 sel1 sel2 sel3 sel_b0 sel_b1 sel_b2 sel_b3
+ din_q0 din_q1 din_q2 din_q3 wen we_q pre_b vdd_ctrl vss watbank_ctrl

* ------------------------------------------------------------------------------
* Row decoder and array
* ------------------------------------------------------------------------------
xdec a0 a1 a2 a3 wlen stop_b wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9
+ wl10 wl11 wl12 wl13 wl14 wl15 rwl vdd_dec vss row_decoder

xarray bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 bl8 bl9 bl10 bl11 bl12 bl13 bl14 bl15
+ blb0 blb1 blb2 blb3 blb4 blb5 blb6 blb7 blb8 blb9 blb10 blb11 blb12 blb13 blb14 blb15
+ wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ vdd_array vss_array array

* ------------------------------------------------------------------------------
* Bit slices
* ------------------------------------------------------------------------------
xs0 bl0 bl1 bl2 bl3 blb0 blb1 blb2 blb3 sel0 sel1 sel2 sel3
+ sel_b0 sel_b1 sel_b2 sel_b3 din_q0 wen sae pre_b dout0 vdd_slice vdd_sa vss slice
xs1 bl4 bl5 bl6 bl7 blb4 blb5 blb6 blb7 sel0 sel1 sel2 sel3
+ sel_b0 sel_b1 sel_b2 sel_b3 din_q1 wen sae pre_b dout1 vdd_slice vdd_sa vss slice
xs2 bl8 bl9 bl10 bl11 blb8 blb9 blb10 blb11 sel0 sel1 sel2 sel3
+ sel_b0 sel_b1 sel_b2 sel_b3 din_q2 wen sae pre_b dout2 vdd_slice vdd_sa vss slice
xs3 bl12 bl13 bl14 bl15 blb12 blb13 blb14 blb15 sel0 sel1 sel2 sel3
+ sel_b0 sel_b1 sel_b2 sel_b3 din_q3 wen sae pre_b dout3 vdd_slice vdd_sa vss slice

* ------------------------------------------------------------------------------
* Replica column
* ------------------------------------------------------------------------------
xrep rwl wlen we_q sae stop stop_b vdd_rep vss replica

* ------------------------------------------------------------------------------
* Estimated routes
* ------------------------------------------------------------------------------
* Floorplan: the decoder sits left of the array and the controller below it,
* left of slice 0; the replica column sits right of the array, its data-line
* stand-ins right of slice 3. Routes take 0.15 fF/um of metal with neighbours.
* The slices carry sel, sel_b, wen, sae and pre_b across their own width and
* join them by abutment, so only the run to the nearest slice is added here.

* Controller to slice 0, 20 um
csel0   sel0   vss 3f
csel1   sel1   vss 3f
csel2   sel2   vss 3f
csel3   sel3   vss 3f
cselb0  sel_b0 vss 3f
cselb1  sel_b1 vss 3f
cselb2  sel_b2 vss 3f
cselb3  sel_b3 vss 3f
cwen    wen    vss 3f

* Controller to slice 0, 20 um
cpre    pre_b  vss 3f

* Replica to slice 3, 10 um
csae    sae    vss 2f

* Data to each slice along the channel under the slices, 20 um to slice 0 and
* 17.3 um more for each slice after it
cdin0   din_q0 vss 3f
cdin1   din_q1 vss 6f
cdin2   din_q2 vss 8f
cdin3   din_q3 vss 11f

* Controller to the decoder's predecode above it, 30 um
ca0     a0     vss 5f
ca1     a1     vss 5f
ca2     a2     vss 5f
ca3     a3     vss 5f

* Controller to the decoder, 30 um, and to the replica's precharge, 90 um
cwlen   wlen   vss 18f

* The replica word line runs beside a word line, so it carries the metal of 16
* drawn cells (28.5 fF) and the gates of a word line's 32 pass devices less
* the three replica cells and the replica's precharge enable.
crwl    rwl    vss 45f

* Replica to the controller and the decoder's enable, 90 um each under the
* slices and up the decoder
cstop   stop   vss 14f
cstopb  stop_b vss 14f
cweq    we_q   vss 14f

.ends watbank
