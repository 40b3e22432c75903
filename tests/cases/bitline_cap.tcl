# ==============================================================================
# bitline_cap.tcl  Known capacitances and logs for the bit-line split
# ==============================================================================
# Split cases: name, capacitances in fF of the full, no_wire, no_access and
# no_junction runs, then the expected {figure value tolerance} or "error".
# Figures are printed to four digits, and the tolerances allow for that. The
# tt case holds the c_ff of the four runs at tt of the CI run at 2c2e722 and
# the figures that run printed.

set split_cases {
    {distinct {20 12 9 5} {
        {cbl_ff 20 0.001} {cbl_junction_ff 7 0.001} {cbl_metal_ff 8 0.001}
        {cbl_other_ff 5 0.001} {access_junction_ff 3 0.001} {metal_over_access 2.667 0.001}}}
    {tt_runs {15.023069692 7.5128069356 5.2451405689 3.75726961} {
        {cbl_ff 15.02 0.001} {cbl_junction_ff 3.756 0.001} {cbl_metal_ff 7.51 0.001}
        {cbl_other_ff 3.757 0.001} {access_junction_ff 2.268 0.001} {metal_over_access 3.312 0.001}}}
    {no_access_junction {20 12 12 5} error}
    {access_negative {20 12 13 5} error}
    {three_runs {20 12 9} error}
    {garbled_run {20 12 x 5} error}
}

# Measure cases: name, load lines on bl, frequency in Hz, analysis ("ac" or "op"),
# then the expected c_ff in fF with its tolerance, or "error". The parallel
# resistor makes a real part that a swapped real and imaginary part would read.
set measure_cases {
    {known_cap      {{cload bl 0 15f} {rload bl 0 10k}} 1e7 ac {15 0.01}}
    {low_frequency  {{cload bl 0 15f} {rload bl 0 10k}} 1e6 ac {15 0.01}}
    {larger_cap     {{cload bl 0 40f} {rload bl 0 10k}} 1e7 ac {40 0.01}}
    {no_source      {{cload bl 0 15f}} 1e7 ac error}
    {operating_point {{cload bl 0 15f} {rload bl 0 10k}} 1e7 op error}
}

# Log cases: name, the text of an ngspice log, its exit code, then the
# expected c_ff or "error"
set log_cases {
    {clean_log     "No. of Data Rows : 1\nc_ff = 1.502000e+01\n" 0 {15.02 1e-9}}
    {no_figure     "No. of Data Rows : 1\n" 0 error}
    {garbled_value "c_ff = 1.5o2e+01\n" 0 error}
    {not_a_number  "c_ff = nan\n" 0 error}
    {error_line    "Error: no such vector vbl#branch\nc_ff = 1.502000e+01\n" 0 error}
    {exit_code     "c_ff = 1.502000e+01\n" 1 error}
}
