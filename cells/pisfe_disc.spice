* ============================================================================
* pisfe_disc.spice    leakage-tracking discriminator with held baseline
* ============================================================================

.subckt pisfe_disc OUT HIT ITHR IBDISC VDD VSS VDDD VSSD

* ----------------------------------------------------------------------------
* Bias from IBDISC
* ----------------------------------------------------------------------------

* pin diode, two 2/4 units at 0.5 uA each
XMB0 IBDISC IBDISC VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 m=2
+ ad=0.58 as=0.58 pd=4.58 ps=4.58

* 1 uA into the PMOS reference
XMB1 pbias IBDISC VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 m=2
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPD pbias pbias VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=4 m=2
+ ad=0.58 as=0.58 pd=4.58 ps=4.58

* 100 nA reference for the loop, catch-up and timers
XMB2 plo IBDISC VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4.2
+ ad=0.122 as=0.122 pd=1.42 ps=1.42
XMPL plo plo VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=1
+ ad=2.9 as=2.9 pd=20.58 ps=20.58
XMLB nlo plo VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=1
+ ad=2.9 as=2.9 pd=20.58 ps=20.58
XMLD nlo nlo VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 m=10
+ ad=0.29 as=0.29 pd=2.58 ps=2.58

* ----------------------------------------------------------------------------
* Preamplifier, OUT against the held level VBL
* ----------------------------------------------------------------------------

* 6 uA tail, twelve units of the pin diode; the current sets the preamp's
* speed, which carries most of the HIT delay
XMT tail IBDISC VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 m=12
+ ad=0.58 as=0.58 pd=4.58 ps=4.58

* lvt 10/0.5 near weak inversion at 3 uA; its offset sits inside the loop.
* Its own p-well on deep n-well, body on the tail.
XMP1 d1 OUT s1 tail sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5
+ ad=2.9 as=2.9 pd=20.58 ps=20.58
XMP2 d2 VBL s2 tail sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5
+ ad=2.9 as=2.9 pd=20.58 ps=20.58

* 3.7 kOhm keeps the pair linear to the 4 uA end of ITHR and leaves it
* enough gain from OUT to the taps that the offsets behind it stay small
XRS1 s1 tail VSS sky130_fd_pr__res_high_po w=0.35 l=4
XRS2 s2 tail VSS sky130_fd_pr__res_high_po w=0.35 l=4

* 4 uA each, 1 uA more than the pair, so the load chains never reverse
XMS1 d1 pbias VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=4 m=8
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
XMS2 d2 pbias VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=4 m=8
+ ad=0.58 as=0.58 pd=4.58 ps=4.58

* Load chains d - 200 kOhm - t - 200 kOhm - cm. The loop nulls d1 against
* d2 and the comparator reads t1 against t2, so the threshold current that
* enters at t is seen whole by the comparator and half by the loop.
XRT1A d1  rt1 VSS sky130_fd_pr__res_high_po w=0.35 l=100
XRT1B rt1 t1  VSS sky130_fd_pr__res_high_po w=0.35 l=100
XRL1A t1  rl1 VSS sky130_fd_pr__res_high_po w=0.35 l=100
XRL1B rl1 cm  VSS sky130_fd_pr__res_high_po w=0.35 l=100
XRT2A d2  rt2 VSS sky130_fd_pr__res_high_po w=0.35 l=100
XRT2B rt2 t2  VSS sky130_fd_pr__res_high_po w=0.35 l=100
XRL2A t2  rl2 VSS sky130_fd_pr__res_high_po w=0.35 l=100
XRL2B rl2 cm  VSS sky130_fd_pr__res_high_po w=0.35 l=100

* common node, about 0.7 V at 2 uA
XMM cm cm VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2
+ ad=0.58 as=0.58 pd=4.58 ps=4.58

* ----------------------------------------------------------------------------
* Threshold, 0.4 x ITHR out of t1 and 0.4 x ITHR into t2
* ----------------------------------------------------------------------------

* Half leaves t1 and half enters t2, so the common level of t does not move
* with ITHR and the comparator keeps its headroom at 4 uA.
XMH0 ITHR ITHR VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=8 m=10
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
XMH4 t1 ITHR VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=8 m=4
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
XMH1 pth ITHR VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=8 m=4
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
XMH2 pth pth VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=8 m=4
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
XMH3 t2 pth VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=8 m=4
+ ad=0.58 as=0.58 pd=4.58 ps=4.58

* ----------------------------------------------------------------------------
* Comparator
* ----------------------------------------------------------------------------

