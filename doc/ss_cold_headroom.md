# pisfe charge amplifier headroom at ss_cold

## 1. Run

The charge amplifier output has the least headroom at ss_cold (1.71 V, 0 C), with the largest feedback bias and the full leakage, because MF then needs the most gate drive. The pulse testbench was run there with the extracted core (fingers merged by `make extracted`) and the shaper and buffer on the schematic:

    signoff sim signoff/pisfe.toml pulse --corner ss_cold --at ifb=10u --at ileak=1n --samples 0

The run used the cells and layout of commit 345eb60, and the standard 10 fC pulse for the headroom figures. The same command also repeats the two IBSH points of the project's own rows.

## 2. Figures

The table below gives the figures of that run. The margin is the lowest fold-node voltage less the highest CSAOUT voltage during the 10 fC pulse, less 100 mV for the PMOS cascode's saturation voltage.

| Figure | Value | Limit | Met |
|---|---|---|---|
| CSAOUT idle | 1.089 V | | |
| CSAOUT peak at 10 fC | 1.154 V | | |
| Fold node | 1.542 V | | |
| csaout_margin_mv | 289.2 mV | at least 100 mV | yes |
| si_excursion_mv | 3.56 mV | at most 5 mV | yes |
| out_min_v | 0.446 V | at least 0.2 V | yes |
| gain_mv_fc | 22.53 mV/fC | 20 to 30 mV/fC | yes |
| inl_pct | 0.023 % | at most 2 % | yes |
| peaking_ns | 222 ns | 140 to 280 ns at this corner | yes |

The fold node sits 170 mV below VDD, of which about 50 mV drops across the 357 Ohm degeneration of the fold source. The run prints the peaking_typical row as missed, because a forced corner puts that tt-only row at ss_cold. It is not a figure of this corner.
