# ==============================================================================
# sense_amp.tcl  Sense amplifier layout, common-centroid input pair
# ==============================================================================
# Placement. The input pair is a cross-quad of eight two-finger units, rows
# A B B A over B A A B, so both devices share one centroid on the axis x = 7
# and a gradient in x or y shifts them alike. The latch pairs are A B B A
# rows on the same axis. Dummies close every matched row, so each unit sees
# the same neighbours. dl and dlb, xl and xr, outl and outr run on mirrored
# metal2 columns with equal track lengths.
#
# Rows from the bottom: vss rail and tap, tail, input rows, latch NMOS, tap,
# latch PMOS with the reset devices (n-well), tap, then the SR latch and the
# DOUT driver as NMOS and PMOS columns around a gate channel, and the vdd rail.
# The block is 14.0 um wide and 40.2 um tall. Coordinates are in um.

# Generated device cells are written to a folder of their own, so that no
# cell left by an earlier run is read back in its place.
set outdir [pwd]
source [file join [file dirname [file normalize [info script]]] lib report.tcl]
file delete -force sense_amp.cells
file mkdir sense_amp.cells
cd sense_amp.cells

# The kit's SRAM macros hold a cell of the same name on Magic's search path,
# so the path is cleared before the cell is created.
path search .
drc off
load sense_amp -force
snap internal

# ------------------------------------------------------------------------------
# Drawing helpers
# ------------------------------------------------------------------------------
proc grid {v} { return [expr {round($v * 200.0) / 200.0}] }

proc R {layer x1 y1 x2 y2} {
    set xa [grid [expr {min($x1, $x2)}]]; set xb [grid [expr {max($x1, $x2)}]]
    set ya [grid [expr {min($y1, $y2)}]]; set yb [grid [expr {max($y1, $y2)}]]
    box ${xa}um ${ya}um ${xb}um ${yb}um
    paint $layer
}

