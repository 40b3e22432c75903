* ==============================================================================
* bitcell_read.sp  Read current and read disturb of one cell
* ==============================================================================
* The bit-line source carries the cell current out of bl, so it reads negative.
.control
meas tran ibl_a    find i(vbl) at=2.5n
meas tran q_max_v  max  v(xcell.q) from=0.5n to=3n
meas tran qb_end_v find v(xcell.qb) at=2.9n
let iread_ua  = -ibl_a * 1e6
let q_peak_mv = q_max_v * 1000
let qb_end_mv = qb_end_v * 1000
print iread_ua q_peak_mv qb_end_mv
.endc
