bitcell_write: one bitcell written through the column write path
* ==============================================================================
* bitcell_write.sp  Bitcell write through the column path
* ==============================================================================

* ------------------------------------------------------------------------------
* Supplies
* ------------------------------------------------------------------------------
vsup   vdd       0 {vdd}
vss    vss       0 0
vbench vdd_bench 0 {vdd}

* ------------------------------------------------------------------------------
* Controls through kit buffers
* ------------------------------------------------------------------------------
* Precharge off at 1 ns. Write drive and word line share one 1 ns pulse from
* 1.5 ns, since the drive is gated by the word-line enable.
vpre  pre_in 0 pwl(0 0 1n 0 1.1n {vdd})
vwen  wen_in 0 pwl(0 0 1.45n 0 1.55n {vdd} 2.45n {vdd} 2.55n 0)
vwl   wl_in  0 pwl(0 0 1.45n 0 1.55n {vdd} 2.45n {vdd} 2.55n 0)
xbpre pre_in vss vss vdd_bench vdd_bench pre_b sky130_fd_sc_hd__buf_2
xbwen wen_in vss vss vdd_bench vdd_bench wen   sky130_fd_sc_hd__buf_2
xbwl  wl_in  vss vss vdd_bench vdd_bench wl    sky130_fd_sc_hd__buf_2
cwl   wl     0   35f

* ------------------------------------------------------------------------------
* Bit lines with precharge
* ------------------------------------------------------------------------------
xcell bl blb wl vdd vss bitcell
cbl   bl  0 20f
cblb  blb 0 20f
xpbl  bl  pre_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xpblb blb pre_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26

* ------------------------------------------------------------------------------
* Write path on bl: selected gate and pull-down
* ------------------------------------------------------------------------------
xtgn  bl  vdd dl  vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtgp  bl  vss dl  vdd sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xwpd  dl  wen vss vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Cell starts at q = 1, so the write drives it to 0.
.ic v(xcell.q)={vdd} v(xcell.qb)=0

.control
set num_threads=1
tran 5p 4n
let half_v = v(vdd)[0] / 2
let split = v(xcell.qb) - v(xcell.q)
meas tran flip_s trig v(wl) val=$&half_v rise=1 targ split val=0 rise=1
let flip_ns = flip_s * 1e9
print flip_ns
meas tran q_end_v find v(xcell.q) at=3.9n
let q_end_mv = q_end_v * 1000
print q_end_mv
.endc

.end
