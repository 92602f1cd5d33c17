pisfe psrr_split
* ============================================================================
* psrr_split.sp    supply rejection to OUT, split by block
* ============================================================================

.include ../cells/pisfe_core.spice

.param ileak=1n ifb=2u ibcsa=10u ibsh=5u ibbuf=2u ithr=1u ibdisc=1u

* ----------------------------------------------------------------------------
* One VDD per block, each through 1 Ohm and 1 nH
* ----------------------------------------------------------------------------

Vcore    core_src    0 DC {vdd}  AC 0
Rcore    core_src    core_l    1
Lcore    core_l      vdd_core  1n

Vshaper  shaper_src  0 DC {vdd}  AC 0
Rshaper  shaper_src  shaper_l  1
Lshaper  shaper_l    vdd_shaper 1n

Vbuffer  buffer_src  0 DC {vdd}  AC 0
Rbuffer  buffer_src  buffer_l  1
Lbuffer  buffer_l    vdd_buffer 1n

Vdisc    disc_src    0 DC {vdd}  AC 0
Rdisc    disc_src    disc_l    1
Ldisc    disc_l      vdd_disc  1n

Vvss     vss_src     0 DC 0
Rvss     vss_src     vss_l     1
Lvss     vss_l       vss       1n

Vvddd    vddd_src    0 DC {vddd}
Rvddd    vddd_src    vddd_l    1
Lvddd    vddd_l      vddd      1n

Vvssd    vssd_src    0 DC 0
Rvssd    vssd_src    vssd_l    1
Lvssd    vssd_l      vssd      1n

* ----------------------------------------------------------------------------
* Bias pins, each from its block's own supply
* ----------------------------------------------------------------------------

Iibcsa  vdd_core   ibcsa  {ibcsa}
Iifb    vdd_core   ifb    {ifb}
Iibsh   vdd_shaper ibsh   {ibsh}
Iibbuf  vdd_buffer ibbuf  {ibbuf}
Iithr   vdd_disc   ithr   {ithr}
Iibdisc vdd_disc   ibdisc {ibdisc}

* ----------------------------------------------------------------------------
* Detector and test capacitor
* ----------------------------------------------------------------------------

Cdet   in 0 1p
Ileak  in 0 {ileak}

Vdrive drive 0 0
Ctest  drive in 5f

* ----------------------------------------------------------------------------
* Pixel blocks and loads
* ----------------------------------------------------------------------------

* the pixel's own joints and wire loads, with each block on its own VDD
xcore   in in csaout si vref ibcsa ifb vdd_core vss    pisfe_core
xshaper si si vref shout ibsh vdd_shaper vss           pisfe_shaper
xbuffer shout out ibbuf vdd_buffer vss                 pisfe_buffer
xdisc   out hit ithr ibdisc vdd_disc vss vddd vssd     pisfe_disc
Cplate  in  vss 1.1p
Chitin  hit in  0.03f

Cload out 0 0.5p
Chit  hit 0 0.3p

.save v(out) v(hit)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

op
let out = v(out)
let hit = v(hit)
wrdata psrr_split_op.txt out hit

* one block's supply at a time, then all four together
alter @vcore[acmag] = 1
ac dec 40 1k 100Meg
let out = v(out)
wrdata psrr_split_core.txt out
alter @vcore[acmag] = 0

alter @vshaper[acmag] = 1
ac dec 40 1k 100Meg
let out = v(out)
wrdata psrr_split_shaper.txt out
alter @vshaper[acmag] = 0

alter @vbuffer[acmag] = 1
ac dec 40 1k 100Meg
let out = v(out)
wrdata psrr_split_buffer.txt out
alter @vbuffer[acmag] = 0

alter @vdisc[acmag] = 1
ac dec 40 1k 100Meg
let out = v(out)
wrdata psrr_split_disc.txt out

alter @vcore[acmag] = 1
alter @vshaper[acmag] = 1
alter @vbuffer[acmag] = 1
ac dec 40 1k 100Meg
let out = v(out)
wrdata psrr_split_all.txt out
.endc

.end
