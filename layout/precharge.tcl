# ==============================================================================
# precharge.tcl  Bit-line pair precharge and equaliser layout
# ==============================================================================
# Drawn for a column pitch of 3.2 um. The bit lines run on metal2 through the
# cell at x = -0.6 and +0.6 um from the centre line.
#
# The cell is mirror-symmetric about x = 0: bl and blb each take one pull-up
# drain, one equaliser terminal, one via and the same length of metal, so
# neither line carries more junction or wire than the other.

set cell precharge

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

proc port_label {name layer x1 y1 x2 y2 index} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    label $name c $layer
    port make $index
}

load $cell -force
snap internal

# ------------------------------------------------------------------------------
# Devices
# ------------------------------------------------------------------------------
# Pull-ups at the sides, equaliser between them. The equaliser sits 0.21 um up
# so that its top gate contact lines up with those of the pull-ups.
device pfet xpl -1.05 0.0  0.84
device pfet xeq  0.0  0.21 0.42
device pfet xpr  1.05 0.0  0.84

# Source and drain strips (metal1) of each device, 0.23 um wide:
#   xpl  -1.27 vdd   -0.83 bl
#   xeq  -0.22 bl     0.22 blb
#   xpr   0.83 blb    1.27 vdd

# ------------------------------------------------------------------------------
# Well and tap
# ------------------------------------------------------------------------------
rect nwell     -1.60 -1.60  1.60  1.25
rect nsubdiff  -1.35 -1.40  1.35 -1.05
rect nsc       -1.20 -1.31  1.20 -1.14
rect locali    -1.30 -1.35  1.30 -1.10
rect viali     -1.10 -1.31  1.10 -1.14

# ------------------------------------------------------------------------------
# Supply
# ------------------------------------------------------------------------------
# The pull-up sources drop to the rail on metal2, over the lower gate line.
rect metal1    -1.60 -1.40  1.60 -1.05
rect metal2    -1.40 -1.38 -1.14  0.16
rect metal2     1.14 -1.38  1.40  0.16
via1 -1.27  0.0
via1  1.27  0.0
via1 -1.27 -1.22
via1  1.27 -1.22

# ------------------------------------------------------------------------------
# Bit lines
# ------------------------------------------------------------------------------
rect metal1    -0.945  0.05 -0.105  0.37
rect metal1     0.105  0.05  0.945  0.37
rect metal2    -0.745 -1.60 -0.455  1.25
rect metal2     0.455 -1.60  0.745  1.25
via1 -0.60  0.21
via1  0.60  0.21

# ------------------------------------------------------------------------------
# Gate line
# ------------------------------------------------------------------------------
# Both rows of gate contacts are joined on metal1, which also meets the
# metal1 area rule on every pad.
rect metal1    -1.195  0.625  1.195  0.855
rect metal1    -1.195 -0.855  1.195 -0.625
rect metal1    -0.145 -0.625  0.145 -0.205

# ------------------------------------------------------------------------------
# Ports
# ------------------------------------------------------------------------------
port_label bl    metal2 -0.745  1.00 -0.455  1.25 1
port_label blb   metal2  0.455  1.00  0.745  1.25 2
port_label pre_b metal1 -0.20   0.625  0.20  0.855 3
port_label vdd   metal1 -0.20  -1.40   0.20 -1.05 4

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
