* ==============================================================================
* precharge.sp  Bit-line pair precharge and equaliser
* ==============================================================================
* Junction areas assume one contacted diffusion of 0.29 um a side (ad = w*0.29,
* pd = 2*(w+0.29)).

.subckt precharge bl blb pre_b vdd

* Pull-ups: 20 fF from 0 V to vdd-10 mV in 0.6 ns at tt, 3 ns at ss_hot
xpl bl  pre_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xpr blb pre_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26

* Equaliser: half width, it only shares charge between the pair
xeq bl  pre_b blb vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

.ends precharge
