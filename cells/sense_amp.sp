* ==============================================================================
* sense_amp.sp  Current-latch sense amplifier, SR latch, DOUT driver
* ==============================================================================
* Junction areas count every contacted diffusion as drawn, 0.29 um wide
* (ad = strips*w*0.29, pd = strips*2*(w+0.29)), because the layout draws each
* device as separate units with no shared diffusion between units.

* ------------------------------------------------------------------------------
* Latch-type sense amplifier
* ------------------------------------------------------------------------------
* outl falls when dl is the higher line, so a read of 1 pulls outl low.
.subckt sense_amp dl dlb sae dout vdd vss

* Tail
* Six 2 um units; more current than the pair needs so the common-mode fall
* of outl and outr takes about 70 ps at tt
xtail  tail  sae  vss  vss  sky130_fd_pr__nfet_01v8 w=12.0 l=0.15 nf=6 ad=3.48 as=3.48 pd=27.48 ps=27.48

* Input pair
* W*L of 8 um2 each, twice the planned 4 um2: the pair sets most of the
* offset, and 4 um2 left 5.0 mV sigma on the slice's load against 4.5 mV
xinl   xl    dl   tail vss  sky130_fd_pr__nfet_01v8 w=16.0 l=0.50 nf=8 ad=2.32 as=4.64 pd=18.32 ps=36.64
xinr   xr    dlb  tail vss  sky130_fd_pr__nfet_01v8 w=16.0 l=0.50 nf=8 ad=2.32 as=4.64 pd=18.32 ps=36.64

* Cross-coupled latch
* 1.5 um2 a device at minimum L, the same area as 3/0.5 with 11 times the
* W/L. At L = 0.2 um the extracted latch left a 1 mV split unresolved at
* sf_cold 1.3 ns after SAE.
xnl    outl  outr xl   vss  sky130_fd_pr__nfet_01v8 w=10.0 l=0.15 nf=2 ad=2.9 as=2.9 pd=21.16 ps=21.16
xnr    outr  outl xr   vss  sky130_fd_pr__nfet_01v8 w=10.0 l=0.15 nf=2 ad=2.9 as=2.9 pd=21.16 ps=21.16
xpl    outl  outr vdd  vdd  sky130_fd_pr__pfet_01v8 w=10.0 l=0.15 nf=2 ad=2.9 as=2.9 pd=21.16 ps=21.16
xpr    outr  outl vdd  vdd  sky130_fd_pr__pfet_01v8 w=10.0 l=0.15 nf=2 ad=2.9 as=2.9 pd=21.16 ps=21.16

* Reset
* The internal nodes are reset too, so no charge from the last read remains
* to bias the next one.
xrol   outl  sae  vdd  vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xror   outr  sae  vdd  vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xrxl   xl    sae  vdd  vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xrxr   xr    sae  vdd  vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
* Equaliser at 1.26 um, wide enough that the outl and outr tracks it joins
* can run apart
xreq   outl  sae  outr vdd  sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.10 ps=3.10

* ------------------------------------------------------------------------------
* Output buffers and SR latch
* ------------------------------------------------------------------------------
* Both outputs dip while the latch regenerates, and the loser recovers. The
* inverters are skewed to trip well below mid-supply, under that dip.
xbnl   setl  outl vss  vss  sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.10 ps=3.10
xbpl   setl  outl vdd  vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xbnr   setr  outr vss  vss  sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.10 ps=3.10
xbpr   setr  outr vdd  vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26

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
xna    y    a    vss  vss  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xnb    y    b    vss  vss  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
* Stacked pull-up at twice the width so the latch flips evenly
xpa    mid  a    vdd  vdd  sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
xpb    y    b    mid  vdd  sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
.ends sa_nor2
