pisfe disc_step
* ============================================================================
* disc_step.sp    HIT after a leakage step, then a probe pulse
* ============================================================================

.include ../cells/pisfe_core.spice
.include ../cells/pisfe_channel.spice
.include ../cells/pisfe_pixel.spice

.param ithr=1u ifb=2u ibcsa=10u ibsh=5u ibbuf=2u ibdisc=1u
.param istep=2n tstep=2u qfc=1 t0=42u

.include ../benches/pixel_fixture.inc

* ----------------------------------------------------------------------------
* Leakage step, 1 us ramp from the settled pixel at 0 nA
* ----------------------------------------------------------------------------

Ileak in vss PWL(0 0 {tstep} 0 {tstep + 1u} {istep})

.save v(hit)

* The probe follows the start of each step by 40 us
.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* 1 nA at ITHR 0.4 uA
alterparam ithr = 0.4u
alterparam istep = 1n
reset
tran 5n 45u 0 20n
let hit = v(hit)
wrdata step_0u4_1n.txt hit

* 2 nA at ITHR 1 uA
alterparam ithr = 1u
alterparam istep = 2n
reset
tran 5n 45u 0 20n
let hit = v(hit)
wrdata step_1u_2n.txt hit
.endc

.end
