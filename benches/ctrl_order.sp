* ctrl_order.sp  Output order of the watbank controller
* ==============================================================================

* ------------------------------------------------------------------------------
* Supplies
* ------------------------------------------------------------------------------
vdd    vdd    0  pwl(0 0 1n {vdd})
vbench vbench 0  pwl(0 0 1n {vdd})
vss    vss    0  0

* ------------------------------------------------------------------------------
* Inputs
* ------------------------------------------------------------------------------
* Clock held low through the supply ramp, rising edges at 5n, 25n, 45n, 65n
vclk  clk_src  vss  pwl(0 0 5n 0 5.1n {vdd} 15n {vdd} 15.1n 0 25n 0 25.1n {vdd} 35n {vdd} 35.1n 0 45n 0 45.1n {vdd} 55n {vdd} 55.1n 0 65n 0 65.1n {vdd} 75n {vdd} 75.1n 0)
vra0   ra0_src  vss  pwl(0 0 1n 0 7n 0 7.1n {vdd})
vra1   ra1_src  vss  pwl(0 0 1n 0 7n 0 7.1n {vdd} 27n {vdd} 27.1n 0)
vra2   ra2_src  vss  pwl(0 0 1n 0 7n 0 7.1n {vdd})
vra3   ra3_src  vss  pwl(0 0 1n 0 7n 0 7.1n {vdd} 27n {vdd} 27.1n 0)
vca0   ca0_src  vss  pwl(0 0 1n 0 7n 0 7.1n {vdd} 27n {vdd} 27.1n 0)
vca1   ca1_src  vss  pwl(0 0 1n 0 7n 0 7.1n {vdd})
vwe    we_src   vss  pwl(0 0 1n {vdd} 7n {vdd} 7.1n 0 27n 0 27.1n {vdd} 47n {vdd} 47.1n 0)
vdin0  din0_src vss  pwl(0 0 1n {vdd} 7n {vdd} 7.1n 0 27n 0 27.1n {vdd} 47n {vdd} 47.1n 0)
vdin1  din1_src vss  pwl(0 0 1n {vdd} 7n {vdd} 7.1n 0 47n 0 47.1n {vdd})
vdin2  din2_src vss  pwl(0 0 1n {vdd} 7n {vdd} 7.1n 0 27n 0 27.1n {vdd} 47n {vdd} 47.1n 0)
vdin3  din3_src vss  pwl(0 0 1n {vdd} 7n {vdd} 7.1n 0 47n 0 47.1n {vdd})

xb_clk   clk_src  vss vss vbench vbench clk   sky130_fd_sc_hd__buf_2
xb_ra0   ra0_src  vss vss vbench vbench ra0   sky130_fd_sc_hd__buf_2
xb_ra1   ra1_src  vss vss vbench vbench ra1   sky130_fd_sc_hd__buf_2
xb_ra2   ra2_src  vss vss vbench vbench ra2   sky130_fd_sc_hd__buf_2
xb_ra3   ra3_src  vss vss vbench vbench ra3   sky130_fd_sc_hd__buf_2
xb_ca0   ca0_src  vss vss vbench vbench ca0   sky130_fd_sc_hd__buf_2
xb_ca1   ca1_src  vss vss vbench vbench ca1   sky130_fd_sc_hd__buf_2
xb_we    we_src   vss vss vbench vbench we    sky130_fd_sc_hd__buf_2
xb_din0  din0_src vss vss vbench vbench din0  sky130_fd_sc_hd__buf_2
xb_din1  din1_src vss vss vbench vbench din1  sky130_fd_sc_hd__buf_2
xb_din2  din2_src vss vss vbench vbench din2  sky130_fd_sc_hd__buf_2
xb_din3  din3_src vss vss vbench vbench din3  sky130_fd_sc_hd__buf_2

* ------------------------------------------------------------------------------
* Controller
* ------------------------------------------------------------------------------
xctrl clk ra0 ra1 ra2 ra3 ca0 ca1 we din0 din1 din2 din3 done rwl
+     a0 a1 a2 a3 wlen sel0 sel1 sel2 sel3 sel_b0 sel_b1 sel_b2 sel_b3
+     din_q0 din_q1 din_q2 din_q3 wen sae pre_b vdd vss watbank_ctrl

