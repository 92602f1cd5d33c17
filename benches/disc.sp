pisfe disc
* ============================================================================
* disc.sp    firing charge of the pixel and its leakage tracking
* ============================================================================

.include ../cells/pisfe_core.spice
.include ../cells/pisfe_channel.spice
.include ../cells/pisfe_pixel.spice

.param ileak=0 ithr=1u ifb=2u ibcsa=10u ibsh=5u ibbuf=2u ibdisc=1u
.param qfc=0.5 t0=200n

.include ../benches/pixel_fixture.inc

Ileak in vss {ileak}

.save v(out) v(hit) v(xdut.xdisc.t1) v(xdut.xdisc.t2)

* the leakage of the row first, then the other end of 0 to 1 nA, and 5 nA
* in the runs without leakage
.control
let row_leak = @ileak[dc]
if row_leak gt 0.5e-9
  set leaks = ( 1n 0 )
else
  set leaks = ( 0 1n 5n )
end
set ithrs = ( 1u )
let qlow = 0.2
let qhigh = 1.2
let halvings = 7
.endc

.include ../benches/disc_search.inc

.end
