* ============================================================================
* pisfe_fbmirror.spice    10000:1 feedback-bias mirror
* ============================================================================

.subckt pisfe_fbmirror IFB FB SI VSS

* ----------------------------------------------------------------------------
* Stage 1, degenerated PMOS 99:1
* ----------------------------------------------------------------------------

* The cell has no VDD, so stage 1 is a PMOS pair running from the IFB pin with
* its gates on VSS. It splits IFB 99:1 and sources IFB/100 into the stage-2
* diode. Each well sits on its own source to keep the pin below VDD - 0.3 V.

* R2/99, 0.26 V at 10 uA, at a width that the kit draws
XR1 IFB s1 VSS sky130_fd_pr__res_high_po w=1.41 l=111.0

* 2.56 MOhm as five segments, 26 mV at 10 nA and 0.26 V at 100 nA
XR2S0 IFB r2n1 VSS sky130_fd_pr__res_high_po w=0.35 l=513.6
XR2S1 r2n1 r2n2 VSS sky130_fd_pr__res_high_po w=0.35 l=513.6
XR2S2 r2n2 r2n3 VSS sky130_fd_pr__res_high_po w=0.35 l=513.6
XR2S3 r2n3 r2n4 VSS sky130_fd_pr__res_high_po w=0.35 l=513.6
XR2S4 r2n4 s2 VSS sky130_fd_pr__res_high_po w=0.35 l=513.6

* 99 fingers of the XMP2 unit
XMP1 VSS VSS s1 s1 sky130_fd_pr__pfet_01v8 w=396 l=2 nf=99
+ ad=58.58 as=58.58 pd=433.29 ps=433.29

* 4/2 for weak inversion at 10 nA, 8 um2 for matching
XMP2 bias VSS s2 s2 sky130_fd_pr__pfet_01v8 w=4 l=2 nf=1
+ ad=1.16 as=1.16 pd=8.58 ps=8.58

* ----------------------------------------------------------------------------
* Stage 2, weak-inversion unit array 100:1
* ----------------------------------------------------------------------------

* 0.5/16 units for weak inversion at 0.1 to 1 nA, low DIBL and 8 um2 of gate

