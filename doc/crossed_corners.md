# pisfe block testbenches at crossed corners

The five sign-off corners move the process, the resistors and the capacitors together, and tie the slow process to 1.71 V and the fast one to 1.89 V. Six further corners inside the specified range (1.71 to 1.89 V, 0 to 70 C) cross these pairings. The three block testbenches were run once at each of them on the schematic of the cells of commit 195664c. Every figure below comes from the schematic.

## 1. Runs

The crossings are described in `benches/crossings.toml` (kind models, kit sky130, the five leaf cells of `signoff/pisfe.toml` and its three block testbenches). It is kept outside `signoff/`, so CI never runs it. It holds no [[spec]] rows and no locked include, and signoff accepts it as it is (`signoff validate benches/crossings.toml` reads it as valid). `signoff sim` runs it without the `[models] no_liberty` key as well, and the key is kept with its reason so that the file stays a complete configuration of kind models.

All figures were made by one command from the project root:

    make -j2 crossings

The target runs `signoff sim benches/crossings.toml BENCH --corner CROSSING` once for each testbench and crossing, 18 runs, with at most two at once. Each run keeps its figures in `build/crossings/BENCH.CROSSING.txt`, signoff's summary in `BENCH.CROSSING.log`, and its deck and ngspice log in `build/crossings/BENCH/CROSSING/`.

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

All 18 runs completed. The operating points of `block_csa` at ff_highrc_hot and of all six `block_shaper` runs were found through ngspice's dynamic gmin stepping, which reported completion each time, and no measure failed. The judged figures of the `make -j2 crossings` run follow, block by block, each with its limit.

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
| OTA tail, idle (V)            | at least 0.09 | 0.065 **missed** | 0.166 met     | 0.123 met | 0.176 met | 0.055 **missed** | 0.108 met |
| OTA tail, lowest at 10 fC (V) | at least 0.09 | 0.065 **missed** | 0.165 met     | 0.122 met | 0.176 met | 0.055 **missed** | 0.107 met |
| Peaking at 2 fC (ns)          | 140 to 280    | 151 met          | 227 met       | 182 met   | 188 met   | 184 met          | 189 met   |
| Gain at 1 fC (mV/fC)          | 20 to 30      | 27.22 met        | 23.24 met     | 25.40 met | 25.40 met | 25.41 met        | 25.47 met |
| Gain at 2 fC (mV/fC)          | 20 to 30      | 27.25 met        | 23.26 met     | 25.42 met | 25.42 met | 25.43 met        | 25.49 met |
| Gain at 10 fC (mV/fC)         | 20 to 30      | 27.40 met        | 23.36 met     | 25.53 met | 25.52 met | 25.57 met        | 25.62 met |
| SI excursion at 10 fC (mV)    | at most 5     | 4.56 met         | 4.19 met      | 3.86 met  | 4.42 met  | 4.41 met         | 4.83 met  |
| OUT minimum at 10 fC (V)      | at least 0.2  | 0.373 met        | 0.444 met     | 0.406 met | 0.404 met | 0.411 met        | 0.407 met |
| Loop phase margin (deg)       | at least 60   | 81.2 met         | 83.5 met      | 81.0 met  | 83.8 met  | 82.7 met         | 82.7 met  |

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
| ota_out baseline (V)              | 1.206         | 1.097         | 1.148   | 1.077  | 1.226   | 1.155  |
| OTA pair Vds, lowest at 10 fC (V) | 0.345         | 0.145         | 0.240   | 0.126  | 0.364   | 0.249  |
| Shaper supply current (uA)        | 80.6          | 91.9          | 87.6    | 92.6   | 77.7    | 87.7   |

## 4. OTA tail below 0.09 V

The OTA tail sits one pair Vgs below VREF. At 0 C with a slow NMOS the lvt pair (XM1, XM2, 400/0.35) has its highest threshold and needs the largest Vgs for its current, and the tail falls to 55 mV at fs_cold and 65 mV at ss_lowrc_cold, 35 mV and 25 mV short of the limit. The nineteen tail units (XT0 to XT18, nfet_01v8_lvt 80/1) then leave saturation. The other OTA devices stay in saturation at both crossings (cascode Vds 0.80 V, PMOS load Vsd 0.48 V against a Vdsat of 0.15 V at fs_cold).

The operating points below were taken on the decks that `make -j2 crossings` kept, `build/crossings/block_shaper/CROSSING/run.sp`, with the transient and AC analyses replaced by `op` and device prints and run by `ngspice -b` on the same models and cells. The ss_cold and tt rows come from the decks of `signoff sim signoff/pisfe.toml block_shaper --corner ss_cold` and `--corner tt`, treated the same way. The ratio gds/Id of one tail unit shows how far it is from saturation.

