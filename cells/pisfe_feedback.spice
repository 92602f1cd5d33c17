* ============================================================================
* pisfe_feedback.spice    weak-inversion feedback and its pole-zero replica
* ============================================================================

.subckt pisfe_feedback FB CSAOUT SI VSS

* ----------------------------------------------------------------------------
* Feedback
* ----------------------------------------------------------------------------

* lvt and 8 um long: weak inversion from 100 pA to 2 nA, low Vgs for CSAOUT headroom
XMF CSAOUT CSAOUT FB VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=8 nf=1
+ ad=0.145 as=0.145 pd=1.58 ps=1.58

* 100 fF with MF's gate and the CSAOUT-to-FB wiring of the drawn core,
* which the replica does not copy, so the CPZ to CF ratio meets the
* replica's current ratio (about 10.5). Top plate on FB so the bottom
* plate loads CSAOUT.
XCF FB CSAOUT sky130_fd_pr__cap_mim_m3_1 w=6.6 l=6.6

* ----------------------------------------------------------------------------
* Pole-zero replica, N = 10
* ----------------------------------------------------------------------------

* ten separate MF copies so that mismatch averages as drawn
XMPZ0 CSAOUT CSAOUT SI VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=8 nf=1
+ ad=0.145 as=0.145 pd=1.58 ps=1.58
XMPZ1 CSAOUT CSAOUT SI VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=8 nf=1
+ ad=0.145 as=0.145 pd=1.58 ps=1.58
XMPZ2 CSAOUT CSAOUT SI VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=8 nf=1
+ ad=0.145 as=0.145 pd=1.58 ps=1.58
XMPZ3 CSAOUT CSAOUT SI VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=8 nf=1
+ ad=0.145 as=0.145 pd=1.58 ps=1.58
XMPZ4 CSAOUT CSAOUT SI VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=8 nf=1
+ ad=0.145 as=0.145 pd=1.58 ps=1.58
XMPZ5 CSAOUT CSAOUT SI VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=8 nf=1
+ ad=0.145 as=0.145 pd=1.58 ps=1.58
XMPZ6 CSAOUT CSAOUT SI VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=8 nf=1
+ ad=0.145 as=0.145 pd=1.58 ps=1.58
XMPZ7 CSAOUT CSAOUT SI VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=8 nf=1
+ ad=0.145 as=0.145 pd=1.58 ps=1.58
XMPZ8 CSAOUT CSAOUT SI VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=8 nf=1
+ ad=0.145 as=0.145 pd=1.58 ps=1.58
XMPZ9 CSAOUT CSAOUT SI VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=8 nf=1
+ ad=0.145 as=0.145 pd=1.58 ps=1.58

* ten CF units, 1 pF
XCPZ0 SI CSAOUT sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
XCPZ1 SI CSAOUT sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
XCPZ2 SI CSAOUT sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
XCPZ3 SI CSAOUT sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
XCPZ4 SI CSAOUT sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
XCPZ5 SI CSAOUT sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
XCPZ6 SI CSAOUT sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
XCPZ7 SI CSAOUT sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
XCPZ8 SI CSAOUT sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
XCPZ9 SI CSAOUT sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92

.ends pisfe_feedback
