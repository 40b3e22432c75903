* ==============================================================================
* column_mux.sp  4:1 transmission-gate column mux with write buffer
* ==============================================================================
* Junction areas assume one contacted diffusion of 0.29 um a side (ad = w*0.29,
* pd = 2*(w+0.29)); stacked devices share an uncontacted 0.2 um diffusion.

* ------------------------------------------------------------------------------
* One column
* ------------------------------------------------------------------------------
* The PMOS carries the read split near vdd, the NMOS carries the write low.
* NMOS at 2 um: the write flip at ss_hot is set by this gate and the stack.
.subckt colmux_gate bl blb sel sel_b dl dlb vdd vss
xnl bl  sel   dl  vss sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnr blb sel   dlb vss sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpl bl  sel_b dl  vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpr blb sel_b dlb vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends colmux_gate

* ------------------------------------------------------------------------------
* Mux and write buffer
* ------------------------------------------------------------------------------
.subckt column_mux bl0 bl1 bl2 bl3 blb0 blb1 blb2 blb3 sel0 sel1 sel2 sel3
+ sel_b0 sel_b1 sel_b2 sel_b3 dl dlb din wen vdd vss

xc0 bl0 blb0 sel0 sel_b0 dl dlb vdd vss colmux_gate
xc1 bl1 blb1 sel1 sel_b1 dl dlb vdd vss colmux_gate
xc2 bl2 blb2 sel2 sel_b2 dl dlb vdd vss colmux_gate
xc3 bl3 blb3 sel3 sel_b3 dl dlb vdd vss colmux_gate

* Data complement: minimum inverter, it drives two gates
xdn din_b din vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xdp din_b din vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26

* Write pull-downs: wen on top, data at the rail
* wen reaches the stack about 0.5 ns after the word line at ss_hot, so the
* stack of two 4 um devices has to pull bl low in the rest of the 1 ns.
* The unselected side keeps two off devices in series for leakage.
xwl  dl   wen   wl_m vss sky130_fd_pr__nfet_01v8 w=4.0 l=0.15 ad=1.16 as=0.8 pd=8.58 ps=8.4
xwld wl_m din_b vss  vss sky130_fd_pr__nfet_01v8 w=4.0 l=0.15 ad=0.8 as=1.16 pd=8.4 ps=8.58
xwr  dlb  wen   wr_m vss sky130_fd_pr__nfet_01v8 w=4.0 l=0.15 ad=1.16 as=0.8 pd=8.58 ps=8.4
xwrd wr_m din   vss  vss sky130_fd_pr__nfet_01v8 w=4.0 l=0.15 ad=0.8 as=1.16 pd=8.4 ps=8.58

.ends column_mux
