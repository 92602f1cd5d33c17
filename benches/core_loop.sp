pisfe core_loop
* ============================================================================
* core_loop.sp    charge amplifier loop of the core alone
* ============================================================================

.param ifb=2u ibcsa=10u

* ----------------------------------------------------------------------------
* Supply and bias pins
* ----------------------------------------------------------------------------

Vdd    vdd 0     {vdd}
Iibcsa vdd ibcsa {ibcsa}
Iifb   vdd ifb   {ifb}

* ----------------------------------------------------------------------------
* Core opened at FB, detector attached
* ----------------------------------------------------------------------------

Cdet  in 0 1p

xcore in fb csaout si vref ibcsa ifb vdd 0 pisfe_core

* The shaper holds SI at VREF and takes the replica current; a follower
* does the same here.
Esi   si 0 vref 0 1

* Tian probe, the amplifier input on the + side
Vpcsa in fb DC 0 AC 0
Ipcsa 0  fb DC 0 AC 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

alter @vpcsa[acmag] = 1
ac dec 20 1 10G
let fb = v(fb)
let input = v(in)
wrdata loop_csa_v.txt fb input

alter @vpcsa[acmag] = 0
alter @ipcsa[acmag] = 1
ac dec 20 1 10G
let probe = i(vpcsa)
wrdata loop_csa_i.txt probe
.endc

.end
