# pisfe block testbenches at crossed corners

The five sign-off corners move the process, the resistors and the capacitors together, and tie the slow process to 1.71 V and the fast one to 1.89 V. Six further corners inside the specified range (1.71 to 1.89 V, 0 to 70 C) cross these pairings. The three block testbenches were run once at each of them on the schematic of the cells of commit 72ff866, which carries the 800/0.35 shaper OTA pair of commit 8480381. The first run of this record was made on commit 195664c with a 400/0.35 pair, and section 4 compares the two. Every figure below comes from the schematic.

## 1. Runs

The crossings are described in `benches/crossings.toml` (kind models, kit sky130, the five leaf cells of `signoff/pisfe.toml` and its three block testbenches). It is kept outside `signoff/`, so CI never runs it. It holds no [[spec]] rows and no locked include, and signoff accepts it as it is (`signoff validate benches/crossings.toml` reads it as valid). `signoff sim` runs it without the `[models] no_liberty` key as well, and the key is kept with its reason so that the file stays a complete configuration of kind models.

All figures were made by one command from the project root:

    make -j2 crossings

The target runs `signoff sim benches/crossings.toml BENCH --corner CROSSING` once for each testbench and crossing, 18 runs, with at most two at once. Each run keeps its figures in `build/crossings/BENCH.CROSSING.txt`, signoff's summary in `BENCH.CROSSING.log`, and its deck and ngspice log in `build/crossings/BENCH/CROSSING/`.

The block decks include their schematic cells themselves. The configuration lists all five leaf cells, so signoff replaces those includes with the same files from `cells/`, and each kept deck reads its cells from the `cells.spice` beside it.

The block testbenches keep their conditions. `block_csa` injects 10 fC at IFB 2 uA with no leakage. `block_shaper` holds VREF at a fixed 0.55 V behind an ideal charge amplifier, and its gains stand in for the channel's.

## 2. Corners

The crossings are given in the table below.

| Crossing      | Process | res     | cap     | VDD    | Temperature |
|---------------|---------|---------|---------|--------|-------------|
| ss_lowrc_cold | ss      | low     | low     | 1.71 V | 0 C         |
| ff_highrc_hot | ff      | high    | high    | 1.71 V | 70 C        |
| sf_cold       | sf      | typical | typical | 1.71 V | 0 C         |
| sf_hot        | sf      | typical | typical | 1.71 V | 70 C        |
| fs_cold       | fs      | typical | typical | 1.71 V | 0 C         |
| fs_hot        | fs      | typical | typical | 1.71 V | 70 C        |

Note that the kit's fs corner raises the NMOS thresholds (vth0 of nfet_01v8 and nfet_01v8_lvt) by 27 mV, more than its ss corner does (15 and 19 mV), while sf lowers them by 27 mV. fs_cold is thus the slowest NMOS corner of all, locked or crossed, which the IN level of `block_csa` confirms (0.580 V at fs_cold against 0.572 V at ss_lowrc_cold).

## 3. Results

All 18 runs completed. The operating points of `block_csa` at ff_highrc_hot and of all six `block_shaper` runs were found through ngspice's dynamic gmin stepping, which reported completion each time, and no measure failed. The `block_csa` and `block_mirror` figures are the same as in the first run, as their cells did not change. The judged figures of the `make -j2 crossings` run follow, block by block, each with its limit.

### 3.1 Charge amplifier

The charge amplifier meets its judged figures at all six crossings, as the table below shows.

| Figure                      | Limit        | ss_lowrc_cold | ff_highrc_hot | sf_cold   | sf_hot    | fs_cold   | fs_hot    |
|-----------------------------|--------------|---------------|---------------|-----------|-----------|-----------|-----------|
| CSAOUT margin at 10 fC (mV) | at least 100 | 330.6 met     | 515.6 met     | 461.6 met | 542.9 met | 304.8 met | 385.4 met |
| VREF - IN (mV)              | -3 to +3     | +0.57 met     | -0.26 met     | -0.84 met | -0.81 met | +1.10 met | +1.07 met |
| Loop phase margin (deg)     | at least 60  | 86.5 met      | 86.6 met      | 86.3 met  | 86.5 met  | 86.6 met  | 86.7 met  |

### 3.2 Feedback mirror

The feedback mirror meets its judged figures at all six crossings, as the table below shows. The IFB pin margin is smallest at sf_cold.