* 3 uA tail; the current sets the overdrive a small pulse needs near its peak
XMCT ctail IBDISC VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 m=6
+ ad=0.58 as=0.58 pd=4.58 ps=4.58

* 4/1: a larger gate on t1 and t2 costs more HIT delay than the offset it
* saves, which is divided by the gain of about 7 from OUT to t
XMC1 cout t1 ctail VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1
+ ad=1.16 as=1.16 pd=8.58 ps=8.58
XMC2 c2   t2 ctail VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1
+ ad=1.16 as=1.16 pd=8.58 ps=8.58
XMPC2 c2   c2 VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=2
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPC1 cout c2 VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=2
+ ad=0.58 as=0.58 pd=4.58 ps=4.58

* cout idles at VDD and falls to the tail when tripped; g2 rises
XMG  g2 cout VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5
+ ad=0.122 as=0.122 pd=1.42 ps=1.42
XMGL g2 IBDISC VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4
+ ad=0.58 as=0.58 pd=4.58 ps=4.58

* Hysteresis on cout while tripped, 0.1 x ITHR and 0.5 uA from IBDISC,
* about 3 mV at OUT at tt. Each HIT edge reaches IN through 0.03 fF and
* moves OUT by about 1.3 mV, so a slow crossing (a leakage step, or the loop
* catching up with one) chattered on the ITHR part alone.
XMHW cout g2 hsnk VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5
+ ad=0.122 as=0.122 pd=1.42 ps=1.42
XMHS hsnk ITHR VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=8
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
XMHF hsnk IBDISC VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4
+ ad=0.58 as=0.58 pd=4.58 ps=4.58

XI1N g3 g2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
+ ad=0.122 as=0.122 pd=1.42 ps=1.42
XI1P g3 g2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
+ ad=0.244 as=0.244 pd=2.26 ps=2.26

* ----------------------------------------------------------------------------
* HIT driver on VDDD
* ----------------------------------------------------------------------------

* 0.3 pF column line in about 3 ns
XON HIT g3 VSSD VSSD sky130_fd_pr__nfet_01v8 w=1 l=0.15
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
XOP HIT g3 VDDD VDDD sky130_fd_pr__pfet_01v8 w=2 l=0.15
+ ad=0.58 as=0.58 pd=4.58 ps=4.58

* ----------------------------------------------------------------------------
* Baseline loop
* ----------------------------------------------------------------------------

* About 3 nA tail. With the 10 pF hold capacitor and a gain near 15 from OUT
* to d, the small-signal time constant is about 16 us at tt. The pair's gates load
* d, whose time constant is part of the HIT delay.
XMLT ltail nlo VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=8
+ ad=0.29 as=0.29 pd=2.58 ps=2.58

* 30 nA more tail once the freeze's timer has run out and until the hold
* ends, so the loop follows a baseline step in a few us, not tens of us
XMLX ltail frzb lbx VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5
+ ad=0.122 as=0.122 pd=1.42 ps=1.42
XMLH lbx held lbs VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5
+ ad=0.122 as=0.122 pd=1.42 ps=1.42
XMLS lbs nlo VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 m=3
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
XML1 lpa d1 ltail VSS sky130_fd_pr__nfet_01v8 w=2 l=2
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
XML2 lpb d2 ltail VSS sky130_fd_pr__nfet_01v8 w=2 l=2
+ ad=0.58 as=0.58 pd=4.58 ps=4.58

* Three mirrors, so no pair drain touches the hold node. Their mismatch adds
* to the loop's offset one for one in weak inversion. Larger units recover
* from a pulse more slowly than the freeze's hold-off and drag VBL after it.
XMLPA  lpa lpa VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=4
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
XMLPB  lpb lpb VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=4
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
XMLPA2 lna lpa VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=4
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
XMLPB2 lo  lpb VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=4
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
XMLNA  lna lna VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
XMLNA2 lo  lna VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4
+ ad=0.29 as=0.29 pd=2.58 ps=2.58

* 10 pF hold capacitor, eight 25 um units
XCB0 VBL VSS sky130_fd_pr__cap_mim_m3_1 w=25 l=25
XCB1 VBL VSS sky130_fd_pr__cap_mim_m3_1 w=25 l=25
XCB2 VBL VSS sky130_fd_pr__cap_mim_m3_1 w=25 l=25
XCB3 VBL VSS sky130_fd_pr__cap_mim_m3_1 w=25 l=25
XCB4 VBL VSS sky130_fd_pr__cap_mim_m3_1 w=25 l=25
XCB5 VBL VSS sky130_fd_pr__cap_mim_m3_1 w=25 l=25
XCB6 VBL VSS sky130_fd_pr__cap_mim_m3_1 w=25 l=25
XCB7 VBL VSS sky130_fd_pr__cap_mim_m3_1 w=25 l=25

