* ==============================================================================
* row_decoder.sp  Static NAND-NOR row decoder with word-line drivers
* ==============================================================================
* Junction areas assume one contacted diffusion of 0.29 um a side (ad = w*0.29,
* pd = 2*(w+0.29)); series devices share an uncontacted 0.2 um diffusion.

* ------------------------------------------------------------------------------
* Gates
* ------------------------------------------------------------------------------
.subckt rowdec_inv a y vdd vss wn=0.42 wp=0.84 lnmos=0.15 lpmos=0.15
xn y a vss vss sky130_fd_pr__nfet_01v8 w={wn} l={lnmos} ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xp y a vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l={lpmos} ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
.ends rowdec_inv

.subckt rowdec_nand2 a b y vdd vss wn=0.84 wp=0.84
xna y  a mid vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.2} pd={2*(wn+0.29)} ps={2*(wn+0.2)}
xnb mid b vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.2} as={wn*0.29} pd={2*(wn+0.2)} ps={2*(wn+0.29)}
xpa y  a vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
xpb y  b vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
.ends rowdec_nand2

.subckt rowdec_nor3 a b c y vdd vss wn=0.42 wp=1.26
xna y a vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xnb y b vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xnc y c vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xpa m1 a vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.2} as={wp*0.29} pd={2*(wp+0.2)} ps={2*(wp+0.29)}
xpb m2 b m1  vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.2} as={wp*0.2} pd={2*(wp+0.2)} ps={2*(wp+0.2)}
xpc y  c m2  vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.2} pd={2*(wp+0.29)} ps={2*(wp+0.2)}
.ends rowdec_nor3

* ------------------------------------------------------------------------------
* Final stage and word-line driver
* ------------------------------------------------------------------------------
* NOR3 of both active-low predecode lines and the active-low enable, then two
* inverters. The last PMOS (2.5 um) lifts 35 fF of word line in about 50 ps at
* tt. Its L of 0.18 um cuts the off current of the 15 idle drivers, which sit
* with that PMOS off; it costs about 10 ps.
.subckt rowdec_row pa_b pb_b en_b wl vdd vss
xnor pa_b pb_b en_b sel vdd vss rowdec_nor3
xinv1 sel sel_b vdd vss rowdec_inv wn=0.42 wp=0.84
xinv2 sel_b wl  vdd vss rowdec_inv wn=1.0 wp=2.5 lnmos=0.15 lpmos=0.18
.ends rowdec_row

* ------------------------------------------------------------------------------
* Row decoder
* ------------------------------------------------------------------------------
.subckt row_decoder a0 a1 a2 a3 wlen stop_b wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9
+ wl10 wl11 wl12 wl13 wl14 wl15 rwl vdd vss

* Address complements
xia0 a0 a0_b vdd vss rowdec_inv
xia1 a1 a1_b vdd vss rowdec_inv
xia2 a2 a2_b vdd vss rowdec_inv
xia3 a3 a3_b vdd vss rowdec_inv

* Predecode, active low: pa_b<i> low when a1a0 = i, pb_b<j> low when a3a2 = j
xpa0 a0_b a1_b pa_b0 vdd vss rowdec_nand2
xpa1 a0   a1_b pa_b1 vdd vss rowdec_nand2
xpa2 a0_b a1   pa_b2 vdd vss rowdec_nand2
xpa3 a0   a1   pa_b3 vdd vss rowdec_nand2
xpb0 a2_b a3_b pb_b0 vdd vss rowdec_nand2
xpb1 a2   a3_b pb_b1 vdd vss rowdec_nand2
xpb2 a2_b a3   pb_b2 vdd vss rowdec_nand2
xpb3 a2   a3   pb_b3 vdd vss rowdec_nand2

* Matched enable path
* wlen takes one inverter more than an address bit before a NAND2 of its own,
* so the enable reaches the NOR3 gates after any predecode line has settled.
* Its NAND2 is three times wider because it drives all 17 rows. stop_b from
* the replica withdraws the enable, so an access ends without a pass through
* the controller.
xie1 wlen wlen_b1 vdd vss rowdec_inv
xie2 wlen_b1 wlen_d vdd vss rowdec_inv
xpe  wlen_d stop_b en_b vdd vss rowdec_nand2 wn=2.52 wp=2.52

* Rows: wl<4j+i> from pa_b<i> and pb_b<j>
xr0  pa_b0 pb_b0 en_b wl0  vdd vss rowdec_row
xr1  pa_b1 pb_b0 en_b wl1  vdd vss rowdec_row
xr2  pa_b2 pb_b0 en_b wl2  vdd vss rowdec_row
xr3  pa_b3 pb_b0 en_b wl3  vdd vss rowdec_row
xr4  pa_b0 pb_b1 en_b wl4  vdd vss rowdec_row
xr5  pa_b1 pb_b1 en_b wl5  vdd vss rowdec_row
xr6  pa_b2 pb_b1 en_b wl6  vdd vss rowdec_row
xr7  pa_b3 pb_b1 en_b wl7  vdd vss rowdec_row
xr8  pa_b0 pb_b2 en_b wl8  vdd vss rowdec_row
xr9  pa_b1 pb_b2 en_b wl9  vdd vss rowdec_row
xr10 pa_b2 pb_b2 en_b wl10 vdd vss rowdec_row
xr11 pa_b3 pb_b2 en_b wl11 vdd vss rowdec_row
xr12 pa_b0 pb_b3 en_b wl12 vdd vss rowdec_row
xr13 pa_b1 pb_b3 en_b wl13 vdd vss rowdec_row
xr14 pa_b2 pb_b3 en_b wl14 vdd vss rowdec_row
xr15 pa_b3 pb_b3 en_b wl15 vdd vss rowdec_row

* Dummy row for the replica word line, always selected
xrd vss vss en_b rwl vdd vss rowdec_row

.ends row_decoder