* Output loads
c_pre_b   pre_b   vss  150f
c_sae     sae     vss  30f
c_wen     wen     vss  25f
c_sel0    sel0    vss  25f
c_sel1    sel1    vss  25f
c_sel2    sel2    vss  25f
c_sel3    sel3    vss  25f
c_sel_b0  sel_b0  vss  25f
c_sel_b1  sel_b1  vss  25f
c_sel_b2  sel_b2  vss  25f
c_sel_b3  sel_b3  vss  25f
c_a0      a0      vss  15f
c_a1      a1      vss  15f
c_a2      a2      vss  15f
c_a3      a3      vss  15f
c_din_q0  din_q0  vss  10f
c_din_q1  din_q1  vss  10f
c_din_q2  din_q2  vss  10f
c_din_q3  din_q3  vss  10f
c_wlen    wlen    vss  10f

* ------------------------------------------------------------------------------
* Decoder and replica stand-ins
* ------------------------------------------------------------------------------
* rwl follows wlen by about one decoder delay. done follows rwl by about the
* replica fall in reads and writes alike, so the controller must mask it in writes.
xrwl1  wlen  vss vss vdd vdd rwl_1 sky130_fd_sc_hd__dlygate4sd1_1
xrwl2  rwl_1 vss vss vdd vdd rwl_2 sky130_fd_sc_hd__dlygate4sd1_1
xrwl3  rwl_2 vss vss vdd vdd rwl   sky130_fd_sc_hd__buf_2
xdone1 rwl    vss vss vdd vdd done_1 sky130_fd_sc_hd__dlygate4sd3_1
xdone2 done_1 vss vss vdd vdd done   sky130_fd_sc_hd__buf_2
c_rwl   rwl  vss  10f
c_done  done vss  5f

.csparam half={vdd/2}

* ------------------------------------------------------------------------------
* Run and measures
* ------------------------------------------------------------------------------
.control
set num_threads=1
save clk wlen rwl wen done sae pre_b a0 a1 a2 a3 sel0 sel1 sel2 sel3 sel_b0 sel_b1 sel_b2 sel_b3 din_q0 din_q1 din_q2 din_q3
tran 5p 80n 0 50p
set h = "$&half"

let order_ps = 1e9
let clk_q_ns = 0
let wlen_ns = 0

* access 2: a0 a1 a2 a3 sel0 sel3 sel_b0 sel_b3 din_q0 din_q1 din_q2 din_q3
meas tran clk2 when v(clk)=$h rise=1 td=24n
meas tran wlen2 when v(wlen)=$h rise=1 td=24n
let last = clk2
meas tran s_a0 when v(a0)=$h cross=last from=24n to=34n
if s_a0 > last
  let last = s_a0
end
meas tran s_a1 when v(a1)=$h cross=last from=24n to=34n
if s_a1 > last
  let last = s_a1
end
meas tran s_a2 when v(a2)=$h cross=last from=24n to=34n
if s_a2 > last
  let last = s_a2
end
meas tran s_a3 when v(a3)=$h cross=last from=24n to=34n
if s_a3 > last
  let last = s_a3
end
meas tran s_sel0 when v(sel0)=$h cross=last from=24n to=34n
if s_sel0 > last
  let last = s_sel0
end
meas tran s_sel3 when v(sel3)=$h cross=last from=24n to=34n
if s_sel3 > last
  let last = s_sel3
end
meas tran s_sel_b0 when v(sel_b0)=$h cross=last from=24n to=34n
if s_sel_b0 > last
  let last = s_sel_b0
end
meas tran s_sel_b3 when v(sel_b3)=$h cross=last from=24n to=34n
if s_sel_b3 > last
  let last = s_sel_b3
end
meas tran s_din_q0 when v(din_q0)=$h cross=last from=24n to=34n
if s_din_q0 > last
  let last = s_din_q0
end
meas tran s_din_q1 when v(din_q1)=$h cross=last from=24n to=34n
if s_din_q1 > last
  let last = s_din_q1
end
meas tran s_din_q2 when v(din_q2)=$h cross=last from=24n to=34n
if s_din_q2 > last
  let last = s_din_q2
end
meas tran s_din_q3 when v(din_q3)=$h cross=last from=24n to=34n
if s_din_q3 > last
  let last = s_din_q3
end
let order = (wlen2 - last) * 1e12
if order < order_ps
  let order_ps = order
end
if (last - clk2) * 1e9 > clk_q_ns
  let clk_q_ns = (last - clk2) * 1e9
end
if (wlen2 - clk2) * 1e9 > wlen_ns
  let wlen_ns = (wlen2 - clk2) * 1e9
end

* access 3: a1 a3 sel2 sel3 sel_b2 sel_b3 din_q0 din_q2
meas tran clk3 when v(clk)=$h rise=1 td=44n
meas tran wlen3 when v(wlen)=$h rise=1 td=44n
let last = clk3
meas tran s_a1 when v(a1)=$h cross=last from=44n to=54n
if s_a1 > last
  let last = s_a1
