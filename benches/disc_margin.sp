pisfe disc_margin
* ============================================================================
* disc_margin.sp    idle margin of the comparator and HIT delay
* ============================================================================

.include ../cells/pisfe_core.spice
.include ../cells/pisfe_channel.spice
.include ../cells/pisfe_pixel.spice

.param ileak=0 ithr=1u ifb=2u ibcsa=10u ibsh=5u ibbuf=2u ibdisc=1u
.param qfc=0.5 t0=200n

.include ../benches/pixel_fixture.inc

Ileak in vss {ileak}

.save v(out) v(hit) v(vddd) v(xdut.xdisc.t1) v(xdut.xdisc.t2)

.control
set ithrs = ( 1u )
set leaks = ( 0 )
let qlow = 0.2
let qhigh = 1.2
let halvings = 7
.endc

.include ../benches/disc_search.inc

* idle levels, then a pulse of twice the firing charge
.control
set wr_singlescale
set wr_vecnames
setplot const
let twice = lo + hi
alterparam qfc = 0.5
reset
op
let t1 = v(xdut.xdisc.t1)
let t2 = v(xdut.xdisc.t2)
let vddd = v(vddd)
wrdata margin_op.txt t1 t2 vddd

alterparam qfc = $&twice
reset
tran 0.2n 1u
let out = v(out)
let hit = v(hit)
wrdata delay.txt out hit
echo charge $&twice > delay_charge.txt
.endc

.end
