pisfe pixel_startup
* ============================================================================
* pixel_startup.sp    supply ramp to a steady pixel, minimum bias
* ============================================================================

.include ../cells/pisfe_core.spice
.include ../cells/pisfe_channel.spice
.include ../cells/pisfe_pixel.spice

.param ifb=1u ibcsa=10u ibsh=5u ibbuf=2u ithr=1u ibdisc=1u

* ----------------------------------------------------------------------------
* Supplies through 1 Ohm and 1 nH, and bias pins, 10 us ramps
* ----------------------------------------------------------------------------

* DC values give the reference operating point, PWL the ramp
Vsup   vsupply  0      DC {vdd}  PWL(0 0 10u {vdd})
Rvdd   vsupply  vdd_l  1
Lvdd   vdd_l    vdd    1n
Rvss   vss      vss_l  1
Lvss   vss_l    0      1n
Vsupd  vsupplyd 0      DC {vddd} PWL(0 0 10u {vddd})
Rvddd  vsupplyd vddd_l 1
Lvddd  vddd_l   vddd   1n
Rvssd  vssd     vssd_l 1
Lvssd  vssd_l   0      1n

Iibcsa  vdd ibcsa  DC {ibcsa}  PWL(0 0 10u {ibcsa})
Iifb    vdd ifb    DC {ifb}    PWL(0 0 10u {ifb})
Iibsh   vdd ibsh   DC {ibsh}   PWL(0 0 10u {ibsh})
Iibbuf  vdd ibbuf  DC {ibbuf}  PWL(0 0 10u {ibbuf})
Iithr   vdd ithr   DC {ithr}   PWL(0 0 10u {ithr})
Iibdisc vdd ibdisc DC {ibdisc} PWL(0 0 10u {ibdisc})

* ----------------------------------------------------------------------------
* Detector and pixel
* ----------------------------------------------------------------------------

Cdet  in vss 1p

xdut  in out hit ibcsa ifb ibsh ibbuf ithr ibdisc vdd vss vddd vssd pisfe_pixel
Cload out vss 0.5p
Chit  hit vssd 0.3p

.save v(out) v(hit) v(xdut.xchannel.csaout) v(xdut.xdisc.vbl)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* the settled levels are judged against the operating point, so a pixel
* stuck for the whole run can't pass on its own end values
op
let out = v(out)
let csaout = v(xdut.xchannel.csaout)
let vbl = v(xdut.xdisc.vbl)
let hit = v(hit)
wrdata pixel_startup_op.txt out csaout vbl hit

tran 100n 1m 0 200n uic
let out = v(out)
let csaout = v(xdut.xchannel.csaout)
let vbl = v(xdut.xdisc.vbl)
let hit = v(hit)
wrdata pixel_startup.txt out csaout vbl hit
.endc

.end
