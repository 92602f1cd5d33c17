# ============================================================================
# pisfe_devices.tcl    kit device cells for the pisfe core
# ============================================================================

# Each line of cells.txt, written by pisfe_core.py from its tables, names a
# wrapper cell, the kit generator and its arguments. Every device goes into a
# wrapper cell and a GDS file of that name. The kit cell inside carries a
# random suffix, so the drawing script finds it by prefix. Magic's MOS w is
# the width of one finger.
proc device {name generator args} {
    load $name
    box 0 0 0 0
    set parameters [${generator}_defaults]
    foreach {key value} $args {
        dict set parameters $key $value
    }
    magic::gencell $generator device {*}$parameters
    select top cell
    save $name
    gds write $name.gds
}

set handle [open cells.txt]
foreach line [split [read $handle] "\n"] {
    if {[llength $line] > 0} {
        device [lindex $line 0] sky130::[lindex $line 1] {*}[lrange $line 2 end]
    }
}
close $handle

quit -noprompt
