# pisfe pixel readout channel and discriminator

## 1. Description

pisfe is one readout channel of a PET photosensor pixel on SKY130. It reads an a-Si:H n-i-p photodiode of 1 pF that is deposited above the channel and collects electrons, with 0 to 1 nA of leakage leaving the input node. Its bottom electrode is a met5 plate over the whole 300 x 300 um tile, which adds about 1.1 pF at the input. A folded-cascode charge amplifier with a cascoded input device integrates the charge on a 100 fF MIM capacitor (CF). A diode-connected nfet_01v8_lvt in weak inversion (MF) discharges CF continuously and carries the minimum bias Imin plus the detector leakage, so the reset follows the leakage with no switch and no trim. A two-stage 10000:1 mirror sets Imin from the IFB pin. Ten copies of MF and of CF drive the shaper input SI as a pole-zero replica, which cancels the feedback pole and the exponential law of MF at any leakage and amplitude. A CR-RC shaper on a cascoded OTA peaks 195 ns after the standard input pulse at the typical corner, and an NMOS source follower drives 0.5 pF.

A leakage-tracking discriminator (pisfe_disc) turns the shaped pulse into a hit. It holds OUT's own idle level on a slow loop and asserts HIT while OUT lies below that level by more than a threshold set by the ITHR pin current, so the threshold follows the baseline shift of the leakage, the channel's offset and temperature. Channel and discriminator form the pixel (pisfe_pixel).

At the typical corner the channel gives 24.9 mV/fC and 152.4 e- rms of noise with the 1 pF detector and 1 nA of leakage, and 501 uW from 1.8 V. The pixel, with the electrode's 1.1 pF on IN, reads 202.9 e- rms at tt and 239.2 e- rms at ff_hot, fires at 0.454 fC for the nominal ITHR of 1 uA, rejects VDD ripple by 27 dB or more at OUT and draws 528 uW in all. Every bias is a current pin. The pixel has no clocked logic, so there is no digital testbench, reset test or place-and-route flow.

The figures in this datasheet come from the runs named beside them. "Extracted" means that the charge amplifier, feedback and mirror (the drawn core) ran from Magic's extraction with capacitance, while the shaper, the buffer and the discriminator ran from their schematics with estimated wire loads. "Schematic" means that every cell ran from its schematic. "Model" means the real-number model of section 9. The main run is the whole `signoff run signoff/pisfe.toml` inside `.ci/run` on commit 192e95e in a clean clone, over the five corners of section 3 (called the sign-off run below). Records not rerun with the cascoded input stage say so where they are quoted.

## 2. Block diagram

```
                                     +--- MPZ = 10 x MF ---+
                                     +--- CPZ = 10 x CF ---+
                +--- CF (100 fF) ---+|                     |
                +--- MF (lvt, diode)-+|                    SI --(-)OTA-- ota_out --R3--+-- SHOUT --follower-- OUT
 detector --IN--+-(CSA, folded cascode)-- CSAOUT ----------+     VREF-(+)     |        |                   0.5 pF
  1 pF          |                      |                   +----- R2 || C2 ---+       C3
                FB                    VREF                 SFB, lift sink
                pisfe_fbmirror: Imin = IFB/10000 out of FB, 10 Imin out of SI
```

The discriminator reads OUT as shown below.

```
                 +-- preamp: lvt pair, OUT against VBL, chains d - t - cm --+
 OUT ------------+                                                          |
                 |   d1, d2 -- loop (nA OTA, frozen while tripped) -- VBL --+-- 10 pF
                 |   t1, t2 -- comparator <-- 0.4 ITHR out of t1, 0.4 ITHR into t2
                 |                 |
                 |            inverter -- driver on VDDD -- HIT (0.3 pF)
                 +-- catch-up: pulls VBL up when OUT stands above it (power-up)
```

The pixel is built from the cells in the next table, each a hand-written SPICE subcircuit in `cells/`.

| Cell | Ports | Content |
|---|---|---|
| pisfe_csa | IN CSAOUT VREF IBCSA VDD VSS | folded-cascode charge amplifier with a cascoded input device, MOS filter capacitors, VREF from a 1/8 copy, antenna diode on IN |
| pisfe_feedback | FB CSAOUT SI VSS | MF and CF, ten MPZ and ten CPZ units |
| pisfe_fbmirror | IFB FB SI VSS | degenerated 100:1 PMOS stage, 100:1 weak-inversion unit array |
| pisfe_core | IN FB CSAOUT SI VREF IBCSA IFB VDD VSS | the three cells above, drawn as one layout |
| pisfe_shaper | SI SFB VREF SHOUT IBSH VDD VSS | cascoded OTA, R2 and C2, lift sink, R3 and C3 |
| pisfe_buffer | SHOUT OUT IBBUF VDD VSS | nfet_01v8 follower with its body on OUT under a drain cascode, 10 uA sink |
| pisfe_channel | IN OUT IBCSA IFB IBSH IBBUF VDD VSS | core, shaper and buffer, FB joined to IN and SFB to SI |
| pisfe_disc | OUT HIT ITHR IBDISC VDD VSS VDDD VSSD | preamplifier, baseline loop with freeze and catch-up, comparator, HIT driver |
| pisfe_pixel | IN OUT HIT IBCSA IFB IBSH IBBUF ITHR IBDISC VDD VSS VDDD VSSD | channel and discriminator, 0.03 fF from HIT to IN and the electrode's 1.1 pF from IN to VSS as estimated wire loads |

## 3. Pins and operating conditions

The pixel pins are listed below. Each bias pin is the drain of an NMOS diode and takes a current flowing into the pin.

| Pin | Type | Nominal | Range | Function |
|---|---|---|---|---|
| IN | analog input | 0.534 V idle | 1 pF detector, 0 to 1 nA leakage out of the pin | charge input |
| OUT | analog output | 0.650 V idle | 0.5 pF load, pulses go negative | shaped output |
| IBCSA | bias current | 10 uA | 7 to 13 uA | charge amplifier |
| IFB | bias current | 2 uA | 1 to 10 uA | minimum feedback bias, Imin = IFB/10000 |
| IBSH | bias current | 5 uA | 4 to 6 uA | shaper OTA and lift |
| IBBUF | bias current | 2 uA | 1.5 to 3 uA | follower sink, five times the pin current |
| ITHR | bias current | 1 uA | 0.4 to 4 uA | threshold, 0.485 fC at 1 uA and tt, in proportion over the range |
| IBDISC | bias current | 1 uA | 0.8 to 1.2 uA | discriminator preamplifier, loop and comparator |
| HIT | digital output | 0 V idle | 0.3 pF load | high while OUT is beyond the threshold |
| VDD | supply | 1.8 V | 1.71 to 1.89 V | supply |
| VSS | ground | 0 V | | ground and substrate |
| VDDD | supply | 1.8 V | 1.71 to 1.89 V, equal to VDD | HIT driver |
| VSSD | ground | 0 V | | HIT driver ground |

