* ============================================================================
* pisfe_shaper.spice    CR-RC shaper, cascoded OTA and lift
* ============================================================================

.subckt pisfe_shaper SI SFB VREF SHOUT IBSH VDD VSS

* ----------------------------------------------------------------------------
* Bias stack
* ----------------------------------------------------------------------------

* 82 squares: weak inversion at 5 uA, one Vgs for the lift and the tail gate
XD1 bias bias VSS VSS sky130_fd_pr__nfet_01v8_lvt w=82 l=1 nf=8
+ ad=14.86 as=14.86 pd=105.4 ps=105.4

* same density and source level as the lift sink
XD2 IBSH IBSH bias VSS sky130_fd_pr__nfet_01v8_lvt w=80 l=1 nf=10
+ ad=13.92 as=13.92 pd=99.48 ps=99.48

* ----------------------------------------------------------------------------
* OTA
* ----------------------------------------------------------------------------

* nineteen 80/1 units for about 80 uA, so that gm holds SI within 5 mV
* while a 10 fC pulse flows
XT0 tail bias VSS VSS sky130_fd_pr__nfet_01v8_lvt w=80 l=1 nf=8
+ ad=14.5 as=14.5 pd=102.9 ps=102.9
XT1 tail bias VSS VSS sky130_fd_pr__nfet_01v8_lvt w=80 l=1 nf=8
+ ad=14.5 as=14.5 pd=102.9 ps=102.9
XT2 tail bias VSS VSS sky130_fd_pr__nfet_01v8_lvt w=80 l=1 nf=8
+ ad=14.5 as=14.5 pd=102.9 ps=102.9
XT3 tail bias VSS VSS sky130_fd_pr__nfet_01v8_lvt w=80 l=1 nf=8
+ ad=14.5 as=14.5 pd=102.9 ps=102.9
XT4 tail bias VSS VSS sky130_fd_pr__nfet_01v8_lvt w=80 l=1 nf=8
+ ad=14.5 as=14.5 pd=102.9 ps=102.9
XT5 tail bias VSS VSS sky130_fd_pr__nfet_01v8_lvt w=80 l=1 nf=8
+ ad=14.5 as=14.5 pd=102.9 ps=102.9
XT6 tail bias VSS VSS sky130_fd_pr__nfet_01v8_lvt w=80 l=1 nf=8
+ ad=14.5 as=14.5 pd=102.9 ps=102.9
XT7 tail bias VSS VSS sky130_fd_pr__nfet_01v8_lvt w=80 l=1 nf=8
+ ad=14.5 as=14.5 pd=102.9 ps=102.9
XT8 tail bias VSS VSS sky130_fd_pr__nfet_01v8_lvt w=80 l=1 nf=8
+ ad=14.5 as=14.5 pd=102.9 ps=102.9
XT9 tail bias VSS VSS sky130_fd_pr__nfet_01v8_lvt w=80 l=1 nf=8
+ ad=14.5 as=14.5 pd=102.9 ps=102.9
XT10 tail bias VSS VSS sky130_fd_pr__nfet_01v8_lvt w=80 l=1 nf=8
+ ad=14.5 as=14.5 pd=102.9 ps=102.9
XT11 tail bias VSS VSS sky130_fd_pr__nfet_01v8_lvt w=80 l=1 nf=8
+ ad=14.5 as=14.5 pd=102.9 ps=102.9
XT12 tail bias VSS VSS sky130_fd_pr__nfet_01v8_lvt w=80 l=1 nf=8
+ ad=14.5 as=14.5 pd=102.9 ps=102.9
XT13 tail bias VSS VSS sky130_fd_pr__nfet_01v8_lvt w=80 l=1 nf=8
+ ad=14.5 as=14.5 pd=102.9 ps=102.9
XT14 tail bias VSS VSS sky130_fd_pr__nfet_01v8_lvt w=80 l=1 nf=8
+ ad=14.5 as=14.5 pd=102.9 ps=102.9
XT15 tail bias VSS VSS sky130_fd_pr__nfet_01v8_lvt w=80 l=1 nf=8
+ ad=14.5 as=14.5 pd=102.9 ps=102.9
XT16 tail bias VSS VSS sky130_fd_pr__nfet_01v8_lvt w=80 l=1 nf=8
+ ad=14.5 as=14.5 pd=102.9 ps=102.9
XT17 tail bias VSS VSS sky130_fd_pr__nfet_01v8_lvt w=80 l=1 nf=8
+ ad=14.5 as=14.5 pd=102.9 ps=102.9
XT18 tail bias VSS VSS sky130_fd_pr__nfet_01v8_lvt w=80 l=1 nf=8
+ ad=14.5 as=14.5 pd=102.9 ps=102.9

* 800/0.35 lvt in weak inversion at 40 uA. The width keeps the pair's Vgs low
* enough that the tail stays near 0.1 V with a slow NMOS at 0 C. The pair sits
* in its own p-well on deep n-well with the body on the tail.
XM1 casc1 SI tail tail sky130_fd_pr__nfet_01v8_lvt w=800 l=0.35 nf=40
+ ad=121.8 as=121.8 pd=852.4 ps=852.4
XM2 casc2 VREF tail tail sky130_fd_pr__nfet_01v8_lvt w=800 l=0.35 nf=40
+ ad=121.8 as=121.8 pd=852.4 ps=852.4

