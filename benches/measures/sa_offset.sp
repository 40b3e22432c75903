* ==============================================================================
* sa_offset.sp  Sense reads and offset search of the sa_offset bench
* ==============================================================================
.control

* ------------------------------------------------------------------------------
* Resolution check
* ------------------------------------------------------------------------------
* A read is judged at 24.75 ns, 1.3 ns after the second sense enable. The latch
* has resolved when its outputs are half vdd apart and DOUT is within a tenth
* of vdd of a rail. The +-60 mV reads and the reads 1 mV either side of each
* flip point found by the search must resolve, and each such pair must give
* opposite data. Otherwise the deck prints no offset and ends on an undefined
* vector, so the run fails instead of reading regeneration time as offset.
set worst = 1

* ------------------------------------------------------------------------------
* Sense time, both polarities
* ------------------------------------------------------------------------------
* Each read is preceded by one of the opposite sign, so dout has to move
* and must have held through the sense enable low phase before it. Every
* tran opens a new plot, so results are carried in variables.
* The step is capped at 20 ps. Against a 5 ps cap it moved flip points by at
* most 0.15 mV, about the search's step, where a 50 ps cap moved one by 0.6 mV.
* Each edge is searched only from the second sense enable to the sample
* time, so an edge that does not come in its own read fails the run.
alterparam pre = -100
alterparam test = 60
reset
tran 5p 27n 0 20p
let halfvdd = v(vdd)[0]/2
set half = "$&halfvdd"
let vsupply = v(vdd)[0]
set supply = "$&vsupply"
meas tran sae2 when v(sae)=$half rise=1 from=23.1n to=24n
set s2 = "$&sae2"
meas tran drise when v(dout)=$half rise=1 from=$s2 to=24.75n
meas tran qrise when v(xslice.xsa.q)=$half rise=1 from=$s2 to=24.75n
let trise = drise - sae2
let tqrise = qrise - sae2
meas tran sl find v(xslice.xsa.outl) at=24.75n
meas tran sr find v(xslice.xsa.outr) at=24.75n
meas tran so find v(dout) at=24.75n
let margin = min(abs(sl - sr)/$supply - 0.5, abs(so - $supply/2)/$supply - 0.4)
let worst = min($worst, margin)
set worst = "$&worst"
set trise = "$&trise"
set tqrise = "$&tqrise"
meas tran qsa integ i(vsa) from=23.1n to=27n
meas tran qsae integ i(vmsae) from=23.1n to=24.75n
set erise = "$&qsa"
set qsae = "$&qsae"

alterparam pre = 100
alterparam test = -60
reset
tran 5p 27n 0 20p
meas tran sae2 when v(sae)=$half rise=1 from=23.1n to=24n
set s2 = "$&sae2"
meas tran dfall when v(dout)=$half fall=1 from=$s2 to=24.75n
meas tran qfall when v(xslice.xsa.q)=$half fall=1 from=$s2 to=24.75n
let tfall = dfall - sae2
let tqfall = qfall - sae2
meas tran sl find v(xslice.xsa.outl) at=24.75n
meas tran sr find v(xslice.xsa.outr) at=24.75n
meas tran so find v(dout) at=24.75n
let margin = min(abs(sl - sr)/$supply - 0.5, abs(so - $supply/2)/$supply - 0.4)
let worst = min($worst, margin)
set worst = "$&worst"

meas tran qsa integ i(vsa) from=23.1n to=27n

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
* The search steps the drawn split of the second read; the offset is the
* split on dl and dlb at SAE, read in the two reads either side of the flip
* point and averaged.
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
    tran 5p 24.8n 0 20p
    meas tran sp find v(dout) at=23.2n
    meas tran so find v(dout) at=24.75n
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
  set read_splits = 0
  foreach step 1 -1
    let drawn = $flip + $step
    set drawn = "$&drawn"
    alterparam pre = $previous
    alterparam test = $drawn
    reset
    tran 5p 24.8n 0 20p
    meas tran sp find v(dout) at=23.2n
    if $previous > 0
      let firsts = $firsts + (sp gt $half)
    else
      let firsts = $firsts + (sp lt $half)
    end
    set firsts = "$&firsts"
    meas tran dls find v(xslice.dl) when v(sae)=$half rise=1 from=23.1n to=24n
    meas tran dlbs find v(xslice.dlb) when v(sae)=$half rise=1 from=23.1n to=24n
    let read_splits = $read_splits + 1000*(dls - dlbs)
    set read_splits = "$&read_splits"
    meas tran sl find v(xslice.xsa.outl) at=24.75n
    meas tran sr find v(xslice.xsa.outr) at=24.75n
    meas tran so find v(dout) at=24.75n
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
  let at_sae = $read_splits/2
  set at_sae = "$&at_sae"

  if $previous > 0
    set after_high = "$at_sae"
  else
    set after_low = "$at_sae"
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
* A read whose measure failed leaves its count or margin empty, and the
* condition then does not parse, which ngspice takes as false. The test is
* written so that false is the failing side.
if $worst >= 0 and $sides >= 4 and $firsts >= 22
  echo "offset_mv = $&offset_mv"
else
  echo "unresolved read at the sample time, search ended at $after_high and $after_low mV"
  let offset_mv = unresolved_at_sample_time
end
.endc
