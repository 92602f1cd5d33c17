pisfe pixel_power
* ============================================================================
* pixel_power.sp    idle power of the pixel, every supply and pin
* ============================================================================

.include ../cells/pisfe_core.spice
.include ../cells/pisfe_channel.spice
.include ../cells/pisfe_pixel.spice

.param ileak=0 ithr=1u ifb=2u ibcsa=10u ibsh=5u ibbuf=2u ibdisc=1u
.param qfc=0 t0=200n

.include ../benches/pixel_fixture.inc

Ileak in vss {ileak}

.save i(vsup) i(vsupd) v(vsupply) v(vsupplyd)

* the pin sources hang on VDD, so its current counts them too
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 20n 20u
let supply_current = -i(vsup)
let vdd = v(vsupply)
let digital_current = -i(vsupd)
let vddd = v(vsupplyd)
wrdata pixel_power.txt supply_current vdd digital_current vddd
.endc

.end
