pisfe disc_range
* ============================================================================
* disc_range.sp    firing charge over the ITHR range
* ============================================================================

.include ../cells/pisfe_core.spice
.include ../cells/pisfe_channel.spice
.include ../cells/pisfe_pixel.spice

.param ileak=0 ithr=1u ifb=2u ibcsa=10u ibsh=5u ibbuf=2u ibdisc=1u
.param qfc=0.5 t0=200n

.include ../benches/pixel_fixture.inc

Ileak in vss {ileak}

.save v(out) v(hit) v(xdut.xdisc.t1) v(xdut.xdisc.t2)

* the bracket scales with ITHR; nine halvings keep 4 uA within 0.01 fC
.control
set ithrs = ( 0.4u 1u 2u 4u )
set leaks = ( 0 )
let qlow = 0.2
let qhigh = 1.2
let halvings = 9
.endc

.include ../benches/disc_search.inc

.end
