# ==============================================================================
# snm.tcl  Known butterfly lobes for the noise-margin measure
# ==============================================================================
# Each case: name, the qb gap between the curves in the upper lobe and in the
# lower lobe as functions of the offset o (V), the sweep, and the expected
# snm_upper_mv, snm_lower_mv and rsnm_mv, or "error" where the run must fail.
# The sweep is scaled by 1.8 V as in the bench, so every 0.0036 V of offset is
# a sweep point, and each parabola peaks on a point (0.36 V and -0.504 V).
# The lower lobe opens where the gap is negative, so its curve is written
# with a minus sign.

set sweep_full "-1 1 0.002"
set sweep_half "0 1 0.002"

set cases [list \
    [list upper_smaller "0.150 - 2*(o - 0.36)^2" "-(0.210 - 2*(o + 0.504)^2)" \
        $sweep_full 150 210 150] \
    [list lower_smaller "0.230 - 2*(o - 0.36)^2" "-(0.120 - 2*(o + 0.504)^2)" \
        $sweep_full 230 120 120] \
    [list closed_lower  "0.180 - 2*(o - 0.36)^2" "0.050" \
        $sweep_full 180 -50 -50] \
    [list missing_curve "0.150 - 2*(o - 0.36)^2" "-(0.210 - 2*(o + 0.504)^2)" \
        $sweep_full error error error] \
    [list one_lobe_sweep "0.150 - 2*(o - 0.36)^2" "-(0.210 - 2*(o + 0.504)^2)" \
        $sweep_half error error error] \
]
