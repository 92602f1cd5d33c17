* ============================================================================
* pisfe_buffer.spice    NMOS source follower output buffer
* ============================================================================

.subckt pisfe_buffer SHOUT OUT IBBUF VDD VSS

* ----------------------------------------------------------------------------
* Sink bias
* ----------------------------------------------------------------------------

* 8/2 unit at 2 uA, moderate inversion
XMB IBBUF IBBUF VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=2 nf=1
+ ad=2.32 as=2.32 pd=16.58 ps=16.58

* five units for 10 uA, saturated above 0.2 V
XMS0 OUT IBBUF VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=2 nf=1
+ ad=2.32 as=2.32 pd=16.58 ps=16.58
XMS1 OUT IBBUF VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=2 nf=1
+ ad=2.32 as=2.32 pd=16.58 ps=16.58
XMS2 OUT IBBUF VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=2 nf=1
+ ad=2.32 as=2.32 pd=16.58 ps=16.58
XMS3 OUT IBBUF VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=2 nf=1
+ ad=2.32 as=2.32 pd=16.58 ps=16.58
XMS4 OUT IBBUF VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=2 nf=1
+ ad=2.32 as=2.32 pd=16.58 ps=16.58

* ----------------------------------------------------------------------------
* Follower
* ----------------------------------------------------------------------------

* 100/0.15: low Vgs at 10 uA keeps OUT high enough for the sink at ff_hot.
* Its p-well sits on deep n-well with the body on OUT, so that the follower
* gain is near one at every corner instead of 0.85 to 0.92 with body effect.
XMF VDD SHOUT OUT OUT sky130_fd_pr__nfet_01v8 w=100 l=0.15 nf=10
+ ad=17.4 as=17.4 pd=123.48 ps=123.48

* ----------------------------------------------------------------------------
* Estimated wire loads
* ----------------------------------------------------------------------------

* routing to the pad driver
CWOUT  OUT   VSS 5f
CWBIAS IBBUF VSS 2f

.ends pisfe_buffer
