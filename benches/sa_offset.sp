sa_offset: sense amplifier offset and speed on loaded data lines
* ==============================================================================
* sa_offset.sp  Sense amplifier offset search and sense time
* ==============================================================================

* ------------------------------------------------------------------------------
* Splits in mV, dl minus dlb
* ------------------------------------------------------------------------------
* The split before the first sense enable is pre, the one before the second
* is test. The higher line always sits at vdd, as it does in a read.
.param pre   = 0
.param test  = 0
.param rdl   = 10k
.param cwire = 20f

.func dlhigh(s) {vdd - 1m*(abs(s) - s)/2}
.func dllow(s)  {vdd - 1m*(abs(s) + s)/2}

* ------------------------------------------------------------------------------
* Supplies
* ------------------------------------------------------------------------------
vdd    vdd    0  {vdd}
vss    vss    0  0
vbench vbench 0  {vdd}

* ------------------------------------------------------------------------------
* Data lines
* ------------------------------------------------------------------------------
* The resistors stand in for the column path, so kickback moves the lines.
vdl    srcl   0  pwl(0 {dlhigh(pre)}  1.7n {dlhigh(pre)}  1.8n {dlhigh(test)})
vdlb   srcr   0  pwl(0 {dllow(pre)}   1.7n {dllow(pre)}   1.8n {dllow(test)})
rdl    srcl   dl   {rdl}
rdlb   srcr   dlb  {rdl}
cdl    dl     vss  {cwire}
cdlb   dlb    vss  {cwire}

* precharge held off
xpre   dl dlb vbench vdd precharge

* ------------------------------------------------------------------------------
* Sense enable, two reads
* ------------------------------------------------------------------------------
vsae   saein  0  pwl(0 0 0.5n 0 0.6n {vdd} 1.5n {vdd} 1.6n 0 5n 0 5.1n {vdd} 6.5n {vdd})
xbsae  saein vss vss vbench vbench sae sky130_fd_sc_hd__buf_2

* ------------------------------------------------------------------------------
* Sense amplifier and its load
* ------------------------------------------------------------------------------
xsa    dl dlb sae dout vdd vss sense_amp
xload  dout vss vss vbench vbench doutbuf sky130_fd_sc_hd__buf_2
cdout  dout   vss  10f

.control
set num_threads=1
save v(dl) v(dlb) v(sae) v(dout) v(xsa.q) v(vdd)

* ------------------------------------------------------------------------------
* Sense time, both polarities
* ------------------------------------------------------------------------------
* Each read is preceded by one of the opposite sign, so dout has to move
* and must have held through the sense enable low phase before it. Every
* tran opens a new plot, so results are carried in variables.
alterparam pre = -100
alterparam test = 60
reset
tran 5p 6.5n
let halfvdd = v(vdd)[0]/2
set half = "$&halfvdd"
meas tran trise  trig v(sae) val=$half rise=2 targ v(dout)  val=$half rise=1 td=4.9n
meas tran tqrise trig v(sae) val=$half rise=2 targ v(xsa.q) val=$half rise=1 td=4.9n
set trise = "$&trise"
set tqrise = "$&tqrise"

alterparam pre = 100
alterparam test = -60
reset
tran 5p 6.5n
meas tran tfall  trig v(sae) val=$half rise=2 targ v(dout)  val=$half fall=1 td=4.9n
meas tran tqfall trig v(sae) val=$half rise=2 targ v(xsa.q) val=$half fall=1 td=4.9n

let t_sa_ns = 1e9*max($trise, tfall)
let t_latch_ns = 1e9*max($tqrise, tqfall)
echo "t_sa_ns = $&t_sa_ns"
echo "t_latch_ns = $&t_latch_ns"

* ------------------------------------------------------------------------------
* Offset search
* ------------------------------------------------------------------------------
* Both reads get the same split and the second one is judged, so it sees the
* history of a real read. The +-60 mV reads above bound the flip point.
set low = -60
set high = 60
set iterations = 0
repeat 11
  let middle = ($low + $high)/2
  set middle = "$&middle"
  alterparam pre = $middle
  alterparam test = $middle
  reset
  tran 5p 6.5n
  meas tran dend find v(dout) at=6.4n
  if dend > $half
    set high = "$middle"
  else
    set low = "$middle"
  end
  let count = $iterations + 1
  set iterations = "$&count"
end

let offset_mv = ($low + $high)/2
echo "offset_mv = $&offset_mv"
echo "iterations = $iterations"
.endc

.end
