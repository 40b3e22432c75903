watbank model bench: clock to word line, replica window and sense enable
* ==============================================================================
* path.sp  Controller, row decoder and replica on their loads
* ==============================================================================

* ------------------------------------------------------------------------------
* Supplies
* ------------------------------------------------------------------------------
* The blocks power up from a ramp with the clock held low.
vdd    vdd    0  pwl(0 0 2n {vdd})
vss    vss    0  0
vbench vbench 0  {vdd}

.subckt bench_driver in out vbench
xbuf in 0 0 vbench vbench out sky130_fd_sc_hd__buf_2
.ends bench_driver

* ------------------------------------------------------------------------------
* Inputs through buf_2 on the bench supply
* ------------------------------------------------------------------------------
* Cycle 1 reads row 15 word 3, cycle 2 writes row 14 word 3, cycle 3 reads
* row 15 again. Inputs change 2 ns after each rising edge.
vclk clk_in 0 pulse(0 {vdd} 20n 0.1n 0.1n 9.9n 20n)
vra0 ra0_in 0 pwl(0 {vdd} 22n {vdd} 22.1n 0 42n 0 42.1n {vdd})
vwe  we_in  0 pwl(0 0 22n 0 22.1n {vdd} 42n {vdd} 42.1n 0)
xclk clk_in clk vbench bench_driver
xra0 ra0_in ra0 vbench bench_driver
xwe  we_in  we  vbench bench_driver
vra1 ra1 0 {vdd}
vra2 ra2 0 {vdd}
vra3 ra3 0 {vdd}
vca0 ca0 0 {vdd}
vca1 ca1 0 {vdd}
vdin0 din0 0 0
vdin1 din1 0 0
vdin2 din2 0 0
vdin3 din3 0 0

* ------------------------------------------------------------------------------
* Controller, row decoder and replica column, as in the macro
* ------------------------------------------------------------------------------
xctrl clk ra0 ra1 ra2 ra3 ca0 ca1 we din0 din1 din2 din3 stop rwl
+ a0 a1 a2 a3 wlen sel0 sel1 sel2 sel3 sel_b0 sel_b1 sel_b2 sel_b3
+ din_q0 din_q1 din_q2 din_q3 wen we_q pre_b vdd vss watbank_ctrl

xdec a0 a1 a2 a3 wlen stop_b wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9
+ wl10 wl11 wl12 wl13 wl14 wl15 rwl vdd vss row_decoder

xrep rwl wlen we_q sae stop stop_b vdd vss replica

* ------------------------------------------------------------------------------
* Loads
* ------------------------------------------------------------------------------
* Word lines carry C_WL of the array bench; SAE and pre_b carry four slices
* as the sense bench measured them, beside the macro's estimated wire.
cwl0  wl0  vss {cwl}
cwl1  wl1  vss {cwl}
cwl2  wl2  vss {cwl}
cwl3  wl3  vss {cwl}
cwl4  wl4  vss {cwl}
cwl5  wl5  vss {cwl}
cwl6  wl6  vss {cwl}
cwl7  wl7  vss {cwl}
cwl8  wl8  vss {cwl}
cwl9  wl9  vss {cwl}
cwl10 wl10 vss {cwl}
cwl11 wl11 vss {cwl}
cwl12 wl12 vss {cwl}
cwl13 wl13 vss {cwl}
cwl14 wl14 vss {cwl}
cwl15 wl15 vss {cwl}
csae  sae   vss {4*csae + 2f}
cpre  pre_b vss {4*cpre + 3f}

* The controller's lines as four extracted slices load them (line metal and
* gates, about 11, 8, 16 and 14 fF a slice on sel, sel_b, wen and din), plus
* the routes of the macro's top level
csel0   sel0   vss 47f
csel1   sel1   vss 47f
csel2   sel2   vss 47f
csel3   sel3   vss 47f
cselb0  sel_b0 vss 35f
cselb1  sel_b1 vss 35f
cselb2  sel_b2 vss 35f
cselb3  sel_b3 vss 35f
cwen    wen    vss 67f
cdin0   din_q0 vss 17f
cdin1   din_q1 vss 20f
cdin2   din_q2 vss 22f
cdin3   din_q3 vss 25f
ca0     a0     vss 5f
ca1     a1     vss 5f
ca2     a2     vss 5f
ca3     a3     vss 5f
cwlen   wlen   vss 18f
crwl    rwl    vss 45f
cstop   stop   vss 14f
cstopb  stop_b vss 14f
cweq    we_q   vss 14f

* ------------------------------------------------------------------------------
* Run and measures
* ------------------------------------------------------------------------------
* Every event is searched inside its own cycle, so one that is missing voids
* the run instead of taking the next cycle's.
.control
set num_threads=1
save v(vdd) i(vdd) v(clk) v(wlen) v(wl14) v(wl15) v(rwl) v(sae)
save v(xrep.rbl) v(xrep.rdl) v(xrep.s1) v(xrep.done_b)
save @m.xrep.xc0.xpg.msky130_fd_pr__nfet_01v8[id] @m.xrep.xc1.xpg.msky130_fd_pr__nfet_01v8[id]
save @m.xrep.xc2.xpg.msky130_fd_pr__nfet_01v8[id]
tran 0.01n 80n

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
let i_rep = @m.xrep.xc0.xpg.msky130_fd_pr__nfet_01v8[id] + @m.xrep.xc1.xpg.msky130_fd_pr__nfet_01v8[id] + @m.xrep.xc2.xpg.msky130_fd_pr__nfet_01v8[id]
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

print t_ck_ns t_dec_ns t_skew_ns t_rep_ns t_inv_ns t_chain_ns t_wl_read_ns t_wl_write_ns
print v_trip e_path_read_pj e_path_write_pj c_rbl_ff c_rdl_ff
.endc
.end
