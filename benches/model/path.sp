watbank model bench: clock to word line, replica window and sense enable
* ==============================================================================
* path.sp  Controller, row decoder and replica on their loads
* ==============================================================================

* ------------------------------------------------------------------------------
* Supplies
* ------------------------------------------------------------------------------
* The blocks power up from a ramp with the clock held low.
vdd    vdd    0  pwl(0 0 2n {vdd})
vss    vss    0  0
vbench vbench 0  {vdd}

.subckt bench_driver in out vbench
xbuf in 0 0 vbench vbench out sky130_fd_sc_hd__buf_2
.ends bench_driver

* ------------------------------------------------------------------------------
* Inputs through buf_2 on the bench supply
* ------------------------------------------------------------------------------
* Cycle 1 reads row 15 word 3, cycle 2 writes row 14 word 3, cycle 3 reads
* row 15 again. Inputs change 2 ns after each rising edge.
vclk clk_in 0 pulse(0 {vdd} 20n 0.1n 0.1n 9.9n 20n)
vra0 ra0_in 0 pwl(0 {vdd} 22n {vdd} 22.1n 0 42n 0 42.1n {vdd})
vwe  we_in  0 pwl(0 0 22n 0 22.1n {vdd} 42n {vdd} 42.1n 0)
xclk clk_in clk vbench bench_driver
xra0 ra0_in ra0 vbench bench_driver
xwe  we_in  we  vbench bench_driver
vra1 ra1 0 {vdd}
vra2 ra2 0 {vdd}
vra3 ra3 0 {vdd}
vca0 ca0 0 {vdd}
vca1 ca1 0 {vdd}
vdin0 din0 0 0
vdin1 din1 0 0
vdin2 din2 0 0
vdin3 din3 0 0

* ------------------------------------------------------------------------------
* Controller, row decoder and replica column, as in the macro
* ------------------------------------------------------------------------------
xctrl clk ra0 ra1 ra2 ra3 ca0 ca1 we din0 din1 din2 din3 stop rwl
+ a0 a1 a2 a3 wlen sel0 sel1 sel2 sel3 sel_b0 sel_b1 sel_b2 sel_b3
+ din_q0 din_q1 din_q2 din_q3 wen we_q pre_b vdd vss watbank_ctrl

xdec a0 a1 a2 a3 wlen stop_b wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9
+ wl10 wl11 wl12 wl13 wl14 wl15 rwl vdd vss row_decoder

xrep rwl wlen we_q sae stop stop_b vdd vss replica

* ------------------------------------------------------------------------------
* Loads
* ------------------------------------------------------------------------------
* Word lines carry C_WL of the array bench; SAE and pre_b carry four slices
* as the sense bench measured them, beside the macro's estimated wire.
cwl0  wl0  vss {cwl}
cwl1  wl1  vss {cwl}
cwl2  wl2  vss {cwl}
cwl3  wl3  vss {cwl}
cwl4  wl4  vss {cwl}
cwl5  wl5  vss {cwl}
cwl6  wl6  vss {cwl}
cwl7  wl7  vss {cwl}
cwl8  wl8  vss {cwl}
cwl9  wl9  vss {cwl}
cwl10 wl10 vss {cwl}
cwl11 wl11 vss {cwl}
cwl12 wl12 vss {cwl}
cwl13 wl13 vss {cwl}
cwl14 wl14 vss {cwl}
cwl15 wl15 vss {cwl}
csae  sae   vss {4*csae + 2f}
cpre  pre_b vss {4*cpre + 3f}

* The controller's lines as four extracted slices load them (line metal and
* gates, about 11, 8, 16 and 14 fF a slice on sel, sel_b, wen and din), plus
* the routes of the macro's top level
csel0   sel0   vss 47f
csel1   sel1   vss 47f
csel2   sel2   vss 47f
csel3   sel3   vss 47f
cselb0  sel_b0 vss 35f
cselb1  sel_b1 vss 35f
cselb2  sel_b2 vss 35f
cselb3  sel_b3 vss 35f
cwen    wen    vss 67f
cdin0   din_q0 vss 17f
cdin1   din_q1 vss 20f
cdin2   din_q2 vss 22f
cdin3   din_q3 vss 25f
ca0     a0     vss 5f
ca1     a1     vss 5f
ca2     a2     vss 5f
ca3     a3     vss 5f
cwlen   wlen   vss 18f
crwl    rwl    vss 45f
cstop   stop   vss 14f
cstopb  stop_b vss 14f
cweq    we_q   vss 14f

* ------------------------------------------------------------------------------
* Run and measures
* ------------------------------------------------------------------------------
* Every event is searched inside its own cycle, so one that is missing voids
* the run instead of taking the next cycle's.
.control
set num_threads=1
save v(vdd) i(vdd) v(clk) v(wlen) v(wl14) v(wl15) v(rwl) v(sae)
save v(xrep.rbl) v(xrep.rdl) v(xrep.s1) v(xrep.done_b)
save @m.xrep.xc0.xpg.msky130_fd_pr__nfet_01v8[id] @m.xrep.xc1.xpg.msky130_fd_pr__nfet_01v8[id]
save @m.xrep.xc2.xpg.msky130_fd_pr__nfet_01v8[id]
tran 0.01n 80n

* Current of the replica's three enabled cells, read by the measures
let i_rep = @m.xrep.xc0.xpg.msky130_fd_pr__nfet_01v8[id] + @m.xrep.xc1.xpg.msky130_fd_pr__nfet_01v8[id] + @m.xrep.xc2.xpg.msky130_fd_pr__nfet_01v8[id]
.endc

.include ../measures/model_path.sp
.end