| Figure                      | Limit       | ss_lowrc_cold | ff_highrc_hot | sf_cold   | sf_hot    | fs_cold   | fs_hot    |
|-----------------------------|-------------|---------------|---------------|-----------|-----------|-----------|-----------|
| Imin at IFB 1 uA (pA)       | 80 to 120   | 100.0 met     | 100.9 met     | 98.2 met  | 98.8 met  | 102.6 met | 103.0 met |
| Imin at IFB 10 uA (pA)      | 800 to 1200 | 1018 met      | 986 met       | 997 met   | 1000 met  | 1006 met  | 1008 met  |
| IFB pin margin at 10 uA (V) | at least 0  | 0.164 met     | 0.232 met     | 0.097 met | 0.220 met | 0.175 met | 0.298 met |

### 3.3 Shaper and buffer

The shaper and buffer miss the tail voltage at ss_lowrc_cold and fs_cold and meet the other judged figures, as the table below shows.

| Figure                        | Limit         | ss_lowrc_cold    | ff_highrc_hot | sf_cold   | sf_hot    | fs_cold          | fs_hot    |
|-------------------------------|---------------|------------------|---------------|-----------|-----------|------------------|-----------|
| OTA tail, idle (V)            | at least 0.09 | 0.089 **missed** | 0.195 met     | 0.147 met | 0.206 met | 0.078 **missed** | 0.137 met |
| OTA tail, lowest at 10 fC (V) | at least 0.09 | 0.088 **missed** | 0.195 met     | 0.147 met | 0.205 met | 0.077 **missed** | 0.137 met |
| Peaking at 2 fC (ns)          | 140 to 280    | 152 met          | 229 met       | 183 met   | 191 met   | 185 met          | 190 met   |
| Gain at 1 fC (mV/fC)          | 20 to 30      | 27.21 met        | 23.06 met     | 25.30 met | 25.19 met | 25.33 met        | 25.38 met |
| Gain at 2 fC (mV/fC)          | 20 to 30      | 27.24 met        | 23.07 met     | 25.32 met | 25.21 met | 25.36 met        | 25.41 met |
| Gain at 10 fC (mV/fC)         | 20 to 30      | 27.40 met        | 23.17 met     | 25.44 met | 25.30 met | 25.50 met        | 25.54 met |
| SI excursion at 10 fC (mV)    | at most 5     | 4.26 met         | 4.01 met      | 3.67 met  | 4.23 met  | 4.07 met         | 4.59 met  |
| OUT minimum at 10 fC (V)      | at least 0.2  | 0.373 met        | 0.446 met     | 0.406 met | 0.406 met | 0.411 met        | 0.408 met |
| Loop phase margin (deg)       | at least 60   | 82.1 met         | 86.4 met      | 83.2 met  | 87.8 met  | 83.2 met         | 83.7 met  |

The idle tail is 88.8 mV at ss_lowrc_cold and 78.0 mV at fs_cold, 1.2 mV and 12.0 mV short of the limit, and its lowest point during the 10 fC pulse is 88.2 mV and 77.5 mV. The cause is the testbench's fixed VREF of 0.55 V, which lies 22 mV and 31 mV below the charge amplifier's own VREF at these two crossings, together with the large pair Vgs that a slow NMOS needs at 0 C. With the amplifier's VREF the tail is 109.8 mV and 107.3 mV (section 4).

### 3.4 Levels without a limit

The same run printed the levels below, which carry no limit in the block testbenches.

| Figure                            | ss_lowrc_cold | ff_highrc_hot | sf_cold | sf_hot | fs_cold | fs_hot |
|-----------------------------------|---------------|---------------|---------|--------|---------|--------|
| IN level (V)                      | 0.572         | 0.491         | 0.518   | 0.483  | 0.580   | 0.545  |
| VREF (V)                          | 0.572         | 0.491         | 0.518   | 0.482  | 0.581   | 0.546  |
| CSAOUT idle (V)                   | 1.013         | 0.794         | 0.891   | 0.778  | 1.028   | 0.917  |
| Fold source Vsd (mV)              | 169           | 222           | 170     | 200    | 190     | 219    |
| CSAOUT back to 10 % of peak (us)  | 19.1          | 35.8          | 23.0    | 30.3   | 22.9    | 30.1   |
| Imin at IFB 2 uA (pA)             | 201.1         | 200.1         | 197.3   | 198.3  | 203.7   | 204.3  |
| Mirror settling to 2 % (us)       | 124           | 100           | 111     | 102    | 120     | 113    |
| ota_out baseline (V)              | 1.206         | 1.097         | 1.148   | 1.077  | 1.226   | 1.156  |
| OTA pair Vds, lowest at 10 fC (V) | 0.320         | 0.115         | 0.215   | 0.097  | 0.339   | 0.219  |
| Shaper supply current (uA)        | 83.9          | 93.0          | 88.9    | 93.7   | 82.3    | 89.5   |

