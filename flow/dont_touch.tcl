# ==============================================================================
# dont_touch.tcl  Flow hook that freezes the named kit cells
# ==============================================================================

source [file join [file dirname [info script]] kit_cells.tcl]

# OpenDB keeps the escapes of bus brackets in instance names
set instances [dict create]
foreach instance [[ord::get_db_block] getInsts] {
    dict set instances [string map {\\ {}} [$instance getName]] $instance
}

dict for {name master} $kit_cells {
    if {![dict exists $instances $name]} {
        error "kit cell $name is missing from the synthesised netlist"
    }
    set instance [dict get $instances $name]
    if {[[$instance getMaster] getName] ne $master} {
        error "kit cell $name is [[$instance getMaster] getName], not $master"
    }
    $instance setDoNotTouch 1
}
puts "dont_touch set on [dict size $kit_cells] kit cells"