* ----------------------------------------------------------------------------
* Loop freeze
* ----------------------------------------------------------------------------

* While tripped and for about 3 us after, the loop output is steered into
* OUT, which sits near VBL, so the loop pair can saturate and recover
* without dragging VBL. The timer ends a freeze after about 10 us, so a real
* step of the baseline is still tracked, on the loop's extra tail.
XSA lo frzb VBL VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5
+ ad=0.122 as=0.122 pd=1.42 ps=1.42
XSB lo frz  OUT VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5
+ ad=0.122 as=0.122 pd=1.42 ps=1.42

* hold-off: fast set, 50 nA into 0.16 pF on release
XHP hold g3 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
+ ad=0.244 as=0.244 pd=2.26 ps=2.26
XHN hold IBDISC VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=8
+ ad=0.122 as=0.122 pd=1.42 ps=1.42
XCH hold VSS sky130_fd_pr__cap_mim_m3_1 w=9 l=9
XI3N holdb hold VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
+ ad=0.122 as=0.122 pd=1.42 ps=1.42
XI3P holdb hold VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
+ ad=0.244 as=0.244 pd=2.26 ps=2.26

* held, a clean copy of hold for the loop's extra tail. The slow fall of
* hold itself would leave the extra tail half on for about 1 us after
* every freeze.
XI5N held holdb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
+ ad=0.122 as=0.122 pd=1.42 ps=1.42
XI5P held holdb VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
+ ad=0.244 as=0.244 pd=2.26 ps=2.26

* timer: 10 nA into 0.45 pF while held
XTS tsrc plo VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
XTW to holdb tsrc VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5
+ ad=0.122 as=0.122 pd=1.42 ps=1.42
XTR to holdb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5
+ ad=0.122 as=0.122 pd=1.42 ps=1.42
XCT to VSS sky130_fd_pr__cap_mim_m3_1 w=15 l=15

* frz = hold and not expired
XN1P1 nor1 holdb VDD  VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
+ ad=0.244 as=0.244 pd=2.26 ps=2.26
XN1P2 frz  to    nor1 VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
+ ad=0.244 as=0.244 pd=2.26 ps=2.26
XN1N1 frz  holdb VSS  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
+ ad=0.122 as=0.122 pd=1.42 ps=1.42
XN1N2 frz  to    VSS  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
+ ad=0.122 as=0.122 pd=1.42 ps=1.42
XI4N frzb frz VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
+ ad=0.122 as=0.122 pd=1.42 ps=1.42
XI4P frzb frz VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
+ ad=0.244 as=0.244 pd=2.26 ps=2.26

* ----------------------------------------------------------------------------
* Catch-up after power-up
* ----------------------------------------------------------------------------

* The loop slews at well under 1 mV/us. When OUT stands more than about
* 4 mV above VBL, MK2 takes over 60 % of its 4:1-offset pair and z rises,
* which lets 100 nA into VBL. It never acts on a pulse, which goes down.
XMKT ktail nlo VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 m=5
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
XMK1 VDD d1 ktail VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 m=4
+ ad=0.122 as=0.122 pd=1.42 ps=1.42
XMK2 k2  d2 ktail VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1
+ ad=0.122 as=0.122 pd=1.42 ps=1.42
XMKP2 k2 k2 VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=2
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
XMKP3 z  k2 VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=2
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
XMKZ z nlo VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 m=3
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
XMBL bsrc plo VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=1
+ ad=2.9 as=2.9 pd=20.58 ps=20.58
XMBS bsrc z VBL VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1
+ ad=0.122 as=0.122 pd=1.42 ps=1.42

* ----------------------------------------------------------------------------
* Estimated wire loads
* ----------------------------------------------------------------------------

* OUT and VBL run to the pair; d and t carry the loop, catch-up and
* comparator gates; HIT leaves the cell to the column line
CWOUT  OUT  VSS 5f
CWVBL  VBL  VSS 5f
CWD1   d1   VSS 3f
CWD2   d2   VSS 3f
CWT1   t1   VSS 2f
CWT2   t2   VSS 2f
CWCOUT cout VSS 2f
CWLO   lo   VSS 1f
CWHIT  HIT  VSSD 5f

.ends pisfe_disc
