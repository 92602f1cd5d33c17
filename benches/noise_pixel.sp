pisfe noise_pixel
* ============================================================================
* noise_pixel.sp    pixel ENC with the electrode estimate on IN
* ============================================================================

.include ../cells/pisfe_core.spice
.include ../cells/pisfe_channel.spice
.include ../cells/pisfe_pixel.spice

.param ileak=1n ifb=2u ibcsa=10u ibsh=5u ibbuf=2u ithr=1u ibdisc=1u
.param qfc=1 t0=200n

* ----------------------------------------------------------------------------
* Supplies and bias pins
* ----------------------------------------------------------------------------

* Ideal supplies: the bench's 1 Ohm feeds would count as noise sources
Vdd   vdd  0 {vdd}
Vddd  vddd 0 {vddd}
Vvss  vss  0 0
Vvssd vssd 0 0

Iibcsa  vdd ibcsa  {ibcsa}
Iifb    vdd ifb    {ifb}
Iibsh   vdd ibsh   {ibsh}
Iibbuf  vdd ibbuf  {ibbuf}
Iithr   vdd ithr   {ithr}
Iibdisc vdd ibdisc {ibdisc}

* ----------------------------------------------------------------------------
* Detector, leakage and its shot noise
* ----------------------------------------------------------------------------

Cdet   in vss 1p
Ileak  in vss {ileak}

* 2qI from a resistor of 2kT/(qI) held at 300.15 K, AC-coupled so it
* draws no current
Rshot  in shot {2*1.380649e-23*300.15/(1.602176634e-19*ileak)} temp=27
Cshot  shot vss 1m

Vdecay decay vss   AC 1 EXP(0 {-qfc/5*50/48} {t0} 50n 1 1)
Vrise  drive decay EXP(0 {qfc/5*2/48}   {t0} 2n  1 1)
Ctest  drive in 5f

* ----------------------------------------------------------------------------
* Pixel and loads
* ----------------------------------------------------------------------------

xdut  in out hit ibcsa ifb ibsh ibbuf ithr ibdisc vdd vss vddd vssd pisfe_pixel
Cload out vss 0.5p
Chit  hit vssd 0.3p

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

noise v(out) Vdecay dec 20 100 1G 1
setplot noise2
wrdata noise_total.txt onoise_total
print all > noise_devices.txt

* The gain pulse runs at ITHR 4 uA, whose threshold (about 2 fC) the 1 fC
* pulse stays under, so no HIT edge reaches IN through its coupling.
alterparam ithr = 4u
reset
tran 1n 1.6u
let out = v(out)
let drive = v(drive)
let hit = v(hit)
wrdata noise_pulse.txt out drive hit
.endc

.end
