watbank leakage bench: idle macro with the clock held low
.include ../cells/array.sp
.include ../cells/slice.sp
.include ../cells/watbank.sp

* ==============================================================================
* Supplies
* ==============================================================================
vdd    vdd    0 pwl(0 0 2n {vdd})
vbench vbench 0 {vdd}

* ==============================================================================
* Inputs held low through buf_2 on the bench supply
* ==============================================================================
vlow low_in 0 0
xclk  low_in 0 0 vbench vbench clk sky130_fd_sc_hd__buf_2
xra0  low_in 0 0 vbench vbench ra0 sky130_fd_sc_hd__buf_2
xra1  low_in 0 0 vbench vbench ra1 sky130_fd_sc_hd__buf_2
xra2  low_in 0 0 vbench vbench ra2 sky130_fd_sc_hd__buf_2
xra3  low_in 0 0 vbench vbench ra3 sky130_fd_sc_hd__buf_2
xca0  low_in 0 0 vbench vbench ca0 sky130_fd_sc_hd__buf_2
xca1  low_in 0 0 vbench vbench ca1 sky130_fd_sc_hd__buf_2
xwe   low_in 0 0 vbench vbench we sky130_fd_sc_hd__buf_2
xdin0 low_in 0 0 vbench vbench din0 sky130_fd_sc_hd__buf_2
xdin1 low_in 0 0 vbench vbench din1 sky130_fd_sc_hd__buf_2
xdin2 low_in 0 0 vbench vbench din2 sky130_fd_sc_hd__buf_2
xdin3 low_in 0 0 vbench vbench din3 sky130_fd_sc_hd__buf_2

* ==============================================================================
* Macro and output loads
* ==============================================================================
xdut clk ra0 ra1 ra2 ra3 ca0 ca1 we din0 din1 din2 din3
+ dout0 dout1 dout2 dout3 vdd 0 watbank
xload0 dout0 0 0 vbench vbench load_out0 sky130_fd_sc_hd__buf_2
xload1 dout1 0 0 vbench vbench load_out1 sky130_fd_sc_hd__buf_2
xload2 dout2 0 0 vbench vbench load_out2 sky130_fd_sc_hd__buf_2
xload3 dout3 0 0 vbench vbench load_out3 sky130_fd_sc_hd__buf_2
cload0 dout0 0 10f
cload1 dout1 0 10f
cload2 dout2 0 10f
cload3 dout3 0 10f

* ==============================================================================
* Run
* ==============================================================================
* Idle current comes from a transient after 200 ns of settling, because a
* failed operating point would leave the latches undecided. Each block's share
* comes from its own 0 V supply source in the macro.
.control
set num_threads=1
save i(vdd) i(v.xdut.vm_ctrl) i(v.xdut.vm_dec) i(v.xdut.vm_array) i(v.xdut.vm_avss)
save i(v.xdut.vm_slice) i(v.xdut.vm_sa) i(v.xdut.vm_rep)
tran 1n 220n
.endc

.include measures/leakage.sp
.end
