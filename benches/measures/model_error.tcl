# ==============================================================================
# model_error.tcl  Model figure against its transistor figure
# ==============================================================================

# Error in percent of the transistor figure, which must be a positive number
proc error_pct {model transistor} {
    if {![string is double -strict $transistor] || $transistor <= 0} {
        error "no transistor figure to compare with ($transistor)"
    }
    if {![string is double -strict $model]} {
        error "no model figure to compare ($model)"
    }
    expr {100.0 * abs($model - $transistor) / $transistor}
}
