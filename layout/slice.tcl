# ==============================================================================
# slice.tcl  One bit's periphery slice, assembled from the drawn blocks
# ==============================================================================
# 17.28 um wide, four bitcell columns of 4.32 um, so slices abut along the
# array's foot. From the top edge, which meets the array, down:
#
#   bit-line ports on metal1 at the bitcell's x, jogged on metal2 to the
#   precharge's lines at -0.6 and +0.6 um from each column's centre
#   four column precharges and equalisers, wells joined      (xpc0 to xpc3)
#   column mux and write buffer                               (xmux)
#   data-line precharge, two cells at the sides               (xpd0, xpd1)
#   channel: dlb bus, dl bus, vss shield, sae line
#   sense amplifier with its SR latch and DOUT driver,
#   upside down so its inputs face the data lines             (xsa)
#
# Matching. The amplifier sits on the slice's centre line (its axis at
# 8.64 um), and the slice wiring of dl and dlb is mirrored about that line:
# the mux exits at 7.14 and 10.14 um, the two data-line precharges at 3.74
# and 13.54 um, each with one line straight above an amplifier input (3.14
# and 14.14 um). The buses are 9.8 um long each. A vss line shields them
# from the sae line below, and the only crossings of sae are the two
# amplifier inputs, one each. With the sae line bare under the dl bus, dl
# took 1.43 fF from it and dlb 0.64 fF, and the mean offset moved from +2.5
# to -5.5 mV at tt; with sae between the buses, 1.63 and 1.42 fF, because
# the dl bus, lowest, is met by more crossings. Turning the amplifier upside down mirrors both of
# its halves alike, so its common-centroid pair and latch stay matched.
#
# Supplies and control. vss reaches the amplifier from the mux's edge
# columns on metal2 (0.15 and 17.13 um); vdd joins three rails (column
# precharge, mux, data-line precharge) on a metal3 strap at 16.64 um, and the
# amplifier's own rail is the vdd_sa pin. The two pre_b lines join on a metal3
# strap at 8.64 um. DOUT leaves the driver on metal3 to the bottom edge. The mux's select, data
# and write-enable lines run across the whole width, as do sae and pre_b,
# so the slices of a macro join them by abutment.

# The drawn blocks are read from the GDS files that their own scripts wrote
# into this folder, and the slice's cells are kept in a folder of their own.
# The kit's SRAM macros hold a cell named sense_amp on Magic's search path,
# so the path is cleared first.
set outdir [pwd]
source [file join [file dirname [file normalize [info script]]] lib report.tcl]
file delete -force slice.cells
file mkdir slice.cells
cd slice.cells
path search .
drc off
foreach block {precharge column_mux sense_amp} {
    gds read [file join $outdir $block.gds]
}
load slice -force
snap internal

# ------------------------------------------------------------------------------
# Helpers, in um
# ------------------------------------------------------------------------------
proc grid {v} { return [expr {round($v * 200.0) / 200.0}] }

proc rect {layer x1 y1 x2 y2} {
    box [grid $x1]um [grid $y1]um [grid $x2]um [grid $y2]um
    paint $layer
}

# Place BLOCK as instance NAME with its own origin at (x, y); flip "v" turns
# it upside down
proc place {block name x y {flip ""}} {
    box 0 0 0 0
    getcell $block {*}$flip child 0 0 parent [grid $x]um [grid $y]um
    identify $name
    select clear
}

