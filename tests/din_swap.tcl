#!/usr/bin/env tclsh
# ==============================================================================
# din_swap.tcl  Macro bench on a copy with two data bits crossed
# ==============================================================================
# Usage: tclsh tests/din_swap.tcl
# Passes only when the macro bench reports bit errors on the patched copy. A run
# that prints no errors figure fails.

set root  [file dirname [file dirname [file normalize [info script]]]]
set work  [file join $root build din_swap]
set patch [file join $root tests cases din_swap.patch]

# ------------------------------------------------------------------------------
# Patched copy
# ------------------------------------------------------------------------------
file delete -force $work
file mkdir $work [file join $work build]
foreach dir {cells benches signoff rtl scripts} {
    file copy [file join $root $dir] [file join $work $dir]
}
file copy [file join $root build ctrl] [file join $work build ctrl]
cd $work
exec patch -p1 -i $patch >@ stdout

# ------------------------------------------------------------------------------
# Macro bench at tt
# ------------------------------------------------------------------------------
set log [file join $work macro_tt.log]
# signoff sim exits non-zero when a row misses, which the crossed copy must do,
# so its status is not used; a run that prints no errors figure fails below.
catch {exec signoff sim signoff/watbank.toml macro --corner tt --samples 0 > $log 2>@1}
set channel [open $log]
set text [read $channel]
close $channel

if {![regexp {[\s,:]errors=([0-9.eE+-]+)} $text -> errors]} {
    puts "din_swap: no errors figure in $log"
    exit 1
}
puts "din_swap: errors = $errors with din_q0 and din_q1 crossed"
if {$errors > 0} {
    puts "din_swap: CAUGHT"
    exit 0
}
puts "din_swap: MISSED"
exit 1