* diode, 100 units
XMD0 bias bias VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=16 nf=1
+ ad=0.145 as=0.145 pd=1.58 ps=1.58
XMD1 bias bias VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=16 nf=1
+ ad=0.145 as=0.145 pd=1.58 ps=1.58
XMD2 bias bias VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=16 nf=1
+ ad=0.145 as=0.145 pd=1.58 ps=1.58
XMD3 bias bias VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=16 nf=1
+ ad=0.145 as=0.145 pd=1.58 ps=1.58
XMD4 bias bias VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=16 nf=1
+ ad=0.145 as=0.145 pd=1.58 ps=1.58
XMD5 bias bias VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=16 nf=1
+ ad=0.145 as=0.145 pd=1.58 ps=1.58
XMD6 bias bias VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=16 nf=1
+ ad=0.145 as=0.145 pd=1.58 ps=1.58
XMD7 bias bias VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=16 nf=1
+ ad=0.145 as=0.145 pd=1.58 ps=1.58
XMD8 bias bias VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=16 nf=1
+ ad=0.145 as=0.145 pd=1.58 ps=1.58
XMD9 bias bias VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=16 nf=1
+ ad=0.145 as=0.145 pd=1.58 ps=1.58
XMD10 bias bias VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=16 nf=1
+ ad=0.145 as=0.145 pd=1.58 ps=1.58
XMD11 bias bias VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=16 nf=1
+ ad=0.145 as=0.145 pd=1.58 ps=1.58
XMD12 bias bias VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=16 nf=1
+ ad=0.145 as=0.145 pd=1.58 ps=1.58
XMD13 bias bias VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=16 nf=1
+ ad=0.145 as=0.145 pd=1.58 ps=1.58
XMD14 bias bias VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=16 nf=1
+ ad=0.145 as=0.145 pd=1.58 ps=1.58
XMD15 bias bias VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=16 nf=1
+ ad=0.145 as=0.145 pd=1.58 ps=1.58
XMD16 bias bias VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=16 nf=1
+ ad=0.145 as=0.145 pd=1.58 ps=1.58
XMD17 bias bias VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=16 nf=1
+ ad=0.145 as=0.145 pd=1.58 ps=1.58
XMD18 bias bias VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=16 nf=1
+ ad=0.145 as=0.145 pd=1.58 ps=1.58
XMD19 bias bias VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=16 nf=1
+ ad=0.145 as=0.145 pd=1.58 ps=1.58
XMD20 bias bias VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=16 nf=1
+ ad=0.145 as=0.145 pd=1.58 ps=1.58
XMD21 bias bias VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=16 nf=1
+ ad=0.145 as=0.145 pd=1.58 ps=1.58
XMD22 bias bias VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=16 nf=1
+ ad=0.145 as=0.145 pd=1.58 ps=1.58
XMD23 bias bias VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=16 nf=1
+ ad=0.145 as=0.145 pd=1.58 ps=1.58
XMD24 bias bias VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=16 nf=1
+ ad=0.145 as=0.145 pd=1.58 ps=1.58
XMD25 bias bias VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=16 nf=1
+ ad=0.145 as=0.145 pd=1.58 ps=1.58
XMD26 bias bias VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=16 nf=1
+ ad=0.145 as=0.145 pd=1.58 ps=1.58
XMD27 bias bias VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=16 nf=1
+ ad=0.145 as=0.145 pd=1.58 ps=1.58
XMD28 bias bias VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=16 nf=1
+ ad=0.145 as=0.145 pd=1.58 ps=1.58
XMD29 bias bias VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=16 nf=1
+ ad=0.145 as=0.145 pd=1.58 ps=1.58
XMD30 bias bias VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=16 nf=1
+ ad=0.145 as=0.145 pd=1.58 ps=1.58
XMD31 bias bias VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=16 nf=1
+ ad=0.145 as=0.145 pd=1.58 ps=1.58
XMD32 bias bias VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=16 nf=1
+ ad=0.145 as=0.145 pd=1.58 ps=1.58
XMD33 bias bias VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=16 nf=1
+ ad=0.145 as=0.145 pd=1.58 ps=1.58
XMD34 bias bias VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=16 nf=1
+ ad=0.145 as=0.145 pd=1.58 ps=1.58
XMD35 bias bias VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=16 nf=1
+ ad=0.145 as=0.145 pd=1.58 ps=1.58
XMD36 bias bias VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=16 nf=1
+ ad=0.145 as=0.145 pd=1.58 ps=1.58
XMD37 bias bias VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=16 nf=1
+ ad=0.145 as=0.145 pd=1.58 ps=1.58
XMD38 bias bias VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=16 nf=1
+ ad=0.145 as=0.145 pd=1.58 ps=1.58
XMD39 bias bias VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=16 nf=1
+ ad=0.145 as=0.145 pd=1.58 ps=1.58
XMD40 bias bias VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=16 nf=1
+ ad=0.145 as=0.145 pd=1.58 ps=1.58
XMD41 bias bias VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=16 nf=1
+ ad=0.145 as=0.145 pd=1.58 ps=1.58
XMD42 bias bias VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=16 nf=1
+ ad=0.145 as=0.145 pd=1.58 ps=1.58
XMD43 bias bias VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=16 nf=1
+ ad=0.145 as=0.145 pd=1.58 ps=1.58
XMD44 bias bias VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=16 nf=1
+ ad=0.145 as=0.145 pd=1.58 ps=1.58
XMD45 bias bias VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=16 nf=1
+ ad=0.145 as=0.145 pd=1.58 ps=1.58
XMD46 bias bias VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=16 nf=1
+ ad=0.145 as=0.145 pd=1.58 ps=1.58
XMD47 bias bias VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=16 nf=1
+ ad=0.145 as=0.145 pd=1.58 ps=1.58
XMD48 bias bias VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=16 nf=1
+ ad=0.145 as=0.145 pd=1.58 ps=1.58
XMD49 bias bias VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=16 nf=1
+ ad=0.145 as=0.145 pd=1.58 ps=1.58
XMD50 bias bias VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=16 nf=1
+ ad=0.145 as=0.145 pd=1.58 ps=1.58
XMD51 bias bias VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=16 nf=1
+ ad=0.145 as=0.145 pd=1.58 ps=1.58
XMD52 bias bias VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=16 nf=1
+ ad=0.145 as=0.145 pd=1.58 ps=1.58
XMD53 bias bias VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=16 nf=1
+ ad=0.145 as=0.145 pd=1.58 ps=1.58
XMD54 bias bias VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=16 nf=1
+ ad=0.145 as=0.145 pd=1.58 ps=1.58
XMD55 bias bias VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=16 nf=1
+ ad=0.145 as=0.145 pd=1.58 ps=1.58
XMD56 bias bias VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=16 nf=1
+ ad=0.145 as=0.145 pd=1.58 ps=1.58
XMD57 bias bias VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=16 nf=1
+ ad=0.145 as=0.145 pd=1.58 ps=1.58
XMD58 bias bias VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=16 nf=1
+ ad=0.145 as=0.145 pd=1.58 ps=1.58
XMD59 bias bias VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=16 nf=1
+ ad=0.145 as=0.145 pd=1.58 ps=1.58
XMD60 bias bias VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=16 nf=1
+ ad=0.145 as=0.145 pd=1.58 ps=1.58
XMD61 bias bias VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=16 nf=1
+ ad=0.145 as=0.145 pd=1.58 ps=1.58
XMD62 bias bias VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=16 nf=1
+ ad=0.145 as=0.145 pd=1.58 ps=1.58
XMD63 bias bias VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=16 nf=1
+ ad=0.145 as=0.145 pd=1.58 ps=1.58
XMD64 bias bias VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=16 nf=1
+ ad=0.145 as=0.145 pd=1.58 ps=1.58
XMD65 bias bias VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=16 nf=1
+ ad=0.145 as=0.145 pd=1.58 ps=1.58
XMD66 bias bias VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=16 nf=1
+ ad=0.145 as=0.145 pd=1.58 ps=1.58
XMD67 bias bias VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=16 nf=1
+ ad=0.145 as=0.145 pd=1.58 ps=1.58
XMD68 bias bias VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=16 nf=1
+ ad=0.145 as=0.145 pd=1.58 ps=1.58
XMD69 bias bias VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=16 nf=1
+ ad=0.145 as=0.145 pd=1.58 ps=1.58
XMD70 bias bias VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=16 nf=1
+ ad=0.145 as=0.145 pd=1.58 ps=1.58
XMD71 bias bias VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=16 nf=1
+ ad=0.145 as=0.145 pd=1.58 ps=1.58
XMD72 bias bias VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=16 nf=1
+ ad=0.145 as=0.145 pd=1.58 ps=1.58
XMD73 bias bias VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=16 nf=1
+ ad=0.145 as=0.145 pd=1.58 ps=1.58
XMD74 bias bias VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=16 nf=1
+ ad=0.145 as=0.145 pd=1.58 ps=1.58
XMD75 bias bias VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=16 nf=1
+ ad=0.145 as=0.145 pd=1.58 ps=1.58
XMD76 bias bias VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=16 nf=1
+ ad=0.145 as=0.145 pd=1.58 ps=1.58
XMD77 bias bias VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=16 nf=1
+ ad=0.145 as=0.145 pd=1.58 ps=1.58
XMD78 bias bias VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=16 nf=1
+ ad=0.145 as=0.145 pd=1.58 ps=1.58
XMD79 bias bias VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=16 nf=1
+ ad=0.145 as=0.145 pd=1.58 ps=1.58
XMD80 bias bias VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=16 nf=1
+ ad=0.145 as=0.145 pd=1.58 ps=1.58
XMD81 bias bias VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=16 nf=1
+ ad=0.145 as=0.145 pd=1.58 ps=1.58
XMD82 bias bias VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=16 nf=1
+ ad=0.145 as=0.145 pd=1.58 ps=1.58
XMD83 bias bias VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=16 nf=1
+ ad=0.145 as=0.145 pd=1.58 ps=1.58
XMD84 bias bias VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=16 nf=1
+ ad=0.145 as=0.145 pd=1.58 ps=1.58
XMD85 bias bias VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=16 nf=1
+ ad=0.145 as=0.145 pd=1.58 ps=1.58
XMD86 bias bias VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=16 nf=1
+ ad=0.145 as=0.145 pd=1.58 ps=1.58
XMD87 bias bias VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=16 nf=1
+ ad=0.145 as=0.145 pd=1.58 ps=1.58
XMD88 bias bias VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=16 nf=1
+ ad=0.145 as=0.145 pd=1.58 ps=1.58
XMD89 bias bias VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=16 nf=1
+ ad=0.145 as=0.145 pd=1.58 ps=1.58
XMD90 bias bias VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=16 nf=1
+ ad=0.145 as=0.145 pd=1.58 ps=1.58
XMD91 bias bias VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=16 nf=1
+ ad=0.145 as=0.145 pd=1.58 ps=1.58
XMD92 bias bias VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=16 nf=1
+ ad=0.145 as=0.145 pd=1.58 ps=1.58
XMD93 bias bias VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=16 nf=1
+ ad=0.145 as=0.145 pd=1.58 ps=1.58
XMD94 bias bias VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=16 nf=1
+ ad=0.145 as=0.145 pd=1.58 ps=1.58
XMD95 bias bias VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=16 nf=1
+ ad=0.145 as=0.145 pd=1.58 ps=1.58
XMD96 bias bias VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=16 nf=1
+ ad=0.145 as=0.145 pd=1.58 ps=1.58
XMD97 bias bias VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=16 nf=1
+ ad=0.145 as=0.145 pd=1.58 ps=1.58
XMD98 bias bias VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=16 nf=1
+ ad=0.145 as=0.145 pd=1.58 ps=1.58
XMD99 bias bias VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=16 nf=1
+ ad=0.145 as=0.145 pd=1.58 ps=1.58