# li to metal1 contact, metal1 to metal2 via
proc mcon {x y} {
    R locali [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    R metal1 [expr {$x - 0.145}] [expr {$y - 0.115}] [expr {$x + 0.145}] [expr {$y + 0.115}]
    R mcon   [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
}
proc via {x y} {
    R metal1 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    R metal2 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    R via1   [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

# Tracks: metal1 across, metal2 up, li stubs
proc hm1 {y x1 x2} { R metal1 [expr {$x1 - 0.2}] [expr {$y - 0.115}] [expr {$x2 + 0.2}] [expr {$y + 0.115}] }
proc vm1 {x y1 y2} { R metal1 [expr {$x - 0.115}] [expr {$y1 - 0.115}] [expr {$x + 0.115}] [expr {$y2 + 0.115}] }
proc vm2 {x y1 y2} { R metal2 [expr {$x - 0.16}] [expr {$y1 - 0.16}] [expr {$x + 0.16}] [expr {$y2 + 0.16}] }
proc hm2 {y x1 x2} { R metal2 [expr {$x1 - 0.16}] [expr {$y - 0.16}] [expr {$x2 + 0.16}] [expr {$y + 0.16}] }
proc seg {y x1 x2} { R metal1 $x1 [expr {$y - 0.115}] $x2 [expr {$y + 0.115}] }
proc vli {x y1 y2} { R locali [expr {$x - 0.085}] [expr {$y1 - 0.085}] [expr {$x + 0.085}] [expr {$y2 + 0.085}] }
proc hli {y x1 x2} { R locali [expr {$x1 - 0.085}] [expr {$y - 0.085}] [expr {$x2 + 0.085}] [expr {$y + 0.085}] }

# Heights above the latch NMOS row, written for units of 3 um
proc up {y} { expr {$y + $::lat_w - 3.0} }

# ------------------------------------------------------------------------------
# Devices from the kit's generator
# ------------------------------------------------------------------------------
# The generated cell is written out and read back, so the script knows where
# its diffusion strips and gate contacts fell.
proc readmag {def} {
    writeall force $def
    set f [open $def.mag r]
    set section ""
    set out [dict create]
    while {[gets $f line] >= 0} {
        if {[regexp {^<< (\S+) >>} $line -> section]} continue
        if {[regexp {^rect (\S+) (\S+) (\S+) (\S+)} $line -> a b c d]} {
            dict lappend out $section [list $a $b $c $d]
        }
    }
    close $f
    return $out
}

proc gen {name type w l nf x y side} {
    box [grid $x]um [grid $y]um [grid $x]um [grid $y]um
    set top [expr {$side eq "top"}]
    magic::gencell sky130::sky130_fd_pr__${type}_01v8 $name w $w l $l nf $nf \
        guard 0 topc $top botc [expr {1 - $top}] viasrc 0 viadrn 0 viagate 0
}

# Place a device with its diffusion's lower left corner at (dx, dy). The
# device is first drawn in a scratch cell to learn where its diffusion sits
# in its own frame; the same parameters then reuse that cell here.
proc dev {name type w l nf dx dy {side top}} {
    load scratch_$name -silent
    gen $name $type $w $l $nf 0 0 $side
    set def [instance list celldef $name]
    select cell $name
    set bb [box values]
    set g [readmag $def]
    load sense_amp -silent
    set lx 1e9; set ly 1e9
    dict for {k rs} $g {
        if {$k in {checkpaint properties}} continue
        foreach r $rs {
            set lx [expr {min($lx, [lindex $r 0])}]
            set ly [expr {min($ly, [lindex $r 1])}]
        }
    }
    set mos [expr {$type eq "nfet" ? "nmos" : "pmos"}]
    set dc  [expr {$type eq "nfet" ? "ndiffc" : "pdiffc"}]
    set rs [lsort -real -index 0 [dict get $g $mos]]
    set cs [lsort -real -index 0 [dict get $g $dc]]
    # local frame to top: shift so that the diffusion corner lands on (dx, dy)
    set dlx [expr {([lindex $cs 0 0] + [lindex $cs 0 2]) / 400.0 - 0.145}]
    set dly [expr {[lindex $rs 0 1] / 200.0}]
    set ox [expr {$dx - $dlx}]
    set oy [expr {$dy - $dly}]
    gen $name $type $w $l $nf [expr {$lx / 200.0 + $ox}] [expr {$ly / 200.0 + $oy}] $side
    set gx {}
    foreach r $rs {
        lappend gx [expr {([lindex $r 0] + [lindex $r 2]) / 400.0 + $ox}]
        set y1 [expr {[lindex $r 1] / 200.0 + $oy}]
        set y2 [expr {[lindex $r 3] / 200.0 + $oy}]
    }
    set strips {}
    foreach r $cs { lappend strips [expr {([lindex $r 0] + [lindex $r 2]) / 400.0 + $ox}] }
    set pc {}
    foreach r [dict get $g polycont] {
        lappend pc [list [expr {[lindex $r 0] / 200.0 + $ox}] [expr {[lindex $r 1] / 200.0 + $oy}] \
                         [expr {[lindex $r 2] / 200.0 + $ox}] [expr {[lindex $r 3] / 200.0 + $oy}]]
    }
    return [dict create strips $strips gx $gx y1 $y1 y2 $y2 pc $pc]
}

proc strip {d i} { return [lindex [dict get $d strips] $i] }

# Contact on strip i at height y
proc sd {d i y} { mcon [strip $d $i] $y }

# Join every gate contact of a device with li and return the bar (x1 x2 y1 y2)
proc gatebar {d} {
    set xa 1e9; set xb -1e9; set ya 0; set yb 0
    foreach p [dict get $d pc] {
        set xa [expr {min($xa, [lindex $p 0])}]; set xb [expr {max($xb, [lindex $p 2])}]
        set ya [lindex $p 1]; set yb [lindex $p 3]
    }
    R locali $xa $ya $xb $yb
    return [list $xa $xb $ya $yb]
}

# Gate to a metal1 track above the device, by an li stub at the bar's centre
proc gateup {d y} {
    set b [gatebar $d]
    set xc [expr {([lindex $b 0] + [lindex $b 1]) / 2.0}]
    vli $xc [expr {[lindex $b 2] + 0.085}] $y
    mcon $xc $y
    return $xc
}

# Dummy: every terminal joined in li
proc dummy {d} {
    set b [gatebar $d]
    R locali [expr {[strip $d 0] - 0.085}] [expr {[dict get $d y1] + 0.06}] \
             [expr {[lindex [dict get $d strips] end] + 0.085}] [lindex $b 3]
}

# Substrate and well taps: diffusion strip, contact strip, li
proc ptap {x1 y1 x2 y2} {
    R psubstratepdiff $x1 $y1 $x2 $y2
    if {$x2 - $x1 > $y2 - $y1} {
        set yc [expr {($y1 + $y2) / 2.0}]
        R psubstratepcontact [expr {$x1 + 0.12}] [expr {$yc - 0.085}] [expr {$x2 - 0.12}] [expr {$yc + 0.085}]
    } else {
        set xc [expr {($x1 + $x2) / 2.0}]
        R psubstratepcontact [expr {$xc - 0.085}] [expr {$y1 + 0.12}] [expr {$xc + 0.085}] [expr {$y2 - 0.12}]
    }
    R locali $x1 $y1 $x2 $y2
}
proc ntap {x1 y1 x2 y2} {
    R nsubstratendiff $x1 $y1 $x2 $y2
    set yc [expr {($y1 + $y2) / 2.0}]
    R nsubstratencontact [expr {$x1 + 0.12}] [expr {$yc - 0.085}] [expr {$x2 - 0.12}] [expr {$yc + 0.085}]
    R locali $x1 $y1 $x2 $y2
}

# ------------------------------------------------------------------------------
# Floor plan
# ------------------------------------------------------------------------------
set W     14.0
set X0    7.0

# metal2 columns, mirrored about X0
set x_vss   0.4
set x_vdd  13.6
set x_dl    1.5
set x_dlb  12.5
set x_outl  4.0
set x_outr 10.0
set x_xl    4.6
set x_xr    9.4
set x_taill 6.0
set x_tailr 8.0
set x_sae   7.0
set x_sael  3.3
set x_saer 10.7

# ------------------------------------------------------------------------------
# vss rail and bottom tap
# ------------------------------------------------------------------------------
R metal1 0 0.1 $W 0.6
ptap 0.3 0.15 13.7 0.55
foreach x {1.0 3.0 5.0 9.0 11.0 13.0} { mcon $x 0.35 }
via $x_vss 0.35

# ------------------------------------------------------------------------------
# Tail, two 2 um units
# ------------------------------------------------------------------------------
set y_tvss  1.55
set y_ttail 2.85
set y_tsae  3.95
foreach i {2 3} {
    set d [dev xtail$i nfet 2.0 0.15 1 [expr {3.56 + $i * 1.23}] 1.2]
    if {$i < 3} { sd $d 0 $y_tvss; sd $d 1 $y_ttail } else { sd $d 0 $y_ttail; sd $d 1 $y_tvss }
    gateup $d $y_tsae
}
hm1 $y_tvss  $x_vss 10.5
hm1 $y_ttail 3.6 10.4
hm1 $y_tsae  $x_sael $x_saer
via $x_vss $y_tvss
via $x_taill $y_ttail
via $x_tailr $y_ttail
via $x_sae $y_tsae
via $x_sael $y_tsae
via $x_saer $y_tsae
# ------------------------------------------------------------------------------
# Input pair, cross-quad
# ------------------------------------------------------------------------------
# Unit columns (diffusion left edges): dummy, four two-finger units, dummy
set in_x  {1.43 2.81 4.98 7.15 9.32 11.49}
# Over each row xl and xr lie either side of tail, and the gate tracks lie
# between two vss shields, with dl and dlb swapped from row to row, so each
# line of a pair sees the same neighbours.
set rows  {{4.6 {A B B A} 2.8 3.25} {8.4 {B A A B} 3.25 2.8}}
foreach row $rows {
    lassign $row dy order gl gr
    set y_xl   [expr {$dy + 0.35}]
    set y_tail [expr {$dy + 1.0}]
    set y_xr   [expr {$dy + 1.65}]
    set y_gl   [expr {$dy + $gl}]
    set y_gr   [expr {$dy + $gr}]
    lappend dl_vias $y_gl
    lappend dlb_vias $y_gr
    set n [expr {int($dy * 10)}]

    set d [dev xind0_$n nfet 2.0 0.5 1 [lindex $in_x 0] $dy]
    dummy $d
    set d [dev xind1_$n nfet 2.0 0.5 1 [lindex $in_x 5] $dy]
    dummy $d

    for {set i 0} {$i < 4} {incr i} {
        set side [lindex $order $i]
        set d [dev xin${side}${i}_$n nfet 2.0 0.5 2 [lindex $in_x [expr {$i + 1}]] $dy]
        sd $d 0 $y_tail
        sd $d 2 $y_tail
        if {$side eq "A"} {
            sd $d 1 $y_xl
            gateup $d $y_gl
        } else {
            sd $d 1 $y_xr
            gateup $d $y_gr
        }
    }
    hm1 $y_tail 2.8 11.1
    hm1 $y_xl   2.8 11.1
    hm1 $y_xr   2.8 11.1
    hm1 $y_gl   $x_dl 10.4
    hm1 $y_gr   3.6 $x_dlb
    foreach y [list [expr {$dy - 0.1}] [expr {$dy + 2.1}] [expr {$dy + 3.7}]] {
        hm1 $y $x_vss $x_vdd
        via $x_vss $y
    }
    via $x_taill $y_tail
    via $x_tailr $y_tail
    via $x_xl $y_xl
    via $x_xr $y_xr
    via $x_dl $y_gl
    via $x_dlb $y_gr

    # Taps beside the dummies tie them and the substrate to vss
    ptap 0.62 $dy 1.12 [expr {$dy + 2.0}]
    hli [expr {$dy + 1.0}] 0.87 [expr {[lindex $in_x 0] + 0.2}]
    ptap 12.88 $dy 13.38 [expr {$dy + 2.0}]
    hli [expr {$dy + 1.0}] 13.13 [expr {[lindex $in_x 5] + 0.9}]
}
vm2 $x_taill 2.85 9.4
vm2 $x_tailr 2.85 9.4
vm2 $x_dl  0 [tcl::mathfunc::max {*}$dl_vias]
vm2 $x_dlb 0 [tcl::mathfunc::max {*}$dlb_vias]

# ------------------------------------------------------------------------------
# Latch NMOS, A B B A
# ------------------------------------------------------------------------------
# The units sit above their tracks, and every strip reaches down on li to its
# own track. vss shields separate the outl and outr tracks. The B units have
# source and drain swapped, so the strips that face each other between units
# carry outl and outr, never an output and the other side's xl or xr.
# Units of 6 um, two a device, because the latch pair sets most of the
# offset at the slow corners and the kit's mismatch grows for narrow units.
set lat_w 6.0
set lat_x {3.685 4.865 6.045 7.225 8.405 9.585}
set y_nxl   12.55
set y_nxr   12.98
set y_nsh1  13.41
set y_noutl 13.84
set y_nsh2  14.27
set y_noutr 14.7
set y_nsh3  15.13
set dy      15.41

# Each latch gate drops to its drain track on a metal2 stub, and every stub
# reaches down to the lower of the two tracks, so the stubs of both nets pass
# over the same strips. With ygate "bar" the stub starts on the gate bar
# itself, which keeps the NMOS row clear of the tap row above it.
proc crossgate {d ygate ytrack ylow} {
    if {$ygate eq "bar"} {
        set b [gatebar $d]
        set ygate [expr {([lindex $b 2] + [lindex $b 3]) / 2.0}]
    }
    set x [gateup $d $ygate]
    via $x $ygate
    vm2 $x $ylow $ygate
    via $x $ytrack
}

# Strip i down to the track at y, with the li stub carried on to ylow
proc sddown {d i y ylow} {
    set x [strip $d $i]
    vli $x $ylow [expr {[dict get $d y1] + 0.2}]
    mcon $x $y
}

set d [dev xnd0 nfet $lat_w 0.15 1 [lindex $lat_x 0] $dy]
dummy $d
set d [dev xnd1 nfet $lat_w 0.15 1 [lindex $lat_x 5] $dy]
dummy $d
set d [dev xnA0 nfet $lat_w 0.15 1 [lindex $lat_x 1] $dy]
sddown $d 0 $y_nxl $y_nxl; sddown $d 1 $y_noutl $y_noutl; crossgate $d bar $y_noutr $y_noutl
set d [dev xnB0 nfet $lat_w 0.15 1 [lindex $lat_x 2] $dy]
sddown $d 0 $y_noutr $y_noutr; sddown $d 1 $y_nxr $y_nxr; crossgate $d bar $y_noutl $y_noutl
set d [dev xnB1 nfet $lat_w 0.15 1 [lindex $lat_x 3] $dy]
sddown $d 0 $y_nxr $y_nxr; sddown $d 1 $y_noutr $y_noutr; crossgate $d bar $y_noutl $y_noutl
set d [dev xnA1 nfet $lat_w 0.15 1 [lindex $lat_x 4] $dy]
sddown $d 0 $y_noutl $y_noutl; sddown $d 1 $y_nxl $y_nxl; crossgate $d bar $y_noutr $y_noutl
foreach y [list $y_noutl $y_noutr] { hm1 $y 3.84 10.16 }

# xl and xr climb to their resets on columns outside the latch, clear of the
# latch's gate stubs, each of which belongs to one side only
set x_xlup  2.2
set x_xrup 11.8
hm1 $y_nxl $x_xlup 10.16
hm1 $y_nxr 3.84 $x_xrup
via $x_xlup $y_nxl
via $x_xrup $y_nxr
vm2 $x_xlup $y_nxl [up 26.95]
vm2 $x_xrup $y_nxl [up 26.95]
foreach y [list $y_nsh1 $y_nsh2 $y_nsh3] {
    hm1 $y $x_vss $x_vdd
    via $x_vss $y
}
via $x_xl $y_nxl
via $x_xr $y_nxr
via $x_outl $y_noutl
via $x_outr $y_noutr
vm2 $x_xl 4.95 $y_nxr
vm2 $x_xr 4.95 $y_nxr
ptap 2.9 $dy 3.39 [expr {$dy + $lat_w}]
hli [expr {$dy + $lat_w / 2}] 3.1 3.8
ptap 10.61 $dy 11.1 [expr {$dy + $lat_w}]
hli [expr {$dy + $lat_w / 2}] 10.2 10.9

# Tap row between the latch NMOS and the n-well
ptap 0.3 [up 19.1] 13.7 [up 19.5]
R metal1 0.2 [up 19.185] 13.8 [up 19.415]
foreach x {1.0 3.0 5.0 9.0 11.0 13.0} { mcon $x [up 19.3] }
via $x_vss [up 19.3]

# ------------------------------------------------------------------------------
# Latch PMOS, A B B A, and the resets
# ------------------------------------------------------------------------------
# Tracks under the units as in the NMOS rows, with a vdd shield between outl
# and outr. The resets sit either side of the latch on the same tracks, and
# the xl and xr track is split at the axis.
R nwell 0 [up 19.85] $W [up 28.75]
set y_pvdda [up 21.0]
set y_poutl [up 21.6]
set y_pvddm [up 22.2]
set y_poutr [up 22.8]
set y_pvddb [up 23.4]
set dy      [up 23.75]
set y_pgate [up 25.45]
set y_psae  [up 26.05]
set d [dev xpd0 pfet 1.0 0.15 1 [lindex $lat_x 0] $dy]
dummy $d; sddown $d 0 $y_pvdda $y_pvdda
set d [dev xpd1 pfet 1.0 0.15 1 [lindex $lat_x 5] $dy]
dummy $d; sddown $d 1 $y_pvdda $y_pvdda
set d [dev xpA0 pfet 1.0 0.15 1 [lindex $lat_x 1] $dy]
sddown $d 0 $y_pvdda $y_pvdda; sddown $d 1 $y_poutl $y_pvdda; crossgate $d $y_pgate $y_poutr $y_poutl
set d [dev xpB0 pfet 1.0 0.15 1 [lindex $lat_x 2] $dy]
sddown $d 0 $y_pvdda $y_pvdda; sddown $d 1 $y_poutr $y_pvdda; crossgate $d $y_pgate $y_poutl $y_poutl
set d [dev xpB1 pfet 1.0 0.15 1 [lindex $lat_x 3] $dy]
sddown $d 0 $y_poutr $y_pvdda; sddown $d 1 $y_pvdda $y_pvdda; crossgate $d $y_pgate $y_poutl $y_poutl
set d [dev xpA1 pfet 1.0 0.15 1 [lindex $lat_x 4] $dy]
sddown $d 0 $y_poutl $y_pvdda; sddown $d 1 $y_pvdda $y_pvdda; crossgate $d $y_pgate $y_poutr $y_poutl

# Output resets at minimum width, mirrored about the axis, gates on the sae
# track
set rol [dev xrol pfet 0.42 0.15 1 2.25 $dy]
sddown $rol 0 $y_pvdda $y_pvdda; sddown $rol 1 $y_poutl $y_poutl
set ror [dev xror pfet 0.42 0.15 1 10.91 $dy]
sddown $ror 0 $y_poutr $y_poutr; sddown $ror 1 $y_pvdda $y_pvdda
foreach d [list $rol $ror] { gateup $d $y_psae }

# Equaliser on the axis above the sae track, its gate dropped onto the track
# and its strips on one track, xl to the left and xr to the right
set y_eq [up 26.95]
set eq [dev xeq pfet 0.42 0.15 1 6.635 [expr {$y_eq - 0.21}] bottom]
set b [gatebar $eq]
set xc [expr {([lindex $b 0] + [lindex $b 1]) / 2.0}]
vli $xc $y_psae [lindex $b 2]
mcon $xc $y_psae
sd $eq 0 $y_eq
sd $eq 1 $y_eq
R metal1 [expr {$x_xlup - 0.16}] [expr {$y_eq - 0.115}] [expr {[strip $eq 0] + 0.145}] [expr {$y_eq + 0.115}]
R metal1 [expr {[strip $eq 1] - 0.145}] [expr {$y_eq - 0.115}] [expr {$x_xrup + 0.16}] [expr {$y_eq + 0.115}]
puts "equaliser strips [dict get $eq strips] gate $xc"

hm1 $y_pvdda 1.1 $x_vdd
hm1 $y_poutl 2.6 11.4
hm1 $y_pvddm 2.2 $x_vdd
hm1 $y_poutr 2.6 11.4
hm1 $y_pvddb 2.2 $x_vdd
hm1 $y_psae  1.2 12.8
foreach y [list $y_pvdda $y_pvddm $y_pvddb] { via $x_vdd $y }
via $x_xlup $y_eq
via $x_xrup $y_eq
via $x_outl $y_poutl
via $x_outr $y_poutr
via $x_sael $y_psae
via $x_saer $y_psae
# sae climbs on two mirrored columns outside the latch, so that it couples
# to outl and outr alike
vm2 $x_sae 0 $y_tsae
vm2 $x_sael $y_tsae $y_psae
vm2 $x_saer $y_tsae $y_psae
# n-well tap
ntap 0.3 [up 28.05] 13.7 [up 28.45]
R metal1 0.2 [up 28.135] 13.8 [up 28.365]
foreach x {1.0 3.0 5.0 9.0 11.0 13.0} { mcon $x [up 28.25] }
via $x_vdd [up 28.25]

# ------------------------------------------------------------------------------
# SR latch and DOUT driver
# ------------------------------------------------------------------------------
# Each column is an NMOS under a PMOS with one gate, contacted in the channel
# between them. Columns: output buffers at the ends, the two NOR gates in
# the middle, the DOUT driver on the right.
ptap 0.3 [up 29.15] 13.7 [up 29.55]
R metal1 0.2 [up 29.235] 13.8 [up 29.465]
foreach x {1.0 3.0 5.0 9.0 11.0 13.0} { mcon $x [up 29.35] }
via $x_vss [up 29.35]

set yn   [up 31.15]
set yp   [up 33.75]
set y_nv [expr {$yn - 0.65}]
set y_nt [expr {$yn - 0.2}]
set y_l1 [up 31.9]
set y_l2 [up 32.4]
set y_l3 [up 32.9]
set y_pb [expr {$yp + 0.2}]
set y_pt [expr {$yp + 0.65}]

# The buffers and NOR gates are centred on the amplifier's axis, so outl and
# outr reach their buffers over equal lengths.
set cx {2.885 4.385 5.885 7.385 8.885 10.385 11.885}
set cols {
    {xbnl 0.84 xbpl 0.84}
    {xnb2 0.84 xpb2 1.68}
    {xna2 0.84 xpa2 1.68}
    {xna1 0.84 xpa1 1.68}
    {xnb1 0.84 xpb1 1.68}
    {xbnr 0.84 xbpr 0.84}
    {xdn  0.84 xdp  1.68 0.18}
}
set nd {}; set pd {}
foreach c $cols x $cx {
    lassign $c nn nw pn pw pl
    if {$pl eq ""} { set pl 0.15 }
    lappend nd [dev $nn nfet $nw 0.15 1 $x [expr {$yn - $nw}] top]
    lappend pd [dev $pn pfet $pw $pl 1 $x $yp bottom]
}
R nwell 0 [up 32.45] $W [up 37.05]

# Gate bars through the channel
set gxs {}
foreach n $nd p $pd {
    set gn [gatebar $n]
    set gp [gatebar $p]
    set g [expr {([lindex $gn 0] + [lindex $gn 1]) / 2.0}]
    lappend gxs $g
    R locali [expr {$g - 0.085}] [lindex $gn 2] [expr {$g + 0.085}] [lindex $gp 3]
}

# vss and vdd strips
foreach {c i} {0 0  1 1  2 0  3 1  4 0  5 1  6 1} { sd [lindex $nd $c] $i $y_nv }
foreach {c i} {0 0  2 1  3 0  5 1  6 1} { sd [lindex $pd $c] $i $y_pt }
hm1 $y_nv $x_vss 12.7
hm1 $y_pt 1.9 $x_vdd
via $x_vss $y_nv
via $x_vdd $y_pt

# Straps from NMOS drain to PMOS drain: setl, qb, q, setr, dout
foreach {c i} {0 1  1 0  4 1  5 0  6 0} {
    set x [strip [lindex $nd $c] $i]
    sd [lindex $nd $c] $i $y_nt
    sd [lindex $pd $c] $i $y_pb
    vm1 $x $y_nt $y_pb
}

# qb and q on the NMOS side, mid nodes of the NOR pull-ups on the PMOS side
sd [lindex $nd 2] 1 $y_nt
seg $y_nt [strip [lindex $nd 1] 0] [strip [lindex $nd 2] 1]
sd [lindex $nd 3] 0 $y_nt
seg $y_nt [strip [lindex $nd 3] 0] [strip [lindex $nd 4] 1]
sd [lindex $pd 1] 1 $y_pb
sd [lindex $pd 2] 0 $y_pb
seg $y_pb [strip [lindex $pd 1] 1] [strip [lindex $pd 2] 0]
sd [lindex $pd 3] 1 $y_pb
sd [lindex $pd 4] 0 $y_pb
seg $y_pb [strip [lindex $pd 3] 1] [strip [lindex $pd 4] 0]

# setl to the qb NOR, setr to the q NOR: li jog from the gate to a pad
# halfway between the columns
set g1 [lindex $gxs 1]
set xs [expr {([strip [lindex $nd 0] 1] + [strip [lindex $nd 1] 0]) / 2.0}]
hli $y_l1 $xs $g1
mcon $xs $y_l1
R metal1 [strip [lindex $nd 0] 1] [expr {$y_l1 - 0.115}] $xs [expr {$y_l1 + 0.115}]
set g4 [lindex $gxs 4]
set xs [expr {([strip [lindex $nd 4] 1] + [strip [lindex $nd 5] 0]) / 2.0}]
hli $y_l1 $g4 $xs
mcon $xs $y_l1
R metal1 $xs [expr {$y_l1 - 0.115}] [strip [lindex $nd 5] 0] [expr {$y_l1 + 0.115}]

# Cross-coupling of the NOR gates
set g2 [lindex $gxs 2]
set g3 [lindex $gxs 3]
mcon $g2 $y_l2
hm1 $y_l2 $g2 [strip [lindex $nd 4] 1]
mcon $g3 $y_l3
hm1 $y_l3 [strip [lindex $nd 1] 0] $g3

# qb to the DOUT driver in metal2 over the channel
set g6 [lindex $gxs 6]
set xq [expr {$g6 + 0.45}]
hli $y_l3 $g6 $xq
mcon $xq $y_l3
via $xq $y_l3
via $g2 $y_l3
hm2 $y_l3 $g2 $xq

# outl and outr down to the buffers' gates
set g0 [lindex $gxs 0]
set g5 [lindex $gxs 5]
set xol [expr {$g0 - 0.45}]
set xor [expr {$g5 + 0.45}]
hli $y_l1 $xol $g0
mcon $xol $y_l1
via $xol $y_l1
hli $y_l1 $g5 $xor
mcon $xor $y_l1
via $xor $y_l1
set y_jog [up 28.95]
vm2 $x_outl $y_noutl $y_jog
vm2 $x_outr $y_noutl $y_jog
hm2 $y_jog $xol $x_outl
hm2 $y_jog $x_outr $xor
vm2 $xol $y_jog $y_l1
vm2 $xor $y_jog $y_l1

# dout leaves on the driver's own strap
set xd [strip [lindex $nd 6] 0]

# vdd rail and top tap
ntap 0.3 [up 36.25] 13.7 [up 36.65]
R metal1 0 [up 36.15] $W [up 36.75]
foreach x {1.0 3.0 5.0 9.0 11.0 13.0} { mcon $x [up 36.45] }
via $x_vdd [up 36.45]

# Power columns
vm2 $x_vss 0.35 $y_nv
vm2 $x_vdd $y_pvdda [up 36.45]

# ------------------------------------------------------------------------------
# Labels
# ------------------------------------------------------------------------------
proc pin {name layer x y {index 0}} {
    box [grid [expr {$x - 0.1}]]um [grid [expr {$y - 0.1}]]um [grid [expr {$x + 0.1}]]um [grid [expr {$y + 0.1}]]um
    label $name c $layer
    if {$index > 0} { port make $index }
}
pin dl   metal2 $x_dl  0.2   1
pin dlb  metal2 $x_dlb 0.2   2
pin sae  metal2 $x_sae 0.2   3
pin dout metal1 $xd    $y_l2 4
pin vdd  metal1 7.0    [up 36.45] 5
pin vss  metal1 7.0    0.35  6

# Inner nets, for probes on the extracted netlist
pin outl metal1 3.0  $y_poutl
pin outr metal1 11.0 $y_poutr
pin xl   metal1 5.0  $y_nxl
pin xr   metal1 9.0  $y_nxr
pin tail metal1 4.0  $y_ttail
pin setl metal1 [expr {[strip [lindex $nd 0] 1] + 0.2}] $y_l1
pin setr metal1 [expr {[strip [lindex $nd 5] 0] - 0.2}] $y_l1
pin q    metal1 [expr {$g2 + 0.6}] $y_l2
pin qb   metal1 [expr {$g3 - 0.6}] $y_l3

# ------------------------------------------------------------------------------
# Checks and output
# ------------------------------------------------------------------------------
report_cell sense_amp
cd $outdir
gds write sense_amp
quit -noprompt
