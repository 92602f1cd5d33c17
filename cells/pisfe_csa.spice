* ============================================================================
* pisfe_csa.spice    folded-cascode charge amplifier with VREF replica
* ============================================================================

.subckt pisfe_csa IN CSAOUT VREF IBCSA VDD VSS

* ----------------------------------------------------------------------------
* Input and fold
* ----------------------------------------------------------------------------

* 200 um in 16 fingers, 2.3 to 2.8 mS at 120 uA
XM1 fold IN VSS VSS sky130_fd_pr__nfet_01v8 w=200 l=0.3 nf=16
+ ad=32.62 as=32.62 pd=230.2 ps=230.2

* 392 um in 7 um fingers for 140 uA at a Vsd below 0.2 V
XMPF fold vbp VDD VDD sky130_fd_pr__pfet_01v8 w=392 l=0.5 nf=56
+ ad=58.87 as=58.87 pd=422.8 ps=422.8

* 20 um near weak inversion at 20 uA for a high fold pole
XMPC CSAOUT vcp fold VDD sky130_fd_pr__pfet_01v8 w=20 l=0.3 nf=8
+ ad=3.625 as=3.625 pd=27.9 ps=27.9

* ----------------------------------------------------------------------------
* Output sink
* ----------------------------------------------------------------------------

* cascode, 20 uA
XMNC CSAOUT vcn sink VSS sky130_fd_pr__nfet_01v8 w=10 l=0.5 nf=8
+ ad=1.812 as=1.812 pd=15.4 ps=15.4

* twice the pin diode, 20 uA
XMNS sink nbias VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=2 nf=8
+ ad=1.812 as=1.812 pd=15.4 ps=15.4

* ----------------------------------------------------------------------------
* Bias from IBCSA
* ----------------------------------------------------------------------------

* pin diode, 10 uA
XMNB IBCSA IBCSA VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=2 nf=4
+ ad=1.087 as=1.087 pd=9.24 ps=9.24

* 5 uA for the fold-source reference stack
XMNB1 vbpref IBCSA VSS VSS sky130_fd_pr__nfet_01v8 w=2.5 l=2 nf=2
+ ad=0.725 as=0.725 pd=6.16 ps=6.16

* 2.5 uA for the PMOS cascode bias
XMNB2 vcpref IBCSA VSS VSS sky130_fd_pr__nfet_01v8 w=1.25 l=2 nf=1
+ ad=0.3625 as=0.3625 pd=3.08 ps=3.08

* MPF at 1/28 under a copy of its cascode, so MPF copies 5 uA at its
* own Vsd even when that Vsd leaves it near the edge of saturation
XMPB pref vbpref VDD VDD sky130_fd_pr__pfet_01v8 w=14 l=0.5 nf=2
+ ad=4.06 as=4.06 pd=29.16 ps=29.16

* MPC at 1/4, equal density
XMCB vbpref vcp pref VDD sky130_fd_pr__pfet_01v8 w=5 l=0.3 nf=2
+ ad=1.45 as=1.45 pd=11.16 ps=11.16

* long diode whose Vsg exceeds the cascode's by the fold Vsd (0.14 to 0.2 V)
XMPD vcpref vcpref VDD VDD sky130_fd_pr__pfet_01v8 w=5.6 l=2 nf=1
+ ad=1.624 as=1.624 pd=11.78 ps=11.78

* 2.5 uA from the fold source for the NMOS cascode bias
XMPV vcnref vbp VDD VDD sky130_fd_pr__pfet_01v8 w=7 l=0.5 nf=1
+ ad=2.03 as=2.03 pd=14.58 ps=14.58

* long diode, leaves the sinks 0.24 to 0.31 V of Vds
XMCV vcnref vcnref VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=4 nf=1
+ ad=0.145 as=0.145 pd=1.58 ps=1.58

* ----------------------------------------------------------------------------
* Bias filters
* ----------------------------------------------------------------------------

* The fold source runs near weak inversion with a gm close to the input
* device's, so noise on its gate reaches IN almost undivided. Every bias
* line is low-passed well below the shaper band (under 100 kHz).

* 500 kOhm and 3.4 pF of PMOS gate, 94 kHz corner with the lines' own load
XRBP1 vbpref rbp   VSS sky130_fd_pr__res_high_po w=0.35 l=270
XRBP2 rbp    vbp   VSS sky130_fd_pr__res_high_po w=0.35 l=270
XCBP  VDD vbp VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=20 nf=1
+ ad=5.8 as=5.8 pd=40.58 ps=40.58

XRCP1 vcpref rcp   VSS sky130_fd_pr__res_high_po w=0.35 l=270
XRCP2 rcp    vcp   VSS sky130_fd_pr__res_high_po w=0.35 l=270
XCCP  VDD vcp VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=20 nf=1
+ ad=5.8 as=5.8 pd=40.58 ps=40.58

* NMOS gates sit near threshold at ss_cold, so these two use MIM
XRNB1 IBCSA  rnb   VSS sky130_fd_pr__res_high_po w=0.35 l=270
XRNB2 rnb    nbias VSS sky130_fd_pr__res_high_po w=0.35 l=270
XCNB  nbias VSS sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5

XRCN1 vcnref rcn   VSS sky130_fd_pr__res_high_po w=0.35 l=270
XRCN2 rcn    vcn   VSS sky130_fd_pr__res_high_po w=0.35 l=270
XCCN  vcn VSS sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5

* ----------------------------------------------------------------------------
* VREF replica, 1/8 of the amplifier in unity feedback
* ----------------------------------------------------------------------------

* 25 um, 7.5 um2 of gate at the input current density, 15 uA
XMR1 rfold VREF VSS VSS sky130_fd_pr__nfet_01v8 w=25 l=0.3 nf=2
+ ad=7.25 as=7.25 pd=51.16 ps=51.16

* 1/8 of the fold source, 17.5 uA
XMRPF rfold vbp VDD VDD sky130_fd_pr__pfet_01v8 w=49 l=0.5 nf=7
+ ad=9.135 as=9.135 pd=65.61 ps=65.61

* 1/8 of the fold cascode, so rfold sits at the fold voltage
XMRPC VREF vcp rfold VDD sky130_fd_pr__pfet_01v8 w=2.5 l=0.3 nf=1
+ ad=0.725 as=0.725 pd=5.58 ps=5.58

* 1/8 of the load cascode
XMRNC VREF vcn rsink VSS sky130_fd_pr__nfet_01v8 w=1.25 l=0.5 nf=1
+ ad=0.3625 as=0.3625 pd=3.08 ps=3.08

* 1/8 of the load sink, 2.5 uA
XMRNS rsink nbias VSS VSS sky130_fd_pr__nfet_01v8 w=1.25 l=2 nf=1
+ ad=0.3625 as=0.3625 pd=3.08 ps=3.08

* 2 pF makes the VREF output pole dominant in the unity loop
XCREF VREF VSS sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5

.ends pisfe_csa
