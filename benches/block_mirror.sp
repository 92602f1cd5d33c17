pisfe fbmirror block bench

* ============================================================================
* block_mirror.sp    Imin, ratio, compliance and settling of the mirror
* ============================================================================

* schematic cells; signoff replaces those that a configuration lists
.include ../cells/pisfe_fbmirror.spice

.param ifbdc = 2u
.param vfbdc = 0.55
.param vsidc = 0.55

* ----------------------------------------------------------------------------
* Bias source and loads
* ----------------------------------------------------------------------------

* IFB from an on-chip PMOS source: 10 GOhm and 1 pF of routing and pad
iifb  0    ifbs  dc {ifbdc} pwl(0 0 10u 1u)
rifb  ifbs 0     10g
cifb  ifbs 0     1p
vifb  ifbs ifb   dc 0

* FB and SI held at the IN level, as the feedback diode and its replica hold them
vfb   fb   0     dc {vfbdc}
vsi   si   0     dc {vsidc}

xdut  ifb fb si 0 pisfe_fbmirror

* supply level, used only for the IFB compliance margin
vsupply supply 0 dc {vdd}

.save v(supply) v(ifb) i(vfb) i(vsi) i(vifb) v(xdut.bias)

.control
set num_threads=1

* The default gmin of 1 pS would add about 0.5 pA at FB, 0.5% of Imin at 1 uA.
option gmin=1e-15

* ----------------------------------------------------------------------------
* Imin against IFB
* ----------------------------------------------------------------------------

foreach microamps 1 2 10
  alterparam ifbdc = {$microamps}u
  reset
  op
  let imin = -i(vfb)
  let isi  = -i(vsi)
  let inom = $microamps * 1e-6 / 10000
  let imin_pa = imin * 1e12
  let err_pct = 100 * (imin - inom) / inom
  let ratio = isi / imin
  echo "imin_pa_ifb{$microamps}u = $&imin_pa"
  echo "imin_err_pct_ifb{$microamps}u = $&err_pct"
  echo "ratio_si_fb_ifb{$microamps}u = $&ratio"
  if $microamps = 10
    let vpin = v(ifb)
    let margin = v(supply) - 0.3 - vpin
    echo "vifb_v_ifb10u = $&vpin"
    echo "vifb_margin_v_ifb10u = $&margin"
  end
  let vbias = v(xdut.bias)
  echo "vbias_v_ifb{$microamps}u = $&vbias"
end

* ----------------------------------------------------------------------------
* Output conductance at FB
* ----------------------------------------------------------------------------

alterparam ifbdc = 2u
alterparam vfbdc = 0.4
reset
op
let imin_low = -i(vfb)
set imin_low = $&imin_low
alterparam vfbdc = 0.7
reset
op
let imin_high = -i(vfb)
let shift_pct = 100 * (imin_high - $imin_low) / $imin_low
echo "imin_shift_pct_fb04_07 = $&shift_pct"

* ----------------------------------------------------------------------------
* Settling after a 10 us ramp to 1 uA
* ----------------------------------------------------------------------------

alterparam vfbdc = 0.55
reset
tran 0.5u 1m 0 1u uic
let imin_t = -i(vfb)
meas tran imin_final avg imin_t from=950u to=1m
let excess = abs(imin_t - imin_final) - 0.02 * imin_final
meas tran t_outside when excess=0 cross=last
let t_settle_us = t_outside * 1e6
echo "t_settle_us = $&t_settle_us"
.endc

.end
