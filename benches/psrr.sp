pisfe psrr
* ============================================================================
* psrr.sp    supply rejection from VDD and VDDD to OUT
* ============================================================================

.include ../cells/pisfe_core.spice
.include ../cells/pisfe_channel.spice
.include ../cells/pisfe_pixel.spice

.param ileak=1n ifb=2u ibcsa=10u ibsh=5u ibbuf=2u ithr=1u ibdisc=1u

* ----------------------------------------------------------------------------
* Supplies through 1 Ohm and 1 nH
* ----------------------------------------------------------------------------

Vvdd   vdd_src  0 DC {vdd}  AC 0
Rvdd   vdd_src  vdd_l  1
Lvdd   vdd_l    vdd    1n

Vvss   vss_src  0 DC 0
Rvss   vss_src  vss_l  1
Lvss   vss_l    vss    1n

Vvddd  vddd_src 0 DC {vddd} AC 0
Rvddd  vddd_src vddd_l 1
Lvddd  vddd_l   vddd   1n

Vvssd  vssd_src 0 DC 0
Rvssd  vssd_src vssd_l 1
Lvssd  vssd_l   vssd   1n

* ----------------------------------------------------------------------------
* Bias pins
* ----------------------------------------------------------------------------

Iibcsa  vdd ibcsa  {ibcsa}
Iifb    vdd ifb    {ifb}
Iibsh   vdd ibsh   {ibsh}
Iibbuf  vdd ibbuf  {ibbuf}
Iithr   vdd ithr   {ithr}
Iibdisc vdd ibdisc {ibdisc}

* ----------------------------------------------------------------------------
* Detector and test capacitor
* ----------------------------------------------------------------------------

Cdet   in 0 1p
Ileak  in 0 {ileak}

* the pulse source idles at 0 V, so the test capacitor only loads IN
Vdrive drive 0 0
Ctest  drive in 5f

* ----------------------------------------------------------------------------
* Pixel and loads
* ----------------------------------------------------------------------------

xdut in out hit ibcsa ifb ibsh ibbuf ithr ibdisc vdd vss vddd vssd pisfe_pixel
Cload out 0 0.5p
Chit  hit 0 0.3p

.save v(out) v(hit)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* HIT must idle low at the operating point, or the VDDD run is void
op
let out = v(out)
let hit = v(hit)
wrdata psrr_op.txt out hit

alter @vvdd[acmag] = 1
ac dec 40 1k 100Meg
let out = v(out)
wrdata psrr_vdd.txt out

alter @vvdd[acmag] = 0
alter @vvddd[acmag] = 1
ac dec 40 1k 100Meg
let out = v(out)
wrdata psrr_vddd.txt out
.endc

.end
