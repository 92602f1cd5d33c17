pisfe disc_hits
* ============================================================================
* disc_hits.sp    HIT pulses for one event from 1 to 50 fC
* ============================================================================

.include ../cells/pisfe_core.spice
.include ../cells/pisfe_channel.spice
.include ../cells/pisfe_pixel.spice

.param ileak=0 ithr=1u ifb=2u ibcsa=10u ibsh=5u ibbuf=2u ibdisc=1u
.param qfc=1 t0=200n

.include ../benches/pixel_fixture.inc

Ileak in vss {ileak}

.save v(hit)

* 12 us covers the overload, the freeze of the baseline loop and its timer
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
foreach leak 0 1n
  foreach charge 1 3 10 30 50
    alterparam ileak = $leak
    alterparam qfc = $charge
    reset
    tran 5n 12u 0 10n
    let hit = v(hit)
    wrdata hits_{$leak}_{$charge}.txt hit
  end
end
.endc

.end
