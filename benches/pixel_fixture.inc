* ============================================================================
* pixel_fixture.inc    supplies, pins, detector and loads of the pixel
* ============================================================================

* The including deck defines ithr, ifb, ibcsa, ibsh, ibbuf, ibdisc, qfc and
* t0, and the detector leakage Ileak from in to vss.

* ----------------------------------------------------------------------------
* Supplies through 1 Ohm and 1 nH, and bias pins
* ----------------------------------------------------------------------------

Vsup   vsupply  0        {vdd}
Rvdd   vsupply  vdd_l    1
Lvdd   vdd_l    vdd      1n
Rvss   vss      vss_l    1
Lvss   vss_l    0        1n
Vsupd  vsupplyd 0        {vddd}
Rvddd  vsupplyd vddd_l   1
Lvddd  vddd_l   vddd     1n
Rvssd  vssd     vssd_l   1
Lvssd  vssd_l   0        1n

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
