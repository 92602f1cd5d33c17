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
# Charge amplifier
# ----------------------------------------------------------------------------

# XM1 and XMR1 as one-finger units with gate contacts at both ends
device csa_input      sky130_fd_pr__nfet_01v8_lvt     w 12.5 l 0.7    nf 1   guard 0

# fold sources in 7 um fingers, XMPF in two halves
device csa_fold       sky130_fd_pr__pfet_01v8         w 7    l 0.5    nf 28  guard 0 botc 0
device csa_fold7      sky130_fd_pr__pfet_01v8         w 7    l 0.5    nf 7   guard 0 botc 0
device csa_fold2      sky130_fd_pr__pfet_01v8         w 7    l 0.5    nf 2   guard 0 botc 0
device csa_fold1      sky130_fd_pr__pfet_01v8         w 7    l 0.5    nf 1   guard 0 botc 0

# PMOS cascodes and the vcpref diode
device csa_casc8      sky130_fd_pr__pfet_01v8         w 2.5  l 0.3    nf 8   guard 0 botc 0
device csa_casc2      sky130_fd_pr__pfet_01v8         w 2.5  l 0.3    nf 2   guard 0 botc 0
device csa_casc1      sky130_fd_pr__pfet_01v8         w 2.5  l 0.3    nf 1   guard 0 botc 0
device csa_pdiode     sky130_fd_pr__pfet_01v8         w 3.5  l 2      nf 1   guard 0 botc 0

# NMOS cascodes, sinks and bias
device csa_ncasc8     sky130_fd_pr__nfet_01v8         w 1.25 l 0.5    nf 8   guard 0 botc 0
device csa_ncasc1     sky130_fd_pr__nfet_01v8         w 1.25 l 0.5    nf 1   guard 0 botc 0
device csa_sink8      sky130_fd_pr__nfet_01v8         w 1.25 l 6      nf 8   guard 0 botc 0
device csa_sink4      sky130_fd_pr__nfet_01v8         w 1.25 l 6      nf 4   guard 0 botc 0
device csa_sink2      sky130_fd_pr__nfet_01v8         w 1.25 l 6      nf 2   guard 0 botc 0
device csa_sink1      sky130_fd_pr__nfet_01v8         w 1.25 l 6      nf 1   guard 0 botc 0
device csa_cv         sky130_fd_pr__nfet_01v8         w 0.5  l 8      nf 1   guard 0 botc 0

# 21 degeneration units and two dummies
device csa_unit       sky130_fd_pr__res_high_po_1p41         l 11.2   nx 23  guard 0

# filter resistors as 90 um segments, six to a 540 kOhm pair, and two dummies
device csa_filter     sky130_fd_pr__res_high_po_0p35         l 90     nx 32  guard 0

# bias filter and replica capacitor unit
device csa_cap        sky130_fd_pr__cap_mim_m3_1      w 25   l 25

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
