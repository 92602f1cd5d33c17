block_csa: charge amplifier with its feedback, pulse and loop
* ============================================================================
* block_csa.sp    charge amplifier block testbench
* ============================================================================

* schematic cells; signoff replaces those that a configuration lists
.include ../cells/pisfe_csa.spice
.include ../cells/pisfe_feedback.spice

.param ifb=2u ileak=0 q=10f ibcsa=10u
.param t0=2u tstop=100u
.csparam t0=2u tstop=100u ibcsa={ibcsa}

* ----------------------------------------------------------------------------
* Supply and bias
* ----------------------------------------------------------------------------

VDD   vdd 0 {vdd}
IBIAS 0 ibcsa DC {ibcsa}

* ----------------------------------------------------------------------------
* Amplifier and feedback
* ----------------------------------------------------------------------------

XCSA in csaout vref ibcsa vdd 0 pisfe_csa
XFB  fb csaout si 0 pisfe_feedback

* Tian probe, closed for DC and transient
Vp in fb DC 0 AC 1
Ip 0  fb DC 0 AC 0

* mirror stand-in, Imin out of FB and 10 Imin out of SI
IMINFB fb 0 {ifb/10000}
IMINSI si 0 {ifb/1000}

* shaper stand-in. SI follows VREF without loading it, and ESI absorbs
* IMINSI and the replica current.
ESI si 0 vref 0 1

* ----------------------------------------------------------------------------
* Detector and test pulse
* ----------------------------------------------------------------------------

CDET  in 0 1p
ILEAK in 0 {ileak}

* 2 ns rise, 50 ns decay, total swing -q/5f
VA n1 0  EXP(0 {-q/5f*50/48} {t0} 50n 1 1)
VB n2 n1 EXP(0 {q/5f*2/48}   {t0} 2n  1 1)
CTEST n2 in 5f

.control
set num_threads=1
save in fb csaout vref vdd xcsa.fold vdd#branch vp#branch

* ----------------------------------------------------------------------------
* Idle levels and the pulse
* ----------------------------------------------------------------------------

tran 1n $&tstop 0 5n
let tidle0 = t0 - 0.5u
let tidle1 = t0 - 10n
meas tran in_avg      avg v(in)        from=$&tidle0 to=$&tidle1
meas tran vref_avg    avg v(vref)      from=$&tidle0 to=$&tidle1
meas tran csaout_avg  avg v(csaout)    from=$&tidle0 to=$&tidle1
meas tran fold_avg    avg v(xcsa.fold) from=$&tidle0 to=$&tidle1
meas tran vdd_avg     avg v(vdd)       from=$&tidle0 to=$&tidle1
meas tran idd_avg     avg i(vdd)       from=$&tidle0 to=$&tidle1
let margin = v(xcsa.fold) - v(csaout)
meas tran margin_min  min margin       from=$&t0 to=$&tstop
meas tran csaout_max  max v(csaout)    from=$&t0 to=$&tstop
meas tran csaout_end  find v(csaout)   at=$&tstop

* time after injection at which CSAOUT last lies above 10% of the peak
let level = csaout_avg + 0.1*(csaout_max - csaout_avg)
meas tran t_return when v(csaout)=$&level fall=last

* the pin current is counted as supply current
let in_v = in_avg
let vref_minus_in_mv = 1000*(vref_avg - in_avg)
let csaout_idle_v = csaout_avg
let fold_vsd_mv = 1000*(vdd_avg - fold_avg)
let csaout_margin_mv = 1000*margin_min - 100
let csaout_peak_mv = 1000*(csaout_max - csaout_avg)
let csaout_return_us = 1e6*(t_return - t0)
let csaout_residual_mv = 1000*(csaout_end - csaout_avg)
let csa_supply_ua = 1e6*(ibcsa - idd_avg)

echo "in_v = $&in_v"
echo "vref_minus_in_mv = $&vref_minus_in_mv"
echo "csaout_idle_v = $&csaout_idle_v"
echo "fold_vsd_mv = $&fold_vsd_mv"
echo "csaout_margin_mv = $&csaout_margin_mv"
echo "csaout_peak_mv = $&csaout_peak_mv"
echo "csaout_return_us = $&csaout_return_us"
echo "csaout_residual_mv = $&csaout_residual_mv"
echo "csa_supply_ua = $&csa_supply_ua"

* ----------------------------------------------------------------------------
* Loop gain, Tian probe at IN/FB
* ----------------------------------------------------------------------------

ac dec 40 10 10g
let tv = -v(fb)/v(in)
set voltage_plot = $curplot

alter @vp[acmag]=0
alter @ip[acmag]=1
ac dec 40 10 10g
let ti = (1 + i(vp))/(-i(vp))
let tv = {$voltage_plot}.tv
let loop = (tv*ti - 1)/(tv + ti + 2)
let loop_mag = mag(loop)
let loop_phase = 180/pi*cph(loop)
let freq = real(frequency)

* worst crossing of unity gain
let pm = 1000
let fc = 0
let points = length(loop_mag)
let k = 1
while k < points
  let above0 = loop_mag[k-1] - 1
  let above1 = loop_mag[k] - 1
  if above0*above1 <= 0 and above0 ne above1
    let share = above0/(above0 - above1)
    let crossing = 180 + loop_phase[k-1] + share*(loop_phase[k] - loop_phase[k-1])
    if crossing < pm
      let pm = crossing
      let fc = freq[k-1] + share*(freq[k] - freq[k-1])
    end
  end
  let k = k + 1
end
let pm_csa_deg = pm
let fc_csa_mhz = fc/1e6
let loop_gain_low = loop_mag[0]

echo "pm_csa_deg = $&pm_csa_deg"
echo "fc_csa_mhz = $&fc_csa_mhz"
echo "loop_gain_low = $&loop_gain_low"
.endc

.end
