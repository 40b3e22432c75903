* ==============================================================================
* leakage.sp  Idle supply current, per bit and by block
* ==============================================================================
* The bit lines' current through the idle cells enters through the slices'
* precharge, so it shows as the array's vss current less its vdd current, and
* the slices' own devices draw the rest of the slices' share.
.control
meas tran idle_current  avg i(vdd)              from=200n to=220n
meas tran ctrl_current  avg i(v.xdut.vm_ctrl)  from=200n to=220n
meas tran dec_current   avg i(v.xdut.vm_dec)   from=200n to=220n
meas tran cell_current  avg i(v.xdut.vm_array) from=200n to=220n
meas tran avss_current  avg i(v.xdut.vm_avss)  from=200n to=220n
meas tran slice_current avg i(v.xdut.vm_slice) from=200n to=220n
meas tran sa_current    avg i(v.xdut.vm_sa)    from=200n to=220n
meas tran rep_current   avg i(v.xdut.vm_rep)   from=200n to=220n

let leak_na_per_bit   = -idle_current / 256 * 1e9
let leak_ctrl_na      = ctrl_current * 1e9
let leak_dec_na       = dec_current * 1e9
let leak_cells_na     = cell_current * 1e9
let leak_bitlines_na  = (avss_current - cell_current) * 1e9
let leak_slice_own_na = (slice_current - avss_current + cell_current) * 1e9
let leak_sa_na        = sa_current * 1e9
let leak_rep_na       = rep_current * 1e9

* Run end
* avg and integ clip their window to the run without an error, and give
* zero when the run stops before it, so a short run drops every figure.
if vecmax(time) < 220n
  echo Error: the run ends before 220 ns
  unlet leak_na_per_bit leak_ctrl_na leak_dec_na leak_cells_na leak_bitlines_na leak_slice_own_na leak_sa_na leak_rep_na
end

print leak_na_per_bit
print leak_ctrl_na leak_dec_na leak_cells_na leak_bitlines_na leak_slice_own_na leak_sa_na leak_rep_na
.endc
