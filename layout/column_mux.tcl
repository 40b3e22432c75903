# ==============================================================================
# column_mux.tcl  Column mux and write buffer layout
# ==============================================================================
# Drawn for the bitcell's column pitch of 4.32 um: four column bands of
# 4.32 um, 17.28 um in all, one bit slice wide. Bit lines enter from the top
# on metal2 at -0.6 and +0.6 um from each band's centre, as in the precharge
# cell; the slice brings them there from the bitcell's metal1 lines. dl and
# dlb leave at the bottom edge on metal2, 1.5 um either side of the centre
# line, towards the data-line precharge and the sense amplifier.
#
# Matching: each column band is mirror-symmetric about its centre, so bl and
# blb see the same gate junctions, vias and metal. The dl and dlb stubs of a
# band have equal length and each crosses the other line's bus once. The two
# write stacks are the same drawing shifted by two bands, 8.64 um, and both
# drops run to the upper bus, so dl and dlb carry the same junction and wire.
# The two exits are mirror images about the centre line, except that the dlb
# exit starts 0.6 um higher, at its own bus.

set cell   column_mux
set pitch  4.32

# ------------------------------------------------------------------------------
# Helpers, in um
# ------------------------------------------------------------------------------
proc rect {layer x1 y1 x2 y2} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

# Place a kit device with its gate centre at (x, y); both gate contacts are
# kept, so the cell is symmetric and its origin is the centre of its box.
proc device {type name x y w} {
    box 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__${type}_01v8 $name w $w l 0.15 nf 1 \
        guard 0 topc 1 botc 1
    select cell $name
    set b  [box values]
    set dx [expr {([lindex $b 2] - [lindex $b 0]) / 2}]
    set dy [expr {([lindex $b 3] - [lindex $b 1]) / 2}]
    move to [expr {round($x * 200) - $dx}] [expr {round($y * 200) - $dy}]
    select clear
}

# Via1 square of 0.26 um centred at (x, y), with the extra 0.03 um of metal1
# and metal2 above and below that the via enclosure rule wants
proc via1 {x y} {
    rect via1   [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
    rect metal1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    rect metal2 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
}

# Vertical metal2 run of 0.26 um between two via centres
proc drop {x y1 y2} {
    rect metal2 [expr {$x - 0.13}] [expr {$y1 - 0.16}] [expr {$x + 0.13}] [expr {$y2 + 0.16}]
}

# Gate pad of 0.29 x 0.23 um centred at (x, y), grown to 0.29 x 0.30 on the
# side given, for pads that carry no wire
proc pad {x y side} {
    if {$side > 0} {
        rect metal1 [expr {$x - 0.145}] [expr {$y - 0.115}] [expr {$x + 0.145}] [expr {$y + 0.185}]
    } else {
        rect metal1 [expr {$x - 0.145}] [expr {$y - 0.185}] [expr {$x + 0.145}] [expr {$y + 0.115}]
    }
}

# Substrate or well tap along x1..x2 under a metal1 rail whose foot is y
proc tap {kind x1 x2 y} {
    if {$kind eq "p"} {set diff psubdiff; set cont psc} else {set diff nsubdiff; set cont nsc}
    rect $diff   [expr {$x1 + 0.30}] $y                 [expr {$x2 - 0.30}] [expr {$y + 0.35}]
    rect $cont   [expr {$x1 + 0.45}] [expr {$y + 0.09}]  [expr {$x2 - 0.45}] [expr {$y + 0.26}]
    rect locali  [expr {$x1 + 0.35}] [expr {$y + 0.05}]  [expr {$x2 - 0.35}] [expr {$y + 0.30}]
    rect viali   [expr {$x1 + 0.60}] [expr {$y + 0.09}]  [expr {$x2 - 0.60}] [expr {$y + 0.26}]
    rect metal1  $x1                 $y                  $x2                 [expr {$y + 0.35}]
}

proc port_label {name layer x1 y1 x2 y2 index} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    label $name c $layer
    port make $index
}

load $cell -force
snap internal

set width [expr {4 * $pitch}]

# ------------------------------------------------------------------------------
# Device widths and rows, bottom to top (y of centres or feet, um)
# ------------------------------------------------------------------------------
# A gate pad centre sits w/2 + 0.275 um from an NMOS centre and w/2 + 0.32 um
# from a PMOS centre.
set w_pass_n 2.0
set w_pass_p 1.0
set w_write  4.0