* FB output, 1 unit
XMFB FB bias VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=16 nf=1
+ ad=0.145 as=0.145 pd=1.58 ps=1.58

* SI output, 10 units
XMSI0 SI bias VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=16 nf=1
+ ad=0.145 as=0.145 pd=1.58 ps=1.58
XMSI1 SI bias VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=16 nf=1
+ ad=0.145 as=0.145 pd=1.58 ps=1.58
XMSI2 SI bias VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=16 nf=1
+ ad=0.145 as=0.145 pd=1.58 ps=1.58
XMSI3 SI bias VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=16 nf=1
+ ad=0.145 as=0.145 pd=1.58 ps=1.58
XMSI4 SI bias VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=16 nf=1
+ ad=0.145 as=0.145 pd=1.58 ps=1.58
XMSI5 SI bias VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=16 nf=1
+ ad=0.145 as=0.145 pd=1.58 ps=1.58
XMSI6 SI bias VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=16 nf=1
+ ad=0.145 as=0.145 pd=1.58 ps=1.58
XMSI7 SI bias VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=16 nf=1
+ ad=0.145 as=0.145 pd=1.58 ps=1.58
XMSI8 SI bias VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=16 nf=1
+ ad=0.145 as=0.145 pd=1.58 ps=1.58
XMSI9 SI bias VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=16 nf=1
+ ad=0.145 as=0.145 pd=1.58 ps=1.58

.ends pisfe_fbmirror
