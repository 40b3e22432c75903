#!/usr/bin/env tclsh
# ==============================================================================
# plots.tcl  Datasheet plots from a sign-off run folder
# ==============================================================================
# Usage: tclsh scripts/plots.tcl ?-label TEXT? ?-butterfly FOLDER?
#            ?-butterfly-label TEXT? ?-out FOLDER? ?RUN_FOLDER?
# The butterfly comes from a `signoff sim` run of the snm bench without
# mismatch where the folder holds one, because a sign-off run has only
# mismatch samples.

set root [file dirname [file dirname [file normalize [info script]]]]

proc fail {message} {
    puts stderr "plots: $message"
    exit 1
}

# ------------------------------------------------------------------------------
# Arguments
# ------------------------------------------------------------------------------
set run_folder      build/signoff
set label           ""
set butterfly       ""
set butterfly_label ""
set out_folder      doc

while {[llength $argv] > 0} {
    set argv [lassign $argv word]
    switch -- $word {
        -label           { set argv [lassign $argv label] }
        -butterfly       { set argv [lassign $argv butterfly] }
        -butterfly-label { set argv [lassign $argv butterfly_label] }
        -out             { set argv [lassign $argv out_folder] }
        default {
            if {[string match -* $word]} { fail "unknown option $word" }
            set run_folder $word
        }
    }
}
if {$butterfly eq ""} { set butterfly $run_folder }

foreach folder [list $run_folder $butterfly] {
    if {![file isdirectory $folder]} { fail "no run folder $folder" }
}
if {[catch {exec gnuplot --version} version]} {
    fail "gnuplot is not installed (Debian package gnuplot-nox)"
}

# ------------------------------------------------------------------------------
# Readers
# ------------------------------------------------------------------------------
proc read_text {path} {
    if {![file isfile $path]} { fail "missing $path" }
    set file [open $path]
    set text [read $file]
    close $file
    return $text
}

# One figure printed by a bench as "name = number", exactly once
proc figure {log name} {
    set text [read_text $log]
    set values [regexp -all -inline -line \
        "^$name\\s*=\\s*(\[-+0-9.eE\]+)\\s*\$" $text]
    set count [expr {[llength $values] / 2}]
    if {$count != 1} { fail "$log prints $name $count times, expected once" }
    set value [lindex $values 1]
    if {![string is double -strict $value]} { fail "$log: $name = $value is no number" }
    return $value
}

# Tables [[kind]] of a flat TOML file, each a dict of its scalar keys
proc toml_tables {path kind} {
    set tables {}
    set inside 0
    foreach line [split [read_text $path] \n] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} continue
        if {[string index $line 0] eq "\["} {
            if {$inside} { lappend tables $current }
            set inside [expr {$line eq "\[\[$kind\]\]"}]
            set current [dict create]
            continue
        }
        if {$inside && [regexp {^(\w+)\s*=\s*(.*)$} $line -> key value]} {
            regexp {^"(.*)"$} $value -> value
            dict set current $key $value
        }
    }
    if {$inside} { lappend tables $current }
    return $tables
}

proc table_named {tables key name} {
    foreach table $tables {
        if {[dict exists $table $key] && [dict get $table $key] eq $name} { return $table }
    }
    fail "no table with $key = $name"
}

# Row figure of signoff's values.csv, where exactly one line holds the row
proc row_value {csv row} {
    set found {}
    foreach line [split [read_text $csv] \n] {
        if {[string match "$row,*" $line]} { lappend found $line }
    }
    if {[llength $found] != 1} { fail "$csv holds row $row [llength $found] times" }
    set value [lindex [split [lindex $found 0] ,] end-2]
    if {![string is double -strict $value]} { fail "$csv: row $row has no number" }
    return $value
}

# Run name from the clone that holds the folder
proc run_name {folder} {
    if {[catch {exec git -C $folder rev-parse --short HEAD} commit]} {
        fail "$folder is in no git clone, give -label"
    }
    return "run at $commit"
}