* The pair drains are cascoded because the lvt pair alone gives an OTA gain near
* 50, far short of the loop gain the shaper needs. Gates at two Vgs, filtered.
XMC1 ota_out cgate casc1 VSS sky130_fd_pr__nfet_01v8_lvt w=200 l=0.5 nf=10
+ ad=34.8 as=34.8 pd=243.48 ps=243.48
XMC2 mirror  cgate casc2 VSS sky130_fd_pr__nfet_01v8_lvt w=200 l=0.5 nf=10
+ ad=34.8 as=34.8 pd=243.48 ps=243.48

* L = 1 for output resistance. The width keeps Vsg low enough that MC2 stays
* saturated under the mirror node at ss_cold.
XM3 mirror  mirror VDD VDD sky130_fd_pr__pfet_01v8 w=80 l=1 nf=8
+ ad=14.5 as=14.5 pd=102.9 ps=102.9
XM4 ota_out mirror VDD VDD sky130_fd_pr__pfet_01v8 w=80 l=1 nf=8
+ ad=14.5 as=14.5 pd=102.9 ps=102.9

* ----------------------------------------------------------------------------
* Cascode gate filter
* ----------------------------------------------------------------------------

* The mirror node rides on VDD, and MC2's gate capacitance put that ripple on
* IBSH and so on both cascodes and the lift. The cascode gates therefore sit
* behind about 400 kOhm and 0.7 pF to VSS, while the lift keeps IBSH itself.
XRC1 IBSH rc1   VSS sky130_fd_pr__res_high_po w=0.35 l=146
XRC2 rc1  cgate VSS sky130_fd_pr__res_high_po w=0.35 l=146

* lvt gate capacitor, inverted at every corner, source and drain on VSS
XCG VSS cgate VSS VSS sky130_fd_pr__nfet_01v8_lvt w=40 l=2 nf=8
+ ad=7.25 as=7.25 pd=52.9 ps=52.9

* ----------------------------------------------------------------------------
* Feedback R2 || C2 and lift
* ----------------------------------------------------------------------------

* R2 in six segments so that its body capacitance is distributed
XR2A ota_out r2a VSS sky130_fd_pr__res_high_po w=0.35 l=146
XR2B r2a     r2b VSS sky130_fd_pr__res_high_po w=0.35 l=146
XR2C r2b     r2c VSS sky130_fd_pr__res_high_po w=0.35 l=146
XR2D r2c     r2d VSS sky130_fd_pr__res_high_po w=0.35 l=146
XR2E r2d     r2e VSS sky130_fd_pr__res_high_po w=0.35 l=146
XR2F r2e     SFB VSS sky130_fd_pr__res_high_po w=0.35 l=146

* 108 fF centres the gain between the MIM corners with the replica ratio met,
* bottom plate on ota_out. R2 and the lift shortened with it keep the time
* constant and the baseline.
XC2 SFB ota_out sky130_fd_pr__cap_mim_m3_1 w=7.19 l=7.19

* D2 density at 0.67 uA: the source sits one D1 Vgs above VSS
XML SFB IBSH lift VSS sky130_fd_pr__nfet_01v8_lvt w=10.7 l=1 nf=1
+ ad=3.1 as=3.1 pd=21.98 ps=21.98

* four R2 segments: lift = 1.5 x Vgs(D1), free of the sheet resistance corner
XRLA lift rla VSS sky130_fd_pr__res_high_po w=0.35 l=146
XRLB rla  rlb VSS sky130_fd_pr__res_high_po w=0.35 l=146
XRLC rlb  rlc VSS sky130_fd_pr__res_high_po w=0.35 l=146
XRLD rlc  VSS VSS sky130_fd_pr__res_high_po w=0.35 l=146

* ----------------------------------------------------------------------------
* Low-pass R3 C3
* ----------------------------------------------------------------------------

* about 430 kOhm in four segments, 110 ns with C3
XR3A ota_out r3a   VSS sky130_fd_pr__res_high_po w=0.35 l=111
XR3B r3a     r3b   VSS sky130_fd_pr__res_high_po w=0.35 l=111
XR3C r3b     r3c   VSS sky130_fd_pr__res_high_po w=0.35 l=111
XR3D r3c     SHOUT VSS sky130_fd_pr__res_high_po w=0.35 l=111

* 0.25 pF, small to spare the OTA output current on fast edges
XC3 SHOUT VSS sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03

* ----------------------------------------------------------------------------
* Estimated wire loads
* ----------------------------------------------------------------------------

* C2 bottom plate, pair p-well on the tail, routing
CWOTA   ota_out VSS 8f
CWSFB   SFB     VSS 3f
CWSHOUT SHOUT   VSS 3f
CWTAIL  tail    VSS 30f
CWMIR   mirror  VSS 3f
CWCASC1 casc1   VSS 3f
CWCASC2 casc2   VSS 3f
CWBIAS  bias    VSS 5f
CWCGATE cgate   VSS 3f

.ends pisfe_shaper
