# ==============================================================================
# flow_order.tcl  Known arrival times for the flow's order margin
# ==============================================================================
# Each case: kind, name, inputs, then the expected result or "error". A margin
# case gives the early and the late path and the latest rising arrivals that
# the late side reaches at a pin, in ns, and expects ps. The wlen path shares
# clk through clk_buf/X with the select path, where the late rise is 20 ps
# after the early one. A worst case gives {label margin ...} and expects
# {margin label}. A flow case gives the results of each corner, and a slack
# case the setup slack of each corner in ns.

set wlen_path {
    time 0.90
    pins {clk clk_buf/A clk_buf/X delay/A delay/X wlen_gate/A wlen_gate/X wlen}
    times {clk 0.0 clk_buf/A 0.01 clk_buf/X 0.10 delay/A 0.11 delay/X 0.60
           wlen_gate/A 0.61 wlen_gate/X 0.88 wlen 0.90}
}
set select_path {
    time 0.50
    pins {clk clk_buf/A clk_buf/X sel_reg/CLK sel_reg/Q sel[3]}
}
set rwl_path {
    time 0.50
    pins {rwl wen_gate/B wen_gate/X wen}
}
set late_rises {clk 0.0 clk_buf/A 0.01 clk_buf/X 0.12}

set cases [list \
    [list margin shared_buffer      $wlen_path $select_path $late_rises 420] \
    [list margin no_shared_pin      $wlen_path $rwl_path $late_rises 400] \
    [list margin output_after_wlen  $wlen_path [dict replace $select_path time 1.00] $late_rises -80] \
    [list margin early_without_time [dict remove $wlen_path time] $select_path $late_rises error] \
    [list margin late_time_empty    $wlen_path [dict replace $select_path time ""] $late_rises error] \
    [list margin late_time_infinite $wlen_path [dict replace $select_path time INF] $late_rises error] \
    [list margin no_early_at_shared [dict replace $wlen_path times {clk 0.0 wlen 0.90}] \
         $select_path $late_rises error] \
    [list margin no_late_at_shared  $wlen_path $select_path {clk 0.0} error] \
    [list worst first_worst {{a[0] rise} 300 {sel[3] rise} 450 {we_q fall} 380} {300 {a[0] rise}}] \
    [list worst last_worst  {{a[0] rise} 450 {sel[3] rise} 380 {we_q fall} 300} {300 {we_q fall}}] \
    [list worst negative    {{a[1] fall} 120 {din_q[2] rise} -40} {-40 {din_q[2] rise}}] \
    [list worst tie         {{sel[0] rise} 200 {sel[1] rise} 200} {200 {sel[0] rise}}] \
    [list worst empty       {} error] \
    [list worst garbled     {{a[0] rise} 300 {a[1] rise} n/a} error] \
    [list flow first_corner_worst  {slow {outputs_ps 300 wen_inputs_ps 500}
                                    fast {outputs_ps 450 wen_inputs_ps 600}} 300] \
    [list flow second_corner_worst {slow {outputs_ps 450 wen_inputs_ps 600}
                                    fast {outputs_ps 300 wen_inputs_ps 500}} 300] \
    [list flow wen_inputs_worst    {slow {outputs_ps 500 wen_inputs_ps 280}
                                    fast {outputs_ps 450 wen_inputs_ps 600}} 280] \
    [list flow missing_wen_inputs  {slow {outputs_ps 450 wen_inputs_ps 600}
                                    fast {outputs_ps 300}} error] \
    [list flow no_corner           {} error] \
    [list slack slow_worst  {slow {setup_ns 0.93 hold_ns 0.40} fast {setup_ns 2.10 hold_ns 0.17}} 0.93] \
    [list slack fast_worst  {slow {setup_ns 2.10 hold_ns 0.40} fast {setup_ns -0.25 hold_ns 0.17}} -0.25] \
    [list slack no_setup    {slow {setup_ns 0.93} fast {hold_ns 0.17}} error] \
    [list slack no_timing   {} error] \
]