set y_vss_low  0.05
set y_din      0.93
set y_din_b    1.53
set y_wen      2.13
set y_write    [expr {2.625 + $w_write / 2 + 0.275}]
set y_well     [expr {$y_write + $w_write / 2 + 0.70}]
set y_invp     [expr {$y_well + 0.80}]
set y_vdd      [expr {$y_well + 2.10}]
set y_sel_b    {}
foreach step {4.78 4.18 3.58 2.98} {lappend y_sel_b [expr {$y_well + $step}]}
set y_pmos     [expr {$y_well + 6.10}]
set y_well_top [expr {$y_well + 7.30}]
set y_dl       [expr {$y_well + 7.53}]
set y_dlb      [expr {$y_well + 8.13}]
set y_nmos     [expr {$y_dlb + 0.77 + $w_pass_n / 2 + 0.275}]
set y_sel      {}
foreach step {0.93 1.53 2.13 2.73} {lappend y_sel [expr {$y_nmos + $w_pass_n / 2 + $step}]}
set y_vss_high [expr {[lindex $y_sel 3] + 0.57}]
set top        [expr {$y_vss_high + 0.60}]

set pad_n      [expr {$w_pass_n / 2 + 0.275}]
set pad_p      [expr {$w_pass_p / 2 + 0.32}]
set pad_w      [expr {$w_write / 2 + 0.275}]

# ------------------------------------------------------------------------------
# Wells and taps
# ------------------------------------------------------------------------------
rect nwell 0 $y_well $width $y_well_top
tap p 0 $width $y_vss_low
tap n 0 $width $y_vdd
tap p 0 $width $y_vss_high

# Both substrate rails meet on metal2 at the two edges
foreach x [list 0.15 [expr {$width - 0.15}]] {
    via1 $x [expr {$y_vss_low + 0.175}]
    via1 $x [expr {$y_vss_high + 0.175}]
    drop $x [expr {$y_vss_low + 0.175}] [expr {$y_vss_high + 0.175}]
}

# ------------------------------------------------------------------------------
# Horizontal lines
# ------------------------------------------------------------------------------
foreach y [concat $y_din $y_din_b $y_wen $y_sel_b $y_dl $y_dlb $y_sel] {
    rect metal1 0 [expr {$y - 0.13}] $width [expr {$y + 0.13}]
}

# ------------------------------------------------------------------------------
# Column bands
# ------------------------------------------------------------------------------
# Strips of each band, from the left: dl -1.02, bl -0.58, blb +0.58, dlb +1.02
for {set c 0} {$c < 4} {incr c} {
    set cx [expr {$pitch * ($c + 0.5)}]

    device nfet xnl$c [expr {$cx - 0.8}] $y_nmos $w_pass_n
    device nfet xnr$c [expr {$cx + 0.8}] $y_nmos $w_pass_n
    device pfet xpl$c [expr {$cx - 0.8}] $y_pmos $w_pass_p
    device pfet xpr$c [expr {$cx + 0.8}] $y_pmos $w_pass_p

    # Bit lines from the top edge down to the PMOS row
    rect metal2 [expr {$cx - 0.745}] [expr {$y_pmos - 0.16}] [expr {$cx - 0.455}] $top
    rect metal2 [expr {$cx + 0.455}] [expr {$y_pmos - 0.16}] [expr {$cx + 0.745}] $top
    foreach y [list $y_nmos $y_pmos] {
        via1 [expr {$cx - 0.60}] $y
        via1 [expr {$cx + 0.60}] $y
        via1 [expr {$cx - 1.02}] $y
        via1 [expr {$cx + 1.02}] $y
    }

    # Data-line stubs, one via each onto its own bus
    drop [expr {$cx - 1.02}] $y_pmos $y_nmos
    drop [expr {$cx + 1.02}] $y_pmos $y_nmos
    via1 [expr {$cx - 1.02}] $y_dl
    via1 [expr {$cx + 1.02}] $y_dlb

    # NMOS gates to sel on the upper pads, lower pads joined
    set yt [expr {$y_nmos + $pad_n}]
    set yb [expr {$y_nmos - $pad_n}]
    rect metal1 [expr {$cx - 0.945}] [expr {$yt - 0.115}] [expr {$cx + 0.945}] [expr {$yt + 0.115}]
    rect metal1 [expr {$cx - 0.945}] [expr {$yb - 0.115}] [expr {$cx + 0.945}] [expr {$yb + 0.115}]
    set ys [lindex $y_sel $c]
    via1 $cx $yt
    via1 $cx $ys
    drop $cx $yt $ys

    # PMOS gates to sel_b on the lower pads, upper pads joined
    set yt [expr {$y_pmos + $pad_p}]
    set yb [expr {$y_pmos - $pad_p}]
    rect metal1 [expr {$cx - 0.945}] [expr {$yt - 0.115}] [expr {$cx + 0.945}] [expr {$yt + 0.115}]
    rect metal1 [expr {$cx - 0.945}] [expr {$yb - 0.115}] [expr {$cx + 0.945}] [expr {$yb + 0.115}]
    set ys [lindex $y_sel_b $c]
    via1 $cx $yb
    via1 $cx $ys
    drop $cx $ys $yb
}

