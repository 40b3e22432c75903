#!/usr/bin/env tclsh
# ==============================================================================
# model_sense.tcl  Runs the model bench's sense measures on known waveforms
# ==============================================================================
# Usage: tclsh tests/model_sense.tcl
# A case that misses is printed as MISS. It fails the run unless tests/misses
# lists it with its reason.

set root [file dirname [file dirname [file normalize [info script]]]]
source $root/tests/harness.tcl
source $root/tests/known_answer.tcl
source $root/tests/cases/model_sense.tcl

# ------------------------------------------------------------------------------
# Deck around the bench's measures
# ------------------------------------------------------------------------------
# SAE crosses half supply 1 ns after each read starts (8, 28, 48, 68 and 88 ns).
# DOUT swings rail to rail in 0.2 ns, so its 10% and 90% crossings are 0.16 ns
# apart and a swapped threshold shows.
proc write_case {path known changes stop} {
    global root
    dict with known {}
    set high $supply

    set sae "pwl(0 0"
    foreach start {7 27 47 67 87} {
        if {$start == 67 && "no_sae_4" in $changes} continue
        append sae [format " %gn 0 %gn %g %gn %g %gn 0" [expr {$start + 0.9}] \
                        [expr {$start + 1.1}] $high [expr {$start + 2.5}] $high [expr {$start + 2.7}]]
    }
    append sae ")"

    # DOUT rises in read 1, then falls, rises, falls and rises
    set dout "pwl(0 0 8.5n 0 8.7n $high"
    set level $high
    foreach {read delay} [list 2 $t_2 3 $t_3 4 $t_4 5 $t_5] {
        if {$read == 3 && "no_dout_rise_3" in $changes} continue
        set sae_time [expr {8 + 20 * ($read - 1)}]
        set start [expr {$sae_time + $delay - 0.18}]
        set next [expr {$level == 0 ? $high : 0}]
        append dout [format " %gn %g %gn %g" $start $level [expr {$start + 0.2}] $next]
        set level $next
    }
    append dout ")"

    # dl ramps through its level at SAE, so a sample at another time shows
    set dl [format "pwl(0 %g 27n %g 29n %g 40n %g 41n %g 67n %g 69n %g)" $high $high \
                [expr {2 * $dl_2 - $high}] [expr {2 * $dl_2 - $high}] $high $high \
                [expr {2 * $dl_4 - $high}]]
    set dlb [format "pwl(0 %g 40n %g 41n %g)" $dlb_2 $dlb_2 $dlb_4]

    # Triangles of 2 ns whose area is the charge in pC, with pulses of another size outside the windows
    set vdds [format "pwl(0 0 60n 0 61n %gu 62n 0 68n 0 69n -%gu 70n 0 88n 0 89n -%gu 90n 0\
                      106.5n 0 106.7n %gu 106.9n 0)" \
                  [expr {1000 * $q_fall}] [expr {1000 * $q_fall}] [expr {1000 * $q_rise}] \
                  [expr {1000 * $q_rise}]]

    set out [open $path w]
    puts $out "model sense measure case"
    puts $out ".subckt case_slice"
    puts $out "vdl dl 0 $dl"
    if {"no_dlb" ni $changes} { puts $out "vdlb dlb 0 $dlb" }
    puts $out ".ends case_slice"
    puts $out "xs0 case_slice"
    puts $out "vdd vdd 0 pwl(0 0 2n $supply)"
    puts $out "vsae sae 0 $sae"
    puts $out "vdout dout 0 $dout"
    if {"no_vdds" ni $changes} {
        puts $out "vdds meter_vdds 0 0"
        puts $out "i_vdds 0 meter_vdds $vdds"
    }
    puts $out ".control"
    puts $out "tran 0.01n $stop"
    puts $out ".endc"
    puts $out ".include [measure_file $root model_sense.sp]"
    puts $out ".end"
    close $out
}

# ------------------------------------------------------------------------------
# Cases
# ------------------------------------------------------------------------------
run_known_cases $root model_sense $cases
