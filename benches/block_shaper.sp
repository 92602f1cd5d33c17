* ============================================================================
* block_shaper.sp    shaper and buffer behind an ideal charge amplifier
* ============================================================================

* schematic cells; signoff replaces those that a configuration lists
.include ../cells/pisfe_feedback.spice
.include ../cells/pisfe_shaper.spice
.include ../cells/pisfe_buffer.spice

* ----------------------------------------------------------------------------
* Parameters
* ----------------------------------------------------------------------------

.param vref  = 0.55
.param ifb   = 2u
.param ileak = 0
.param ibsh  = 5u
.param ibbuf = 2u
.param q     = 2f
.param t0    = 200n
.param vac   = 0
.param iac   = 0

* ----------------------------------------------------------------------------
* Supplies and bias pins
* ----------------------------------------------------------------------------

VDDSH  vddsh  0 {vdd}
VDDBUF vddbuf 0 {vdd}
VREFB  VREF   0 {vref}
ISH    vddsh  IBSH  {ibsh}
IBUF   vddbuf IBBUF {ibbuf}

* ----------------------------------------------------------------------------
* Detector and test pulse
* ----------------------------------------------------------------------------

CDET  IN 0 1p
ILEAK IN 0 {ileak}

* current pulse with 2 ns rise and 50 ns decay through the 5 fF test capacitor
VA    pa 0  EXP(0 {-q/5f*50/48} {t0} 50n 1 1)
VB    pb pa EXP(0 {q/5f*2/48}   {t0} 2n  1 1)
CTEST pb IN 5f

* ----------------------------------------------------------------------------
* Charge amplifier stand-in
* ----------------------------------------------------------------------------

* gain 3000 with a 100 kHz pole, so the loop crosses near 27 MHz as the real CSA
ECSA  csa_a 0 VREF IN 3000
RCSA  csa_a csa_p 1k
CCSA  csa_p 0 1.5915n
VCSA  csa_m 0 0.9
EBUF  CSAOUT csa_m csa_p 0 1

* ----------------------------------------------------------------------------
* Feedback, replica and mirror currents
* ----------------------------------------------------------------------------

XFB  IN CSAOUT SI 0 pisfe_feedback
IMIN IN 0 {ifb/10000}
IPZ  SI 0 {ifb/1000}

* ----------------------------------------------------------------------------
* Shaper with Tian probe and buffer
* ----------------------------------------------------------------------------

* the probe is transparent while vac and iac are zero
VP  SI  SFB DC 0 AC {vac}
IP  0   SFB DC 0 AC {iac}
XSH SI SFB VREF SHOUT IBSH vddsh 0 pisfe_shaper

XBUF  SHOUT OUT IBBUF vddbuf 0 pisfe_buffer
CLOAD OUT 0 0.5p

.control
set num_threads=1
save v(out) v(si) v(sfb) v(shout) v(xsh.ota_out) v(xsh.tail) v(xsh.lift) i(vddsh) i(vddbuf) i(vp) v(csaout) v(in)

* ----------------------------------------------------------------------------
* 2 fC: baseline, peaking and supply
* ----------------------------------------------------------------------------

tran 0.2n 1.7u 0 1n
meas tran ob   find v(out) at=199n
meas tran oo   find v(xsh.ota_out) at=199n
meas tran ta   find v(xsh.tail) at=199n
meas tran li   find v(xsh.lift) at=199n
meas tran sb   find v(si) at=199n
meas tran ish  find i(vddsh) at=199n
meas tran ibf  find i(vddbuf) at=199n
meas tran om2  min v(out) from=200n to=1.7u
meas tran tp2  min_at v(out) from=200n to=1.7u
let gain2 = (ob - om2)*1e3/2
let peak2 = (tp2 - 200n)*1e9
let ishu = -ish*1e6
let ibfu = -ibf*1e6
echo "out_baseline_v = $&ob"
echo "ota_out_baseline_v = $&oo"
echo "tail_v = $&ta"
echo "lift_v = $&li"
echo "si_v = $&sb"
echo "peaking_ns = $&peak2"
echo "gain_2fc_mv_fc = $&gain2"
echo "i_shaper_ua = $&ishu"
echo "i_buffer_ua = $&ibfu"