# Extracted core when the bitcell and slice came from their layouts
proc netlist_kind {watbank} {
    foreach cell {bitcell slice} {
        if {![file isfile $watbank/netlists/$cell.spice]} { return "schematic" }
    }
    return "extracted core"
}

# ------------------------------------------------------------------------------
# Corners and limits
# ------------------------------------------------------------------------------
set limits_file $root/signoff/watbank.limits.toml
set corners {}
foreach corner [toml_tables $limits_file corner] {
    lappend corners [dict get $corner name]
    set vdd([dict get $corner name]) [dict get $corner vdd]
}
set specs      [toml_tables $limits_file spec]
set read_limit [dict get [table_named $specs name read_access] max]
set sigmas     [dict get [table_named [toml_tables $limits_file goal] figure split_over_offset] min]

set watbank $run_folder/watbank
set spec    $watbank/spec
if {$label eq ""} { set label [run_name $run_folder] }
set netlist [netlist_kind $watbank]

# The butterfly's curves, found before anything is drawn
set nominal $butterfly/watbank.sim.snm/spec/snm/tt
set sampled $butterfly/watbank/spec/snm/tt_sample_1
if {[file isfile $nominal/butterfly.txt]} {
    set curves $nominal
    set which "no mismatch"
} elseif {[file isfile $sampled/butterfly.txt]} {
    set curves $sampled
    set which "mismatch sample 1"
} else {
    fail "no butterfly.txt under $butterfly; run `signoff sim signoff/watbank.toml snm --corner tt --samples 0`"
}
if {$butterfly_label eq ""} {
    set butterfly_label [expr {$butterfly eq $run_folder ? $label : [run_name $butterfly]}]
}

set work $root/build/plots
file mkdir $work $out_folder

# ------------------------------------------------------------------------------
# Gnuplot
# ------------------------------------------------------------------------------
set common {
set terminal pngcairo size 640,400 font "DejaVu Sans,9" noenhanced
set style fill solid 0.85 border rgb "#404040"
set grid ytics lc rgb "#d0d0d0"
set border 3
set tics nomirror
}

proc write_data {name lines} {
    global work
    set path $work/$name.dat
    set file [open $path w]
    puts $file [join $lines \n]
    close $file
    return $path
}

proc plot {name script} {
    global work out_folder common
    set png [file normalize $out_folder/$name.png]
    set path $work/$name.gp
    set file [open $path w]
    puts $file $common
    puts $file "set output '$png'"
    puts $file $script
    close $file
    if {[catch {exec gnuplot $path 2>@1} message]} { fail "gnuplot $name: $message" }
    if {![file isfile $png] || [file size $png] == 0} { fail "gnuplot wrote no $png" }
    if {[file size $png] > 60000} { fail "$png is [file size $png] bytes, over 60 kB" }
    puts "plots: $png ([file size $png] bytes)"
}

# ------------------------------------------------------------------------------
# Read access and its timing chain
# ------------------------------------------------------------------------------
set lines {}
foreach corner $corners {
    set log $spec/read/$corner/run.log
    lappend lines [format "%-8s %8.3f %8.3f %8.3f %8.3f" $corner \
        [figure $log clk_to_wl_ns] [figure $log wl_to_sae_ns] \
        [figure $log sae_to_dout_ns] [figure $spec/macro/$corner/run.log read_ns]]
}
set data [write_data read_access $lines]

