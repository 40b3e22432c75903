* ==============================================================================
* model_array.sp  Bit-line, word-line and data-line parameters
* ==============================================================================
.control
meas tran supply find v(vdd) at=4n
let half = supply / 2


* C_BL: charge of a 0.3 V step with the column unselected
meas tran q_bl integ i(vbl0) from=7.9n to=11.9n
let c_bl_ff = abs(q_bl) / 0.3 * 1e15

* C_WL: charge of word line 0 from 0 to vdd
meas tran q_wl integ i(vwl0) from=13.9n to=17.9n
let c_wl_ff = abs(q_wl) / supply * 1e15

* I_PT: read current of cell (0, 0) into bl0 held at vdd
meas tran i_read avg i(vbl0) from=16n to=17.9n
let i_pt_ua = abs(i_read) * 1e6

* R_cell: blb1 from vdd to half after word line 1, with the column unselected
meas tran wl1_on when v(wl1)=$&half rise=1 from=24.5n to=26n
meas tran blb1_half when v(blb1)=$&half fall=1 from=24.5n to=27.5n
let r_cell_kohm = (blb1_half - wl1_on) / (0.6931 * c_bl_ff * 1e-15) / 1e3

* R_PC: blb1 restored from its low level, halfway to vdd
meas tran blb1_low find v(blb1) at=28n
meas tran pre_on when v(pre_b)=$&half fall=1 from=27.5n to=29n
let restore_half = (supply + blb1_low) / 2
meas tran blb1_up when v(blb1)=$&restore_half rise=1 from=27.5n to=32n
let r_pc_kohm = (blb1_up - pre_on) / (0.6931 * c_bl_ff * 1e-15) / 1e3
let v_bl_low_mv = blb1_low * 1000

* C_DL and R_col: the same step with column 0 selected moves dl as well
meas tran q_bl_dl integ i(vbl0) from=36.9n to=45.9n
let c_dl_ff = abs(q_bl_dl) / 0.3 * 1e15 - c_bl_ff
meas tran dl_start find v(xs.dl) at=36.9n
let dl_target = dl_start - 0.3 * 0.6321
meas tran dl_fall when v(xs.dl)=$&dl_target fall=1 from=37n to=45.9n
let r_col_kohm = (dl_fall - 37.01n) / (c_dl_ff * 1e-15) / 1e3

* Loads of one slice on SAE and on pre_b, from the charge of a rising edge
meas tran q_sae integ i(vsae) from=2.9n to=3.9n
let c_sae_ff = abs(q_sae) / supply * 1e15
meas tran q_pre integ i(vpre) from=4.9n to=7.9n
let c_pre_ff = abs(q_pre) / supply * 1e15

* Run end
* avg and integ clip their window to the run without an error, and give
* zero when the run stops before it, so a short run drops every figure.
if vecmax(time) < 45.9n
  echo Error: the run ends before 45.9 ns
  unlet c_sae_ff c_pre_ff c_bl_ff c_wl_ff c_dl_ff i_pt_ua r_cell_kohm r_pc_kohm r_col_kohm v_bl_low_mv
end

print c_sae_ff c_pre_ff
print c_bl_ff c_wl_ff c_dl_ff i_pt_ua r_cell_kohm r_pc_kohm r_col_kohm v_bl_low_mv
.endc
