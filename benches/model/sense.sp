watbank model bench: sense time against the data-line split
* ==============================================================================
* sense.sp  Sense time against the data-line split
* ==============================================================================

* ------------------------------------------------------------------------------
* Supplies
* ------------------------------------------------------------------------------
* Slice 0 has a supply of its own, whose charge gives the energy of a sense.
vdd    vdd    0  pwl(0 0 2n {vdd})
vdds   vdds   0  pwl(0 0 2n {vdd})
vss    vss    0  0
vbench vbench 0  {vdd}

.subckt bench_driver in out vbench
xbuf in 0 0 vbench vbench out sky130_fd_sc_hd__buf_2
.ends bench_driver

* ------------------------------------------------------------------------------
* Four slices, the replica firing SAE
* ------------------------------------------------------------------------------
* Slice 0 reads column 0, whose bit lines are held by sources. The other
* slices load SAE and pre_b, their bit lines carry C_BL of the array bench.
xs0 bl0 bl1 bl2 bl3 blb0 blb1 blb2 blb3 sel0 sel1 sel2 sel3
+ sel_b0 sel_b1 sel_b2 sel_b3 din wen sae pre_b dout vdds vdds vss slice
xs1 bl4 bl5 bl6 bl7 blb4 blb5 blb6 blb7 sel0 sel1 sel2 sel3
+ sel_b0 sel_b1 sel_b2 sel_b3 din wen sae pre_b dout1 vdd vdd vss slice
xs2 bl8 bl9 bl10 bl11 blb8 blb9 blb10 blb11 sel0 sel1 sel2 sel3
+ sel_b0 sel_b1 sel_b2 sel_b3 din wen sae pre_b dout2 vdd vdd vss slice
xs3 bl12 bl13 bl14 bl15 blb12 blb13 blb14 blb15 sel0 sel1 sel2 sel3
+ sel_b0 sel_b1 sel_b2 sel_b3 din wen sae pre_b dout3 vdd vdd vss slice

xdout dout vss vss vbench vbench dout_load sky130_fd_sc_hd__buf_2
cdout dout vss 10f

cbl1  bl1  vss {cbl}
cbl2  bl2  vss {cbl}
cbl3  bl3  vss {cbl}
cblb1 blb1 vss {cbl}
cblb2 blb2 vss {cbl}
cblb3 blb3 vss {cbl}
cbl4  bl4  vss {cbl}
cbl5  bl5  vss {cbl}
cbl6  bl6  vss {cbl}
cbl7  bl7  vss {cbl}
cblb4 blb4 vss {cbl}
cblb5 blb5 vss {cbl}
cblb6 blb6 vss {cbl}
cblb7 blb7 vss {cbl}
cbl8  bl8  vss {cbl}
cbl9  bl9  vss {cbl}
cbl10 bl10 vss {cbl}
cbl11 bl11 vss {cbl}
cblb8 blb8 vss {cbl}
cblb9 blb9 vss {cbl}
cblb10 blb10 vss {cbl}
cblb11 blb11 vss {cbl}
cbl12 bl12 vss {cbl}
cbl13 bl13 vss {cbl}
cbl14 bl14 vss {cbl}
cbl15 bl15 vss {cbl}
cblb12 blb12 vss {cbl}
cblb13 blb13 vss {cbl}
cblb14 blb14 vss {cbl}
cblb15 blb15 vss {cbl}

* The replica's precharge waits for WLEN as well as RWL; with no controller
* here, WLEN falls with the replica word line.
xrep rwl rwl we_q sae stop stop_b vdd vss replica

* Estimated wire, as in the macro's top level
csae   sae    vss 2f
cpre   pre_b  vss 3f
crwl   rwl    vss 45f
cstop  stop   vss 14f
cstopb stop_b vss 14f

* ------------------------------------------------------------------------------
* Drive
* ------------------------------------------------------------------------------
* Column 0 is selected throughout. Each read sets one bit line of column 0 low
* by the split, lets the data lines settle, and raises the replica word line.
* The reads give DOUT 1, then 0 and 1 at the small split and 0 and 1 at the
* large one, so every timed read changes DOUT.
.param small = 0.1
.param large = 0.5
vbl0  bl0_src  0 pwl(0 0 2n {vdd} 26n {vdd} 26.02n {vdd-small} 30n {vdd-small}
+ 30.02n {vdd} 66n {vdd} 66.02n {vdd-large} 70n {vdd-large} 70.02n {vdd})
vblb0 blb0_src 0 pwl(0 0 2n {vdd} 6n {vdd} 6.02n {vdd-large} 10n {vdd-large}
+ 10.02n {vdd} 46n {vdd} 46.02n {vdd-small} 50n {vdd-small} 50.02n {vdd}
+ 86n {vdd} 86.02n {vdd-large} 90n {vdd-large} 90.02n {vdd})
rbl0  bl0_src  bl0  100
rblb0 blb0_src blb0 100

* Replica word line 1 ns after each step, off 2.5 ns later; precharge between.
* Reads are 20 ns apart, as at 50 MHz, because the amplifier resets its
* internal nodes through an equaliser that needs most of a cycle.
vrwl  rwl_in 0 pwl(0 0 7n 0 7.05n {vdd} 9.5n {vdd} 9.55n 0
+ 27n 0 27.05n {vdd} 29.5n {vdd} 29.55n 0
+ 47n 0 47.05n {vdd} 49.5n {vdd} 49.55n 0
+ 67n 0 67.05n {vdd} 69.5n {vdd} 69.55n 0
+ 87n 0 87.05n {vdd} 89.5n {vdd} 89.55n 0)
vpre  pre_in 0 pwl(0 0 5n 0 5.05n {vdd} 10n {vdd} 10.05n 0 25n 0 25.05n {vdd}
+ 30n {vdd} 30.05n 0 45n 0 45.05n {vdd} 50n {vdd} 50.05n 0 65n 0 65.05n {vdd}
+ 70n {vdd} 70.05n 0 85n 0 85.05n {vdd} 90n {vdd} 90.05n 0)
xrwl  rwl_in rwl   vbench bench_driver
xpre  pre_in pre_b vbench bench_driver

vsel0  sel0   0 {vdd}
vsel1  sel1   0 0
vsel2  sel2   0 0
vsel3  sel3   0 0
vselb0 sel_b0 0 0
vselb1 sel_b1 0 {vdd}
vselb2 sel_b2 0 {vdd}
vselb3 sel_b3 0 {vdd}
vwen   wen    0 0
vdin   din    0 0
vweq   we_q   0 0

* ------------------------------------------------------------------------------
* Run
* ------------------------------------------------------------------------------
.control
set num_threads=1
save v(vdd) v(sae) v(pre_b) v(dout) v(xs0.dl) v(xs0.dlb) i(vdds)
tran 0.01n 107n
.endc

.include ../measures/model_sense.sp
.end
