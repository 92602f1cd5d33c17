* ============================================================================
* pisfe_buffer.spice    NMOS source follower output buffer
* ============================================================================

.subckt pisfe_buffer SHOUT OUT IBBUF VDD VSS

* ----------------------------------------------------------------------------
* Bias stack
* ----------------------------------------------------------------------------

* The IBBUF current also makes the cascode gate level, one lvt Vgs above
* the sink gate, so the cascode costs no current of its own. The pin then
* stays 0.3 V or more below VDD at ss_cold.
XMT IBBUF IBBUF sink VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=2 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58

* 8/2 unit at 2 uA, moderate inversion
XMB sink sink VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=2 nf=1
+ ad=2.32 as=2.32 pd=16.58 ps=16.58

* ----------------------------------------------------------------------------
* Sink
* ----------------------------------------------------------------------------

* five units for 10 uA, saturated above 0.2 V
XMS0 OUT sink VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=2 nf=1
+ ad=2.32 as=2.32 pd=16.58 ps=16.58
XMS1 OUT sink VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=2 nf=1
+ ad=2.32 as=2.32 pd=16.58 ps=16.58
XMS2 OUT sink VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=2 nf=1
+ ad=2.32 as=2.32 pd=16.58 ps=16.58
XMS3 OUT sink VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=2 nf=1
+ ad=2.32 as=2.32 pd=16.58 ps=16.58
XMS4 OUT sink VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=2 nf=1
+ ad=2.32 as=2.32 pd=16.58 ps=16.58

* ----------------------------------------------------------------------------
* Cascode gate filter
* ----------------------------------------------------------------------------

* about 400 kOhm and 0.7 pF to VSS, so the cascode's gate-drain capacitance
* cannot carry VDD onto its gate
XRK1 IBBUF rk1  VSS sky130_fd_pr__res_high_po w=0.35 l=146
XRK2 rk1   kgate VSS sky130_fd_pr__res_high_po w=0.35 l=146

* lvt gate capacitor, inverted at every corner, source and drain on VSS
XCK VSS kgate VSS VSS sky130_fd_pr__nfet_01v8_lvt w=40 l=2 nf=8
+ ad=7.25 as=7.25 pd=52.9 ps=52.9

* ----------------------------------------------------------------------------
* Follower
* ----------------------------------------------------------------------------

* The cascode holds the follower's drain at a VSS-referenced 0.89 to 0.94 V,
* which takes VDD off the follower's drain conductance and gate-drain
* capacitance. Wide, near weak inversion, and in its own p-well on deep
* n-well with the body on its source, so that it leaves the follower about
* 0.3 V of drain-source voltage.
XMK VDD kgate drain drain sky130_fd_pr__nfet_01v8_lvt w=160 l=0.5 nf=16
+ ad=26.1 as=26.1 pd=185.2 ps=185.2

* 200/0.15: a low Vgs at 10 uA keeps OUT high enough for the sink at
* ff_hot and near its uncascoded level, which the discriminator's preamp
* tail needs, despite the short channel's threshold rise at the lower Vds.
* Its p-well sits on deep n-well with the body on OUT, so that the follower
* gain is near one at every corner instead of 0.85 to 0.92 with body effect.
XMF drain SHOUT OUT OUT sky130_fd_pr__nfet_01v8 w=200 l=0.15 nf=20
+ ad=31.9 as=31.9 pd=226.4 ps=226.4

* ----------------------------------------------------------------------------
* Estimated wire loads
* ----------------------------------------------------------------------------

* routing to the pad driver
CWOUT   OUT   VSS 5f
CWBIAS  IBBUF VSS 2f
CWKGATE kgate VSS 2f

.ends pisfe_buffer