end
meas tran s_a3 when v(a3)=$h cross=last from=44n to=54n
if s_a3 > last
  let last = s_a3
end
meas tran s_sel2 when v(sel2)=$h cross=last from=44n to=54n
if s_sel2 > last
  let last = s_sel2
end
meas tran s_sel3 when v(sel3)=$h cross=last from=44n to=54n
if s_sel3 > last
  let last = s_sel3
end
meas tran s_sel_b2 when v(sel_b2)=$h cross=last from=44n to=54n
if s_sel_b2 > last
  let last = s_sel_b2
end
meas tran s_sel_b3 when v(sel_b3)=$h cross=last from=44n to=54n
if s_sel_b3 > last
  let last = s_sel_b3
end
meas tran s_din_q0 when v(din_q0)=$h cross=last from=44n to=54n
if s_din_q0 > last
  let last = s_din_q0
end
meas tran s_din_q2 when v(din_q2)=$h cross=last from=44n to=54n
if s_din_q2 > last
  let last = s_din_q2
end
let order = (wlen3 - last) * 1e12
if order < order_ps
  let order_ps = order
end
if (last - clk3) * 1e9 > clk_q_ns
  let clk_q_ns = (last - clk3) * 1e9
end
if (wlen3 - clk3) * 1e9 > wlen_ns
  let wlen_ns = (wlen3 - clk3) * 1e9
end

* access 4: din_q0 din_q1 din_q2 din_q3
meas tran clk4 when v(clk)=$h rise=1 td=64n
meas tran wlen4 when v(wlen)=$h rise=1 td=64n
let last = clk4
meas tran s_din_q0 when v(din_q0)=$h cross=last from=64n to=74n
if s_din_q0 > last
  let last = s_din_q0
end
meas tran s_din_q1 when v(din_q1)=$h cross=last from=64n to=74n
if s_din_q1 > last
  let last = s_din_q1
end
meas tran s_din_q2 when v(din_q2)=$h cross=last from=64n to=74n
if s_din_q2 > last
  let last = s_din_q2
end
meas tran s_din_q3 when v(din_q3)=$h cross=last from=64n to=74n
if s_din_q3 > last
  let last = s_din_q3
end
let order = (wlen4 - last) * 1e12
if order < order_ps
  let order_ps = order
end
if (last - clk4) * 1e9 > clk_q_ns
  let clk_q_ns = (last - clk4) * 1e9
end
if (wlen4 - clk4) * 1e9 > wlen_ns
  let wlen_ns = (wlen4 - clk4) * 1e9
end

* wen after rwl in writes
let wen_after_rwl_ps = 1e9
meas tran rwl1 when v(rwl)=$h rise=1 td=4n
meas tran wen1 when v(wen)=$h rise=1 td=4n
if (wen1 - rwl1) * 1e12 < wen_after_rwl_ps
  let wen_after_rwl_ps = (wen1 - rwl1) * 1e12
end
meas tran rwl3 when v(rwl)=$h rise=1 td=44n
meas tran wen3 when v(wen)=$h rise=1 td=44n
if (wen3 - rwl3) * 1e12 < wen_after_rwl_ps
  let wen_after_rwl_ps = (wen3 - rwl3) * 1e12
end

* done is masked in writes and ends the word line in reads
let sae_write_mv = 0
let read_wlen_ns = 0
meas tran sae_max1 max v(sae) from=5n to=25n
if sae_max1 * 1e3 > sae_write_mv
  let sae_write_mv = sae_max1 * 1e3
end
meas tran wlen_fall2 when v(wlen)=$h fall=1 td=24n
if (wlen_fall2 - clk2) * 1e9 > read_wlen_ns
  let read_wlen_ns = (wlen_fall2 - clk2) * 1e9
end
meas tran sae_max3 max v(sae) from=45n to=65n
if sae_max3 * 1e3 > sae_write_mv
  let sae_write_mv = sae_max3 * 1e3
end
meas tran wlen_fall4 when v(wlen)=$h fall=1 td=64n
if (wlen_fall4 - clk4) * 1e9 > read_wlen_ns
  let read_wlen_ns = (wlen_fall4 - clk4) * 1e9
end

echo order_ps = $&order_ps
echo clk_q_ns = $&clk_q_ns
echo wlen_ns = $&wlen_ns
echo wen_after_rwl_ps = $&wen_after_rwl_ps
echo sae_write_mv = $&sae_write_mv
echo read_wlen_ns = $&read_wlen_ns
.endc

.end
