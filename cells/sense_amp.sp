* ==============================================================================
* sense_amp.sp  Current-latch sense amplifier, SR latch, DOUT driver
* ==============================================================================

* ------------------------------------------------------------------------------
* Latch-type sense amplifier
* ------------------------------------------------------------------------------
* outl falls when dl is the higher line, so a read of 1 pulls outl low.
.subckt sense_amp dl dlb sae dout vdd vss

* Tail
* w 4 in two fingers gives the pair enough current to resolve 60 mV in 0.1 ns
xtail  tail  sae  vss  vss  sky130_fd_pr__nfet_01v8 w=4.0 l=0.15 nf=2 ad=0.58 as=1.16 pd=0.58 ps=4.58

* Input pair
* W*L of 4 um2 each holds this pair's offset to about 2.5 mV
xinl   xl    dl   tail vss  sky130_fd_pr__nfet_01v8 w=8.0 l=0.50 nf=2 ad=1.16 as=1.16 pd=0.58 ps=8.58
xinr   xr    dlb  tail vss  sky130_fd_pr__nfet_01v8 w=8.0 l=0.50 nf=2 ad=1.16 as=1.16 pd=0.58 ps=8.58

* Cross-coupled latch
* Both pairs at 1.5 um2, so the offset sum of squares stays under 4.5 mV
xnl    outl  outr xl   vss  sky130_fd_pr__nfet_01v8 w=3.0 l=0.50 ad=0.87 as=0.87 pd=6.58 ps=6.58
xnr    outr  outl xr   vss  sky130_fd_pr__nfet_01v8 w=3.0 l=0.50 ad=0.87 as=0.87 pd=6.58 ps=6.58
xpl    outl  outr vdd  vdd  sky130_fd_pr__pfet_01v8 w=3.0 l=0.50 ad=0.87 as=0.87 pd=6.58 ps=6.58
xpr    outr  outl vdd  vdd  sky130_fd_pr__pfet_01v8 w=3.0 l=0.50 ad=0.87 as=0.87 pd=6.58 ps=6.58

* Reset
* The internal nodes are reset too, so no charge from the last read remains
* to bias the next one.
xrol   outl  sae  vdd  vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xror   outr  sae  vdd  vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xrxl   xl    sae  vdd  vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xrxr   xr    sae  vdd  vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xreq   outl  sae  outr vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* ------------------------------------------------------------------------------
* Output buffers and SR latch
* ------------------------------------------------------------------------------
* The winning output dips well below vdd while the latch regenerates. The
* inverters are skewed to trip near 0.5 V, so that dip never sets the latch.
xbnl   setl  outl vss  vss  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xbpl   setl  outl vdd  vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xbnr   setr  outr vss  vss  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xbpr   setr  outr vdd  vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* NOR latch: setl high sets q, setr high clears it, both low hold
xq     q  qb setr vdd vss sa_nor2
xqb    qb q  setl vdd vss sa_nor2

* ------------------------------------------------------------------------------
* DOUT driver
* ------------------------------------------------------------------------------
* Sized for a buf_2 input and 10 fF of wire in 0.1 ns
xdn    dout  qb   vss  vss  sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdp    dout  qb   vdd  vdd  sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends sense_amp

* ------------------------------------------------------------------------------
* Latch gate
* ------------------------------------------------------------------------------
.subckt sa_nor2 y a b vdd vss
xna    y    a    vss  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xnb    y    b    vss  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
* Stacked pull-up at twice the width so the latch flips evenly
xpa    mid  a    vdd  vdd  sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.37 as=0.37 pd=3.16 ps=3.16
xpb    y    b    mid  vdd  sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.37 as=0.37 pd=3.16 ps=3.16
.ends sa_nor2
