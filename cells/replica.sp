* ==============================================================================
* replica.sp  Replica bit-line column and sense timing chain
* ==============================================================================
* Junction areas assume one contacted diffusion of 0.29 um a side (ad = w*0.29,
* pd = 2*(w+0.29)), halved where the cells share a bit-line contact.

* ------------------------------------------------------------------------------
* Replica cell
* ------------------------------------------------------------------------------
* The bitcell's read half with its storage node held at 0, so an enabled cell
* always discharges the replica bit line with the bitcell's own read current.
.subckt replica_cell rbl rwl vdd vss
* Pass gate and pull-down: the bitcell's sizes, so the current tracks it
xpg rbl rwl q vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.18 ad=0.061 as=0.122 pd=0.71 ps=1.42
xpd q   vdd vss vss sky130_fd_pr__nfet_01v8 w=0.85 l=0.15 ad=0.247 as=0.247 pd=2.28 ps=2.28
* Pull-up, held off: its junction loads q as in the bitcell
xpu q   vdd vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.30 ad=0.122 as=0.122 pd=1.42 ps=1.42
.ends replica_cell

* ------------------------------------------------------------------------------
* Replica column
* ------------------------------------------------------------------------------
.subckt replica rwl pre_b done vdd vss

* Enabled cells: k = 4 of 16
* The replica line carries a bit line and a data line (about 65 fF), so with k
* cells it falls 4 times faster than the selected bit line. DONE fires when it
* has fallen to the first inverter's threshold, about 0.2 ns before the split
* on the data lines reaches its target at tt.
xc0  rbl rwl vdd vss replica_cell
xc1  rbl rwl vdd vss replica_cell
xc2  rbl rwl vdd vss replica_cell
xc3  rbl rwl vdd vss replica_cell

* Idle cells: word line grounded, they load the line as the rest of a column
xc4  rbl vss vdd vss replica_cell
xc5  rbl vss vdd vss replica_cell
xc6  rbl vss vdd vss replica_cell
xc7  rbl vss vdd vss replica_cell
xc8  rbl vss vdd vss replica_cell
xc9  rbl vss vdd vss replica_cell
xc10 rbl vss vdd vss replica_cell
xc11 rbl vss vdd vss replica_cell
xc12 rbl vss vdd vss replica_cell
xc13 rbl vss vdd vss replica_cell
xc14 rbl vss vdd vss replica_cell
xc15 rbl vss vdd vss replica_cell

* Column precharge, as on an array column
xpc rbl pre_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26

* Mux gate, always on, as the selected column's transmission gate
xmn rbl vdd rdl vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmp rbl vss rdl vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Data-line precharge, as in a slice
xdp1 rdl pre_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xdp2 rdl pre_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26

* Sense-amplifier input gate load, as one input of a slice's amplifier
xsl vss rdl vss vss sky130_fd_pr__nfet_01v8 w=2.0 l=2.0 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Estimated wire: bit line 10 fF, data line 20 fF, until the column is drawn
cwb rbl vss 10f
cwd rdl vss 20f

* Timing chain
* The first inverter has a wide PMOS, so it trips about 0.8 V below vdd.
xi1n s1 rbl vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xi1p s1 rbl vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
* Second and third stages square the edge and drive the controller input
xi2n s2 s1 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xi2p s2 s1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xi3n done s2 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xi3p done s2 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94

.ends replica
