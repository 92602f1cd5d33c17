pisfe noise hits
* ============================================================================
* noise_hits.sp    comparator input noise and idle margin of the pixel
* ============================================================================

.include ../cells/pisfe_core.spice
.include ../cells/pisfe_channel.spice
.include ../cells/pisfe_pixel.spice

.param ileak=1n ifb=2u ibcsa=10u ibsh=5u ibbuf=2u ithr=1u ibdisc=1u
.param qfc=1 t0=200n

* ----------------------------------------------------------------------------
* Supplies through 1 Ohm and 1 nH
* ----------------------------------------------------------------------------

Vdd    vdd_s  0      {vdd}
Rvdd   vdd_s  vdd_l  1
Lvdd   vdd_l  vdd    1n
Rvss   vss    vss_l  1
Lvss   vss_l  0      1n
Vddd   vddd_s 0      {vddd}
Rvddd  vddd_s vddd_l 1
Lvddd  vddd_l vddd   1n
Rvssd  vssd   vssd_l 1
Lvssd  vssd_l 0      1n

* ----------------------------------------------------------------------------
* Bias pins
* ----------------------------------------------------------------------------

Iibcsa  vdd_s ibcsa  {ibcsa}
Iifb    vdd_s ifb    {ifb}
Iibsh   vdd_s ibsh   {ibsh}
Iibbuf  vdd_s ibbuf  {ibbuf}
Iithr   vdd_s ithr   {ithr}
Iibdisc vdd_s ibdisc {ibdisc}

* ----------------------------------------------------------------------------
* Detector, leakage and its shot noise
* ----------------------------------------------------------------------------

Cdet   in 0 1p
Ileak  in 0 {ileak}

* 2qI from a resistor of 2kT/(qI) held at 300.15 K, AC-coupled so it
* draws no current
Rshot  in shot {2*1.380649e-23*300.15/(1.602176634e-19*ileak)} temp=27
Cshot  shot 0 1m

* standard pulse, whose source serves as the input of .noise
Vdecay decay 0     AC 1 EXP(0 {-qfc/5*50/48} {t0} 50n 1 1)
Vrise  drive decay EXP(0 {qfc/5*2/48}   {t0} 2n  1 1)
Ctest  drive in 5f

* ----------------------------------------------------------------------------
* Pixel and loads
* ----------------------------------------------------------------------------

xdut  in out hit ibcsa ifb ibsh ibbuf ithr ibdisc vdd vss vddd vssd pisfe_pixel
Cload out 0 0.5p
Chit  hit 0 0.3p

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

op
let t1 = v(xdut.xdisc.t1)
let t2 = v(xdut.xdisc.t2)
let out = v(out)
let vbl = v(xdut.xdisc.vbl)
let hit = v(hit)
wrdata noise_hits_op.txt t1 t2 out vbl hit

* halving the 50 points a decade moves sigma and f0 by less than 0.1 %
noise v(xdut.xdisc.t1, xdut.xdisc.t2) Vdecay dec 50 100 1G
setplot noise2
wrdata noise_hits_total.txt onoise_total
setplot noise1
wrdata noise_hits_spectrum.txt onoise_spectrum
.endc

.end
