bitcell_read: read current and read disturb of one whole bitcell
* ==============================================================================
* bitcell_read.sp  Read current and read disturb of the whole cell
* ==============================================================================

* ------------------------------------------------------------------------------
* Supplies
* ------------------------------------------------------------------------------
vsup   vdd       0 {vdd}
vss    vss       0 0
vbench vdd_bench 0 {vdd}

* ------------------------------------------------------------------------------
* Word line through a kit buffer, loaded as a row
* ------------------------------------------------------------------------------
vwl   wl_in 0 pwl(0 0 0.5n 0 0.6n {vdd})
xbwl  wl_in vss vss vdd_bench vdd_bench wl sky130_fd_sc_hd__buf_2
cwl   wl    0 35f

* ------------------------------------------------------------------------------
* Cell with both bit lines held at the precharge level
* ------------------------------------------------------------------------------
* The bit-line sources stand for a precharged line that the read has not yet
* moved; their currents are the cell's read current.
vbl   bl  0 {vdd}
vblb  blb 0 {vdd}
xcell bl blb wl vdd vss bitcell
.ic v(xcell.q)=0 v(xcell.qb)={vdd}

.control
set num_threads=1
tran 5p 3n
.endc

.include measures/bitcell_read.sp
.end