# Via1 with its metal1 and metal2 pads, as in the blocks
proc via1 {x y} {
    rect via1   [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
    rect metal1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    rect metal2 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
}

# Via2 of 0.28 um with its metal3 pad, alone or over a via1 at the same place;
# the via1's metal2 pad grows to enclose the via2 by 0.04 across and 0.09 along
proc via2 {x y} {
    rect via2   [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
    rect metal3 [expr {$x - 0.21}] [expr {$y - 0.21}] [expr {$x + 0.21}] [expr {$y + 0.21}]
}

proc via12 {x y} {
    via1 $x $y
    rect metal2 [expr {$x - 0.18}] [expr {$y - 0.23}] [expr {$x + 0.18}] [expr {$y + 0.23}]
    via2 $x $y
}

# Vertical metal2 of 0.26 um, and metal3 of 0.42 um
proc m2v {x y1 y2} { rect metal2 [expr {$x - 0.13}] $y1 [expr {$x + 0.13}] $y2 }
proc m3v {x y1 y2} { rect metal3 [expr {$x - 0.21}] $y1 [expr {$x + 0.21}] $y2 }

# Horizontal metal1 of 0.32 um, the height of a via pad
proc m1h {y x1 x2} { rect metal1 $x1 [expr {$y - 0.16}] $x2 [expr {$y + 0.16}] }

proc port_label {name layer x1 y1 x2 y2 index} {
    rect $layer $x1 $y1 $x2 $y2
    box [grid $x1]um [grid $y1]um [grid $x2]um [grid $y2]um
    label $name c $layer
    port make $index
}

# ------------------------------------------------------------------------------
# Floor plan, y of each block's origin, bottom to top
# ------------------------------------------------------------------------------
set pitch  4.32
set width  [expr {4 * $pitch}]
set xc     [expr {$width / 2}]

# Amplifier: 14.0 um wide, its box from -0.16 to 40.05 um, turned upside
# down so that its top (vdd) rail lies at the slice's bottom edge. Its own x
# runs from 0 to 14, with dl at 1.5, sae at 7.0 and dlb at 12.5 um.
set x_sa   [expr {$xc - 7.0}]
set y_sa   40.05
set sa_top [expr {$y_sa + 0.16}]
set x_dl   [expr {$x_sa + 1.5}]
set x_dlb  [expr {$x_sa + 12.5}]
set x_sae  [expr {$x_sa + 7.0}]

# Channel: sae, a vss shield, the dl bus, the dlb bus
set y_sae    [expr {$sa_top + 0.39}]
set y_shield [expr {$y_sae + 0.60}]
set y_bdl    [expr {$y_shield + 0.60}]
set y_bdlb   [expr {$y_bdl + 0.60}]

# Data-line precharge: cells 3.2 um wide, box from -1.6 to 1.25 um, bit
# lines at -0.6 and +0.6 um, vdd rail at -1.225 and pre_b line at 0.74 um
set y_pd   [expr {$y_bdlb + 0.40 + 1.60}]
set x_pd0  [expr {$x_dl + 0.6}]
set x_pd1  [expr {$x_dlb - 0.6}]

# Mux: box from -0.075 to 22.675 um; 0.5 um above the precharge wells keeps
# its bottom substrate tap clear of them
set y_mux  [expr {$y_pd + 1.25 + 0.50}]
set mux_h  22.675
set x_edge [list 0.15 [expr {$width - 0.15}]]
set x_xdl  [expr {$xc - 1.5}]
set x_xdlb [expr {$xc + 1.5}]

# Column precharge, 0.3 um above the mux's top substrate tap
set y_pc   [expr {$y_mux + $mux_h + 0.30 + 1.60}]
set pc_top [expr {$y_pc + 1.25}]

# Bit-line jogs and the top edge
set y_jog  [expr {$pc_top + 0.40}]
set top    [expr {$y_jog + 0.50}]

# ------------------------------------------------------------------------------
# Blocks
# ------------------------------------------------------------------------------
place sense_amp xsa $x_sa $y_sa v
place precharge xpd0 $x_pd0 $y_pd
place precharge xpd1 $x_pd1 $y_pd
place column_mux xmux 0 $y_mux
for {set c 0} {$c < 4} {incr c} {
    place precharge xpc$c [expr {$pitch * ($c + 0.5)}] $y_pc
}

# ------------------------------------------------------------------------------
# Bit lines
# ------------------------------------------------------------------------------
# The mux's lines stop at its top edge and the precharge's start at its
# bottom edge, 0.3 um apart; above the precharge each line turns on metal2 to
# the bitcell's metal1 line (0.445 and 3.875 um into the column).
for {set c 0} {$c < 4} {incr c} {
    set cx [expr {$pitch * ($c + 0.5)}]
    set x0 [expr {$pitch * $c}]
    foreach {xp xa} [list [expr {$cx - 0.6}] [expr {$x0 + 0.445}] \
                          [expr {$cx + 0.6}] [expr {$x0 + 3.875}]] {
        rect metal2 [expr {$xp - 0.145}] [expr {$y_mux + $mux_h - 0.2}] \
                    [expr {$xp + 0.145}] [expr {$y_pc - 1.60 + 0.2}]
        rect metal2 [expr {$xp - 0.145}] [expr {$pc_top - 0.2}] \
                    [expr {$xp + 0.145}] [expr {$y_jog + 0.16}]
        rect metal2 [expr {min($xp, $xa) - 0.145}] [expr {$y_jog - 0.16}] \
                    [expr {max($xp, $xa) + 0.145}] [expr {$y_jog + 0.16}]
        via1 $xa $y_jog
        rect metal1 [expr {$xa - 0.115}] $y_jog [expr {$xa + 0.115}] $top
    }
}

# Column precharge wells joined across the gaps between cells, and their
# vdd rail and pre_b line run the whole width
rect nwell 0 [expr {$y_pc - 1.60}] $width $pc_top
rect metal1 0 [expr {$y_pc - 1.40}] $width [expr {$y_pc - 1.05}]
rect metal1 0 [expr {$y_pc + 0.625}] $width [expr {$y_pc + 0.855}]

# ------------------------------------------------------------------------------
# Data lines
# ------------------------------------------------------------------------------
# Mux exits down to their buses
m2v $x_xdl  [expr {$y_bdl - 0.16}]  [expr {$y_mux + 0.2}]
m2v $x_xdlb [expr {$y_bdlb - 0.16}] [expr {$y_mux + 0.2}]

# Precharge lines down to the buses; the outer ones go on to the amplifier
foreach {x y} [list $x_dl $y_sa [expr {$x_pd0 + 0.6}] [expr {$y_bdlb - 0.16}] \
                    [expr {$x_pd1 - 0.6}] [expr {$y_bdl - 0.16}] $x_dlb $y_sa] {
    rect metal2 [expr {$x - 0.145}] $y [expr {$x + 0.145}] [expr {$y_pd - 1.40}]
}

# Buses, each with its three vias
m1h $y_bdl  [expr {$x_dl - 0.13}]  [expr {$x_pd1 - 0.6 + 0.13}]
m1h $y_bdlb [expr {$x_pd0 + 0.6 - 0.13}] [expr {$x_dlb + 0.13}]
foreach x [list $x_dl $x_xdl [expr {$x_pd1 - 0.6}]] { via1 $x $y_bdl }
foreach x [list [expr {$x_pd0 + 0.6}] $x_xdlb $x_dlb] { via1 $x $y_bdlb }

# ------------------------------------------------------------------------------
# Sense enable
# ------------------------------------------------------------------------------
m1h $y_sae 0 $width
m2v $x_sae $y_sa [expr {$y_sae + 0.16}]
via1 $x_sae $y_sae

# ------------------------------------------------------------------------------
# pre_b
# ------------------------------------------------------------------------------
set y_prel [expr {$y_pd + 0.74}]
set y_preh [expr {$y_pc + 0.74}]
rect metal1 [expr {$x_pd0 - 1.195}] [expr {$y_pd + 0.625}] \
            [expr {$x_pd1 + 1.195}] [expr {$y_pd + 0.855}]
via12 $xc $y_prel
via12 $xc $y_preh
m3v $xc $y_prel $y_preh

# ------------------------------------------------------------------------------
# vss
# ------------------------------------------------------------------------------
# The amplifier's vss rail (its own 0.1 to 0.6 um) runs the whole width, and
# the mux's edge columns come down to it
set y_vss [expr {$y_sa - 0.35}]
rect metal1 0 [expr {$y_sa - 0.6}] $width [expr {$y_sa - 0.1}]
m1h $y_shield 0 $width
foreach x $x_edge {
    via1 $x $y_shield
    via1 $x $y_vss
    m2v $x [expr {$y_vss - 0.16}] [expr {$y_mux + 0.3}]
}

# ------------------------------------------------------------------------------
# vdd
# ------------------------------------------------------------------------------
# Rails: data-line precharge, mux (its tap rail at 9.70 to 10.05 um), column
# precharge. The amplifier's own rail (0.3 to 0.9 um) stays apart as
# vdd_sa, so the macro can take the amplifiers' supply current on its own.
set x_vdd 16.64
set y_vdd_pd [expr {$y_pd - 1.225}]
set y_vdd_pc [expr {$y_pc - 1.225}]
rect metal1 [expr {$x_pd0 - 1.6}] [expr {$y_pd - 1.40}]  [expr {$x_vdd + 0.25}] [expr {$y_pd - 1.05}]
via12 $x_vdd $y_vdd_pd
via12 $x_vdd [expr {$y_mux + 9.875}]
m3v $x_vdd $y_vdd_pd $y_vdd_pc

# The last column precharge's own metal2 drop (1.14 to 1.40 um right of its
# centre) holds a via1 on the rail, so only a via2 is added beside it, on a
# pad that meets the drop
set x_drop [expr {$pitch * 3.5 + 1.14}]
rect metal2 $x_drop [expr {$y_vdd_pc - 0.25}] [expr {$x_vdd + 0.27}] [expr {$y_vdd_pc + 0.25}]
via2 $x_vdd $y_vdd_pc

# ------------------------------------------------------------------------------
# DOUT
# ------------------------------------------------------------------------------
# The driver's metal1 strap (the amplifier's own x = 11.885 to 12.175 um,
# from 6.215 um below its top edge towards it) carries the dout pin. A via
# stack on it 5.35 um below that edge, clear of the amplifier's metal2 line
# 4.31 um below it, takes DOUT down to the slice's bottom edge on metal3.
set x_dout [expr {$x_sa + 12.03}]
set y_dout 5.35
via12 $x_dout $y_dout
m3v $x_dout 0 $y_dout

# ------------------------------------------------------------------------------
# Ports
# ------------------------------------------------------------------------------
# Bit lines at the top edge; the mux's lines at its left edge, where its own
# labels are
set index 1
foreach side {0 1} {
    for {set c 0} {$c < 4} {incr c} {
        set xa [expr {$pitch * $c + ($side ? 3.875 : 0.445)}]
        set name [expr {$side ? "blb$c" : "bl$c"}]
        port_label $name metal1 [expr {$xa - 0.115}] [expr {$top - 0.3}] [expr {$xa + 0.115}] $top $index
        incr index
    }
}

# Lines of the mux, at its own y: its well foot at 7.6 um and its pass
# NMOS centres at 17.775 um, as column_mux.tcl places them
set y_selb {}
set y_sel  {}
foreach step {4.78 4.18 3.58 2.98} { lappend y_selb [expr {$y_mux + 7.6 + $step}] }
foreach step {0.93 1.53 2.13 2.73} { lappend y_sel  [expr {$y_mux + 18.775 + $step}] }
foreach name {sel0 sel1 sel2 sel3} y $y_sel {
    port_label $name metal1 0.3 [expr {$y - 0.13}] 0.6 [expr {$y + 0.13}] $index
    incr index
}
foreach name {sel_b0 sel_b1 sel_b2 sel_b3} y $y_selb {
    port_label $name metal1 0.3 [expr {$y - 0.13}] 0.6 [expr {$y + 0.13}] $index
    incr index
}
port_label din   metal1 0.3 [expr {$y_mux + 0.80}] 0.6 [expr {$y_mux + 1.06}] 17
port_label wen   metal1 0.3 [expr {$y_mux + 2.00}] 0.6 [expr {$y_mux + 2.26}] 18
port_label sae   metal1 0.3 [expr {$y_sae - 0.16}] 0.6 [expr {$y_sae + 0.16}] 19
port_label pre_b metal1 0.3 [expr {$y_pc + 0.625}] 0.6 [expr {$y_pc + 0.855}] 20
port_label dout  metal3 [expr {$x_dout - 0.21}] 0 [expr {$x_dout + 0.21}] 0.3 21
port_label vdd   metal1 [expr {$x_vdd - 0.2}] [expr {$y_pd - 1.40}] [expr {$x_vdd + 0.2}] [expr {$y_pd - 1.05}] 22
port_label vdd_sa metal1 [expr {$x_sa + 13.0}] 0.3 [expr {$x_sa + 13.4}] 0.9 23
port_label vss   metal1 0.3 [expr {$y_sa - 0.6}] 0.6 [expr {$y_sa - 0.1}] 24

# Inner nets, for probes on the extracted netlist
foreach {name y x} [list dl $y_bdl [expr {$x_xdl - 0.8}] dlb $y_bdlb [expr {$x_xdlb + 0.8}]] {
    box [grid [expr {$x - 0.1}]]um [grid [expr {$y - 0.1}]]um [grid [expr {$x + 0.1}]]um [grid [expr {$y + 0.1}]]um
    label $name c metal1
}

# ------------------------------------------------------------------------------
# Checks and output
# ------------------------------------------------------------------------------
drc style drc(full)
report_cell slice
cd $outdir
gds write slice
quit -noprompt
