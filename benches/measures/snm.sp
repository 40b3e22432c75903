* ==============================================================================
* snm.sp  Read noise margin from the butterfly sweep
* ==============================================================================
.control

* Side of the square is the qb distance between the curves along a line,
* read in the upper lobe (offset above 0) and the lower lobe apart.
let side  = v(qb_in) - v(qb_out)
let upper = v(offset) gt 0
let lower = v(offset) lt 0
let snm_upper_mv = 1000 * vecmax(side * upper - (1 - upper))
let snm_lower_mv = 1000 * vecmax(-side * lower - (1 - lower))
let rsnm_mv = snm_upper_mv
if snm_lower_mv < snm_upper_mv
  let rsnm_mv = snm_lower_mv
end

* A lobe that the sweep does not reach would read -1000 mV, so no figure is
* printed for it.
if mean(upper) > 0 and mean(lower) > 0
  print snm_upper_mv snm_lower_mv
  print rsnm_mv
else
  echo "the sweep leaves a lobe without points"
  let rsnm_mv = lobe_without_points
end
.endc
