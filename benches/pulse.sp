pisfe pulse
* ============================================================================
* pulse.sp    gain, nonlinearity and peaking from 0.5 to 10 fC
* ============================================================================

.include ../cells/pisfe_core.spice
.include ../cells/pisfe_channel.spice

.param ileak=0 ifb=2u ibcsa=10u ibsh=5u ibbuf=2u
.param qfc=2 t0=200n

* ----------------------------------------------------------------------------
* Supply and bias pins
* ----------------------------------------------------------------------------

Vdd    vdd 0     {vdd}
Iibcsa vdd ibcsa {ibcsa}
Iifb   vdd ifb   {ifb}
Iibsh  vdd ibsh  {ibsh}
Iibbuf vdd ibbuf {ibbuf}

* ----------------------------------------------------------------------------
* Detector and test charge
* ----------------------------------------------------------------------------

Cdet   in 0 1p
Ileak  in 0 {ileak}

* 2 ns rise and 50 ns decay into 5 fF, total swing -Q/5 fF
Vdecay decay 0     EXP(0 {-qfc/5*50/48} {t0} 50n 1 1)
Vrise  drive decay EXP(0 {qfc/5*2/48}   {t0} 2n  1 1)
Ctest  drive in 5f

* ----------------------------------------------------------------------------
* Channel and load
* ----------------------------------------------------------------------------

xdut  in out ibcsa ifb ibsh ibbuf vdd 0 pisfe_channel
Cload out 0 0.5p

* the core is extracted flat, so its fold node is named xcsa_fold
.save v(out) v(drive) v(xdut.csaout) v(xdut.xcore.xcsa_fold) v(xdut.si)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* charges must match PULSE_CHARGES_FC in measure.py
foreach charge 0.5 1 2 3 5 7 10
  alterparam qfc = $charge
  reset
  tran 1n 1.6u
  let out = v(out)
  let drive = v(drive)
  let csaout = v(xdut.csaout)
  let fold = v(xdut.xcore.xcsa_fold)
  let si = v(xdut.si)
  wrdata pulse_{$charge}.txt out drive csaout fold si
end
.endc

.end
