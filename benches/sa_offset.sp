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

* ------------------------------------------------------------------------------
* Resolution check
* ------------------------------------------------------------------------------
* A read is judged at 11.4 ns, 1.3 ns after the second sense enable. The latch
* has resolved when its outputs are half vdd apart and DOUT is within a tenth
* of vdd of a rail. The +-60 mV reads and the reads 1 mV either side of each
* flip point found by the search must resolve, and each such pair must give
* opposite data. Otherwise the deck ends on an undefined vector, so the run
* fails instead of reading regeneration time as offset.
set worst = 1

* ------------------------------------------------------------------------------
* Sense time, both polarities
* ------------------------------------------------------------------------------
* Each read is preceded by one of the opposite sign, so dout has to move
* and must have held through the sense enable low phase before it. Every
* tran opens a new plot, so results are carried in variables.
* Each edge is searched only from the second sense enable to the sample
* time, so an edge that does not come in its own read fails the run.
alterparam pre = -100
alterparam test = 60
reset
tran 5p 14n
let halfvdd = v(vdd)[0]/2
set half = "$&halfvdd"
let vsupply = v(vdd)[0]
set supply = "$&vsupply"
meas tran sae2 when v(sae)=$half rise=1 from=9.9n to=10.5n
set s2 = "$&sae2"
meas tran drise when v(dout)=$half rise=1 from=$s2 to=11.4n
meas tran qrise when v(xslice.xsa.q)=$half rise=1 from=$s2 to=11.4n
let trise = drise - sae2
let tqrise = qrise - sae2
meas tran sl find v(xslice.xsa.outl) at=11.4n
meas tran sr find v(xslice.xsa.outr) at=11.4n
meas tran so find v(dout) at=11.4n
let margin = min(abs(sl - sr)/$supply - 0.5, abs(so - $supply/2)/$supply - 0.4)
let worst = min($worst, margin)
set worst = "$&worst"
set trise = "$&trise"
set tqrise = "$&tqrise"
meas tran qsa integ i(vsa) from=9.9n to=14n
meas tran qsae integ i(vmsae) from=9.9n to=11.4n
set erise = "$&qsa"
set qsae = "$&qsae"

alterparam pre = 100
alterparam test = -60
reset
tran 5p 14n
meas tran sae2 when v(sae)=$half rise=1 from=9.9n to=10.5n
set s2 = "$&sae2"
meas tran dfall when v(dout)=$half fall=1 from=$s2 to=11.4n
meas tran qfall when v(xslice.xsa.q)=$half fall=1 from=$s2 to=11.4n
let tfall = dfall - sae2
let tqfall = qfall - sae2
meas tran sl find v(xslice.xsa.outl) at=11.4n
meas tran sr find v(xslice.xsa.outr) at=11.4n
meas tran so find v(dout) at=11.4n
let margin = min(abs(sl - sr)/$supply - 0.5, abs(so - $supply/2)/$supply - 0.4)
let worst = min($worst, margin)
set worst = "$&worst"

meas tran qsa integ i(vsa) from=9.9n to=14n

let t_sa_ns = 1e9*max($trise, tfall)
let t_latch_ns = 1e9*max($tqrise, tqfall)
echo "t_sa_ns = $&t_sa_ns"
echo "t_latch_ns = $&t_latch_ns"

* ------------------------------------------------------------------------------
* Energy of one sense
* ------------------------------------------------------------------------------
* The amplifier's own supply over the second read, from just before SAE
* rises to the end of its reset, averaged over a rising and a falling DOUT.
* Current out of a supplying source reads negative. The SAE charge is that of
* the rising edge only, from the bench's buffer into the slice's sae net.
let sense_pj = -1e12*$supply*($erise + qsa)/2
let sae_ff = 1e15*$qsae/$supply
echo "sense_pj = $&sense_pj"
echo "sae_ff = $&sae_ff"

* ------------------------------------------------------------------------------
* Offset search
* ------------------------------------------------------------------------------
* The first read of each run is a full read at 60 mV, the floor of the data
* line split at SAE, because in the macro every read that precedes another has
* resolved. A first read at the searched split would sit near its own flip
* point, and its partial discharge of xl, xr and tail would move the second
* read's flip point.
* The flip point is searched once after a first read of each sign. The
* larger of the two is the offset, so any memory of the last read counts in
* the direction that hurts. The +-60 mV bounds are checked by the reads either
* side of each flip point, and nine steps leave it within 0.24 mV.
set sides = 0
set firsts = 0
set iterations = 0
foreach previous 60 -60
  set low = -60
  set high = 60
  repeat 9
    let middle = ($low + $high)/2
    set middle = "$&middle"
    alterparam pre = $previous
    alterparam test = $middle
    reset
    tran 5p 11.5n
    meas tran sp find v(dout) at=9.9n
    meas tran so find v(dout) at=11.4n
    if $previous > 0
      let firsts = $firsts + (sp gt $half)
    else
      let firsts = $firsts + (sp lt $half)
    end
    set firsts = "$&firsts"
    if so > $half
      set high = "$middle"
    else
      set low = "$middle"
    end
    let count = $iterations + 1
    set iterations = "$&count"
  end
  let flip = ($low + $high)/2
  set flip = "$&flip"

  * Reads either side of the flip point
  foreach step 1 -1
    let split = $flip + $step
    set split = "$&split"
    alterparam pre = $previous
    alterparam test = $split
    reset
    tran 5p 11.5n
    meas tran sp find v(dout) at=9.9n
    if $previous > 0
      let firsts = $firsts + (sp gt $half)
    else
      let firsts = $firsts + (sp lt $half)
    end
    set firsts = "$&firsts"
    meas tran sl find v(xslice.xsa.outl) at=11.4n
    meas tran sr find v(xslice.xsa.outr) at=11.4n
    meas tran so find v(dout) at=11.4n
    let margin = min(abs(sl - sr)/$supply - 0.5, abs(so - $supply/2)/$supply - 0.4)
    let worst = min($worst, margin)
    set worst = "$&worst"
    if $step > 0
      let sides = $sides + (so gt $half)
    else
      let sides = $sides + (so lt $half)
    end
    set sides = "$&sides"
  end

  if $previous > 0
    set after_high = "$flip"
  else
    set after_low = "$flip"
  end
end

* ------------------------------------------------------------------------------
* Offset and memory
* ------------------------------------------------------------------------------
* The run fails unless every first read gave its own data and all four reads
* either side of the flip points resolved to opposite data.
let memory_mv = $after_high - $after_low
let offset_mv = $after_high
if abs($after_low) > abs($after_high)
  let offset_mv = $after_low
end
echo "resolve_margin = $worst"
echo "iterations = $iterations"
echo "offset_after_high_mv = $after_high"
echo "offset_after_low_mv = $after_low"
echo "memory_mv = $&memory_mv"
if $worst < 0 or $sides < 4 or $firsts < 22
  echo "unresolved read at the sample time, search ended at $after_high and $after_low mV"
  let offset_mv = unresolved_at_sample_time
end
echo "offset_mv = $&offset_mv"
.endc

.end
