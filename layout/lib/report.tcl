# ==============================================================================
# report.tcl  Magic DRC and size report shared by the layout scripts
# ==============================================================================
# Runs Magic's DRC on the top cell of the edit cell, prints the error count,
# the first four boxes of each rule in um, and the cell's size.

proc report_cell {name} {
    select top cell
    drc on
    drc check
    drc catchup
    puts "$name: [drc list count total] Magic DRC errors"
    foreach {why boxes} [drc listall why] {
        puts "  $why ([llength $boxes])"
        foreach b [lrange $boxes 0 3] {
            set u {}
            foreach v $b { lappend u [expr {$v / 200.0}] }
            puts "      $u"
        }
    }
    box values 0 0 0 0
    select top cell
    lassign [box size] bw bh
    puts "$name: [expr {$bw / 200.0}] um by [expr {$bh / 200.0}] um"
}