The channel is characterised at the five corners of the following table. The MIM and resistor corners follow the MOS corner.

| Corner | MOS | Supply | Temperature |
|---|---|---|---|
| tt | typical | 1.80 V | 27 C |
| ss_cold | slow | 1.71 V | 0 C |
| ss_hot | slow | 1.71 V | 70 C |
| ff_cold | fast | 1.89 V | 0 C |
| ff_hot | fast | 1.89 V | 70 C |

The standard input is a charge injected through a 5 fF capacitor by a voltage with a 2 ns rise and a 50 ns exponential decay, into the 1 pF detector. The pixel testbenches feed every supply (VDD, VSS, VDDD, VSSD) through 1 Ohm and 1 nH, and load HIT with 0.3 pF and OUT with 0.5 pF.

## 4. Electrical characteristics

### 4.1 Over the corners

The main figures at each corner from the sign-off run are given below, extracted, at the nominal pin currents. ENC is taken from `.noise` on the whole channel with the 1 pF detector and 1 nA of leakage with its 2qI noise. The gain is the slope of a line fitted from 0.5 to 10 fC, and the nonlinearity is the largest deviation from that line in percent of the fitted 10 fC amplitude. The return time and the pole-zero tail are taken at IFB = 1 uA. The tail is the largest distance of OUT from its baseline 5 to 15 us after a 10 fC pulse, in percent of the peak.

| Figure | tt | ss_cold | ss_hot | ff_cold | ff_hot | Limit |
|---|---|---|---|---|---|---|
| ENC, 1 nA (e- rms) | 152.4 | 143.4 | 162.5 | 150.1 | 171.6 | at most 300, stretch 200 at tt |
| Gain, 0 nA (mV/fC) | 24.90 | 23.10 | 23.11 | 26.21 | 26.35 | 20 to 30 |
| Gain, 1 nA (mV/fC) | 24.78 | 22.99 | 23.00 | 26.08 | 26.23 | 20 to 30 |
| Nonlinearity, 0 nA (%) | 0.124 | 0.095 | 0.082 | 0.226 | 0.171 | at most 2 |
| Peaking, 2 fC (ns) | 208 | 233 | 243 | 178 | 186 | 180 to 220 at tt, 140 to 280 |
| Return to 1 %, 10 fC, 0 nA (us) | 0.94 | 1.13 | 1.17 | 0.75 | 0.77 | at most 5 |
| Return to 1 %, 10 fC, 1 nA (us) | 0.91 | 1.10 | 1.12 | 0.72 | 0.74 | at most 5 |
| Pole-zero tail, 0 nA (%) | 0.041 | 0.019 | 0.046 | 0.033 | 0.055 | at most 0.25 |
| Pole-zero tail, 1 nA (%) | 0.039 | 0.030 | 0.068 | 0.023 | 0.045 | at most 0.25 |
| Phase margin, charge amplifier with 1 pF (deg) | 96.8 | 97.7 | 98.1 | 95.6 | 95.8 | at least 60 |
| Phase margin, shaper (deg) | 94.0 | 93.6 | 95.0 | 93.7 | 95.6 | at least 60 |
| Start-up, IFB 1 uA (us) | 167.8 | 187.8 | 155.6 | 164.2 | 138.4 | at most 500 |
| Baseline shift, 0 to 1 nA (mV) | 8.50 | 9.47 | 9.66 | 7.22 | 7.42 | stretch, at most 15 |
| SI excursion at 10 fC (mV) | 3.71 | 3.54 | 3.95 | 3.54 | 4.00 | at most 5 |
| Lowest OUT at 10 fC, IBSH 4 uA (V) | 0.361 | 0.422 | 0.379 | 0.343 | 0.290 | at least 0.2 |

The idle power of the channel at tt is 501.2 uW, supply and bias pins together, against a limit of 550 uW. Across the IBSH range of 4 to 6 uA the gain stays between 23.05 and 26.43 mV/fC and the lowest OUT at 10 fC is 0.290 V (ff_hot ibsh=4u). With IFB at 10 uA and 1 nA of leakage, 246.1 mV of fold cascode headroom are left at the CSAOUT peak of a 10 fC pulse (ss_cold ifb=10u ileak=1n), against at least 100 mV.

### 4.2 Mismatch

The mismatch rows run 30 fixed-seed samples at tt and at the corner where each row is tightest, with the leakage at 1 nA, in the sign-off run. A random offset between SI and IN scales the replica current by exp(-dV/UT), so mismatch moves the pole-zero cancellation, the gain and the SI excursion. The results are listed below. Each is the worst sample unless the row is a sigma.

| Figure | Worst | Where | Limit |
|---|---|---|---|
| OUT offset, sigma, no trim | 4.00 mV | tt | at most 8 mV |
| Return to 1 % after 10 fC, IFB 1 uA | 2.87 us | ss_cold ileak=1n sample 5 | at most 5 us |
| Gain | 24.52 to 26.59 mV/fC | tt ileak=1n sample 26, ff_hot ileak=1n sample 5 | 20 to 30 mV/fC |
| Nonlinearity | 0.236 % | ff_hot ileak=1n sample 5 | at most 2 % |
| SI excursion at 10 fC | 4.09 mV | ff_hot ileak=1n sample 9 | at most 5 mV |
| VREF against IN, sigma | 2.51 mV | ss_hot, sigma of 30 samples | at most 3 mV |
| Baseline shift, 0 to 1 nA | 11.91 mV | ss_hot sample 5 | stretch, at most 15 mV |

### 4.3 Discriminator over the corners

The discriminator figures of the sign-off run are given below, at the nominal pins (ITHR and IBDISC 1 uA), on the pixel with the electrode estimate on IN. The firing charge is the charge of the standard pulse at which HIT first fires, found by bisection to within 0.008 fC. The idle margin is the distance of the comparator input t1 - t2 from its trip point at idle, in units of its excursion for the pulse at the firing charge. The delay runs from OUT passing the amplitude of the firing-charge pulse to HIT at half VDDD, for a pulse of twice the firing charge. The drag is the shift of the firing charge of a 0.5 fC probe after six 10 fC pulses at 100 kHz, taken from the peak of t1 - t2. The step rows count HIT pulses while the leakage steps from 0 to 1 nA (ITHR 0.4 uA) or 2 nA (ITHR 1 uA) in 1 us with no charge, and for a 1 fC pulse 40 us after the step.

