* ==============================================================================
* bitcell_write.sp  Flip time and end level of both writes
* ==============================================================================
.control
let half_v = v(vdd)[0] / 2
let split  = v(xcell.qb) - v(xcell.q)

* ------------------------------------------------------------------------------
* Write 0: word line on to q crossing qb, inside the pulse
* ------------------------------------------------------------------------------
meas tran wl_on0  when v(wl)=$&half_v rise=1 from=1n to=4n
meas tran wl_off0 when v(wl)=$&half_v fall=1 from=1n to=4n
meas tran cross0  when split=0 rise=1 from=$&wl_on0 to=$&wl_off0
let flip_ns = (cross0 - wl_on0) * 1e9
print flip_ns

* Level 2.5 ns after the word line falls, so a cell that flipped back is seen
meas tran low0_v find v(xcell.q) at=5.8n
let low_end_mv = low0_v * 1000
print low_end_mv

* ------------------------------------------------------------------------------
* Write 1: the same, with qb written to 0
* ------------------------------------------------------------------------------
meas tran wl_on1  when v(wl)=$&half_v rise=1 from=6n to=9n
meas tran wl_off1 when v(wl)=$&half_v fall=1 from=6n to=9n
meas tran cross1  when split=0 fall=1 from=$&wl_on1 to=$&wl_off1
let flip_ns = (cross1 - wl_on1) * 1e9
print flip_ns

meas tran low1_v find v(xcell.qb) at=10.8n
let low_end_mv = low1_v * 1000
print low_end_mv
.endc