plot plot_read_access [string map [list @DATA@ $data @LIMIT@ $read_limit \
        @TITLE@ "Read access at each corner, $label, $netlist"] {
set title "@TITLE@"
set ylabel "ns from the rising clock edge"
set yrange [0:7.5]
set ytics 0,1,6
set xrange [-0.6:4.6]
set style data histograms
set style histogram rowstacked
set boxwidth 0.55
set key top left vertical maxrows 3 Left reverse noopaque nobox width 1
plot '@DATA@' using 2:xtic(1) title "clock to word line (read bench)" lc rgb "#4e79a7", \
     '' using 3 title "word line to SAE (read bench)" lc rgb "#f28e2b", \
     '' using 4 title "SAE to DOUT (read bench)" lc rgb "#59a14f", \
     '' using 0:5 with points pt 7 ps 1.2 lc rgb "#000000" title "read access (macro bench)", \
     '' using 0:5:(sprintf("%.2f", $5)) with labels offset 0,0.9 notitle, \
     @LIMIT@ with lines dt 2 lw 2 lc rgb "#c00000" title "limit @LIMIT@ ns"
}]

# ------------------------------------------------------------------------------
# Data-line split at SAE against the offset
# ------------------------------------------------------------------------------
set lines {}
set counts {}
foreach corner $corners {
    set smallest ""
    set samples [lsort [glob -nocomplain -types d $spec/column/${corner}_sample_*]]
    if {[llength $samples] == 0} { fail "no column bench samples at $corner in $spec" }
    lappend counts [llength $samples]
    foreach sample $samples {
        set split [figure $sample/run.log split_mv]
        if {$smallest eq "" || $split < $smallest} { set smallest $split }
    }
    set sigma  [row_value $spec/values.csv sa_sigma_$corner]
    set offset [figure $spec/sa_offset/$corner/run.log offset_mv]
    set need [expr {$sigmas * $sigma + abs($offset)}]
    lappend lines [format "%-8s %8.1f %8.1f %8.1f" $corner $smallest \
        [figure $spec/read/$corner/run.log split_mv] $need]
}
set data [write_data split $lines]
set count [join [lsort -unique -integer $counts] " or "]

plot plot_split [string map [list @DATA@ $data \
        @TITLE@ "Data-line split at SAE, $label, $netlist" \
        @NEED@ [format "needed, %g x offset sigma + |systematic offset|" $sigmas] \
        @COUNT@ $count] {
set title "@TITLE@"
set ylabel "mV"
set yrange [0:1250]
set ytics 0,200,1000
set xrange [-0.6:4.6]
set style data histograms
set style histogram clustered gap 1
set boxwidth 0.9
set key top left vertical Left reverse noopaque nobox
plot '@DATA@' using 2:xtic(1) title "smallest split, column bench, @COUNT@ samples" lc rgb "#4e79a7", \
     '' using 3 title "smallest split, read bench" lc rgb "#76b7b2", \
     '' using 4 title "@NEED@" lc rgb "#c00000", \
     '' using ($0 - 0.25):2:(sprintf("%.0f", $2)) with labels offset 0,0.7 notitle, \
     '' using ($0):3:(sprintf("%.0f", $3)) with labels offset 0,0.7 notitle, \
     '' using ($0 + 0.25):4:(sprintf("%.1f", $4)) with labels offset 0,0.7 notitle
}]

# ------------------------------------------------------------------------------
# Read energy and write energy by block
# ------------------------------------------------------------------------------
set blocks {sa rep ctrl dec slice array}
set lines {}
foreach corner $corners {
    set log $spec/read/$corner/run.log
    foreach access {read write} {
        set values {}
        foreach block $blocks { lappend values [format %8.3f [figure $log ${access}_${block}_pj]] }
        lappend lines "\"$corner $access\" [join $values] [format %8.2f [figure $log ${access}_pj]]"
    }
}
set data [write_data energy $lines]

