* ============================================================================
* pisfe_csa.spice    folded-cascode charge amplifier with VREF replica
* ============================================================================

.subckt pisfe_csa IN CSAOUT VREF IBCSA VDD VSS

* ----------------------------------------------------------------------------
* Input and fold
* ----------------------------------------------------------------------------

* lvt 100/0.7 in 12.5 um fingers, 2.1 mS at 120 uA. Chosen on the noise
* sweep; a shorter or wider lvt device drops IN and leaves the shaper tail
* under 0.09 V.
XM1 fold IN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=100 l=0.7 nf=8
+ ad=18.12 as=18.12 pd=127.9 ps=127.9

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

* long diode whose Vsg exceeds the cascode's by the fold Vsd with RF
XMPD vcpref vcpref VDD VDD sky130_fd_pr__pfet_01v8 w=3.5 l=2 nf=1
+ ad=1.015 as=1.015 pd=7.58 ps=7.58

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
* carries 540 kOhm and 10 pF (30 kHz). The capacitors are MIM units of
* 25 x 25 um, which may lie over the devices, and the PMOS lines return to
* VDD so that the gates follow the supply.
XRBP1 vbpref rbp   VSS sky130_fd_pr__res_high_po w=0.35 l=270
XRBP2 rbp    vbp   VSS sky130_fd_pr__res_high_po w=0.35 l=270
XCBP0 vbp VDD sky130_fd_pr__cap_mim_m3_1 w=25 l=25
XCBP1 vbp VDD sky130_fd_pr__cap_mim_m3_1 w=25 l=25
XCBP2 vbp VDD sky130_fd_pr__cap_mim_m3_1 w=25 l=25
XCBP3 vbp VDD sky130_fd_pr__cap_mim_m3_1 w=25 l=25
XCBP4 vbp VDD sky130_fd_pr__cap_mim_m3_1 w=25 l=25
XCBP5 vbp VDD sky130_fd_pr__cap_mim_m3_1 w=25 l=25
XCBP6 vbp VDD sky130_fd_pr__cap_mim_m3_1 w=25 l=25
XCBP7 vbp VDD sky130_fd_pr__cap_mim_m3_1 w=25 l=25

XRCP1 vcpref rcp   VSS sky130_fd_pr__res_high_po w=0.35 l=270
XRCP2 rcp    vcp   VSS sky130_fd_pr__res_high_po w=0.35 l=270
XCCP0 vcp VDD sky130_fd_pr__cap_mim_m3_1 w=25 l=25

XRNB1 IBCSA  rnb   VSS sky130_fd_pr__res_high_po w=0.35 l=270
XRNB2 rnb    nbias VSS sky130_fd_pr__res_high_po w=0.35 l=270
XCNB0 nbias VSS sky130_fd_pr__cap_mim_m3_1 w=25 l=25
XCNB1 nbias VSS sky130_fd_pr__cap_mim_m3_1 w=25 l=25
XCNB2 nbias VSS sky130_fd_pr__cap_mim_m3_1 w=25 l=25
XCNB3 nbias VSS sky130_fd_pr__cap_mim_m3_1 w=25 l=25

XRCN1 vcnref rcn   VSS sky130_fd_pr__res_high_po w=0.35 l=270
XRCN2 rcn    vcn   VSS sky130_fd_pr__res_high_po w=0.35 l=270
XCCN0 vcn VSS sky130_fd_pr__cap_mim_m3_1 w=25 l=25

* ----------------------------------------------------------------------------
* VREF replica, 1/8 of the amplifier in unity feedback
* ----------------------------------------------------------------------------

* 8.75 um2 of gate at the input current density, 15 uA
XMR1 rfold vrep VSS VSS sky130_fd_pr__nfet_01v8_lvt w=12.5 l=0.7 nf=1
+ ad=3.625 as=3.625 pd=25.58 ps=25.58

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

* 2.5 pF makes the replica output pole dominant in its unity loop
XCREF0 vrep VSS sky130_fd_pr__cap_mim_m3_1 w=25 l=25
XCREF1 vrep VSS sky130_fd_pr__cap_mim_m3_1 w=25 l=25

* The replica's own noise would reach SI through the shaper, so VREF is
* its output through 540 kOhm and 5 pF. The capacitor also holds VREF
* against the kick of the OTA input pair during a pulse.
XRRF1 vrep rrf  VSS sky130_fd_pr__res_high_po w=0.35 l=270
XRRF2 rrf  VREF VSS sky130_fd_pr__res_high_po w=0.35 l=270
XCRF0 VREF VSS sky130_fd_pr__cap_mim_m3_1 w=25 l=25
XCRF1 VREF VSS sky130_fd_pr__cap_mim_m3_1 w=25 l=25
XCRF2 VREF VSS sky130_fd_pr__cap_mim_m3_1 w=25 l=25
XCRF3 VREF VSS sky130_fd_pr__cap_mim_m3_1 w=25 l=25

.ends pisfe_csa
