* precharge.sp
.subckt precharge bl blb pre_b vdd
xpl bl  pre_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.24 ps=2.24
xpr blb pre_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.24 ps=2.24
xeq bl  pre_b blb vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4
.ends
