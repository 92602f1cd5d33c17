pisfe noise against detector capacitance
* ============================================================================
* noise_cdet.sp    equivalent noise charge against detector capacitance
* ============================================================================

.include ../cells/pisfe_core.spice
.include ../cells/pisfe_channel.spice

.param cdet=1p ileak=1n ifb=2u ibcsa=10u ibsh=5u ibbuf=2u
.param qfc=1 t0=200n

* ----------------------------------------------------------------------------
* Supply and bias pins
* ----------------------------------------------------------------------------

Vdd    vdd 0     {vdd}
Iibcsa vdd ibcsa {ibcsa}
Iifb   vdd ifb   {ifb}
Iibsh  vdd ibsh  {ibsh}
Iibbuf vdd ibbuf {ibbuf}

* ----------------------------------------------------------------------------
* Detector, leakage and its shot noise
* ----------------------------------------------------------------------------

Cdet   in 0 {cdet}
Ileak  in 0 {ileak}

* 2qI from a resistor of 2kT/(qI) held at 300.15 K, AC-coupled so it
* draws no current; it loads IN with 52 MOhm, far above the feedback's 1/gm
Rshot  in shot {2*1.380649e-23*300.15/(1.602176634e-19*ileak)} temp=27
Cshot  shot 0 1m

Vdecay decay 0     AC 1 EXP(0 {-qfc/5*50/48} {t0} 50n 1 1)
Vrise  drive decay EXP(0 {qfc/5*2/48}   {t0} 2n  1 1)
Ctest  drive in 5f

* ----------------------------------------------------------------------------
* Channel and load
* ----------------------------------------------------------------------------

xdut  in out ibcsa ifb ibsh ibbuf vdd 0 pisfe_channel
Cload out 0 0.5p

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* one summary point per run, so noise2 holds each device's share
noise v(out) Vdecay dec 20 100 1G 1
setplot noise2
wrdata noise_total.txt onoise_total
print all > noise_devices.txt

tran 1n 1.6u
let out = v(out)
let drive = v(drive)
wrdata noise_pulse.txt out drive
.endc

.end
