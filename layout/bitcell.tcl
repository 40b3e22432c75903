# ==============================================================================
# bitcell.tcl  Six-transistor bitcell drawn on logic rules
# ==============================================================================
# Tile pitch 4.32 um wide and 1.81 um high, so 7.82 um2 a bit against a target
# of 8 um2, reached with the pull-down narrowed to 0.85 um. The n-well runs
# 0.18 um past the top and bottom edges, where it merges with the neighbour's,
# so the bounding box is 4.32 x 2.17 um (9.37 um2).
#
# The right half is the left half turned 180 degrees about the centre, so both
# inverters and both pass gates have the same orientation and surroundings.
# A cell mirrored about its bottom edge shares the vss and vdd diffusion and
# the blb diffusion with the cell below, and the bl diffusion with the one
# above. Bit lines and the vdd and vss straps run the full height on metal1,
# the word line and the vss rails the full width on metal2.

set width  4.32
set height 1.81

# Device sizes, as in cells/bitcell.sp
set w_pd 0.85 ; set l_pd 0.15
set w_pg 0.42 ; set l_pg 0.18
set w_pu 0.42 ; set l_pu 0.30

# ------------------------------------------------------------------------------
# Helpers
# ------------------------------------------------------------------------------
# Coordinates are in um; the internal grid is 5 nm.
proc grid {value} { return [expr {int(round($value * 200.0))}] }

proc paint_rect {layer x1 y1 x2 y2} {
    box [grid $x1] [grid $y1] [grid $x2] [grid $y2]
    paint $layer
}

# Paint a rectangle of the left half and its image in the right half
proc paint_pair {layer x1 y1 x2 y2} {
    global width height
    paint_rect $layer $x1 $y1 $x2 $y2
    paint_rect $layer [expr {$width - $x2}] [expr {$height - $y2}] \
                      [expr {$width - $x1}] [expr {$height - $y1}]
}

# Generated device with its gate running along x, centred at (x, y)
proc place_device {name type w l x y angle} {
    box 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__${type}_01v8 $name \
        w $w l $l nf 1 guard 0 topc 0 botc 0 \
        viasrc 0 viadrn 0 viagate 0 full_metal 0
    select cell $name
    set def [instance list celldef $name]
    if {$type eq "pfet"} {
        # The generator's well reaches 0.31 um past the diffusion across the
        # gate; the cell draws its own shared well instead.
        load $def
        select top cell
        erase nwell
        load bitcell
        select cell $name
    }
    rotate $angle
    set bbox [box values]
    set half_x [expr {([lindex $bbox 2] - [lindex $bbox 0]) / 2}]
    set half_y [expr {([lindex $bbox 3] - [lindex $bbox 1]) / 2}]
    move to [expr {[grid $x] - $half_x}] [expr {[grid $y] - $half_y}]
    select clear
}

proc place_pair {name type w l x y} {
    global width height
    place_device ${name}a $type $w $l $x $y 90
    place_device ${name}b $type $w $l [expr {$width - $x}] [expr {$height - $y}] 270
}

# Start from an empty cell, never from an earlier run's bitcell.mag
file delete -force bitcell.mag
load bitcell
snap internal

# ------------------------------------------------------------------------------
# Devices
# ------------------------------------------------------------------------------
# Left half: pull-down at the bottom with its source on the edge, pass gate
# above it with bl on the top edge, pull-up in the n-well beside them.
# Magic writes contact cuts on a 10 nm grid, so every cut is placed on it; a
# cut 5 nm off would move and break the spacing to a mirrored neighbour.
set x_pd [expr {0.235 + $w_pd / 2}]
set x_pg [expr {0.235 + $w_pg / 2}]
place_pair xpd nfet $w_pd $l_pd $x_pd 0.390
place_pair xpg nfet $w_pg $l_pg $x_pg 1.405
place_pair xpu pfet $w_pu $l_pu 1.815 0.465

# Shared diffusion runs to the cell edge
paint_pair ndiff 0.235 0.000 [expr {0.235 + $w_pd}] 0.025
paint_pair pdiff 1.605 0.000 2.025 0.025
paint_pair ndiff 0.235 1.785 [expr {0.235 + $w_pg}] $height

# ------------------------------------------------------------------------------
# Wells and taps
# ------------------------------------------------------------------------------
paint_rect nwell 1.425 -0.18 2.895 [expr {$height + 0.18}]