| Figure | tt | ss_cold | ss_hot | ff_cold | ff_hot | Limit |
|---|---|---|---|---|---|---|
| Firing charge, 0 nA (fC) | 0.454 | 0.477 | 0.540 | 0.391 | 0.446 | 0.4 to 0.6 at tt, 0.3 to 0.75 |
| Firing charge, 1 nA (fC) | 0.454 | 0.477 | 0.548 | 0.391 | 0.446 | 0.3 to 0.75 |
| Change from 0 to 1 nA (fC) | 0.000 | 0.000 | 0.008 | 0.000 | 0.000 | at most 0.05 |
| Change from 0 to 5 nA (fC) | 0.008 | 0.000 | 0.023 | 0.008 | 0.008 | at most 0.05 |
| Idle margin (Vth) | 1.001 | 1.009 | 0.999 | 1.033 | 1.019 | at least 0.8 |
| Delay at twice the firing charge (ns) | 37.6 | 42.7 | 44.4 | 34.1 | 34.9 | at most 50 |
| Drag, 10 fC at 100 kHz (fC) | 0.013 | 0.005 | 0.003 | 0.011 | 0.012 | at most 0.05 |
| HIT pulses per event, 1 to 50 fC, 0 and 1 nA | 1 | 1 | 1 | 1 | 1 | exactly 1 |
| HIT pulses for a leakage step | 1 | 1 | 1 | 1 | 1 | at most 1 |
| HIT pulses for 1 fC after the step | 1 | 1 | 1 | 1 | 1 | at least 1 |
| Pixel start-up, IFB 1 uA (us) | 165.0 | 185.1 | 148.5 | 163.0 | 134.4 | at most 500 |

