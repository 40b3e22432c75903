snm: bitcell read butterfly by the Seevinck method, and read current
* ==============================================================================
* snm.sp  Bitcell read margin and read current
* ==============================================================================

* ------------------------------------------------------------------------------
* Supply and read bias
* ------------------------------------------------------------------------------
vsup  vdd 0 {vdd}
vss   vss 0 0

* ------------------------------------------------------------------------------
* Butterfly
* ------------------------------------------------------------------------------
* Each lobe is searched along lines q - qb = offset. The sweep runs on a
* normalised source, since a .dc range cannot take {vdd}. The two E sources
* close each half on the line, a loop with gain below one, so every point has
* exactly one solution.
vsweep  sweep  0  0
eoffset offset 0  sweep 0 {vdd}

xhq   qb_in   q_out  vdd vdd vdd vss bitcell_half
eqb   qb_in   0      q_out offset 1

xhqb  q_in    qb_out vdd vdd vdd vss bitcell_half
eq    q_in    offset qb_out 0 1

* ------------------------------------------------------------------------------
* Read current
* ------------------------------------------------------------------------------
vbl   bl  0 {vdd}
vblb  blb 0 {vdd}
xcell bl blb vdd vdd vss bitcell
.nodeset v(xcell.q)=0 v(xcell.qb)={vdd}

.control
set num_threads=1

op
let icell_ua = -(i(vbl) + i(vblb)) * 1e6
print icell_ua

dc vsweep -1 1 0.002

* Transfer curves for the datasheet's butterfly plot, into the run's own folder
set wr_singlescale
set wr_vecnames
wrdata butterfly.txt v(q_out) v(qb_in) v(q_in) v(qb_out)
.endc

* Lobes of the butterfly
.include measures/snm.sp

.end