| Corner        | Tail (mV) | Tail Vds / UT | Tail unit gds/Id (1/V) | OTA tail current (uA) | Pair Vth (V) | Pair Vgs (V) |
|---------------|-----------|---------------|------------------------|-----------------------|--------------|--------------|
| fs_cold       | 55.2      | 2.3           | 4.24                   | 71.9                  | 0.594        | 0.493        |
| ss_lowrc_cold | 65.3      | 2.8           | 2.69                   | 74.7                  | 0.581        | 0.483        |
| ss_cold       | 65.3      | 2.8           | 2.68                   | 74.7                  | 0.581        | 0.483        |
| fs_hot        | 107.8     | 3.6           | 0.92                   | 82.0                  | 0.533        | 0.440        |
| tt            | 109.5     | 4.2           | 0.85                   | 81.4                  | 0.532        | 0.439        |

The resistor and capacitor corners play no part, because neither VREF nor the pair's Vgs depends on them. ss_lowrc_cold gives the same tail as the locked ss_cold. The block testbench therefore misses the tail at the locked ss_cold as well (65 mV), where no sign-off row judges it. At fs_cold the tail units carry 12 % less than at tt, and the OTA still holds SI within 4.41 mV at 10 fC with an 82.7 deg loop margin.

The block testbench's VREF of 0.55 V is a stand-in. The charge amplifier's VREF at these crossings is 0.581 V (fs_cold) and 0.572 V (ss_lowrc_cold) in the `block_csa` runs above. With VREF set to those levels in the same operating-point decks, the tail rises to 83 mV and 86 mV, still 7 mV and 4 mV short, so the channel is expected to miss as well. At sf_cold the same decks give 92 mV. At the hot crossings the charge amplifier's VREF is lower (0.48 to 0.55 V) and the tail lies between 104 and 112 mV.

A wider pair lowers its Vgs. The trial below used scratch copies of the kept decks with XM1 and XM2 at W = 800 um (nf = 40, L = 0.35 um). The column with the amplifier's VREF comes from the operating-point decks, the other columns from the full `block_shaper` deck, all on the schematic.

| Crossing      | Tail, VREF 0.55 V (mV) | Tail, amplifier's VREF (mV) | SI excursion (mV) | Phase margin (deg) | Pair Vds lowest at 10 fC (V) |
|---------------|------------------------|-----------------------------|-------------------|--------------------|------------------------------|
| fs_cold       | 78.0                   | 107.3                       | 4.07              | 83.1               | 0.339                        |
| ss_lowrc_cold | 88.8                   | 109.8                       | 4.26              | 82.0               | 0.320                        |
| sf_hot        | 205.6                  |                             | 4.23              | 87.7               | 0.097                        |
| ff_highrc_hot | 195.2                  |                             | 4.01              | 86.4               | 0.115                        |

The suggested fix is to widen the pair to about 800 um, which puts the tail above 0.1 V with the amplifier's VREF at both cold crossings and leaves the loop margin and the SI excursion intact. The same change lowers the pair's drain-source voltage at the hot corners by about 30 mV (to 97 mV at sf_hot, 3.3 UT at 70 C), so the cascodes XMC1 and XMC2 must take a gate about 30 mV higher with it. Their gate is now the IBSH node, which also sets the lift current through XML, so the higher gate would be a separate bias. The cascodes can spare the 30 mV, since their Vds at the 10 fC low point of ota_out is about 0.3 V at sf_hot, as estimated from the idle point and the ota_out minimum. The alternative is to accept a tail in triode at cold with a slow NMOS and judge the OTA by its current and its SI excursion instead. Note that with the fixed VREF of 0.55 V the block testbench still reads 78 mV at fs_cold after the change, so the limit is better judged with the charge amplifier's VREF of the same corner.

## 5. Not run

The following were not run at the crossings:

- The channel testbenches (pulse, noise, baseline, recovery, loop, power, startup). The channel rows (ENC, gain at OUT, nonlinearity, return at IFB 1 uA, CSAOUT margin at IFB 10 uA and 1 nA, start-up, power) are not judged here.
- The charge amplifier at IFB 10 uA or with detector leakage. `block_csa` runs at IFB 2 uA with none.
- The shaper with the charge amplifier's VREF, except in the operating-point decks of section 4.
- sf and fs at 1.89 V, and any other combination of process, resistors, capacitors, supply and temperature outside the six crossings.
- Mismatch samples. Each run is the nominal draw with seed 1.
- Extracted layout. The drawn core is not used, and all figures are from the schematic.
