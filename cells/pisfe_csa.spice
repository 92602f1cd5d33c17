* ============================================================================
* pisfe_csa.spice    folded-cascode charge amplifier with VREF replica
* ============================================================================

.subckt pisfe_csa IN CSAOUT VREF IBCSA VDD VSS

* ----------------------------------------------------------------------------
* Input and fold
* ----------------------------------------------------------------------------

* lvt 150/0.4 in 18.75 um fingers at 120 uA, chosen on the pixel noise
* sweep with the electrode on IN. Its 1/8 copy keeps 7.5 um2 of gate for
* the VREF match and the shaper tail 0.11 V at ss_cold.
XM1 drain IN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=150 l=0.4 nf=8
+ ad=27.19 as=27.19 pd=190.4 ps=190.4

* Input cascode. The fold node rides on VDD, so M1's drain is held 0.24 to
* 0.27 V above VSS from a VSS-referenced gate line of its own. Narrow, for
* a small gate-drain capacitance from the fold node into that line, and
* long, so that little of the fold's ripple reaches M1's short channel. Its
* own p-well on deep n-well with the body on the source, so the fold node's
* junction current returns through the channel instead of leaving the fold.
XMNCAS fold vcas drain drain sky130_fd_pr__nfet_01v8_lvt w=30 l=1 nf=8
+ ad=5.438 as=5.438 pd=43.1 ps=43.1

* 392 um in 7 um fingers for 140 uA, Vsd about 0.14 V above 50 mV of RF
XMPF fold vbp fsrc VDD sky130_fd_pr__pfet_01v8 w=392 l=0.5 nf=56
+ ad=58.87 as=58.87 pd=422.8 ps=422.8

* 357 Ohm as eight units: gm R near 0.8 cuts the gate's share of the
* bias-line noise by three
XRF0 VDD fsrc VSS sky130_fd_pr__res_high_po w=1.41 l=11.2
XRF1 VDD fsrc VSS sky130_fd_pr__res_high_po w=1.41 l=11.2
XRF2 VDD fsrc VSS sky130_fd_pr__res_high_po w=1.41 l=11.2
XRF3 VDD fsrc VSS sky130_fd_pr__res_high_po w=1.41 l=11.2
XRF4 VDD fsrc VSS sky130_fd_pr__res_high_po w=1.41 l=11.2
XRF5 VDD fsrc VSS sky130_fd_pr__res_high_po w=1.41 l=11.2
XRF6 VDD fsrc VSS sky130_fd_pr__res_high_po w=1.41 l=11.2
XRF7 VDD fsrc VSS sky130_fd_pr__res_high_po w=1.41 l=11.2

* 20 um near weak inversion at 20 uA for a high fold pole
XMPC CSAOUT vcp fold VDD sky130_fd_pr__pfet_01v8 w=20 l=0.3 nf=8
+ ad=3.625 as=3.625 pd=27.9 ps=27.9

* ----------------------------------------------------------------------------
* Output sink
* ----------------------------------------------------------------------------

* cascode, 20 uA
XMNC CSAOUT vcn sink VSS sky130_fd_pr__nfet_01v8 w=10 l=0.5 nf=8
+ ad=1.812 as=1.812 pd=15.4 ps=15.4

* twice the pin diode; L = 6 for 0.29 V of overdrive and a low gm, since
* its noise current adds to the signal undivided
XMNS sink nbias VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=6 nf=8
+ ad=1.812 as=1.812 pd=15.4 ps=15.4

* ----------------------------------------------------------------------------
* Bias from IBCSA
* ----------------------------------------------------------------------------

* pin diode, 10 uA
XMNB IBCSA IBCSA VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=6 nf=4
+ ad=1.087 as=1.087 pd=9.24 ps=9.24

* 5 uA for the fold-source reference
XMNB1 vbpref IBCSA VSS VSS sky130_fd_pr__nfet_01v8 w=2.5 l=6 nf=2
+ ad=0.725 as=0.725 pd=6.16 ps=6.16

* 2.5 uA for the PMOS cascode bias
XMNB2 vcpref IBCSA VSS VSS sky130_fd_pr__nfet_01v8 w=1.25 l=6 nf=1
+ ad=0.3625 as=0.3625 pd=3.08 ps=3.08

