bitcell_write: one bitcell written both ways through the column mux and write buffer
* ==============================================================================
* bitcell_write.sp  Bitcell write through the column path
* ==============================================================================

* ------------------------------------------------------------------------------
* Supplies
* ------------------------------------------------------------------------------
vsup   vdd    0 {vdd}
vss    vss    0 0
vbench vbench 0 {vdd}

* ------------------------------------------------------------------------------
* Controls through kit buffers
* ------------------------------------------------------------------------------
* Two cycles: q written to 0, then back to 1. Precharge is off from 1 to 4 ns
* and from 6 to 9 ns, the word line is on for 2 ns in each, far shorter than
* the 8 ns or more that the controller holds it in a write at 50 MHz.
vpre   pre_in 0 pwl(0 0 1n 0 1.1n {vdd} 4n {vdd} 4.1n 0 6n 0 6.1n {vdd} 9n {vdd} 9.1n 0)
vwl    wl_in  0 pwl(0 0 1.2n 0 1.3n {vdd} 3.2n {vdd} 3.3n 0 6.2n 0 6.3n {vdd} 8.2n {vdd} 8.3n 0)
vdin   din_in 0 pwl(0 0 4.5n 0 4.6n {vdd})
vsel   on_in  0 {vdd}
vunsel off_in 0 0

xbpre  pre_in vss vss vbench vbench pre_b  sky130_fd_sc_hd__buf_2
xbwl   wl_in  vss vss vbench vbench wl     sky130_fd_sc_hd__buf_2
xbdin  din_in vss vss vbench vbench din    sky130_fd_sc_hd__buf_2
xbs0   on_in  vss vss vbench vbench sel0   sky130_fd_sc_hd__buf_2
xbs1   off_in vss vss vbench vbench sel1   sky130_fd_sc_hd__buf_2
xbs2   off_in vss vss vbench vbench sel2   sky130_fd_sc_hd__buf_2
xbs3   off_in vss vss vbench vbench sel3   sky130_fd_sc_hd__buf_2
xbsb0  off_in vss vss vbench vbench sel_b0 sky130_fd_sc_hd__buf_2
xbsb1  on_in  vss vss vbench vbench sel_b1 sky130_fd_sc_hd__buf_2
xbsb2  on_in  vss vss vbench vbench sel_b2 sky130_fd_sc_hd__buf_2
xbsb3  on_in  vss vss vbench vbench sel_b3 sky130_fd_sc_hd__buf_2
cwl    wl     vss 35f

* Write enable
* The controller forms wen from WLEN, which leads the word line by a decoder
* delay, and from RWL, which rises with the word line. The AND with the word
* line itself holds that order at every corner; the enable falls 0.4 ns
* before the word line, as WLEN does.
ven    en_in  0 pwl(0 0 1.0n 0 1.1n {vdd} 2.8n {vdd} 2.9n 0 6.0n 0 6.1n {vdd} 7.8n {vdd} 7.9n 0)
xand   en_in  wl vss vss vbench vbench wen_in sky130_fd_sc_hd__and2_1
xbwen  wen_in vss vss vbench vbench wen    sky130_fd_sc_hd__buf_2
cwen   wen    vss 20f

* ------------------------------------------------------------------------------
* Selected column: written cell and 15 unselected cells
* ------------------------------------------------------------------------------
xcell  bl0 blb0 wl  vdd vss bitcell
xld1   bl0 blb0 vss vdd vss bitcell
xld2   bl0 blb0 vss vdd vss bitcell
xld3   bl0 blb0 vss vdd vss bitcell
xld4   bl0 blb0 vss vdd vss bitcell
xld5   bl0 blb0 vss vdd vss bitcell
xld6   bl0 blb0 vss vdd vss bitcell
xld7   bl0 blb0 vss vdd vss bitcell
xld8   bl0 blb0 vss vdd vss bitcell
xld9   bl0 blb0 vss vdd vss bitcell
xld10  bl0 blb0 vss vdd vss bitcell
xld11  bl0 blb0 vss vdd vss bitcell
xld12  bl0 blb0 vss vdd vss bitcell
xld13  bl0 blb0 vss vdd vss bitcell
xld14  bl0 blb0 vss vdd vss bitcell
xld15  bl0 blb0 vss vdd vss bitcell
cbl0   bl0  vss 10f
cblb0  blb0 vss 10f

* Unselected columns, at the array's 20 fF estimate a line
cbl1   bl1  vss 20f
cblb1  blb1 vss 20f
cbl2   bl2  vss 20f
cblb2  blb2 vss 20f
cbl3   bl3  vss 20f
cblb3  blb3 vss 20f

* ------------------------------------------------------------------------------
* Slice periphery
* ------------------------------------------------------------------------------
* The column precharges, the mux and write buffer, the data-line precharge and
* the sense amplifier (held off, as the data lines' load), with the slice's
* own wiring where it is drawn. ngspice includes the schematic; signoff drops
* it where the slice is drawn.
.include ../cells/slice.sp
xslice bl0 bl1 bl2 bl3 blb0 blb1 blb2 blb3 sel0 sel1 sel2 sel3
+      sel_b0 sel_b1 sel_b2 sel_b3 din wen vss pre_b dout vdd vdd vss slice
xload  dout vss vss vbench vbench dout_buf sky130_fd_sc_hd__buf_2

* Written cell starts at q = 1. The load cells hold qb = 1, so their pass gates
* leak into blb against the second write.
.ic v(xcell.q)={vdd} v(xcell.qb)=0
.ic v(xld1.q)=0  v(xld1.qb)={vdd}  v(xld2.q)=0  v(xld2.qb)={vdd}  v(xld3.q)=0  v(xld3.qb)={vdd}
.ic v(xld4.q)=0  v(xld4.qb)={vdd}  v(xld5.q)=0  v(xld5.qb)={vdd}  v(xld6.q)=0  v(xld6.qb)={vdd}
.ic v(xld7.q)=0  v(xld7.qb)={vdd}  v(xld8.q)=0  v(xld8.qb)={vdd}  v(xld9.q)=0  v(xld9.qb)={vdd}
.ic v(xld10.q)=0 v(xld10.qb)={vdd} v(xld11.q)=0 v(xld11.qb)={vdd} v(xld12.q)=0 v(xld12.qb)={vdd}
.ic v(xld13.q)=0 v(xld13.qb)={vdd} v(xld14.q)=0 v(xld14.qb)={vdd} v(xld15.q)=0 v(xld15.qb)={vdd}

.control
set num_threads=1
save v(vdd) v(wl) v(wen) v(bl0) v(blb0) v(xslice.dl) v(xslice.dlb) v(xcell.q) v(xcell.qb)
tran 5p 11n
.endc

.include measures/bitcell_write.sp
.end
