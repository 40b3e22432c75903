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
+ sel_b0 sel_b1 sel_b2 sel_b3 din wen sae pre_b dout vdds vss slice
xs1 bl4 bl5 bl6 bl7 blb4 blb5 blb6 blb7 sel0 sel1 sel2 sel3
+ sel_b0 sel_b1 sel_b2 sel_b3 din wen sae pre_b dout1 vdd vss slice
xs2 bl8 bl9 bl10 bl11 blb8 blb9 blb10 blb11 sel0 sel1 sel2 sel3
+ sel_b0 sel_b1 sel_b2 sel_b3 din wen sae pre_b dout2 vdd vss slice
xs3 bl12 bl13 bl14 bl15 blb12 blb13 blb14 blb15 sel0 sel1 sel2 sel3
+ sel_b0 sel_b1 sel_b2 sel_b3 din wen sae pre_b dout3 vdd vss slice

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

xrep rwl pre_b we_q sae stop stop_b vdd vss replica

* Estimated wire, as in the macro's top level
csae   sae    vss 20f
cpre   pre_b  vss 40f
crwl   rwl    vss 45f
cstop  stop   vss 5f
cstopb stop_b vss 20f

* ------------------------------------------------------------------------------
* Drive
* ------------------------------------------------------------------------------
* Column 0 is selected throughout. Each read sets one bit line of column 0 low
* by the split, lets the data lines settle, and raises the replica word line.
* The reads give DOUT 1, then 0 and 1 at the small split and 0 and 1 at the
* large one, so every timed read changes DOUT.
.param small = 0.1
.param large = 0.5
vbl0  bl0_src  0 pwl(0 0 2n {vdd} 13n {vdd} 13.02n {vdd-small} 17n {vdd-small}
+ 17.02n {vdd} 27n {vdd} 27.02n {vdd-large} 31n {vdd-large} 31.02n {vdd})
vblb0 blb0_src 0 pwl(0 0 2n {vdd} 6n {vdd} 6.02n {vdd-large} 10n {vdd-large}
+ 10.02n {vdd} 20n {vdd} 20.02n {vdd-small} 24n {vdd-small} 24.02n {vdd}
+ 34n {vdd} 34.02n {vdd-large} 38n {vdd-large} 38.02n {vdd})
rbl0  bl0_src  bl0  100
rblb0 blb0_src blb0 100

* Replica word line 1 ns after each step, off 2.5 ns later; precharge between
vrwl  rwl_in 0 pwl(0 0 7n 0 7.05n {vdd} 9.5n {vdd} 9.55n 0
+ 14n 0 14.05n {vdd} 16.5n {vdd} 16.55n 0
+ 21n 0 21.05n {vdd} 23.5n {vdd} 23.55n 0
+ 28n 0 28.05n {vdd} 30.5n {vdd} 30.55n 0
+ 35n 0 35.05n {vdd} 37.5n {vdd} 37.55n 0)
vpre  pre_in 0 pwl(0 0 5n 0 5.05n {vdd} 10n {vdd} 10.05n 0 12n 0 12.05n {vdd}
+ 17n {vdd} 17.05n 0 19n 0 19.05n {vdd} 24n {vdd} 24.05n 0 26n 0 26.05n {vdd}
+ 31n {vdd} 31.05n 0 33n 0 33.05n {vdd} 38n {vdd} 38.05n 0)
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
* Run and measures
* ------------------------------------------------------------------------------
.control
set num_threads=1
save v(vdd) v(sae) v(pre_b) v(dout) v(xs0.dl) v(xs0.dlb) i(vdds)
tran 0.01n 40n

meas tran supply find v(vdd) at=4n
let half = supply / 2
let dout_low = 0.1 * supply
let dout_high = 0.9 * supply

* Each read from SAE at half to DOUT within 10% of its new rail
meas tran sae_2 when v(sae)=$&half rise=1 from=13.5n to=16.5n
meas tran dout_2 when v(dout)=$&dout_low fall=1 from=13.5n to=16.5n
meas tran sae_3 when v(sae)=$&half rise=1 from=20.5n to=23.5n
meas tran dout_3 when v(dout)=$&dout_high rise=1 from=20.5n to=23.5n
meas tran sae_4 when v(sae)=$&half rise=1 from=27.5n to=30.5n
meas tran dout_4 when v(dout)=$&dout_low fall=1 from=27.5n to=30.5n
meas tran sae_5 when v(sae)=$&half rise=1 from=34.5n to=37.5n
meas tran dout_5 when v(dout)=$&dout_high rise=1 from=34.5n to=37.5n
let t_sa_small_ns = max(dout_2 - sae_2, dout_3 - sae_3) * 1e9
let t_sa_large_ns = max(dout_4 - sae_4, dout_5 - sae_5) * 1e9

* Splits at the amplifier's inputs when SAE fires
meas tran dl_2 find v(xs0.dl) when v(sae)=$&half rise=1 from=13.5n to=16.5n
meas tran dlb_2 find v(xs0.dlb) when v(sae)=$&half rise=1 from=13.5n to=16.5n
meas tran dl_4 find v(xs0.dl) when v(sae)=$&half rise=1 from=27.5n to=30.5n
meas tran dlb_4 find v(xs0.dlb) when v(sae)=$&half rise=1 from=27.5n to=30.5n
let split_small_mv = (dlb_2 - dl_2) * 1000
let split_large_mv = (dlb_4 - dl_4) * 1000

* Energy of slice 0 over a read cycle at the large split, the mean of a fall
* and a rise of DOUT: the amplifier's firing, its latch and DOUT driver with its
* load, and its reset in the precharge
meas tran q_fall integ i(vdds) from=27.5n to=33.9n
meas tran q_rise integ i(vdds) from=34.5n to=39.9n
let e_sa_pj = (abs(q_fall) + abs(q_rise)) / 2 * supply * 1e12

print t_sa_small_ns t_sa_large_ns split_small_mv split_large_mv e_sa_pj
.endc
.end
