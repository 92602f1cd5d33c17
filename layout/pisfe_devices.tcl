# ============================================================================
# pisfe_devices.tcl    kit device cells for the pisfe core
# ============================================================================

# Each device goes into a wrapper cell of its own and a GDS file of that name.
# The kit cell inside carries a random suffix, so the drawing script finds it
# by prefix. Magic's MOS w is the width of one finger.
proc device {name generator args} {
    load $name
    box 0 0 0 0
    set parameters [sky130::${generator}_defaults]
    foreach {key value} $args {
        dict set parameters $key $value
    }
    magic::gencell sky130::$generator device {*}$parameters
    select top cell
    save $name
    gds write $name.gds
}

# ----------------------------------------------------------------------------
# Feedback
# ----------------------------------------------------------------------------

device feedback_nfet  sky130_fd_pr__nfet_01v8_lvt     w 0.5  l 8      nf 1   guard 0 botc 0
device feedback_cap   sky130_fd_pr__cap_mim_m3_1      w 6.92 l 6.92

# ----------------------------------------------------------------------------
# Mirror
# ----------------------------------------------------------------------------

device mirror_nfet    sky130_fd_pr__nfet_01v8         w 0.5  l 16     nf 1   guard 0 botc 0
device mirror_pfet    sky130_fd_pr__pfet_01v8         w 4    l 2      nf 1   guard 0
device mirror_pfets   sky130_fd_pr__pfet_01v8         w 4    l 2      nf 33  guard 0

# XR1 as 4 segments of 27.75 um and XR2 as 100 of 25.68 um, wired in series
device mirror_r1      sky130_fd_pr__res_high_po_1p41         l 27.75  nx 4   guard 0
device mirror_r2      sky130_fd_pr__res_high_po_0p35         l 25.68  nx 100 guard 0

quit -noprompt