plot plot_energy [string map [list @DATA@ $data \
        @TITLE@ "Energy a cycle by block, read bench, $label, $netlist"] {
set title "@TITLE@"
set ylabel "pJ a 20 ns cycle, precharge included"
set yrange [0:9]
set style data histograms
set style histogram rowstacked
set style fill solid 0.9 border -1
set boxwidth 0.7
set xtics rotate by -45 scale 0
set key top right vertical Left reverse noopaque nobox
plot '@DATA@' using 2:xtic(1) title "sense amplifiers" lc rgb "#4e79a7", \
     '' using 3 title "replica and SAE" lc rgb "#f28e2b", \
     '' using 4 title "controller and lines" lc rgb "#e15759", \
     '' using 5 title "decoder and word line" lc rgb "#76b7b2", \
     '' using 6 title "slices, no amplifiers" lc rgb "#59a14f", \
     '' using 7 title "array cells" lc rgb "#edc948", \
     '' using ($0):8:(sprintf("%.2f", $8)) with labels offset 0,0.7 notitle
}]

# ------------------------------------------------------------------------------
# Bitcell read butterfly at tt
# ------------------------------------------------------------------------------
set rows [split [string trim [read_text $curves/butterfly.txt]] \n]
set header [regexp -all -inline {\S+} [lindex $rows 0]]
if {$header ne {v-sweep v(q_out) v(qb_in) v(q_in) v(qb_out)}} {
    fail "$curves/butterfly.txt has columns $header"
}
set lines {}
foreach row [lrange $rows 1 end] {
    set values [regexp -all -inline {\S+} $row]
    if {[llength $values] != 5} { fail "$curves/butterfly.txt: garbled line $row" }
    foreach value $values {
        if {![string is double -strict $value]} { fail "$curves/butterfly.txt: $value is no number" }
    }
    lappend lines [join $values " "]
}
if {[llength $lines] < 100} { fail "$curves/butterfly.txt holds [llength $lines] points" }
set data [write_data butterfly $lines]
set log $curves/run.log

# Largest square of each lobe. Both curves' points of one sweep step lie on
# the same 45 degree line, so the square spans the two points of the step
# with the widest gap between the curves.
set squares {}
foreach lobe {1 -1} {
    set best 0
    foreach line $lines {
        lassign $line sweep q_out qb_in q_in qb_out
        if {$sweep * $lobe <= 0} continue
        set side [expr {$lobe * ($qb_in - $qb_out)}]
        if {$side > $best} {
            set best $side
            set corners_of($lobe) [list $q_out $qb_in $q_in $qb_out]
        }
    }
    if {$best <= 0} { fail "$curves/butterfly.txt has no open lobe" }
    lassign $corners_of($lobe) x1 y1 x2 y2
    lappend squares [format "set object %d rect from %.4f,%.4f to %.4f,%.4f fs empty border lc rgb \"#000000\" dt 3" \
        [expr {[llength $squares] + 1}] [expr {min($x1, $x2)}] [expr {min($y1, $y2)}] \
        [expr {max($x1, $x2)}] [expr {max($y1, $y2)}]]
}

plot plot_butterfly [string map [list @DATA@ $data @VDD@ $vdd(tt) @SQUARES@ [join $squares \n] \
        @TITLE@ "Bitcell read butterfly at tt, $which\\n$butterfly_label, schematic half cell" \
        @SNM@ [format "read SNM %.1f mV\\nlobes %.1f and %.1f mV\\n(snm bench, dotted squares)" [figure $log rsnm_mv] \
            [figure $log snm_upper_mv] [figure $log snm_lower_mv]]] {
set title "@TITLE@"
set xlabel "q (V)"
set ylabel "qb (V)"
set xrange [0:@VDD@]
set yrange [0:@VDD@]
set size ratio -1
set grid xtics ytics lc rgb "#d0d0d0"
set key outside right top vertical Left reverse noopaque nobox
set label 1 "@SNM@" at screen 0.585, screen 0.62 front
@SQUARES@
plot '@DATA@' using 2:3 with lines lw 2 lc rgb "#4e79a7" title "q from qb, half cell on bl", \
     '' using 4:5 with lines lw 2 lc rgb "#f28e2b" title "qb from q, half cell on blb"
}]
