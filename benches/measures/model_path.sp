* ==============================================================================
* model_path.sp  Clock-to-word-line path, replica window and its lines
* ==============================================================================
.control
meas tran supply find v(vdd) at=10n
let half = supply / 2
let tenth = supply / 10

* Reads in cycles 1 and 3. The replica line has reached the first
* inverter's trip level once that inverter's output leaves its rail.
meas tran clk_1 when v(clk)=$&half rise=1 from=19n to=22n
meas tran wlen_1 when v(wlen)=$&half rise=1 from=20n to=30n
meas tran wl_1 when v(wl15)=$&half rise=1 from=20n to=30n
meas tran wl_off_1 when v(wl15)=$&half fall=1 from=20n to=30n
meas tran rwl_1 when v(rwl)=$&half rise=1 from=20n to=30n
meas tran done_1 when v(xrep.done_b)=$&half fall=1 from=20n to=30n
meas tran sae_1 when v(sae)=$&half rise=1 from=20n to=30n
meas tran start_1 when v(xrep.s1)=$&tenth rise=1 from=20n to=30n
meas tran trip_1 find v(xrep.rbl) when v(xrep.s1)=$&tenth rise=1 from=20n to=30n

meas tran clk_3 when v(clk)=$&half rise=1 from=59n to=62n
meas tran wlen_3 when v(wlen)=$&half rise=1 from=60n to=70n
meas tran wl_3 when v(wl15)=$&half rise=1 from=60n to=70n
meas tran wl_off_3 when v(wl15)=$&half fall=1 from=60n to=70n
meas tran rwl_3 when v(rwl)=$&half rise=1 from=60n to=70n
meas tran done_3 when v(xrep.done_b)=$&half fall=1 from=60n to=70n
meas tran sae_3 when v(sae)=$&half rise=1 from=60n to=70n
meas tran start_3 when v(xrep.s1)=$&tenth rise=1 from=60n to=70n
meas tran trip_3 find v(xrep.rbl) when v(xrep.s1)=$&tenth rise=1 from=60n to=70n

let t_ck_ns = max(wlen_1 - clk_1, wlen_3 - clk_3) * 1e9
let t_dec_ns = max(wl_1 - wlen_1, wl_3 - wlen_3) * 1e9
let t_skew_ns = max(rwl_1 - wl_1, rwl_3 - wl_3) * 1e9
let t_rep_ns = max(start_1 - rwl_1, start_3 - rwl_3) * 1e9
let t_inv_ns = max(done_1 - start_1, done_3 - start_3) * 1e9
let t_chain_ns = max(sae_1 - done_1, sae_3 - done_3) * 1e9
let t_wl_read_ns = max(wl_off_1 - wl_1, wl_off_3 - wl_3) * 1e9
let v_trip = min(trip_1, trip_3)

* Replica line capacitances from the charge that its k cells draw in the
* read of cycle 3, up to the trip and up to the word line's fall. The
* replica's mux gate holds most of the data line back until the trip, so the
* two instants give the bit line and the data line apart.
meas tran rwl_off_3 when v(rwl)=$&half fall=1 from=60n to=70n
meas tran q_trip integ i_rep from=$&rwl_3 to=$&start_3
meas tran q_full integ i_rep from=$&rwl_3 to=$&rwl_off_3
meas tran rbl_on find v(xrep.rbl) at=$&rwl_3
meas tran rdl_on find v(xrep.rdl) at=$&rwl_3
meas tran rbl_trip find v(xrep.rbl) at=$&start_3
meas tran rdl_trip find v(xrep.rdl) at=$&start_3
meas tran rbl_off find v(xrep.rbl) at=$&rwl_off_3
meas tran rdl_off find v(xrep.rdl) at=$&rwl_off_3
let fall_bl_trip = rbl_on - rbl_trip
let fall_dl_trip = rdl_on - rdl_trip
let fall_bl_full = rbl_on - rbl_off
let fall_dl_full = rdl_on - rdl_off
let determinant = fall_bl_trip * fall_dl_full - fall_dl_trip * fall_bl_full
let c_rbl_ff = (q_trip * fall_dl_full - q_full * fall_dl_trip) / determinant * 1e15
let c_rdl_ff = (q_full * fall_bl_trip - q_trip * fall_bl_full) / determinant * 1e15

* Write in cycle 2: word-line pulse
meas tran wl_2 when v(wl14)=$&half rise=1 from=40n to=50n
meas tran wl_off_2 when v(wl14)=$&half fall=1 from=40n to=59n
let t_wl_write_ns = (wl_off_2 - wl_2) * 1e9

* Energy of the controller, decoder and replica in a write and in a read
meas tran q_write integ i(vdd) from=40n to=60n
meas tran q_read integ i(vdd) from=60n to=80n
let e_path_write_pj = abs(q_write) * supply * 1e12
let e_path_read_pj = abs(q_read) * supply * 1e12

* Run end
* avg and integ clip their window to the run without an error, and give
* zero when the run stops before it, so a short run drops every figure.
if vecmax(time) < 80n
  echo Error: the run ends before 80 ns
  unlet t_ck_ns t_dec_ns t_skew_ns t_rep_ns t_inv_ns t_chain_ns t_wl_read_ns t_wl_write_ns
  unlet v_trip e_path_read_pj e_path_write_pj c_rbl_ff c_rdl_ff
end

print t_ck_ns t_dec_ns t_skew_ns t_rep_ns t_inv_ns t_chain_ns t_wl_read_ns t_wl_write_ns
print v_trip e_path_read_pj e_path_write_pj c_rbl_ff c_rdl_ff
.endc
