* ==============================================================================
* precharge.sp  Restore times of the column and the data-line pair
* ==============================================================================
.control
let half_v = v(vdd)[0] / 2
let full_v = v(vdd)[0] - 0.01
meas tran pre_on when v(pre_b)=$&half_v fall=1 from=1n to=2n

* Restore of each line to within 10 mV of the supply, the later of a pair
meas tran bl_up  when v(bl)=$&full_v  rise=1 from=$&pre_on to=8n
meas tran blb_up when v(blb)=$&full_v rise=1 from=$&pre_on to=8n
meas tran dl_up  when v(dl)=$&full_v  rise=1 from=$&pre_on to=8n
meas tran dlb_up when v(dlb)=$&full_v rise=1 from=$&pre_on to=8n

let col_up = bl_up
if blb_up > bl_up
  let col_up = blb_up
end
let restore_ns = (col_up - pre_on) * 1e9
print restore_ns

let pair_up = dl_up
if dlb_up > dl_up
  let pair_up = dlb_up
end
let restore_ns = (pair_up - pre_on) * 1e9
print restore_ns
.endc