# ------------------------------------------------------------------------------
# Write stacks
# ------------------------------------------------------------------------------
# Each stack, from the left: vss, data gate, middle node, wen gate, data line.
# The dl stack is driven by din_b, the dlb stack by din. Each drain drop runs
# up a band boundary (4.32 and 12.96 um), clear of the bands' strips.
set stacks [list {3.10 wl dl} {11.74 wr dlb}]
foreach stack $stacks {
    lassign $stack x name line
    set xd $x
    set xw [expr {$x + 1.0}]
    if {$line eq "dl"} {set y_gate $y_din_b} else {set y_gate $y_din}

    device nfet x${name}d $xd $y_write $w_write
    device nfet x$name    $xw $y_write $w_write

    # Middle node
    rect metal1 [expr {$xd + 0.105}] [expr {$y_write - 0.16}] [expr {$xw - 0.105}] [expr {$y_write + 0.16}]

    # Source to the lower rail
    via1 [expr {$xd - 0.22}] $y_write
    via1 [expr {$xd - 0.22}] [expr {$y_vss_low + 0.175}]
    drop [expr {$xd - 0.22}] [expr {$y_vss_low + 0.175}] $y_write

    # Drain up to the upper bus, whichever line it drives
    set xl [expr {$xw + 0.22}]
    via1 $xl $y_write
    drop $xl $y_write $y_dlb
    if {$line eq "dl"} {via1 $xl $y_dl} else {via1 $xl $y_dlb}

    # Gates from the lower pads, through a bar to a via beside the device. The
    # via sits 0.06 um low to keep its metal1 clear of the drain strips.
    set yb [expr {$y_write - $pad_w}]
    set yv [expr {$yb - 0.06}]
    foreach {xg yline} [list $xd $y_gate $xw $y_wen] {
        rect metal1 [expr {$xg - 0.145}] [expr {$yb - 0.115}] [expr {$xg + 0.63}] [expr {$yb + 0.115}]
        via1 [expr {$xg + 0.50}] $yv
        via1 [expr {$xg + 0.50}] $yline
        drop [expr {$xg + 0.50}] $yline $yv
        pad $xg [expr {$y_write + $pad_w}] 1
    }

    # The wen via pads are too close to leave a gap, so metal1 joins them
    rect metal1 [expr {$xw + 0.37}] $y_wen [expr {$xw + 0.63}] $yv
}

# ------------------------------------------------------------------------------
# Data inverter
# ------------------------------------------------------------------------------
set xi [expr {$width / 2}]
device nfet xdn $xi $y_write 0.42
device pfet xdp $xi $y_invp  0.84

# Gates joined on metal1 from the NMOS upper pad to the PMOS lower pad
rect metal1 [expr {$xi - 0.145}] [expr {$y_write + 0.37}] [expr {$xi + 0.145}] [expr {$y_invp - 0.625}]
pad $xi [expr {$y_invp + 0.74}] 1

# din from the NMOS lower pad to its line
set yb [expr {$y_write - 0.485}]
rect metal1 [expr {$xi - 0.145}] [expr {$yb - 0.115}] [expr {$xi + 0.78}] [expr {$yb + 0.115}]
via1 [expr {$xi + 0.65}] $yb
via1 [expr {$xi + 0.65}] $y_din
drop [expr {$xi + 0.65}] $y_din $yb