* ----------------------------------------------------------------------------
* 1 fC and 10 fC
* ----------------------------------------------------------------------------

alterparam q = 1f
reset
tran 0.2n 1.7u 0 1n
meas tran ob1  find v(out) at=199n
meas tran om1  min v(out) from=200n to=1.7u
let gain1 = (ob1 - om1)*1e3
echo "gain_1fc_mv_fc = $&gain1"

alterparam q = 10f
reset
tran 0.2n 1.7u 0 1n
meas tran ob10  find v(out) at=199n
meas tran om10  min v(out) from=200n to=1.7u
meas tran tp10  min_at v(out) from=200n to=1.7u
meas tran si0   find v(si) at=199n
meas tran simx  max v(si) from=200n to=1.7u
meas tran simn  min v(si) from=200n to=1.7u
meas tran oom   min v(xsh.ota_out) from=200n to=1.7u
meas tran tam   min v(xsh.tail) from=200n to=1.7u
meas tran tax   max v(xsh.tail) from=200n to=1.7u
meas tran cam   min v(xsh.casc1) from=200n to=1.7u
let gain10 = (ob10 - om10)*1e3/10
let peak10 = (tp10 - 200n)*1e9
let sie = 1000*max(abs(simx - si0), abs(simn - si0))
let pairvds = cam - tax
echo "gain_10fc_mv_fc = $&gain10"
echo "peaking_10fc_ns = $&peak10"
echo "si_excursion_mv = $&sie"
echo "out_min_v = $&om10"
echo "ota_out_min_v = $&oom"
echo "tail_min_v = $&tam"
echo "pair_vds_min_v = $&pairvds"

* ----------------------------------------------------------------------------
* Baseline against IBSH
* ----------------------------------------------------------------------------

alterparam q = 0
alterparam ibsh = 4u
reset
tran 1n 400n 0 5n
meas tran ooa find v(xsh.ota_out) at=399n
echo "ota_out_baseline_ibsh4_v = $&ooa"
alterparam ibsh = 6u
reset
tran 1n 400n 0 5n
meas tran oob find v(xsh.ota_out) at=399n
echo "ota_out_baseline_ibsh6_v = $&oob"

* ----------------------------------------------------------------------------
* Shaper loop gain, Tian probe at SI and SFB
* ----------------------------------------------------------------------------

alterparam ibsh = 5u
alterparam vac = 1
reset
ac dec 40 1k 3g
let vl = v(sfb)
let vr = v(si)
set acv = $curplot
alter @ip[acmag] = 1
alter @vp[acmag] = 0
ac dec 40 1k 3g
let ip2 = i(vp)
let tv = -{$acv}.vl/{$acv}.vr
let ti = (1 + ip2)/(-ip2)
let tl = (tv*ti - 1)/(tv + ti + 2)
let tmag = abs(tl)
let tph = 180/pi*cph(tl)
let npt = length(tmag)
let k = 1
let pm = 1000
let fc = 0
while k < npt
  let a = tmag[k-1]
  let b = tmag[k]
  if ((a - 1)*(b - 1) <= 0) & (a <> b)
    let x = (a - 1)/(a - b)
    let phx = tph[k-1] + x*(tph[k] - tph[k-1])
    let pmx = 180 + phx
    if pmx < pm
      let pm = pmx
      let fc = real(frequency[k-1]) + x*(real(frequency[k]) - real(frequency[k-1]))
    end
  end
  let k = k + 1
end
let t0mag = tmag[0]
let fcm = fc/1e6
echo "pm_shaper_deg = $&pm"
echo "f_cross_mhz = $&fcm"
echo "t_low_freq = $&t0mag"
.endc

.end
