* ==============================================================================
* model_sense.sp  Sense time, split and energy of one slice
* ==============================================================================
.control
meas tran supply find v(vdd) at=4n
let half = supply / 2
let dout_low = 0.1 * supply
let dout_high = 0.9 * supply

* Each read from SAE at half to DOUT within 10% of its new rail
meas tran sae_2 when v(sae)=$&half rise=1 from=26.5n to=29.5n
meas tran dout_2 when v(dout)=$&dout_low fall=1 from=26.5n to=29.5n
meas tran sae_3 when v(sae)=$&half rise=1 from=46.5n to=49.5n
meas tran dout_3 when v(dout)=$&dout_high rise=1 from=46.5n to=49.5n
meas tran sae_4 when v(sae)=$&half rise=1 from=66.5n to=69.5n
meas tran dout_4 when v(dout)=$&dout_low fall=1 from=66.5n to=69.5n
meas tran sae_5 when v(sae)=$&half rise=1 from=86.5n to=89.5n
meas tran dout_5 when v(dout)=$&dout_high rise=1 from=86.5n to=89.5n
let t_sa_small_ns = max(dout_2 - sae_2, dout_3 - sae_3) * 1e9
let t_sa_large_ns = max(dout_4 - sae_4, dout_5 - sae_5) * 1e9

* Splits at the amplifier's inputs when SAE fires
meas tran dl_2 find v(xs0.dl) when v(sae)=$&half rise=1 from=26.5n to=29.5n
meas tran dlb_2 find v(xs0.dlb) when v(sae)=$&half rise=1 from=26.5n to=29.5n
meas tran dl_4 find v(xs0.dl) when v(sae)=$&half rise=1 from=66.5n to=69.5n
meas tran dlb_4 find v(xs0.dlb) when v(sae)=$&half rise=1 from=66.5n to=69.5n
let split_small_mv = (dlb_2 - dl_2) * 1000
let split_large_mv = (dlb_4 - dl_4) * 1000

* Energy of slice 0 over a 20 ns read cycle at the large split, the mean of a
* fall and a rise of DOUT: the amplifier's firing, its latch and DOUT driver
* with its load, and its reset
meas tran q_fall integ i(vdds) from=66.5n to=86.4n
meas tran q_rise integ i(vdds) from=86.5n to=106.4n
let e_sa_pj = (abs(q_fall) + abs(q_rise)) / 2 * supply * 1e12

* Run end
* avg and integ clip their window to the run without an error, and give
* zero when the run stops before it, so a short run drops every figure.
if vecmax(time) < 106.4n
  echo Error: the run ends before 106.4 ns
  unlet t_sa_small_ns t_sa_large_ns split_small_mv split_large_mv e_sa_pj
end

print t_sa_small_ns t_sa_large_ns split_small_mv split_large_mv e_sa_pj
.endc
