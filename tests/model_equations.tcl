#!/usr/bin/env tclsh
# ==============================================================================
# model_equations.tcl  Known answers of the real-number model
# ==============================================================================
# Usage: tclsh tests/model_equations.tcl
# A case that misses is printed as MISS. It fails the run unless tests/misses
# lists it with its reason.

set root [file dirname [file dirname [file normalize [info script]]]]
source $root/tests/harness.tcl
source $root/tests/known_answer.tcl
cd $root

set folder [file join build tests model_equations]
file mkdir $folder
set binary [file join $folder model.vvp]
if {[catch {exec iverilog -g2012 -o $binary model/watbank_model.sv} message]} {
    puts stderr "model_equations: iverilog: $message"
    exit 1
}

proc run_model {path} {
    global binary
    set status [catch {exec vvp -n $binary +params=$path 2>@1} output]
    return [list $status $output]
}

# Copy of the known file with one line replaced (or dropped when text is "")
proc variant {name pattern text} {
    global folder
    set handle [open tests/cases/model_params_known.txt r]
    set lines [split [string trimright [read $handle] \n] \n]
    close $handle
    set out [open [file join $folder $name.txt] w]
    foreach line $lines {
        if {[regexp $pattern $line]} {
            if {$text ne ""} { puts $out $text }
        } else {
            puts $out $line
        }
    }
    close $out
    return [file join $folder $name.txt]
}

# ------------------------------------------------------------------------------
# Known answers
# ------------------------------------------------------------------------------
# Worked by hand from the parameters of tests/cases/model_params_known.txt:
#   replica  10k / 3 * (10f + 20f) * ln(1.8 / (1.8 / e))   = 0.1 ns
#   window   0 + 0.1 + 0.1 + 0.3                          = 0.5 ns
#   tau_read 10k * 20f + 15k * 40f                        = 0.8 ns
#   split    1.8 * (1 - exp(-0.5 / 0.8))                  = 836.54 mV
#   tau_SA   0.1 / ln(4)                                  = 0.072135 ns
#   T_SA     0.5 + 0.072135 * ln(0.4 / 0.83654)           = 0.446775 ns
#   read     0.8 + 0.4 + 0.5 + 0.446775                   = 2.146775 ns
#   precharge 10k * max(40f / 2, 20f) * ln(1.8 / 0.01)    = 1.038592 ns
#   read energy: word line 0.162, selected 4 * 60f * 1.8 * (1.8 - 1.8 *
#   exp(-0.7 / 0.8)) = 0.453449, half-selected 12 * 20f * 1.8 * 1.8 (fully
#   discharged) = 0.7776, logic 3 - 0.162, sense 4 * 0.2: 5.031049 pJ
#   write energy: 0.162 + 4 * 60f * 1.8^2 + 0.7776 + (2.5 - 0.162) = 4.0552 pJ
#   with i_pt 20 uA the half-selected lines fall 0.7 V: read 4.556049 pJ
#   with 8 words a row: word line 0.324, 28 half-selected 1.8144: 6.229849 pJ
#   with a 50 fF replica data line: replica 0.2 ns, window 0.6 ns, split
#   949.740 mV, T_SA 0.437623 ns, read 2.237623 ns
set known {
    read_ns       2.146775
    split_mv      836.54
    t_sa_ns       0.446775
    precharge_ns  1.038592
    read_pj       5.031049
    write_pj      4.0552
}

set listed [listed_misses $root]

proc report {name ok got} {
    global listed
    tally $listed $name $ok $got
}

# One figure of a model run against its worked answer
proc check_figure {name run figure want tolerance} {
    lassign $run status output
    set got [figure $output $figure]
    report $name [expr {!$status && [near $got $want $tolerance]}] "$got against $want"
}

set run [run_model tests/cases/model_params_known.txt]
foreach {name want} $known {
    check_figure model_known_$name $run $name $want [expr {1e-3 * abs($want)}]
}

check_figure model_partial_discharge \
    [run_model [variant partial_discharge {^i_pt_ua } "i_pt_ua 20"]] read_pj 4.556049 4.6e-3

check_figure model_replica_data_line \
    [run_model [variant replica_data_line {^c_rdl_ff } "c_rdl_ff 50"]] read_ns 2.237623 2.3e-3

# The replica's simulated fall time is printed beside the model, never used
check_figure model_replica_simulated_time \
    [run_model [variant replica_simulated_time {^vdd } "vdd 1.8\nt_rep_ns 5"]] \
    read_ns 2.146775 2.2e-3

check_figure model_eight_words \
    [list [catch {exec vvp -n $binary +params=tests/cases/model_params_known.txt +words=8 2>@1} output] \
         $output] \
    read_pj 6.229849 6.3e-3

# ------------------------------------------------------------------------------
# Model against transistors
# ------------------------------------------------------------------------------
# The model bench's delay_error_pct and split_error_pct, in percent of the
# transistor figure, so swapped arguments give another answer
source benches/measures/model_error.tcl
foreach {name model transistor want} {
    model_error_slow   2.2 2.0 10.0
    model_error_fast   1.8 2.0 10.0
    model_error_double 4.0 2.0 100.0
    model_error_order  2.0 2.2 9.0909
} {
    set raised [catch {error_pct $model $transistor} got]
    report $name [expr {!$raised && [near $got $want 1e-3]}] "$got against $want"
}
foreach {name model transistor} {
    model_error_no_transistor 2.0 0
    model_error_garbled       2.0 n/a
    model_error_no_model      {}  2.0
} {
    set raised [catch {error_pct $model $transistor} got]
    report $name $raised [expr {$raised ? "error: $got" : "no error, $got"}]
}

# ------------------------------------------------------------------------------
# Broken parameter files must fail
# ------------------------------------------------------------------------------
set broken [list \
    [list model_missing_parameter {^t_chain_ns } ""] \
    [list model_missing_replica   {^c_rbl_ff }   ""] \
    [list model_garbled_value     {^c_dl_ff }    "c_dl_ff 4O"] \
    [list model_no_value          {^r_pc_kohm }  "r_pc_kohm"]]
foreach case $broken {
    lassign $case name pattern text
    lassign [run_model [variant $name $pattern $text]] status output
    report $name [expr {$status != 0 || [regexp {FATAL|fatal} $output]}] \
        [expr {$status ? "exit non-zero" : "exit 0"}]
}
lassign [run_model [file join $folder no_such_file.txt]] status output
report model_missing_file [expr {$status != 0 || [regexp {FATAL|fatal} $output]}] \
    [expr {$status ? "exit non-zero" : "exit 0"}]

finish