## 4. OTA tail with the 800 um pair

The OTA tail sits one pair Vgs below VREF. Its nineteen units (XT0 to XT18, nfet_01v8_lvt 80/1) need about 0.09 V to stay in saturation, and at 0 C with a slow NMOS the lvt pair has its highest threshold and needs its largest Vgs. With the pair at 400/0.35 the first run of this record put the tail at 55 mV at fs_cold and 65 mV at ss_lowrc_cold. Commit 8480381 widened XM1 and XM2 to 800/0.35 (nf = 40). The tail units, the cascodes XMC1 and XMC2 and their gate on IBSH were left as they were.

The table below compares the two widths in the block testbench, whose VREF is a fixed 0.55 V. The 800 um columns are the `make -j2 crossings` run. The 400 um columns come from scratch copies of the kept decks, `build/crossings/block_shaper/CROSSING/run.sp`, with XM1 and XM2 set back to 400/0.35 (nf = 20) and run by `ngspice -b` on the same models and cells. They give the same figures as the first run of this record.

| Crossing      | Tail, 400 um (mV) | Tail, 800 um (mV) | SI excursion, 400 um (mV) | SI excursion, 800 um (mV) | Pair Vds lowest at 10 fC, 400 um (V) | Pair Vds lowest at 10 fC, 800 um (V) |
|---------------|-------------------|-------------------|---------------------------|---------------------------|--------------------------------------|--------------------------------------|
| fs_cold       | 55.2              | 78.0              | 4.41                      | 4.07                      | 0.364                                | 0.339                                |
| ss_lowrc_cold | 65.3              | 88.8              | 4.56                      | 4.26                      | 0.345                                | 0.320                                |
| sf_cold       | 122.9             | 147.4             | 3.86                      | 3.67                      | 0.240                                | 0.215                                |
| fs_hot        | 107.8             | 137.5             | 4.83                      | 4.59                      | 0.249                                | 0.219                                |
| sf_hot        | 176.3             | 205.6             | 4.42                      | 4.23                      | 0.126                                | 0.097                                |
| ff_highrc_hot | 165.6             | 195.2             | 4.19                      | 4.01                      | 0.145                                | 0.115                                |

The wider pair raised the tail by 23 to 25 mV at the cold crossings and by 29 to 30 mV at the hot ones. At fs_cold and ss_lowrc_cold this is not enough for the block testbench, which still reads 78.0 mV and 88.8 mV against 0.09 V. The SI excursion at 10 fC fell at every crossing, to 4.07 mV and 4.26 mV at these two, and the loop phase margin rose at every crossing, by 0.5 to 4.0 deg (section 3.3).

The operating points below were taken on scratch copies of the kept decks with the transient and AC analyses replaced by `op` and device prints, run by `ngspice -b` on the same models and cells. The ss_cold and tt rows come from the `block_shaper` decks that `signoff sim` wrote at those two corners for a scratch copy of `benches/crossings.toml` naming the ss_cold and tt corners of `signoff/pisfe.limits.toml`, treated the same way. The ratio gds/Id of one tail unit shows how far it is from saturation. It lies between 0.40 and 0.61 /V wherever the tail is above 0.13 V in these runs.

| Corner        | Tail (mV) | Tail Vds / UT | Tail unit gds/Id (1/V) | OTA tail current (uA) | Pair Vth (V) | Pair Vgs (V) |
|---------------|-----------|---------------|------------------------|-----------------------|--------------|--------------|
| fs_cold       | 78.0      | 3.3           | 1.70                   | 76.5                  | 0.594        | 0.470        |
| ss_lowrc_cold | 88.8      | 3.8           | 1.25                   | 78.0                  | 0.581        | 0.459        |
| ss_cold       | 88.9      | 3.8           | 1.25                   | 78.0                  | 0.581        | 0.459        |
| fs_hot        | 137.5     | 4.6           | 0.59                   | 83.8                  | 0.533        | 0.411        |
| tt            | 135.9     | 5.3           | 0.61                   | 82.9                  | 0.532        | 0.413        |

