pisfe disc
* ============================================================================
* disc.sp    firing charge of the pixel and its leakage tracking
* ============================================================================

.include ../cells/pisfe_core.spice
.include ../cells/pisfe_channel.spice
.include ../cells/pisfe_pixel.spice

.param ileak=0 ithr=1u ifb=2u ibcsa=10u ibsh=5u ibbuf=2u ibdisc=1u
.param qfc=0.5 t0=200n

* ----------------------------------------------------------------------------
* Supplies through 1 Ohm and 1 nH, and bias pins
* ----------------------------------------------------------------------------

Vsup   vsupply  0        {vdd}
Rvdd   vsupply  vdd_l    1
Lvdd   vdd_l    vdd      1n
Rvss   vss      0        1
Vsupd  vsupplyd 0        {vddd}
Rvddd  vsupplyd vddd_l   1
Lvddd  vddd_l   vddd     1n
Rvssd  vssd     0        1

Iibcsa  vdd ibcsa  {ibcsa}
Iifb    vdd ifb    {ifb}
Iibsh   vdd ibsh   {ibsh}
Iibbuf  vdd ibbuf  {ibbuf}
Iithr   vdd ithr   {ithr}
Iibdisc vdd ibdisc {ibdisc}

* ----------------------------------------------------------------------------
* Detector and test charge
* ----------------------------------------------------------------------------

Cdet   in vss 1p
Ileak  in vss {ileak}

* 2 ns rise and 50 ns decay into 5 fF, total swing -Q/5 fF
Vdecay decay vss   EXP(0 {-qfc/5*50/48} {t0} 50n 1 1)
Vrise  drive decay EXP(0 {qfc/5*2/48}   {t0} 2n  1 1)
Ctest  drive in 5f

* ----------------------------------------------------------------------------
* Pixel and loads
* ----------------------------------------------------------------------------

xdut  in out hit ibcsa ifb ibsh ibbuf ithr ibdisc vdd vss vddd vssd pisfe_pixel
Cload out vss 0.5p
Chit  hit vssd 0.3p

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