* MPF at 1/28 under a copy of its cascode, with 28 RF (3.5 units), so it
* copies 5 uA at the fold's own Vsd
XMPB pref vbpref bsrc VDD sky130_fd_pr__pfet_01v8 w=14 l=0.5 nf=2
+ ad=4.06 as=4.06 pd=29.16 ps=29.16
XRB0 VDD rb1 VSS sky130_fd_pr__res_high_po w=1.41 l=11.2
XRB1 rb1 rb2 VSS sky130_fd_pr__res_high_po w=1.41 l=11.2
XRB2 rb2 rb3 VSS sky130_fd_pr__res_high_po w=1.41 l=11.2
XRB3 rb3 bsrc VSS sky130_fd_pr__res_high_po w=1.41 l=11.2
XRB4 rb3 bsrc VSS sky130_fd_pr__res_high_po w=1.41 l=11.2

* MPC at 1/4, equal density
XMCB vbpref vcp pref VDD sky130_fd_pr__pfet_01v8 w=5 l=0.3 nf=2
+ ad=1.45 as=1.45 pd=11.16 ps=11.16

* Long diode whose Vsg exceeds the cascode's by the fold Vsd with RF. It
* leaves MPF 0.15 to 0.2 V of Vsd, so MPF's gds times the fold node's error
* against VDD stays small.
XMPD vcpref vcpref VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=2 nf=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58

* MPF at 1/56 with 56 RF (7 units), 2.5 uA for the NMOS cascode bias
XMPV vcnref vbp vsrc VDD sky130_fd_pr__pfet_01v8 w=7 l=0.5 nf=1
+ ad=2.03 as=2.03 pd=14.58 ps=14.58
XRV0 VDD rv1 VSS sky130_fd_pr__res_high_po w=1.41 l=11.2
XRV1 rv1 rv2 VSS sky130_fd_pr__res_high_po w=1.41 l=11.2
XRV2 rv2 rv3 VSS sky130_fd_pr__res_high_po w=1.41 l=11.2
XRV3 rv3 rv4 VSS sky130_fd_pr__res_high_po w=1.41 l=11.2
XRV4 rv4 rv5 VSS sky130_fd_pr__res_high_po w=1.41 l=11.2
XRV5 rv5 rv6 VSS sky130_fd_pr__res_high_po w=1.41 l=11.2
XRV6 rv6 vsrc VSS sky130_fd_pr__res_high_po w=1.41 l=11.2

* long diode, leaves the sink about 0.43 V of Vds
XMCV vcnref vcnref VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=8 nf=1
+ ad=0.145 as=0.145 pd=1.58 ps=1.58

* ----------------------------------------------------------------------------
* Bias filters
* ----------------------------------------------------------------------------

* Noise on the fold-source gate reaches IN almost undivided, so its line
* carries 540 kOhm and about 10 pF (30 kHz). The capacitors are MOS gates,
* each sized for its value at the bias point, in 2 um fingers contacted on
* both sides so that their channel adds a few Ohm in series. The PMOS lines
* return to VDD so that the gates follow the supply. Their resistors lie
* over an n-well on VDD, because body capacitance to VSS at vbp divides
* the supply against the filter and lets the fold current follow VDD.
XRBP1 vbpref rbp   VDD sky130_fd_pr__res_high_po w=0.35 l=270
XRBP2 rbp    vbp   VDD sky130_fd_pr__res_high_po w=0.35 l=270
XCBP0 VDD vbp VDD VDD sky130_fd_pr__pfet_01v8 w=400 l=2 nf=40
+ ad=60.9 as=60.9 pd=432.2 ps=432.2
XCBP1 VDD vbp VDD VDD sky130_fd_pr__pfet_01v8 w=400 l=2 nf=40
+ ad=60.9 as=60.9 pd=432.2 ps=432.2

XRCP1 vcpref rcp   VDD sky130_fd_pr__res_high_po w=0.35 l=270
XRCP2 rcp    vcp   VDD sky130_fd_pr__res_high_po w=0.35 l=270
XCCP0 VDD vcp VDD VDD sky130_fd_pr__pfet_01v8 w=100 l=2 nf=10
+ ad=17.4 as=17.4 pd=123.5 ps=123.5