The change with leakage is one bisection step or none, so the threshold follows the baseline to within the search's resolution. A threshold held at a fixed voltage would rise by the baseline shift over the gain, 0.36 fC per nA at tt (section 8). The pixel start-up runs the supplies and every pin up in 10 us and holds the channel's criteria (OUT within 2 mV and CSAOUT within 5 mV of the operating point), VBL within 1 mV of its operating point and HIT low to the end of the 1 ms run. After a leakage step HIT stays high for 9.3 to 18.3 us over the corners while the loop follows the new baseline (`disc_step`, corner runs of the discriminator's own design).

The firing charge against ITHR at tt is listed below (disc_range testbench of the sign-off run).

| ITHR (uA) | 0.4 | 4 | Limit |
|---|---|---|---|
| Firing charge (fC) | 0.173 | 2.054 | at most 0.22 at 0.4 uA, at least 1.8 at 4 uA |

The firing charge rises by at least 0.278 fC from each ITHR step to the next (0.4, 1, 2 and 4 uA).

### 4.4 Discriminator mismatch

Thirty fixed-seed mismatch samples of the whole pixel run at tt and at ss_hot, where the threshold's spread in fC is widest, in the sign-off run. There is no trim.

| Figure | tt | ss_hot | Limit |
|---|---|---|---|
| Firing charge, sigma (fC) | 0.0327 | 0.0360 | at most 0.04 |
| Idle margin, lowest sample (Vth) | 0.950 | 0.927 | at least 0.8 |

The comparator's idle input t2 - t1 sets the spread. Per sample the firing charge follows it (design notes, section 33), and the offsets of the comparator, the loop and the load chains reach it divided by the preamplifier's gain from OUT to the taps. The preamplifier's own offset is inside the loop and cancelled. The spread depends on OUT's idle level, because the preamplifier's tail sits one lvt Vgs and the degeneration drop below OUT.

### 4.5 Power and supply rejection

The idle power of the pixel at tt and 1.8 V is 528.3 uW, VDD, VDDD and every bias pin together, against at most 530 uW, which keeps 20 uW of the channel's 550 uW for the drawn pixel's wiring and the column's bias copies (pixel_power testbench of the sign-off run). The channel takes 501.2 uW of it, and the discriminator the rest.

The gain from each supply to OUT is read over 10 kHz to 10 MHz with 1 V of AC on one supply source at a time, every supply fed through 1 Ohm and 1 nH, the electrode estimate on IN and 1 nA of leakage (psrr testbench of the sign-off run). The largest values are given below.

| Figure | tt | ss_cold | ss_hot | ff_cold | ff_hot | Limit |
|---|---|---|---|---|---|---|
| VDD to OUT (dB) | -29.8 | -30.6 | -30.8 | -28.2 | -26.8 | at most -20 |
| VDDD to OUT (dB) | -160.4 | -163.3 | -158.4 | -154.0 | -124.5 | at most -40 |

The block split of the same figure is a record, not a row. The `psrr_split` testbench feeds the core, the shaper, the buffer and the discriminator each from its own VDD source (through 1 Ohm and 1 nH, with the electrode estimate on IN), and its largest gains from each source to OUT are given below (`signoff sim signoff/pisfe.toml psrr_split` at each corner on commit 192e95e, core extracted).

| Block (dB) | tt | ss_cold | ss_hot | ff_cold | ff_hot | Budget |
|---|---|---|---|---|---|---|
| Core | -31.5 | -32.0 | -30.6 | -31.1 | -27.8 | -34 |
| Shaper | -36.5 | -33.7 | -35.0 | -35.9 | -35.3 | -30 |
| Buffer | -36.0 | -37.3 | -36.9 | -34.7 | -34.6 | -32 |
| Discriminator | -72.2 | -71.3 | -70.2 | -72.8 | -72.0 | |
| All together | -29.8 | -30.6 | -30.8 | -28.2 | -26.8 | -20 |

The core misses its own share by up to 6.2 dB at ff_hot while the whole pixel meets the row with 6.8 dB to spare, because the shaper and buffer come in below their shares. In the core the fold node rides on VDD, and an NMOS cascode on the input device's drain (30/1 um, lvt, in its own p-well with the body on its source) keeps it off IN. The cascode's gate line is its own, filtered to VSS, so that the fold node's kick through the cascode's gate does not move the sink current. What is left at the fold node (MPF's drain conductance times the fold node's small error against VDD, and the fold node's capacitance to VSS-referenced nets) and the 2.95 fF from vbp to VSS in the extraction set the core's share (design notes, sections 26, 27 and 34). The shaper's cascode gates are filtered from IBSH, and the follower's drain sits under a cascode biased from the IBBUF stack (sections 28, 29 and 33). VDDD feeds only the HIT driver, and its figures come from the driver's capacitances and the 0.03 fF to IN, without well or substrate coupling.

## 5. Design

### 5.1 Input device

The input device is an nfet_01v8_lvt of W/L = 150/0.4 um in eight 18.75 um fingers at 120 uA. It was chosen on the pixel noise testbench, with the electrode estimate of 1.1 pF beside the 1 pF detector on IN, at ff_hot and ss_cold on the schematic, with the VREF copy (1/8 of the width at the same length) changed with it and the shaper tail read at ss_cold in the same sweep. At about 2.5 pF on IN the input device's thermal noise dominates, so a shorter channel wins and width barely matters. 150/0.4 is the quietest device whose copy keeps 7.5 um2 of gate for the VREF match and whose shaper tail keeps 0.11 V at ss_cold (249.5 e- at ff_hot and 184.5 e- at ss_cold on the schematic, against 278.9 and 204.0 e- for the earlier 100/0.7). The sweep of fifteen devices is in `doc/design_notes.md`, section 25, and the earlier sweep at 1 pF in section 10.

An lvt cascode of 30/1 um holds the input device's drain 0.24 to 0.27 V above VSS. Its gate line comes from the IBCSA pin diode through 540 kOhm and a MOS capacitor to VSS of its own, and it sits in its own p-well on deep n-well with the body on its source, so the fold node, which rides on VDD, reaches neither IN nor the sink's bias line. Every filter capacitor of the core other than CF and CPZ is a MOS gate in 2 um fingers contacted on both sides, sized for its value at the bias point. The vbp and vcp filter resistors lie over an n-well on VDD. An antenna diode (diode_pw2nd_05v5, 0.45 x 0.45 um) sits on IN for the electrode plate.

### 5.2 Feedback, mirror and replica

MF is an nfet_01v8_lvt of 0.5/8 um, diode-connected from CSAOUT to FB. Its length of 8 um keeps it in weak inversion from 100 pA to about 2 nA with a low DIBL, and the lvt device needs little gate drive, which keeps CSAOUT low. CF is one MIM unit (cap_mim_m3_1, 6.6 x 6.6 um) with its bottom plate on CSAOUT, a little smaller than the 6.92 um CPZ units, because the gate of MF and the wiring between CSAOUT and FB add to CF alone. With them the effective CF is 91.2 fF (ff_hot) to 117.5 fF (ss_cold) in the model testbench fit.

The mirror divides IFB by 10000 in two stages. A PMOS pair running from the IFB pin, degenerated by res_high_po, sources IFB/100 into a diode of 100 weak-inversion units (nfet_01v8 0.5/16), and one unit of that array sinks Imin from FB while ten units sink 10 Imin from SI. Its block testbench on the schematic reads 100.3 to 101.1 pA at IFB = 1 uA (80 to 120 pA allowed) and 984 to 1022 pA at 10 uA (800 to 1200 pA), and leaves the IFB pin 0.092 V below VDD - 0.3 V at 10 uA at ss_cold. The unit array is drawn in common centroid.

The replica scales MF and CF by N = 10: ten MPZ devices of MF's size and ten CPZ units, with MF drawn among the MPZ units and CF among the CPZ units. The model testbench measures the two ratios on the extracted core (`signoff sim signoff/pisfe.toml model` at tt, ss_cold and ff_hot on the circuit of commit 192e95e). The current ratio is 10.47, 10.64 and 10.29, and the capacitance ratio 10.66, 10.61 and 10.68, so the two agree within 1.8 % at tt and 0.3 % at ss_cold but differ by 3.8 % at ff_hot, against the 2 % aimed at. The ratios move in opposite directions over the corners, and this stays listed in signoff/pending. The slow tail it leaves is held by the pole-zero tail row (section 4.1).

### 5.3 Shaper and buffer

The shaper OTA has an nfet_01v8_lvt pair of 800/0.35 um on a tail of nineteen 80/1 units (about 80 uA), NMOS cascodes and a PMOS mirror load. The cascode gates sit behind about 400 kOhm and 0.7 pF to VSS, so the mirror node's supply ripple does not reach them through MC2's gate capacitance, and the mirror load is 80/1 so that MC2 stays saturated at ss_cold. R2 (six res_high_po segments of 146 um) and C2 (one 7.19 um MIM unit, 108 fF) feed ota_out back to SI. A lift sink degenerated by four R2 segments sets the ota_out level. R3 (about 430 kOhm) and C3 (0.25 pF) form the low-pass. The model testbench fits the shaper as a pole pair of 121.2 ns and Q = 0.518 at tt (95.9 to 151.4 ns over the corners) with a third pole of 4.6 to 6.6 ns (section 9.2). The follower is an nfet_01v8 of 200/0.15 um in twenty fingers with its body on OUT in its own p-well on deep n-well, and five 8/2 units sink 10 uA from OUT. Its drain is held by an nfet_01v8_lvt cascode of 160/0.5 um, body on its source, whose gate is one lvt Vgs above the sink gate in the IBBUF stack, filtered to VSS by about 400 kOhm and 0.7 pF, so the follower's drain conductance no longer carries VDD to OUT and the cascode costs no current.

### 5.4 Node headroom at 1.8 V

The next table gives the idle level of each node at tt and 1.8 V, and what limits its swing. The idle levels of CSAOUT, ota_out, SHOUT and OUT come from the DC operating point of the model testbench at tt on the extracted core (ota_out and SHOUT are equal at DC). IN, VREF, the fold node, the tail and the ota_out swing come from the block testbenches `block_csa` and `block_shaper` on the schematic (`signoff sim signoff/pisfe.toml block_csa --corner tt`, and the same for block_shaper and for ss_cold), whose shaper runs with a fixed VREF of 0.55 V.

| Node | Idle at tt | Swing at 10 fC | Limit and margin |
|---|---|---|---|
| IN, VREF, SI | 0.534 V | SI moves 3.9 mV | VREF within 0.23 mV of IN at every corner |
| fold | 1.607 V (193 mV below VDD) | | fold source Vsd about 0.14 V above 50 mV across its degeneration |
| CSAOUT | 0.915 V | +89 mV | 509 mV of fold cascode headroom left at the peak at tt, 289 mV at ss_cold with IFB 10 uA and 1 nA |
| shaper tail | 0.136 V | | 0.089 V at ss_cold in the block testbench, 0.110 V in the channel with its own VREF |
| ota_out | 1.143 V | down to 0.70 V | OTA output saturates near 0.12 V |
| SHOUT | 1.143 V | down to about 0.89 V | follows ota_out through R3 C3 |
| OUT | 0.650 V | down to 0.402 V | sink saturated above 0.2 V, 0.316 V lowest (ff_hot, IBSH 4 uA) |
| IFB at 10 uA | 1.226 V | | 0.274 V below VDD - 0.3 V at tt, 0.092 V at ss_cold |

### 5.5 Discriminator

The preamplifier is an nfet_01v8_lvt pair of 10/0.5 um on a 6 uA tail, each source degenerated by 3.7 kOhm, with OUT on one gate and the held level VBL on the other. PMOS sources feed each drain with 4 uA, 1 uA more than the pair's half, and the surplus returns through a chain of 200 kOhm (d to t) and 200 kOhm (t to cm) to a diode node cm near 0.7 V. The baseline loop nulls the drain nodes d1 and d2, which puts the preamplifier's own offset inside the loop. The comparator reads the taps t1 and t2. The threshold current, 0.4 ITHR out of t1 and 0.4 ITHR into t2, is seen whole by the comparator and half by the loop, so the comparator input idles at about 82 mV (tt) from its trip point and trips when OUT falls by the threshold below its held level. Splitting the current between the taps keeps their common level still over the ITHR range.

The loop is a three-mirror OTA at about 3 nA on a 10 pF hold capacitor, with a small-signal time constant of 11 to 22 us over the corners (the model fit in section 9.5). While HIT is high and for about 3 us after it, its output is steered into OUT, which sits near VBL, so a pulse can neither drag VBL nor leave a memory in the loop's nA mirrors. A timer ends a freeze after about 10 us, so a real step of the baseline larger than the threshold is still tracked. When OUT stands more than a few mV above VBL, as after power-up, a catch-up path adds 100 nA into VBL. Once the freeze's timer has run out and until the hold ends, a 30 nA tail is added to the loop, so the loop follows a baseline step larger than the threshold (a leakage step of 1 nA at ITHR 0.4 uA, or 2 nA at 1 uA) in a few us, and the step ends in one HIT pulse (disc_step testbench).

The comparator is an nfet_01v8_lvt pair of 4/1 um on a 3 uA tail with a PMOS mirror load. Its output drives a PMOS common-source stage and an inverter in the VDD domain, and the HIT driver (1 and 2 um at L = 0.15 um) runs from VDDD and VSSD. While tripped, a current of 0.1 ITHR plus 0.5 uA from IBDISC is held on the comparator's output as hysteresis, about 3 mV at OUT at tt, so a slow crossing does not chatter on the 1.3 mV that each HIT edge puts on OUT through its 0.03 fF to IN. The idle levels at tt with 1 nA of leakage are t1 0.881 V, t2 0.963 V, OUT 0.641 V and VBL 0.651 V (`doc/noise_hits.md`).

## 6. Noise

The noise testbenches integrate `.noise` at OUT and divide it by the 1 fC pulse amplitude. `noise` runs the channel with the 1 pF detector, and `noise_pixel` the pixel, whose pisfe_pixel carries the electrode's 1.1 pF on IN. Both also print the ENC of each group of sources, which add in quadrature to the total. The MOS filter capacitors are simulated as transistors, so the noise of their channels is in the bias group. The tables below give them from the sign-off run, extracted, with 1 nA of leakage.

| Channel, 1 pF (e- rms) | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| Input device and antenna diode | 79.3 | 66.4 | 79.8 | 82.7 | 98.9 |
| CSA bias lines, VREF copy and filters | 34.9 | 32.0 | 39.0 | 33.5 | 41.2 |
| Fold source, input cascode and output sink | 55.6 | 46.3 | 54.7 | 59.9 | 70.6 |
| Feedback and mirror | 64.5 | 67.5 | 71.7 | 58.2 | 61.5 |
| Detector 2qI at 1 nA | 42.6 | 45.7 | 46.4 | 39.3 | 39.8 |
| Shaper and buffer | 81.6 | 79.6 | 90.6 | 77.8 | 87.3 |
| Total | 152.4 | 143.4 | 162.5 | 150.1 | 171.6 |

| Pixel, 1 pF and electrode (e- rms) | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| Input device and antenna diode | 132.0 | 110.9 | 133.3 | 137.2 | 163.9 |
| CSA bias lines, VREF copy and filters | 54.9 | 49.0 | 60.6 | 53.3 | 66.3 |
| Fold source, input cascode and output sink | 90.0 | 75.2 | 89.0 | 96.6 | 113.6 |
| Feedback and mirror | 64.6 | 67.6 | 71.8 | 58.3 | 61.7 |
| Detector 2qI at 1 nA | 42.7 | 45.8 | 46.5 | 39.3 | 39.9 |
| Shaper and buffer | 81.5 | 79.5 | 90.5 | 77.8 | 87.4 |
| Discriminator | 2.4 | 2.4 | 2.7 | 2.3 | 2.5 |
| Total | 202.9 | 182.6 | 211.8 | 204.9 | 239.2 |

The pixel meets the specification's 300 e- at every corner and the 260 e- goal with 20.8 e- to spare at ff_hot. The electrode raises the noise gain of every core source, so the groups of the input device, the fold and the bias lines grow by about 60 %, while the feedback, detector and shaper groups stay. Note that ngspice's devices are silent in a transient, so these are the figures of the small-signal noise analysis at the operating point.

The ENC against the detector capacitance in `doc/enc_cdet.md` (`make enc-cdet`) and its figure in section 8 come from the earlier core with the 100/0.7 input device and no input cascode, and were not run again. On that core it rose by about 57 e- per pF at tt.

The rate of noise hits at the nominal threshold is an estimate from `.noise`, not a count (`make noise-hits`, `doc/noise_hits.md`). At tt the comparator input idles 82.1 mV from its trip point against 4.33 mV rms of noise, so Rice's formula f0 exp(-m^2 / (2 sigma^2)), with a mean upcrossing frequency f0 of 32 MHz, gives about 2e-71 crossings per second, none in practice. The estimate is small-signal and leaves out the comparator's second stage and its hysteresis.

## 7. Layout

The core (pisfe_core) is drawn by `layout/pisfe_core.py`, a klayout.db script that places the kit's Magic device cells from tables of sizes, one routine for each kind of structure (MOS rows, the interdigitated input row, the cascodes in deep n-well, MOS capacitor banks, filter resistor lines, the feedback array and the mirror array), joined by fixed channels and spines. The input fingers are interdigitated with the VREF copy and dummies, the antenna diode sits beside them on IN, the mirror's unit array is common centroid, MF sits among the MPZ units and CF among the CPZ units, and guard rings surround each group. The input cascode and its copy each sit in a p-well on deep n-well whose n-tap is on vcas. The vbp capacitor bank lies beside the fold-source row inside an n-well on VDD, with a vbp line of about 35 um. IN and SI run on met3 and met4, and a met2 shield at VSS covers 75 % of the core, kept 1.2 um off IN, the fold node and the PMOS bias lines and 6.5 um off vbp. The only MIM are CF and the ten CPZ units.

The core measures 300.0 x 150.0 um, the share of the 300 x 300 um pixel tile under its electrode, with IN on met3 at the top edge. In its own configuration (`signoff run signoff/pisfe_core.toml` inside `.ci/run` on commit 192e95e) it has no DRC error in the kit's KLayout deck or in Magic's full rules, matches its schematic in LVS (59 devices and 33 nets after the merging of parallel fingers), and gives a charge amplifier phase margin of 83.7 to 84.6 deg with 1 pF attached and SI held at VREF. `layout/coupling.py` reads the largest coupling of a net from Magic's extraction. On the extraction of that commit vbp has 2.95 fF to VSS, 17.9 fF to fsrc and 16.0 fF to fold (the fold source's own gate fringes), IN has 17.05 fF to VSS and 0.50 fF to VDD, and the fold node 3.5 fF to VSS. What remains of the shield and of the vbp budget is listed in signoff/pending. The shaper, the buffer and the discriminator are not drawn.

![Core layout](pisfe_core_layout.png)

## 8. Curves

The pulse shapes below come from the pulse testbench of the sign-off run at tt, extracted.

![Pulse shapes](pulse_shapes.png)

The gain and the ENC over the corners come from the sign-off run, extracted.

![Gain and ENC over the corners](gain_enc_corners.png)

The tail after 10 fC against the leakage comes from the model at tt (section 9), fitted on the earlier core and not redrawn.

![Tail against leakage](tail_leakage.png)

The firing charge against ITHR comes from the disc_range testbench of the sign-off run at tt, schematic discriminator with the core extracted.

![Firing charge against ITHR](disc_threshold_ithr.png)

The firing charge against leakage comes from the disc testbench of the sign-off run at every corner. The fixed-voltage line beside it is computed from the baseline shift and the gain of the same run, not simulated.

![Firing charge against leakage](disc_threshold_leakage.png)

The supply rejection comes from the psrr testbench of the sign-off run at every corner.

![Supply rejection](psrr.png)

The ENC against the detector capacitance comes from `make enc-cdet` at tt on the earlier core, extracted, and was not run again (section 6).

![ENC against detector capacitance](enc_cdet.png)

## 9. Model

### 9.1 Equations

`model/pisfe_channel.sv` is a real-number SystemVerilog model of the channel for chip-level simulation. Its inputs are the charge drawn from IN since time zero (q_in) and the leakage (i_leak), its outputs CSAOUT, SHOUT and OUT, and its bias pin currents are module parameters. It steps at a fixed 0.5 ns and integrates the following, with v the gate-source voltage of MF above its level at Imin.

| Stage | Equation |
|---|---|
| Charge amplifier rise | tau_csa di/dt = (dq_in/dt + i_leak) - i |
| Integration on CF, weak-inversion law of MF | CF dv/dt = Imin + i - Imin exp(v / n UT), with Imin = IFB x imin/ifb of the file |
| Replica into SI | tau_si di_si/dt = N_ac CF dv/dt + N_dc (Imin exp(v / n UT) - Imin) - i_si |
| Shaper third pole | tau_3 di_sh/dt = i_si - i_sh |
| Shaper pole pair | tau^2 y'' + (tau / Q) y' + y = -R2 i_sh, y clamped to the SHOUT limits |
| Follower | OUT = OUT_idle + A_buf y, not below OUT_low |

The law of MF is integrated exactly over each step (exp(-v / n UT) is linear in time for a constant current), and the shaper's pole pair by the trapezoidal rule. For an ideal CR-RC shaper tau^2 = R2 C2 R3 C3 and tau / Q = R2 C2 + R3 C3. The OTA's finite bandwidth and the R3 C3 load move Q from 0.5, so the pair is fitted as one section. Above the pair the shaper's response falls off faster, through a third pole near 24 to 35 MHz (tau_3 of 4.6 to 6.6 ns over the corners), which the model carries as a lag on the SI current.

### 9.2 Parameters and agreement

The parameters come from the `model` command testbench (`benches/model.py`), which runs at each corner in the sign-off. It simulates the cells of the channel, with the core extracted, in one ngspice deck: a DC sweep of the leakage from 0 to 5 nA fits Imin and n UT, an AC run from the input current fits CF and tau_csa (from CSAOUT) and N_dc, N_ac and tau_si (from the current at SI), and a DC sweep of a current into SI gives the saturation limits. The shaper's R2 is its transimpedance at 10 Hz. Its tau, Q and tau_3 are fitted to SHOUT over the SI current from 0.1 to 3 MHz by least squares on the error relative to the response, with tau_3 searched on a log grid from 10 ps to 30 ns. The testbench writes the parameter file and builds the model under Verilator. It then runs the standard 5 fC pulse on the model and on the transistors and prints the error of the model's peak (row model_peak). Last, it runs 0.5, 1, 2, 5 and 10 fC at 0 and 1 nA of leakage on both and prints the largest error (row model_peak_sweep, at most 3 %). The table below comes from `signoff sim signoff/pisfe.toml model` at each corner on commit 82539f9, with the core extracted and the shaper, buffer and discriminator on the schematic.

| Figure | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| Imin (pA) | 252.2 | 266.0 | 247.6 | 256.0 | 239.5 |
| n UT (mV) | 38.7 | 36.7 | 43.0 | 36.1 | 42.6 |
| CF (fF) | 103.8 | 117.5 | 117.3 | 91.4 | 91.2 |
| tau_csa (ns) | 9.3 | 8.7 | 10.0 | 8.9 | 10.3 |
| N_dc | 10.47 | 10.64 | 10.46 | 10.46 | 10.29 |
| N_ac | 10.66 | 10.61 | 10.59 | 10.70 | 10.68 |
| tau_si (ns) | 4.2 | 4.6 | 5.2 | 3.5 | 4.1 |
| R2 (kOhm) | 874.5 | 950.7 | 985.7 | 761.8 | 789.7 |
| tau (ns) | 121.2 | 145.5 | 151.4 | 95.9 | 99.9 |
| Q | 0.518 | 0.512 | 0.514 | 0.523 | 0.527 |
| tau_3 (ns) | 5.50 | 5.78 | 6.60 | 4.59 | 5.34 |
| A_buf | 0.932 | 0.941 | 0.940 | 0.909 | 0.915 |
| Peak at 5 fC, model (mV) | 122.17 | 113.36 | 113.43 | 127.34 | 128.70 |
| Peak at 5 fC, transistors (mV) | 123.75 | 114.96 | 115.06 | 129.63 | 130.67 |
| Peak error at 5 fC (%) | 1.28 | 1.39 | 1.42 | 1.77 | 1.51 |
| Peaking, model / transistors (ns) | 204.0 / 208.0 | 229.0 / 233.0 | 238.0 / 243.0 | 174.5 / 178.0 | 182.0 / 186.0 |
| Largest peak error, 0.5 to 10 fC, 0 and 1 nA (%) | -1.83 | -1.80 | -1.79 | -2.77 | -2.28 |

The model's peak lies 1.28 to 1.77 % below the transistors' at 5 fC and up to 2.77 % below at 10 fC (ff_cold, no leakage), against at most 3 %; at every corner the largest error of the range is at 10 fC without leakage. The model is linear from SHOUT to OUT, with the follower's gain A_buf taken at the idle point, while on the transistors the gain from SHOUT to OUT grows with the downward swing, so the error grows with the charge, most at the fast corners, where A_buf is lowest. At ff_cold the model's SHOUT peak lies 0.33 % below the transistors' at 0.5 fC and 0.76 % below at 10 fC, and its OUT peak 0.47 and 2.80 % below (a separate run of the same ten pulses at tt, ss_hot and ff_cold outside the testbench, with ngspice at its default options; at 0.5 fC OUT lies 0.55 % below at tt and 0.90 % below at ss_hot). The fitted Imin (240 to 266 pA) lies 20 to 33 % above the 200 pA that the mirror's block testbench reads at IFB = 2 uA, because the law with one slope is fitted over 0 to 5 nA, where MF leaves weak inversion at the top. The law is an effective one and serves the model's range of leakage. The model's baseline shift at 1 nA, A_buf R2 N_dc x 1 nA, is 8.53 mV at tt.

### 9.3 Time step and testbench

The self-checking Verilator testbench `model/tb_pisfe_channel.sv`, run by `tests/test_model.py` in CI and by `make model-test`, drives the model with a parameter file of round numbers (`tests/cases/model_params_known.txt`) and compares it with closed-form answers: a charge step gives Q/CF at CSAOUT, a constant leakage moves CSAOUT by n UT ln(1 + I/Imin) and OUT by -A_buf R2 N_dc I and then stays put, an instant charge and the standard pulse peak at their analytic times and amplitudes, and zero input gives zero excursion. The same testbench runs the standard pulse at steps of 0.5 and 0.05 ns and requires their peaks to agree within 0.01 % (1.4e-5 % with the known file, 2.3e-4 % with the parameters of tt, `tests/cases/model_params_tt.txt`, written by the model testbench on commit 82539f9). `tests/test_model.py` also runs the standard pulse with the known file and a shaper third pole of 20 ns, and requires SHOUT's peak within 0.05 % of the convolution of the test current with the three poles, computed by FFT (the 20 ns pole lowers that peak by 3.7 %). Garbled parameter files (text for a number, trailing text, a missing, unknown, repeated, infinite or negative entry, idle levels outside the limits, another bias, an empty file) must be refused, and are.

### 9.4 Records

Sweeps too long for the sign-off run on the model as make targets, with one transistor point each. Their results are in `doc/model_records.md`, which `make records` writes.

The records below were made by `make records` at tt on commit 82539f9. Each gives one point on the transistors (extracted core) beside the model.

| Record | Model | Transistors |
|---|---|---|
| Gain, line fit from 0.5 to 10 fC | 24.43 mV/fC, largest deviation 0.005 % | |
| Peak at 20 fC against four times the 5 fC peak | -0.13 % | +0.28 % |
| Baseline shift, 0 to 5 nA | -42.66 mV | -42.26 mV |
| Peak change at 5 fC, 0 to 5 nA | -0.35 % | -0.93 % |
| Amplitude error, 5 fC at 1 MHz, against the baseline before the train | -0.49 % | -1.57 % |
| Baseline shift, 5 fC at 1 MHz | -0.29 mV | +0.29 mV |
| OUT back within 1 mV after 30 fC | 1.11 us | 1.90 us |
| OUT back within 1 mV after 50 fC | 1.11 us | 2.04 us |
| CSAOUT peak at 50 fC | 273 mV | 315 mV |

On the model the pile-up error passes 1 % near 1.05 MHz and 5 % near 1.53 MHz, measured against the baseline before the train. The model's gain falls by 0.35 % from 0 to 5 nA and the transistors' by 0.93 %. The model weights the charge that MF carries by N_dc (10.47) and the charge that CF carries by N_ac (10.66), while the transistors' current ratio also falls with the current (10.46 for the first 0.25 nA and 10.35 on average up to 5 nA, in the DC sweep of the model testbench at tt). From 5 to 20 fC the model's peak grows 0.13 % less than in proportion and the transistors' 0.28 % more. The model's shaper saturates at its DC limits and it has no other overload behaviour, so after 30 and 50 fC OUT comes back within 1 mV about 0.8 to 0.9 us before the transistors', which undershoot by 3.2 and 4.6 mV near 1.2 us where the model undershoots by about 0.55 mV. These differences are recorded, not corrected, and the model should not be used for overload timing closer than 1 us.

### 9.5 Discriminator

`model/pisfe_disc.sv` models the discriminator at the same fixed step, and `model/pisfe_pixel.sv` joins it to the channel model. Its equations are listed below, with x the excursion of OUT below the held level and H the held level.

| Part | Equation |
|---|---|
| Held level | dH/dt = S tanh((OUT - H) / (S tau_loop)), S = slew_up above and slew_down below, not while frozen |
| Freeze | while HIT is high and for hold_after after it, ended after freeze_max |
| Catch-up | adds up to slew_catch to dH/dt as OUT - H rises from catch_level to catch_level + catch_span |
| Preamplifier | tau_preamp dx_p/dt = (H - OUT) - x_p |
| Comparator | trips when x_p passes v_trip, releases below v_release, both in proportion to ITHR |
| HIT | follows the comparator after delay_rise and delay_fall |

The model testbench fits these from runs of pisfe_disc alone at the same corner, with OUT driven through 3 kOhm and 0.5 pF: a slow ramp of OUT for the trip and release levels and the freeze timer, steps of OUT for the slews and the catch-up, an AC run for the loop and the preamplifier, and a fast pulse for the logic delays. It then searches the firing charge of the standard pulse on the model and on the pixel (ITHR 1 uA, no leakage). Its figures in the same model testbench runs as section 9.2 (commit 82539f9) are listed below.

| Figure | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| v_trip (mV) | 10.64 | 10.50 | 12.00 | 9.62 | 10.94 |
| v_release (mV) | 7.96 | 7.86 | 9.06 | 6.93 | 7.67 |
| tau_preamp (ns) | 18.6 | 22.2 | 22.7 | 15.5 | 16.0 |
| delay_rise / delay_fall (ns) | 16.9 / 21.2 | 18.7 / 20.4 | 18.9 / 21.0 | 15.5 / 21.8 | 16.6 / 24.0 |
| tau_loop (us) | 15.1 | 16.2 | 22.4 | 10.9 | 15.5 |
| slew_down / slew_up (mV/us) | 0.28 / 0.17 | 0.22 / 0.13 | 0.20 / 0.09 | 0.39 / 0.27 | 0.36 / 0.21 |
| hold_after (us) | 2.7 | 3.5 | 3.4 | 2.1 | 2.2 |
| freeze_max (us) | 10.4 | 14.1 | 13.4 | 7.5 | 7.6 |
| Firing charge, model (fC) | 0.442 | 0.470 | 0.536 | 0.384 | 0.431 |
| Firing charge, transistors (fC) | 0.446 | 0.475 | 0.541 | 0.398 | 0.445 |
| Difference (fC) | 0.005 | 0.005 | 0.005 | 0.014 | 0.014 |
| HIT delay at twice the firing charge, model / transistors (ns) | 34.5 / 38.5 | 39.9 / 42.9 | 40.7 / 44.2 | 29.8 / 32.7 | 31.9 / 34.4 |

The model fires 0.005 fC low at tt and the slow corners and 0.014 fC low at the fast corners, against at most 0.03 fC. The transistor search in this testbench brackets the model's charge and steps by about 0.009 fC, so the difference comes out as an odd multiple of half a step (0.0047 fC). The fitted release lies 2.6 to 3.3 mV below the trip, the comparator's hysteresis while HIT is held, and the comparator's slower release makes HIT last longer on a real pulse. The model's loop is first order with slew limits, and the transistor loop's nA mirrors add a lag of about 1 us that the model leaves out, so the model should not be used for the held level's response to fast steps. The Verilator testbench checks the discriminator against closed-form answers with a parameter file of round numbers (`tests/cases/disc_params_known.txt`): HIT fires 3 % above the closed-form firing charge and not 3 % below it, at two ITHR settings and with 10 nA of leakage, exactly once per event at twice the threshold, 10, 50 and 1000 fC, with its delays, the held level's relaxation, the freeze and the catch-up.

## 10. Use in a pixel array

Each bias pin is the gate-drain node of an NMOS diode, so the pins of different channels must not be tied together. An array distributes each bias as one current per channel, for example from PMOS mirror outputs of a column bias generator. A channel draws 19 uA through its four pins at the nominal setting, and these currents are part of the 502 uW. The gain depends little on IBSH (22.52 to 27.01 mV/fC over 4 to 6 uA across the corners), and IFB sets the return time and the noise of the feedback, not the gain.

ITHR and IBDISC are diode inputs like the channel's pins. HIT is a full-swing output on VDDD and VSSD and can drive a 0.3 pF column line. The 0.03 fF from HIT to IN that the pixel carries is a budget for the drawn pixel, where HIT and any column line must run in the gaps between electrodes or under a grounded shield.

The feedback carries Imin plus the leakage, so leakage beyond 1 nA is absorbed without a setting change. The baseline at OUT then moves by A_buf R2 N_dc per unit of leakage, 8.5 mV/nA at tt (model parameters, section 9.2), which the discriminator's held level follows, so the firing charge moves by 0.016 fC at most from 0 to 5 nA (section 4.3). A step of the baseline faster than the loop can follow (0.2 to 0.4 mV/us down) and larger than the threshold holds HIT high until the loop catches up, about 80 us for 30 mV. The detector's 2qI noise grows as the square root of the leakage (41.5 e- at 1 nA at tt), and the lowest OUT at 10 fC falls by the baseline shift. The model records (section 9.4) give the gain, peaking and baseline to 5 nA.

Mismatch leaves an OUT offset of 3.93 mV sigma and a gain spread of 24.46 to 25.05 mV/fC over the 30 samples at tt (section 4.2), with no trim. The discriminator follows the offset, and the firing charge spreads by 0.032 fC sigma at tt (section 4.4).

## 11. Verification

Two sign-off configurations hold the pixel and the channel's drawn core against the locked limits, and `make test` runs both with the unit tests. Four faults are planted, each a patch that signoff applies to a copy of the project. The three circuit faults are entries of the pixel configuration (the C3 fault twice, once for each row), and the layout fault belongs to the core configuration. Each was caught in `.ci/run` on commit 8aaa1e8, by the row and with the worst figure given below: the circuit rows on the extracted core with the shaper, buffer and discriminator on the schematic, the three circuit patches changing only the shaper's or the discriminator's schematic; the model's gain row on the model fitted to the patched copy; and LVS on the patched layout.

| Fault | Patch | Caught by |
|---|---|---|
| Nine of nineteen OTA tail units | `tests/faults/shaper_tail_units.patch` | SI excursion row, 5 of 5 corners (7.62 mV at ff_hot, at most 5 mV) |
| C3 as four units instead of one | `tests/faults/shaper_c3_units.patch` | gain row, 10 of 10 cases (10.69 mV/fC at ss_hot, 1 nA), and the model's gain row, 5 of 5 corners (10.58 mV/fC at ss_hot), at least 20 mV/fC |
| One input finger's drain open in the layout | `tests/faults/input_finger_open.patch` | LVS of the core (nine nfet_01v8_lvt devices in the layout against eight after merging, and an unmatched net) |
| Comparator tail of the discriminator as two units instead of six | `tests/faults/disc_comparator_tail.patch` | delay row, 2 of 5 corners (56.2 ns at ss_hot, at most 50 ns) |

The C3 fault lowers the model's fitted tau to 169 ns and its gain to 12.69 mV/fC at ff_cold (from 96 ns and 25.47 mV/fC) in `signoff sim signoff/pisfe.toml model` on a patched copy of commit 82539f9. In `.ci/run` on commit 8aaa1e8, in a clean clone with an empty HOME, the pixel configuration ended in SIGNOFF PASS (50 of 50 rows, 4 of 4 fault entries) and so did the core configuration. `signoff/pending` lists what the sign-off does not judge: the drawn pixel and the column, not built yet, and three figures of the drawn core not yet met (the shield and the vbp coupling, the replica's ratio and IN's coupling to VDD; sections 5.2 and 7). Not run: antenna rules, which the sign-off does not check, the channel and pixel testbenches at the crossed corners (the block testbenches of the channel were, in `doc/crossed_corners.md`), the discriminator at other IBDISC or ITHR settings than those named (the ITHR range at tt only), leakage steps on the transistors, and mismatch of layout effects other than capacitance. The discriminator is not drawn, so none of its figures include layout.
