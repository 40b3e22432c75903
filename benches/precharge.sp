precharge: bit-line and data-line restore from 0 V
* ==============================================================================
* precharge.sp  Precharge restore time from fully discharged lines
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
* The lines are held at 0 V until 1 ns, and precharge turns on at 1.2 ns.
vdis   dis_in 0 pwl(0 {vdd} 1n {vdd} 1.1n 0)
vpre   pre_in 0 pwl(0 {vdd} 1.2n {vdd} 1.3n 0)
xbdis  dis_in vss vss vbench vbench dis   sky130_fd_sc_hd__buf_2
xbpre  pre_in vss vss vbench vbench pre_b sky130_fd_sc_hd__buf_2
cpre   pre_b  vss 40f

* ------------------------------------------------------------------------------
* Column: one instance on 20 fF a line
* ------------------------------------------------------------------------------
xcol   bl blb pre_b vdd precharge
cbl    bl  vss 20f
cblb   blb vss 20f
xnbl   bl  dis vss vss sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnblb  blb dis vss vss sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* ------------------------------------------------------------------------------
* Data lines: two instances on 45 fF a line
* ------------------------------------------------------------------------------
xdl0   dl dlb pre_b vdd precharge
xdl1   dl dlb pre_b vdd precharge
cdl    dl  vss 45f
cdlb   dlb vss 45f
xndl   dl  dis vss vss sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xndlb  dlb dis vss vss sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

.ic v(bl)=0 v(blb)=0 v(dl)=0 v(dlb)=0

.control
set num_threads=1
save v(vdd) v(pre_b) v(bl) v(blb) v(dl) v(dlb)
tran 5p 8n
.endc

.include measures/precharge.sp
.end
