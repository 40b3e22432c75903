#!/usr/bin/env tclsh
# ==============================================================================
# model_path.tcl  Runs the model bench's path measures on known waveforms
# ==============================================================================
# Usage: tclsh tests/model_path.tcl
# A case that misses is printed as MISS. It fails the run unless tests/misses
# lists it with its reason.

set root [file dirname [file dirname [file normalize [info script]]]]
source $root/tests/harness.tcl
source $root/tests/known_answer.tcl
source $root/tests/cases/model_path.tcl

# ------------------------------------------------------------------------------
# Waveforms
# ------------------------------------------------------------------------------
# Rising or falling step through half supply at time (ns), 20 ps wide
proc step {time from to} {
    return [format " %gn %g %gn %g" [expr {$time - 0.01}] $from [expr {$time + 0.01}] $to]
}

# Each read's events after its clock edge at 20 and 60 ns. s1 crosses 10% of
# the supply at the trip, so its step runs from 0 to 20% around that instant.
proc read_events {known cycle} {
    dict with known {}
    set edge [expr {$cycle == 1 ? 20.05 : 60.05}]
    set wlen [expr {$edge + [set ck_$cycle]}]
    set wl   [expr {$wlen + [set dec_$cycle]}]
    set rwl  [expr {$wl + [set skew_$cycle]}]
    set trip [expr {$rwl + [set rep_$cycle]}]
    set done [expr {$trip + [set inv_$cycle]}]
    set sae  [expr {$done + [set chain_$cycle]}]
    set off  [expr {$wl + [set on_$cycle]}]
    return [list wlen $wlen wl $wl rwl $rwl trip $trip done $done sae $sae off $off]
}

proc write_case {path known changes stop} {
    global root
    set supply [dict get $known supply]
    set first [read_events $known 1]
    set third [read_events $known 3]
    set half [expr {$supply / 2}]

    set clk "pwl(0 0 19n 0[step 20.05 0 $supply] 29n $supply[step 30.05 $supply 0]\
             59n 0[step 60.05 0 $supply] 69n $supply[step 70.05 $supply 0])"

    foreach {name node} {wlen wlen wl wl15 rwl rwl sae sae} {
        set wave "pwl(0 0"
        foreach events [list $first $third] cycle {1 3} {
            if {$name eq "sae" && $cycle == 1 && "no_sae_1" in $changes} continue
            set on [dict get $events $name]
            set off [expr {$name in {wl rwl} ? [dict get $events off] : $on + 2}]
            append wave [step $on 0 $supply][step $off $supply 0]
        }
        append wave ")"
        dict set waves $node $wave
    }

    set done_b "pwl(0 $supply"
    set s1 "pwl(0 0"
    foreach events [list $first $third] cycle {1 3} {
        set trip [dict get $events trip]
        append s1 [step $trip 0 [expr {0.2 * $supply}]][step [expr {$trip + 3}] [expr {0.2 * $supply}] 0]
        if {$cycle == 3 && "no_done_3" in $changes} continue
        set done [dict get $events done]
        append done_b [step $done $supply 0][step [expr {$done + 3}] 0 $supply]
    }
    append done_b ")"
    append s1 ")"

    # Write word line of cycle 2 on row 14
    set wl14 "pwl(0 0"
    if {"no_write_line" ni $changes} {
        set start 41.5
        append wl14 [step $start 0 $supply][step [expr {$start + [dict get $known write_on]}] $supply 0]
    }
    append wl14 ")"

    # Replica lines: rbl passes trip_1 and trip_3 at the trips, and both lines
    # fall by known steps in read 3 between RWL, the trip and RWL's fall
    dict with known {}
    set bl_trip [expr {$supply - $trip_3}]
    set rwl3 [dict get $third rwl]
    set trip3 [dict get $third trip]
    set off3 [dict get $third off]
    set top $supply
    set rbl [format "pwl(0 %g %gn %g %gn %g %gn %g %gn %g %gn %g %gn %g %gn %g %gn %g)" \
        $top [expr {[dict get $first rwl]}] $top [dict get $first trip] $trip_1 \
        [expr {[dict get $first off] + 0.5}] 0 [expr {[dict get $first off] + 3}] $top \
        $rwl3 $top $trip3 $trip_3 $off3 0 [expr {$off3 + 3}] $top]
    if {"locked_lines" in $changes} {
        set rdl $rbl
    } else {
        set rdl [format "pwl(0 %g %gn %g %gn %g %gn %g %gn %g)" \
            $top $rwl3 $top $trip3 [expr {$top - $dl_trip}] $off3 0 [expr {$off3 + 3}] $top]
    }

    # Cell current: constant from RWL to the trip, then to RWL's fall, each
    # segment carrying its known charge, C_RBL * fall + C_RDL * fall in fC
    set q_trip [expr {$c_rbl * $bl_trip + $c_rdl * $dl_trip}]
    set q_full [expr {($c_rbl + $c_rdl) * $top}]
    if {"locked_lines" in $changes} {
        set q_trip [expr {($c_rbl + $c_rdl) * $bl_trip}]
    }
    set i_first [expr {$q_trip / ($trip3 - $rwl3) * 1e-3}]
    set i_second [expr {($q_full - $q_trip) / ($off3 - $trip3) * 1e-3}]
    set cells [format "pwl(0 0 %gn 0 %gn %gm %gn %gm %gn %gm %gn %gm %gn 0)" \
        [expr {$rwl3 - 0.101}] [expr {$rwl3 - 0.1}] $i_first [expr {$trip3 - 0.0005}] $i_first \
        [expr {$trip3 + 0.0005}] $i_second [expr {$off3 + 0.1}] $i_second [expr {$off3 + 0.101}]]

    # Supply charge: triangles of 2 ns in the write and read windows, whose
    # area in pC is q_write and q_read, and a larger one outside both
    set load [format "pwl(0 0 30n 0 31n 3m 32n 0 44n 0 45n %gm 46n 0 64n 0 65n %gm 66n 0)" \
        $q_write $q_read]

    set out [open $path w]
    puts $out "model path measure case"
    puts $out ".subckt case_replica"
    puts $out "vrbl rbl 0 $rbl"
    if {"no_data_line" ni $changes} { puts $out "vrdl rdl 0 $rdl" }
    puts $out "vs1 s1 0 $s1"
    puts $out "vdone done_b 0 $done_b"
    puts $out ".ends case_replica"
    puts $out "xrep case_replica"
    puts $out "vdd vdd 0 pwl(0 0 2n $supply)"
    puts $out "iload vdd 0 $load"
    puts $out "vclk clk 0 $clk"
    foreach node {wlen wl15 rwl sae} { puts $out "v$node $node 0 [dict get $waves $node]" }
    puts $out "vwl14 wl14 0 $wl14"
    puts $out "vcells meter_cells 0 0"
    puts $out "icells 0 meter_cells $cells"
    puts $out ".control"
    puts $out "tran 0.01n $stop"
    puts $out "let i_rep = i(vcells)"
    puts $out ".endc"
    puts $out ".include [measure_file $root model_path.sp]"
    puts $out ".end"
    close $out
}

# ------------------------------------------------------------------------------
# Cases
# ------------------------------------------------------------------------------
run_known_cases $root model_path $cases