The pair's Vgs is 23 to 29 mV lower than with the 400 um pair (0.493 V at fs_cold, 0.483 V at ss_lowrc_cold, 0.439 V at tt). At fs_cold the tail units are still partly out of saturation and carry 8 % less than at tt, against 12 % with the 400 um pair. The resistor and capacitor corners play almost no part, because neither VREF nor the pair's Vgs depends on them, and ss_lowrc_cold gives nearly the same tail as the locked ss_cold. The block testbench therefore misses the tail at the locked ss_cold as well (88.9 mV), where no sign-off row judges it. The other OTA devices keep their margins at fs_cold. XMC1 has a Vds of 0.80 V against a Vdsat of 0.05 V, and the PMOS load XM4 a Vsd of 0.48 V against a Vdsat of 0.15 V. The mirror-side cascode XMC2 has 85 mV at ss_lowrc_cold and 132 mV at fs_cold, close to what it had with the 400 um pair (87 mV and 135 mV), and its drain is the diode-connected node of XM3.

The block testbench's VREF of 0.55 V is a stand-in. The table below sets VREF to the charge amplifier's VREF of each crossing, the IN level plus VREF - IN of the `block_csa` runs above, in scratch copies of the kept `block_shaper` decks. The tail unit's gds/Id comes from the operating point as above, and the other columns from the full deck run by `ngspice -b`.

| Crossing      | Amplifier's VREF (V) | Tail (mV) | Tail lowest at 10 fC (mV) | Tail unit gds/Id (1/V) | SI excursion at 10 fC (mV) | Pair Vds lowest at 10 fC (V) |
|---------------|----------------------|-----------|---------------------------|------------------------|----------------------------|------------------------------|
| fs_cold       | 0.581                | 107.3     | 106.7                     | 0.87                   | 4.02                       | 0.309                        |
| ss_lowrc_cold | 0.572                | 109.8     | 109.2                     | 0.83                   | 4.23                       | 0.298                        |
| sf_cold       | 0.518                | 116.6     | 116.0                     | 0.76                   | 3.70                       | 0.246                        |
| fs_hot        | 0.546                | 133.4     | 132.8                     | 0.62                   | 4.60                       | 0.223                        |
| sf_hot        | 0.482                | 141.9     | 141.2                     | 0.57                   | 4.25                       | 0.160                        |
| ff_highrc_hot | 0.491                | 139.4     | 138.9                     | 0.58                   | 4.03                       | 0.171                        |

With the amplifier's VREF the tail meets 0.09 V at every crossing, with 107.3 mV at fs_cold and 109.8 mV at ss_lowrc_cold, as the trial of the 800 um pair in the first run of this record had found. The channel, whose VREF comes from the charge amplifier, is therefore expected to keep the tail above 0.1 V at the cold crossings, although no channel testbench was run at them.

At the hot crossings the pair's own Vds fell by 29 to 30 mV, as that trial had also found. The tail rose while the cascode sources, one cascode Vgs below IBSH, stayed where they were. At the low point of the 10 fC pulse in the block testbench the pair keeps 97 mV at sf_hot, which is 3.3 UT at 70 C, and 115 mV at ff_highrc_hot. A 10 fC transient on scratch copies of the kept decks, saving the device values of XM1, puts its gds/Id at that point at 1.63 /V at sf_hot and 1.23 /V at ff_highrc_hot, against 1.08 /V and 0.92 /V with the 400 um pair. The pair drives ota_out through the cascodes, no limit judges its Vds, and the SI excursion and the loop phase margin at these crossings improved with the change. The cascode gate was not raised with the wider pair and is still the IBSH node. With the amplifier's VREF, which is 0.48 V and 0.49 V at these two crossings, the pair keeps 160 mV and 171 mV at the low point.

## 5. Not run

The following were not run at the crossings:

- The channel testbenches (pulse, noise, baseline, recovery, loop, power, startup). The channel rows (ENC, gain at OUT, nonlinearity, return at IFB 1 uA, CSAOUT margin at IFB 10 uA and 1 nA, start-up, power) are not judged here.
- The charge amplifier at IFB 10 uA or with detector leakage. `block_csa` runs at IFB 2 uA with none.
- The shaper with the charge amplifier's VREF, except in the scratch decks of section 4.
- sf and fs at 1.89 V, and any other combination of process, resistors, capacitors, supply and temperature outside the six crossings.
- Mismatch samples. Each run is the nominal draw with seed 1.
- Extracted layout. The channel's sign-off now runs on the extracted core, but this configuration names no layout, and all figures are from the schematic.
