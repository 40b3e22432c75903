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
+      vss vbench vbench vbench vss vss sae vbench dout vdd vss slice

* ------------------------------------------------------------------------------
* Sense enable, two reads
* ------------------------------------------------------------------------------
* The second read comes 8.3 ns after the split steps to its test value,
* about seven time constants of the 10 k source on the lines, so they have
* settled as the precharge of each cycle settles them in the macro. With
* 3.4 ns the first read's kickback left about 0.5 mV on dl - dlb at the
* second, and the flip point followed the first read's data.
vsae   saein  0  pwl(0 0 0.5n 0 0.6n {vdd} 1.5n {vdd} 1.6n 0 10n 0 10.1n {vdd} 11.5n {vdd})
xbsae  saein vss vss vbench vbench sae sky130_fd_sc_hd__buf_2

* ------------------------------------------------------------------------------
* DOUT load
* ------------------------------------------------------------------------------
xload  dout vss vss vbench vbench doutbuf sky130_fd_sc_hd__buf_2
cdout  dout   vss  10f

.control
set num_threads=1
save v(xslice.dl) v(xslice.dlb) v(sae) v(dout) v(xslice.xsa.q) v(xslice.xsa.outl) v(xslice.xsa.outr) v(vdd)

* ------------------------------------------------------------------------------
* Resolution check
* ------------------------------------------------------------------------------
* A read is judged at 11.4 ns, 1.3 ns after the second sense enable. The latch
* has resolved when its outputs are half vdd apart and DOUT is within a tenth
* of vdd of a rail. The +-60 mV reads and two reads 1 mV either side of the
* flip point found by the search must resolve, and the last two must give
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
tran 5p 11.5n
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

alterparam pre = 100
alterparam test = -60
reset
tran 5p 11.5n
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

let t_sa_ns = 1e9*max($trise, tfall)
let t_latch_ns = 1e9*max($tqrise, tqfall)
echo "t_sa_ns = $&t_sa_ns"
echo "t_latch_ns = $&t_latch_ns"

* ------------------------------------------------------------------------------
* Offset search
* ------------------------------------------------------------------------------
* Both reads get the same split and the second one is judged, so it sees the
* history of a real read. The +-60 mV reads above bound the flip point, and
* nine steps leave it within 0.24 mV.
set low = -60
set high = 60
set iterations = 0
repeat 9
  let middle = ($low + $high)/2
  set middle = "$&middle"
  alterparam pre = $middle
  alterparam test = $middle
  reset
  tran 5p 11.5n
  meas tran so find v(dout) at=11.4n
  if so > $half
    set high = "$middle"
  else
    set low = "$middle"
  end
  let count = $iterations + 1
  set iterations = "$&count"
end
let offset_mv = ($low + $high)/2
set offset = "$&offset_mv"

* ------------------------------------------------------------------------------
* Reads either side of the flip point
* ------------------------------------------------------------------------------
set sides = 0
foreach step 1 -1
  let split = $offset + $step
  set split = "$&split"
  alterparam pre = $split
  alterparam test = $split
  reset
  tran 5p 11.5n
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

echo "resolve_margin = $worst"
echo "iterations = $iterations"
let offset_mv = $offset
if $worst < 0 or $sides < 2
  echo "unresolved read at the sample time, search ended at $offset mV"
  let offset_mv = unresolved_at_sample_time
end
echo "offset_mv = $&offset_mv"
.endc

.end
