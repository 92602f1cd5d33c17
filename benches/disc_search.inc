* ============================================================================
* disc_search.inc    firing-charge search of the pixel discriminator
* ============================================================================

* The including deck defines qfc, ileak and ithr as parameters, a pulse at
* t0, the sources Vsupd and Iithr and the pixel as xdut, and sets before it:
*   leaks  leakage values to search
*   ithrs  ITHR values to search
*   qlow   bracket per uA of ITHR, lower end (fC)
*   qhigh  bracket per uA of ITHR, upper end (fC)
*   halvings  bisection steps after the two ends
* Every transient appends one line to search.txt, which measure.py reads:
*   step ITHR LEAK Q FIRED PRE OUT_PEAK CMP_PEAK
* FIRED is HIT's maximum after t0, PRE before it, OUT_PEAK the largest fall of
* OUT below its level at t0, CMP_PEAK the largest t1 - t2 after t0.

* 2 ns steps over 0.8 us find the same firing charges as 0.5 ns over 1 us
* (disc_margin at tt and ss_hot, disc at ss_hot, disc_range at tt) in 60 %
* of the time.
.control
set num_threads=1
let t_start = 200e-9
let t_stop = 0.8e-6

foreach ith $ithrs
  foreach leak $leaks
    alterparam ithr = $ith
    alterparam ileak = $leak
    let microamps = $ith * 1e6
    let lo = qlow * microamps
    let hi = qhigh * microamps
    let k = 0
    let total = halvings + 2
    while k lt total
      if k = 0
        let q = lo
      else
        if k = 1
          let q = hi
        else
          let q = (lo + hi) / 2
        end
      end
      alterparam qfc = $&q
      reset
      tran 2n 0.8u
      let cmp = v(xdut.xdisc.t1) - v(xdut.xdisc.t2)
      meas tran hit_after max v(hit) from=$&t_start to=$&t_stop
      meas tran hit_before max v(hit) from=0 to=$&t_start
      meas tran out_start find v(out) at=$&t_start
      meas tran out_low min v(out) from=$&t_start to=$&t_stop
      meas tran cmp_peak max cmp from=$&t_start to=$&t_stop
      let fired = hit_after gt (@vsupd[dc] / 2)
      let out_peak = out_start - out_low
      echo step $ith $leak $&q $&fired $&hit_before $&out_peak $&cmp_peak >> search.txt
      if k gt 1
        if fired
          let hi = q
        else
          let lo = q
        end
      end
      let k = k + 1
    end
  end
end
.endc
