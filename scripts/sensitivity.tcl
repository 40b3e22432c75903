#!/usr/bin/env tclsh
# ==============================================================================
# sensitivity.tcl  Model and transistor read delay at doubled bit-line load
# ==============================================================================
# Usage: tclsh scripts/sensitivity.tcl OUT ?LABEL?

proc fail {message} {
    puts stderr "sensitivity: $message"
    exit 1
}

proc figure {text name} {
    if {![regexp -line "^$name\\s*=\\s*(\\S+)" $text -> value]
        || ![string is double -strict $value]} {
        return ""
    }
    return $value
}

proc slurp {path} {
    if {![file readable $path]} { fail "no $path" }
    set handle [open $path r]
    set text [read $handle]
    close $handle
    return $text
}

# Runs signoff sim from folder and fails unless the bench's log has figure
proc bench {folder out benches} {
    set status [catch {exec sh -c "cd $folder && signoff sim signoff/watbank.toml $benches --corner tt -j 2 --out $out" >@stdout 2>@stderr}]
    if {$status} { puts stderr "sensitivity: signoff sim returned non-zero in $folder" }
}

lassign $argv out label
if {$out eq ""} { fail "usage: sensitivity.tcl OUT ?LABEL?" }
if {$label eq "" && [catch {exec git rev-parse --short HEAD} commit] == 0} {
    set label "commit $commit"
}
set root  [pwd]
source [file join $root benches measures model_error.tcl]
set build [file join $root build sensitivity]
file delete -force $build
file mkdir $build

# ------------------------------------------------------------------------------
# Drawn load
# ------------------------------------------------------------------------------
set base [file join $build base]
bench $root $base "model read"
set params_text [slurp [file join $base spec model tt model_params.txt]]
set c_bl [figure [string map {" " " = "} $params_text] c_bl_ff]
if {$c_bl eq "" || $c_bl <= 0} { fail "no c_bl_ff in the model bench's parameters" }
set base_log   [slurp [file join $base spec read tt run.log]]
set base_text  [slurp [file join $base spec model tt command.log]]
set base_read  [figure $base_log read_ns]
set base_split [figure $base_log split_mv]
set base_model [figure $base_text model_read_ns]
set base_model_split [figure $base_text model_split_mv]
foreach value [list $base_read $base_split $base_model $base_model_split] {
    if {$value eq ""} { fail "no read delay or split in the runs at the drawn load" }
}

# ------------------------------------------------------------------------------
# Copy with every bit line loaded by a second C_BL
# ------------------------------------------------------------------------------
set copy [file join $build copy]
file mkdir $copy
foreach item {Makefile benches cells model rtl scripts signoff flow layout} {
    file copy [file join $root $item] $copy
}
file mkdir [file join $copy build]
foreach item {gds ctrl} {
    file copy [file join $root build $item] [file join $copy build]
}

set top  [file join $copy cells watbank.sp]
set text [slurp $top]
set loads "* Sensitivity copy: a second C_BL of [format %.2f $c_bl] fF on every bit line\n"
for {set column 0} {$column < 16} {incr column} {
    append loads [format "cextra_bl%d  bl%d  vss %.4ff\n" $column $column $c_bl]
    append loads [format "cextra_blb%d blb%d vss %.4ff\n" $column $column $c_bl]
}
if {[regsub {\n\.ends watbank} $text "\n$loads.ends watbank" text] != 1} {
    fail "no .ends watbank in $top"
}
set handle [open $top w]
puts -nonewline $handle $text
close $handle

set doubled [file join $build doubled]
bench $copy $doubled "read"
set doubled_log   [slurp [file join $doubled spec read tt run.log]]
set doubled_read  [figure $doubled_log read_ns]
set doubled_split [figure $doubled_log split_mv]
if {$doubled_read eq "" || $doubled_split eq ""} {
    fail "no read delay or split in the read bench at the doubled load"
}

# ------------------------------------------------------------------------------
# Model with C_BL doubled
# ------------------------------------------------------------------------------
set params [file join $build model_params_doubled.txt]
set handle [open $params w]
foreach line [split [string trimright $params_text \n] \n] {
    if {[lindex $line 0] eq "c_bl_ff"} {
        puts $handle "c_bl_ff [expr {2.0 * $c_bl}]"
    } else {
        puts $handle $line
    }
}
close $handle
set binary [file join $build model.vvp]
if {[catch {exec iverilog -g2012 -o $binary [file join $root model watbank_model.sv]} message]} {
    fail "iverilog: $message"
}
if {[catch {exec vvp -n $binary +params=$params} model_text]} { fail "vvp: $model_text" }
set doubled_model [figure $model_text read_ns]
set doubled_model_split [figure $model_text split_mv]
if {$doubled_model eq "" || $doubled_model_split eq ""} { fail "the model printed no read_ns or split_mv" }

# ------------------------------------------------------------------------------
# Record
# ------------------------------------------------------------------------------
set lines {}
lappend lines "# Read delay at tt against the bit-line load ($label)"
lappend lines "# Generated by scripts/sensitivity.tcl (make model-sensitivity). Transistors:"
lappend lines "# the read bench on the extracted bitcell and slice, the doubled load a copy"
lappend lines "# with C_BL = [format %.2f $c_bl] fF (model bench at tt) added on each of the 32 bit lines."
lappend lines "# Model: the model bench's parameters at tt, c_bl_ff doubled for the second row."
lappend lines "# Splits: the read bench's smallest at SAE, and the model's from equation 7."
lappend lines [format "%-8s %-8s %-14s %-9s %-10s %-17s %-9s" \
    load c_bl_ff transistor_ns model_ns error_pct transistor_split model_split]
lappend lines [format "%-8s %-8.2f %-14.4f %-9.4f %-10s %-17.1f %-9.1f" drawn $c_bl \
    $base_read $base_model [format %.2f [error_pct $base_model $base_read]] $base_split $base_model_split]
lappend lines [format "%-8s %-8.2f %-14.4f %-9.4f %-10s %-17.1f %-9.1f" doubled [expr {2.0 * $c_bl}] \
    $doubled_read $doubled_model [format %.2f [error_pct $doubled_model $doubled_read]] $doubled_split \
    $doubled_model_split]
lappend lines [format "# change in read delay: transistors %+.4f ns, model %+.4f ns" \
    [expr {$doubled_read - $base_read}] [expr {$doubled_model - $base_model}]]

file mkdir [file dirname $out]
set handle [open $out w]
puts $handle [join $lines \n]
close $handle
puts [join $lines \n]
