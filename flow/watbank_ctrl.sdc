# ==============================================================================
# watbank_ctrl.sdc  Controller constraints, 50 MHz with a 5% derate
# ==============================================================================

set period 20.0

# ------------------------------------------------------------------------------
# Clock
# ------------------------------------------------------------------------------
create_clock -name clk -period $period [get_ports clk]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]

# ------------------------------------------------------------------------------
# Bench inputs
# ------------------------------------------------------------------------------
# The benches change them 2 ns after the edge. A chip may drive them from flops
# on the same edge, so hold is met from an input that changes at the edge.
set_input_delay -max 2.0 -clock clk [get_ports {ra[*] ca[*] we din[*]}]
set_input_delay -min 0.0 -clock clk [get_ports {ra[*] ca[*] we din[*]}]

# ------------------------------------------------------------------------------
# Inputs from the analog blocks
# ------------------------------------------------------------------------------
# stop and rwl rise in the high phase and fall in the low phase, so each edge is
# timed from the clock edge that starts its phase. stop rises within the 5 ns
# read access and rwl within 3 ns, one decoder row behind wlen. Both fall early
# in the low phase, which leaves the precharge its 3 ns before the next edge.
# The fall of stop releases the clear of start_q and sets its recovery check.
set_input_delay -clock clk -rise -max 5.0 [get_ports stop]
set_input_delay -clock clk -rise -min 0.5 [get_ports stop]
set_input_delay -clock clk -clock_fall -fall -max 5.0 [get_ports stop] -add_delay
set_input_delay -clock clk -clock_fall -fall -min 0.5 [get_ports stop] -add_delay

set_input_delay -clock clk -rise -max 3.0 [get_ports rwl]
set_input_delay -clock clk -rise -min 0.5 [get_ports rwl]
set_input_delay -clock clk -clock_fall -fall -max 3.0 [get_ports rwl] -add_delay
set_input_delay -clock clk -clock_fall -fall -min 0.5 [get_ports rwl] -add_delay

# ------------------------------------------------------------------------------
# Outputs
# ------------------------------------------------------------------------------
# Every output settles 5 ns ahead of the next rising edge. The order of the
# outputs within a cycle is checked apart from these constraints.
set_output_delay -clock clk -max 5.0 [all_outputs]
set_output_delay -clock clk -min 0.0 [all_outputs]

# Loads of the macro top level in pF. Each is the charge that the line takes in
# one swing at tt over the supply: the extracted slice's own line (times four
# where every slice shares it), the route capacitor of the top level, and the
# decoder and replica gates that the line meets. din_q takes slice 3, the
# longest route.
set_load 0.020 [get_ports wlen]
set_load 0.011 [get_ports {a[*]}]
set_load 0.016 [get_ports we_q]
set_load 0.027 [get_ports {din_q[*]}]
set_load 0.029 [get_ports {sel_b[*]}]
set_load 0.033 [get_ports {sel[*]}]
set_load 0.056 [get_ports wen]
set_load 0.122 [get_ports pre_b]

# ------------------------------------------------------------------------------
# Derate
# ------------------------------------------------------------------------------
set_timing_derate -early 0.95
set_timing_derate -late  1.05