# Substrate tap above the pull-down, n-well tap above the pull-up
paint_pair psd 0.935 1.360 1.295 $height
paint_pair psc 1.090 1.490 1.260 1.660
paint_pair nsd 1.605 1.500 2.025 $height
paint_pair nsc 1.730 1.550 1.900 1.720

# ------------------------------------------------------------------------------
# Poly
# ------------------------------------------------------------------------------
# Inverter gate: pull-down to pull-up, then on to its contact under the other
# pull-up, where the opposite storage node lands
paint_pair poly 1.160 0.315 1.530 0.465
paint_pair poly 2.100 0.385 2.450 0.615
paint_pair poly 2.450 0.450 2.780 0.720
paint_pair pc   2.530 0.500 2.700 0.670

# Word line: pass-gate poly down to its contact between the two n-devices
paint_pair poly 0.730 0.870 0.880 1.495
paint_pair poly 0.800 0.870 1.070 1.200
paint_pair pc   0.850 0.950 1.020 1.120

# ------------------------------------------------------------------------------
# Local interconnect
# ------------------------------------------------------------------------------
# Storage node: pull-down drain, pass-gate drain, pull-up drain, other gate
paint_pair locali 0.295 0.600 0.465 1.200
paint_pair locali 1.000 0.520 1.790 0.690
paint_pair locali 1.620 0.520 1.790 1.310
paint_pair locali 1.540 1.140 1.870 1.310

# Word-line contact
paint_pair locali 0.850 0.870 1.020 1.200

# vss: pull-down source and substrate tap to the strap
paint_pair locali 0.900 0.090 1.105 0.270
paint_pair locali 1.010 1.490 1.340 1.660

# vdd: pull-up source and n-well tap to the strap
paint_pair locali 1.585 0.090 2.670 0.270

# bl contact, stretched for its mcon
paint_pair locali 0.295 1.540 0.595 1.720

# ------------------------------------------------------------------------------
# Metal1
# ------------------------------------------------------------------------------
# Every mcon stays 0.10 um from the top and bottom edges (mcon.2 across them)
paint_pair mcon   0.360 1.540 0.530 1.710
paint_pair metal1 0.330 0.000 0.560 $height

# vss strap: narrow beside the word-line pad, wide at the ends for its vias
paint_pair mcon   0.930 0.100 1.100 0.270
paint_pair mcon   1.090 1.490 1.260 1.660
paint_pair metal1 0.900 0.000 1.350 0.330
paint_pair metal1 1.060 1.430 1.350 $height
paint_pair metal1 1.210 0.000 1.350 $height

paint_pair mcon   2.080 0.100 2.250 0.270
paint_rect metal1 2.040 0.000 2.280 $height

paint_pair mcon   0.850 0.950 1.020 1.120
paint_pair metal1 0.800 0.875 1.070 1.195

# ------------------------------------------------------------------------------
# Metal2
# ------------------------------------------------------------------------------
paint_pair via1   1.065 0.035 1.325 0.295
paint_pair via1   1.065 1.515 1.325 1.775
paint_rect metal2 0.000 0.000 $width 0.300
paint_rect metal2 0.000 [expr {$height - 0.300}] $width $height

paint_pair via1   0.805 0.905 1.065 1.165
paint_rect metal2 0.000 0.645 $width 1.165

# ------------------------------------------------------------------------------
# Ports
# ------------------------------------------------------------------------------
proc port_label {name layer x1 y1 x2 y2 index} {
    box [grid $x1] [grid $y1] [grid $x2] [grid $y2]
    label $name c $layer
    port make $index
}
port_label bl  metal1 0.330 0.800 0.560 0.900 1
port_label blb metal1 [expr {$width - 0.560}] 0.800 [expr {$width - 0.330}] 0.900 2
port_label wl  metal2 2.060 0.800 2.260 1.000 3
port_label vdd metal1 2.040 0.800 2.280 0.900 4
port_label vss metal1 1.210 0.800 1.350 0.900 5

# ------------------------------------------------------------------------------
# Check and write
# ------------------------------------------------------------------------------
select top cell
drc style drc(full)
drc check
drc catchup
set errors [drc list count total]
puts "bitcell: Magic DRC errors $errors"
foreach {why boxes} [drc listall why] {
    puts "bitcell: $why ([llength $boxes])"
    # Places of each error, on request
    if {[info exists ::env(BITCELL_DRC_BOXES)]} {
        foreach b $boxes {
            set um {}
            foreach v $b { lappend um [format %.3f [expr {$v / 200.0}]] }
            puts "    $um"
        }
    }
}

gds write bitcell
quit -noprompt
