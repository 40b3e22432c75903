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
* Two 2 um units. A third of the old 12 um adds about 35 ps to the sense at
* tt and takes 11 fF off SAE.
xtail  tail  sae  vss  vss  sky130_fd_pr__nfet_01v8 w=4.0 l=0.15 nf=2 ad=1.16 as=1.16 pd=9.16 ps=9.16

* Input pair
* W*L of 8 um2 each: the pair sets most of the offset, and 4 um2 left 5.0 mV
* sigma on the slice's load against 4.5 mV. At 8/1.0 the same area gave
* 4.9 against 4.4 mV with a 4/0.15 latch and a sense 85 ps slower.
xinl   xl    dl   tail vss  sky130_fd_pr__nfet_01v8 w=16.0 l=0.50 nf=8 ad=2.32 as=4.64 pd=18.32 ps=36.64
xinr   xr    dlb  tail vss  sky130_fd_pr__nfet_01v8 w=16.0 l=0.50 nf=8 ad=2.32 as=4.64 pd=18.32 ps=36.64

* Cross-coupled latch
* NMOS at 12/0.15 in two 6 um units. The latch NMOS set most of the offset at
* the slow, hot corner, where a shift of their threshold moves the flip point
* by about 0.7 of its size. Twice the width takes their mismatch from 5.8 to
* 3.8 mV a device. A longer gate matched better but left the latch unresolved
* 1.3 ns after SAE at sf_cold. The PMOS restore the high side only once the
* NMOS have decided, and their mismatch moves the flip point by under a
* fiftieth of its size.
xnl    outl  outr xl   vss  sky130_fd_pr__nfet_01v8 w=12.0 l=0.15 nf=2 ad=3.48 as=3.48 pd=25.16 ps=25.16
xnr    outr  outl xr   vss  sky130_fd_pr__nfet_01v8 w=12.0 l=0.15 nf=2 ad=3.48 as=3.48 pd=25.16 ps=25.16
xpl    outl  outr vdd  vdd  sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 nf=2 ad=0.58 as=0.58 pd=5.16 ps=5.16
xpr    outr  outl vdd  vdd  sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 nf=2 ad=0.58 as=0.58 pd=5.16 ps=5.16

* Reset
* Minimum width. The output resets hold outl and outr at vdd between reads.
* xl and xr are not charged to vdd. The equaliser ties them together while
* the latch NMOS raise them from the reset outputs, so the next read starts
* with them level. They settle slowest at sf_cold, where the flip point still
* moves by about 5 mV with the last read's data.
xrol   outl  sae  vdd  vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xror   outr  sae  vdd  vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xeq    xl    sae  xr   vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* ------------------------------------------------------------------------------
* Output buffers and SR latch
* ------------------------------------------------------------------------------
* Both outputs dip while the latch regenerates, and the loser recovers. The
* inverters trip below mid-supply, under that dip, with equal widths; 0.84 um
* is the least that the drawn column takes a strap and a rail contact on.
xbnl   setl  outl vss  vss  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xbpl   setl  outl vdd  vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xbnr   setr  outr vss  vss  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xbpr   setr  outr vdd  vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26

* NOR latch: setl high sets q, setr high clears it, both low hold
xq     q  qb setr vdd vss sa_nor2
xqb    qb q  setl vdd vss sa_nor2

* ------------------------------------------------------------------------------
* DOUT driver
* ------------------------------------------------------------------------------
* A buf_2 input and 10 fF of wire, about 0.1 ns from q at tt. The PMOS at
* 1.68/0.18 has half as much again the drive of 0.84/0.15, which the rising
* edge after a late decision needs at ss, 1.62 V, -40 C, and off at ff and
* 105 C it leaks 4 nA where 0.84/0.15 leaks 75 nA.
xdn    dout  qb   vss  vss  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xdp    dout  qb   vdd  vdd  sky130_fd_pr__pfet_01v8 w=1.68 l=0.18 ad=0.487 as=0.487 pd=3.94 ps=3.94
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