# Output din_b: both drains, down to its line
via1 [expr {$xi + 0.22}] $y_write
via1 [expr {$xi + 0.22}] $y_invp
via1 [expr {$xi + 0.22}] $y_din_b
drop [expr {$xi + 0.22}] $y_din_b $y_invp

# Sources to the rails
via1 [expr {$xi - 0.22}] $y_write
via1 [expr {$xi - 0.22}] [expr {$y_vss_low + 0.175}]
drop [expr {$xi - 0.22}] [expr {$y_vss_low + 0.175}] $y_write
via1 [expr {$xi - 0.22}] $y_invp
via1 [expr {$xi - 0.22}] [expr {$y_vdd + 0.175}]
drop [expr {$xi - 0.22}] $y_invp [expr {$y_vdd + 0.175}]

# ------------------------------------------------------------------------------
# Data-line exits
# ------------------------------------------------------------------------------
# Between the bands only the gap at the centre boundary is free of bit-line
# and strip metal2 above the PMOS row, so both exits leave their buses there,
# 0.23 um either side of the centre. Below the sel_b gate pads they turn out
# to 1.5 um either side, clear of the data inverter, and run down to the
# bottom edge.
set xc     [expr {$width / 2}]
set y_exit [expr {$y_well + 5.40}]
foreach {y_bus side} [list $y_dl -1 $y_dlb 1] {
    set xu [expr {$xc + $side * 0.23}]
    set xe [expr {$xc + $side * 1.50}]
    via1 $xu $y_bus
    drop $xu $y_exit $y_bus
    rect metal2 [expr {min($xu, $xe) - 0.13}] [expr {$y_exit - 0.16}] \
                [expr {max($xu, $xe) + 0.13}] [expr {$y_exit + 0.16}]
    rect metal2 [expr {$xe - 0.13}] -0.075 [expr {$xe + 0.13}] [expr {$y_exit + 0.16}]
}

# ------------------------------------------------------------------------------
# Ports
# ------------------------------------------------------------------------------
set index 1
for {set c 0} {$c < 4} {incr c} {
    set cx [expr {$pitch * ($c + 0.5)}]
    port_label bl$c metal2 [expr {$cx - 0.745}] [expr {$top - 0.3}] [expr {$cx - 0.455}] $top $index
    incr index
}
for {set c 0} {$c < 4} {incr c} {
    set cx [expr {$pitch * ($c + 0.5)}]
    port_label blb$c metal2 [expr {$cx + 0.455}] [expr {$top - 0.3}] [expr {$cx + 0.745}] $top $index
    incr index
}
for {set c 0} {$c < 4} {incr c} {
    set y [lindex $y_sel $c]
    port_label sel$c metal1 0.3 [expr {$y - 0.13}] 0.6 [expr {$y + 0.13}] $index
    incr index
}
for {set c 0} {$c < 4} {incr c} {
    set y [lindex $y_sel_b $c]
    port_label sel_b$c metal1 0.3 [expr {$y - 0.13}] 0.6 [expr {$y + 0.13}] $index
    incr index
}
port_label dl  metal1 0.3 [expr {$y_dl - 0.13}]  0.6 [expr {$y_dl + 0.13}]  17
port_label dlb metal1 0.3 [expr {$y_dlb - 0.13}] 0.6 [expr {$y_dlb + 0.13}] 18
port_label din metal1 0.3 [expr {$y_din - 0.13}] 0.6 [expr {$y_din + 0.13}] 19
port_label wen metal1 0.3 [expr {$y_wen - 0.13}] 0.6 [expr {$y_wen + 0.13}] 20
port_label vdd metal1 0.3 $y_vdd 0.6 [expr {$y_vdd + 0.35}] 21
port_label vss metal1 0.3 $y_vss_low 0.6 [expr {$y_vss_low + 0.35}] 22

# ------------------------------------------------------------------------------
# Checks and output
# ------------------------------------------------------------------------------
select top cell
drc check
drc catchup
puts "DRC count: [drc list count total]"
puts "DRC why: [drc listall why]"

gds write $cell
quit -noprompt
