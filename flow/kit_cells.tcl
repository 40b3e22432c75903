# ==============================================================================
# kit_cells.tcl  Kit cells that the controller RTL places by name
# ==============================================================================

set kit_cells [dict create \
    clock_buffer                   sky130_fd_sc_hd__clkbuf_2 \
    coarse_delay                   sky130_fd_sc_hd__dlygate4sd3_1 \
    fine_delay                     sky130_fd_sc_hd__dlygate4sd1_1 \
    wlen_buffer                    sky130_fd_sc_hd__buf_1 \
    wen_buffer                     sky130_fd_sc_hd__buf_4 \
    we_q_buffer                    sky130_fd_sc_hd__buf_2 \
    pre_b_buffer                   sky130_fd_sc_hd__buf_4]

for {set bit 0} {$bit < 4} {incr bit} {
    dict set kit_cells drive\[$bit\].row_buffer        sky130_fd_sc_hd__buf_1
    dict set kit_cells drive\[$bit\].select_buffer     sky130_fd_sc_hd__buf_4
    dict set kit_cells drive\[$bit\].select_b_inverter sky130_fd_sc_hd__inv_2
    dict set kit_cells drive\[$bit\].data_buffer       sky130_fd_sc_hd__buf_2
}
