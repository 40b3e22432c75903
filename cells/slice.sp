* ==============================================================================
* slice.sp  One bit's periphery: precharge, mux, write buffer, sense
* ==============================================================================

.subckt slice bl0 bl1 bl2 bl3 blb0 blb1 blb2 blb3 sel0 sel1 sel2 sel3
+ sel_b0 sel_b1 sel_b2 sel_b3 din wen sae pre_b dout vdd vdd_sa vss

* Column precharge
xpc0 bl0 blb0 pre_b vdd precharge
xpc1 bl1 blb1 pre_b vdd precharge
xpc2 bl2 blb2 pre_b vdd precharge
xpc3 bl3 blb3 pre_b vdd precharge

* Mux and write buffer
xmux bl0 bl1 bl2 bl3 blb0 blb1 blb2 blb3 sel0 sel1 sel2 sel3
+ sel_b0 sel_b1 sel_b2 sel_b3 dl dlb din wen vdd vss column_mux

* Data-line precharge: two column cells restore the 45 fF pair in time
xpd0 dl dlb pre_b vdd precharge
xpd1 dl dlb pre_b vdd precharge

* Sense amplifier, SR latch and DOUT driver
xsa dl dlb sae dout vdd_sa vss sense_amp

.ends slice
