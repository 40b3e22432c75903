sa_offset: sense amplifier offset and speed in the bit slice
* ==============================================================================
* sa_offset.sp  Sense amplifier offset search and sense time
* ==============================================================================

* ------------------------------------------------------------------------------
* Splits in mV, dl minus dlb
* ------------------------------------------------------------------------------
* The split before the first sense enable is pre, the one before the second
* is test. The higher line always sits at vdd, as it does in a read.
.param pre     = 0
.param test    = 0
.param rsource = 10k
.param cbl     = 20f

.func dlhigh(s) {vdd - 1m*(abs(s) - s)/2}
.func dllow(s)  {vdd - 1m*(abs(s) + s)/2}

* ------------------------------------------------------------------------------
* Supplies
* ------------------------------------------------------------------------------
vdd    vdd    0  {vdd}
vss    vss    0  0
vbench vbench 0  {vdd}
vsa    vdd_sa 0  {vdd}

* ------------------------------------------------------------------------------
* Selected column
* ------------------------------------------------------------------------------
* The split is set on bit lines of column 0 through a high source resistance,
* so kickback moves the bit lines and the data lines as it does in a read.
vbl    srcl   0  pwl(0 {dlhigh(pre)}  1.7n {dlhigh(pre)}  1.8n {dlhigh(test)})
vblb   srcr   0  pwl(0 {dllow(pre)}   1.7n {dllow(pre)}   1.8n {dllow(test)})
rbl    srcl   bl0   {rsource}
rblb   srcr   blb0  {rsource}
cbl0   bl0    vss   {cbl}
cblb0  blb0   vss   {cbl}

* ------------------------------------------------------------------------------
* Slice in the read state
* ------------------------------------------------------------------------------
* Column 0 selected, the other three held off with their bit lines at vdd,
* precharge off, write drive off. The data lines, their precharge and the
* amplifier are the slice's own, with its wiring where the slice is drawn.
* ngspice includes the schematic; signoff drops it where the slice is drawn.
.include ../cells/slice.sp
xslice bl0 vdd vdd vdd blb0 vdd vdd vdd vbench vss vss vss
+      vss vbench vbench vbench vss vss sae vbench dout vdd vdd_sa vss slice

* ------------------------------------------------------------------------------
* Sense enable, two reads
* ------------------------------------------------------------------------------
* The second read comes 8.3 ns after the split steps to its test value,
* about seven time constants of the 10 k source on the lines, so they have
* settled as the precharge of each cycle settles them in the macro. With
* 3.4 ns the first read's kickback left about 0.5 mV on dl - dlb at the
* second, and the flip point followed the first read's data.
* The second sense enable falls after the sample time, so the sense-time runs,
* which go on to 14 ns, also see the reset that closes the read.
vsae   saein  0  pwl(0 0 0.5n 0 0.6n {vdd} 1.5n {vdd} 1.6n 0 10n 0 10.1n {vdd} 11.5n {vdd} 11.6n 0)
xbsae  saein vss vss vbench vbench saebuf sky130_fd_sc_hd__buf_2
vmsae  saebuf sae 0

* ------------------------------------------------------------------------------
* DOUT load
* ------------------------------------------------------------------------------
xload  dout vss vss vbench vbench doutbuf sky130_fd_sc_hd__buf_2
cdout  dout   vss  10f

.control
set num_threads=1
save v(xslice.dl) v(xslice.dlb) v(sae) v(dout) v(xslice.xsa.q) v(xslice.xsa.outl) v(xslice.xsa.outr) v(vdd)
save i(vsa) i(vmsae)
.endc

* Sense reads, offset search and resolution check
.include measures/sa_offset.sp

.end