XRNB1 IBCSA  rnb   VSS sky130_fd_pr__res_high_po w=0.35 l=270
XRNB2 rnb    nbias VSS sky130_fd_pr__res_high_po w=0.35 l=270
XCNB0 VSS nbias VSS VSS sky130_fd_pr__nfet_01v8 w=300 l=2 nf=30
+ ad=46.4 as=46.4 pd=329.3 ps=329.3

* Cascode gate line off the pin diode, apart from the sink's, so the fold
* node's kick through the cascode's gate does not move the sink current
XRCS1 IBCSA  rcs   VSS sky130_fd_pr__res_high_po w=0.35 l=270
XRCS2 rcs    vcas  VSS sky130_fd_pr__res_high_po w=0.35 l=270
XCCS0 VSS vcas VSS VSS sky130_fd_pr__nfet_01v8 w=300 l=2 nf=30
+ ad=46.4 as=46.4 pd=329.3 ps=329.3

XRCN1 vcnref rcn   VSS sky130_fd_pr__res_high_po w=0.35 l=270
XRCN2 rcn    vcn   VSS sky130_fd_pr__res_high_po w=0.35 l=270
XCCN0 VSS vcn VSS VSS sky130_fd_pr__nfet_01v8 w=80 l=2 nf=8
+ ad=14.5 as=14.5 pd=102.9 ps=102.9

* ----------------------------------------------------------------------------
* VREF replica, 1/8 of the amplifier in unity feedback
* ----------------------------------------------------------------------------

* 7.5 um2 of gate at the input current density, 15 uA
XMR1 rdrain vrep VSS VSS sky130_fd_pr__nfet_01v8_lvt w=18.75 l=0.4 nf=1
+ ad=5.438 as=5.438 pd=38.08 ps=38.08

* 1/8 of the input cascode, in its own p-well
XMRCAS rfold vcas rdrain rdrain sky130_fd_pr__nfet_01v8_lvt w=3.75 l=1 nf=1
+ ad=1.087 as=1.087 pd=8.08 ps=8.08

* 1/8 of the fold source with one RF unit, 17.5 uA
XMRPF rfold vbp rsrc VDD sky130_fd_pr__pfet_01v8 w=49 l=0.5 nf=7
+ ad=9.135 as=9.135 pd=65.61 ps=65.61
XRR0 VDD rsrc VSS sky130_fd_pr__res_high_po w=1.41 l=11.2

* 1/8 of the fold cascode, so rfold sits at the fold voltage
XMRPC vrep vcp rfold VDD sky130_fd_pr__pfet_01v8 w=2.5 l=0.3 nf=1
+ ad=0.725 as=0.725 pd=5.58 ps=5.58

* 1/8 of the load cascode
XMRNC vrep vcn rsink VSS sky130_fd_pr__nfet_01v8 w=1.25 l=0.5 nf=1
+ ad=0.3625 as=0.3625 pd=3.08 ps=3.08

* 1/8 of the load sink, 2.5 uA
XMRNS rsink nbias VSS VSS sky130_fd_pr__nfet_01v8 w=1.25 l=6 nf=1
+ ad=0.3625 as=0.3625 pd=3.08 ps=3.08

* 2.5 pF makes the replica output pole dominant in its unity loop. lvt,
* since vrep sits only about 0.1 V above the kit's nfet_01v8 threshold.
XCREF0 VSS vrep VSS VSS sky130_fd_pr__nfet_01v8_lvt w=180 l=2 nf=18
+ ad=29 as=29 pd=205.8 ps=205.8

* The replica's own noise would reach SI through the shaper, so VREF is
* its output through 540 kOhm and 5 pF. The capacitor also holds VREF
* against the kick of the OTA input pair during a pulse.
XRRF1 vrep rrf  VSS sky130_fd_pr__res_high_po w=0.35 l=270
XRRF2 rrf  VREF VSS sky130_fd_pr__res_high_po w=0.35 l=270
XCRF0 VSS VREF VSS VSS sky130_fd_pr__nfet_01v8_lvt w=360 l=2 nf=36
+ ad=55.1 as=55.1 pd=391 ps=391

* ----------------------------------------------------------------------------
* Antenna diode
* ----------------------------------------------------------------------------

* The electrode plate on IN is far beyond the antenna ratio of M1's gate
XDANT VSS IN sky130_fd_pr__diode_pw2nd_05v5 area=0.2025 perim=1.8

.ends pisfe_csa
