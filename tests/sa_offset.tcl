#!/usr/bin/env tclsh
# ==============================================================================
# sa_offset.tcl  Runs the offset search on stand-in latches
# ==============================================================================
# Usage: tclsh tests/sa_offset.tcl
# A case that misses is printed as MISS. It fails the run unless tests/misses
# lists it with its reason.

set root [file dirname [file dirname [file normalize [info script]]]]
source $root/tests/harness.tcl
source $root/tests/known_answer.tcl
source $root/tests/cases/sa_offset.tcl

# ------------------------------------------------------------------------------
# Deck around the bench's search
# ------------------------------------------------------------------------------
# The stand-in latch tracks the sign of dl - dlb against its flip point while
# SAE is high and holds it while SAE is low. The flip point follows the data
# held before SAE rose, so each search sees its own memory. The lines take a
# fraction gain of the drawn split, as a load other than the nominal one does,
# so a search that reports the drawn split in place of the split on dl and dlb
# misses. Splits, SAE and the amplifier supply are driven at the bench's times,
# under its names.
proc write_case {path high low swing tau gain fault} {
    global root
    set out [open $path w]
    puts $out "sa_offset search case"
    puts $out ".param vdd        = 1.8"
    puts $out ".param pre        = 0"
    puts $out ".param test       = 0"
    puts $out ".param after_high = $high"
    puts $out ".param after_low  = $low"
    puts $out ".param swing      = $swing"
    puts $out ".param tau        = $tau"
    puts $out ".param gain       = $gain"
    puts $out ".func dlhigh(s) {vdd - 1m*gain*(abs(s) - s)/2}"
    puts $out ".func dllow(s)  {vdd - 1m*gain*(abs(s) + s)/2}"
    puts $out {
.subckt case_latch dl dlb sae dout vdd
bflip   flip   0 v = v(last) > 0.9 ? {1m*after_high} : {1m*after_low}
btarget target 0 v = 0.9 + {swing}*(v(dl) - v(dlb) > v(flip) ? 0.9 : -0.9)
bq      0 q      i = v(sae) > 0.9 ? 1m*(v(target) - v(q)) : 0
cq      q 0      {tau/1k}
rq      q 0      1g
blast   0 last   i = v(sae) > 0.9 ? 0 : 1m*(v(q) - v(last))
clast   last 0   10f
rlast   last 0   1g
boutr   outr 0   v = v(q)
bdout   dout 0   v = v(q)}
    if {$fault ne "no_outl"} { puts $out "boutl   outl 0   v = v(vdd) - v(q)" }
    puts $out {.ends case_latch

.subckt case_slice sae dout vdd
vdl     dl  0 pwl(0 {vdd} 2.6n {vdd} 2.9n {dlhigh(pre)} 12n {dlhigh(pre)} 12.1n {vdd}
+                22.6n {vdd} 22.9n {dlhigh(test)})
vdlb    dlb 0 pwl(0 {vdd} 2.6n {vdd} 2.9n {dllow(pre)}  12n {dllow(pre)}  12.1n {vdd}
+                22.6n {vdd} 22.9n {dllow(test)})
xsa     dl dlb sae dout vdd case_latch
.ends case_slice

vdd     vdd    0 {vdd}
vsa     vdd_sa 0 {vdd}
rsa     vdd_sa 0 10k
vsae    saebuf 0 pwl(0 0 3.2n 0 3.5n {vdd} 4.9n {vdd} 5.0n 0 23.2n 0 23.5n {vdd} 24.9n {vdd} 25.0n 0)
vmsae   saebuf sae 0
csae    sae 0 1f}
    set dout [expr {$fault eq "no_dout" ? "dout_nc" : "dout"}]
    puts $out "xslice  sae $dout vdd case_slice"
    puts $out "rdout   $dout 0 1meg"
    puts $out ".control"
    puts $out "set num_threads=1"
    puts $out ".endc"
    puts $out ".include [measure_file $root sa_offset.sp]"
    puts $out ".end"
    close $out
}

# ------------------------------------------------------------------------------
# Cases
# ------------------------------------------------------------------------------
set listed [listed_misses $root]

set folder [file join $root build tests sa_offset]
file mkdir $folder
foreach case $cases {
    lassign $case name high low swing tau gain fault want
    set deck [file join $folder $name.sp]
    write_case $deck $high $low $swing $tau $gain $fault
    set status [catch {exec ngspice -b $deck 2>@1} log]
    set errored [expr {$status != 0 || [ngspice_failed $log]}]
    set offset [figure $log offset_mv]

    if {$want eq "error"} {
        set ok [expr {$errored && ![string is double -strict $offset]}]
        set got [expr {$ok ? "no offset, an ngspice error" : "offset_mv '$offset', errored $errored"}]
    } else {
        set step [expr {0.12 * max($gain, 1.0)}]
        set after_high [figure $log offset_after_high_mv]
        set after_low  [figure $log offset_after_low_mv]
        set memory     [figure $log memory_mv]
        set ok [expr {!$errored
                      && [near $offset $want $step]
                      && [near $after_high $high $step]
                      && [near $after_low $low $step]
                      && [near $memory [expr {$high - $low}] [expr {2 * $step}]]
                      && [figure $log iterations] eq $iterations
                      && [near [figure $log resolve_margin] $resolve_margin 0.001]
                      && [near [figure $log sense_pj] $sense_pj 0.01]
                      && [near [figure $log sae_ff] $sae_ff 0.01]}]
        set got "offset_mv $offset, after high $after_high, after low $after_low, memory $memory"
    }
    tally $listed $name $ok $got
}
finish
