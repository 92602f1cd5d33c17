pisfe disc_drag
* ============================================================================
* disc_drag.sp    threshold shift under 10 fC pulses at 100 kHz
* ============================================================================

.include ../cells/pisfe_core.spice
.include ../cells/pisfe_channel.spice
.include ../cells/pisfe_pixel.spice

.param ileak=0 ithr=1u ifb=2u ibcsa=10u ibsh=5u ibbuf=2u ibdisc=1u
.param qfc=0.5 t0=200n qtrain=0

.include ../benches/pixel_fixture.inc

Ileak in vss {ileak}

* ----------------------------------------------------------------------------
* Pulse train through a second 5 fF test capacitor
* ----------------------------------------------------------------------------

* six standard 10 fC pulses at 100 kHz, 10 us before the probe at 60.2 us;
* the second capacitor loads IN in every run alike
Vtd0 td0 vss   EXP(0 {-qtrain/5*50/48} 0.2u 50n 1 1)
Vtr0 tr0 td0   EXP(0 {qtrain/5*2/48}   0.2u 2n  1 1)
Vtd1 td1 tr0   EXP(0 {-qtrain/5*50/48} 10.2u 50n 1 1)
Vtr1 tr1 td1   EXP(0 {qtrain/5*2/48}   10.2u 2n  1 1)
Vtd2 td2 tr1   EXP(0 {-qtrain/5*50/48} 20.2u 50n 1 1)
Vtr2 tr2 td2   EXP(0 {qtrain/5*2/48}   20.2u 2n  1 1)
Vtd3 td3 tr2   EXP(0 {-qtrain/5*50/48} 30.2u 50n 1 1)
Vtr3 tr3 td3   EXP(0 {qtrain/5*2/48}   30.2u 2n  1 1)
Vtd4 td4 tr3   EXP(0 {-qtrain/5*50/48} 40.2u 50n 1 1)
Vtr4 tr4 td4   EXP(0 {qtrain/5*2/48}   40.2u 2n  1 1)
Vtd5 td5 tr4   EXP(0 {-qtrain/5*50/48} 50.2u 50n 1 1)
Vtr5 tr5 td5   EXP(0 {qtrain/5*2/48}   50.2u 2n  1 1)
Ctrain tr5 in 5f

.save v(out) v(hit) v(xdut.xdisc.t1) v(xdut.xdisc.t2)

* Each run gives the peak of the comparator input t1 - t2 during the probe.
* Two lone probes give its slope in fC, and the train moves it by the shift.
.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* lone probe
tran 0.5n 1.2u
let cmp = v(xdut.xdisc.t1) - v(xdut.xdisc.t2)
let hit = v(hit)
wrdata drag_lone.txt cmp hit

* lone probe a quarter fC larger
alterparam qfc = 0.75
reset
tran 0.5n 1.2u
let cmp = v(xdut.xdisc.t1) - v(xdut.xdisc.t2)
let hit = v(hit)
wrdata drag_lone_high.txt cmp hit

* the probe after the train
alterparam qfc = 0.5
alterparam qtrain = 10
alterparam t0 = 60.2u
reset
tran 2n 61.2u
let cmp = v(xdut.xdisc.t1) - v(xdut.xdisc.t2)
let hit = v(hit)
wrdata drag_train.txt cmp hit
.endc

.end
