# Mismatch record

The tables give the spread of every figure of the channel's benches over 20 mismatch samples with fixed seeds, at each sign-off corner. They are the figures that `signoff sim signoff/fescue.toml BENCH --corner CORNER --samples 20` printed, as its least, greatest and sigma, for each bench and corner. You can make the record again with `make mismatch`, which took 29.5 minutes on 6 cores for this one. It ran on commit ad19726, with uncommitted changes outside the circuits, benches and configurations.

The closing line of signoff names, for each bench, the blocks simulated from their schematic netlists. It never names the amplifier core fescue_amp, which is simulated from its extracted layout:

| Bench | Netlists, as signoff printed them |
|---|---|
| ac_40db | Schematic of fescue_bias, fescue_caparray, fescue_pseudores, fescue_cmshift |
| ac_20db | Schematic of fescue_bias, fescue_caparray, fescue_pseudores, fescue_cmshift |
| open_loop | Schematic of fescue_bias, fescue_cmshift |
| noise_40db | Schematic of fescue_bias, fescue_caparray, fescue_pseudores, fescue_cmshift |
| cm_50hz | Schematic of fescue_bias, fescue_caparray, fescue_pseudores, fescue_cmshift |

## Rows

signoff judged the rows of these benches on the same runs, and every one of them was met.

## ac_40db

Made by `signoff sim signoff/fescue.toml ac_40db --corner tt --samples 20`, `signoff sim signoff/fescue.toml ac_40db --corner ss_cold --samples 20`, `signoff sim signoff/fescue.toml ac_40db --corner ff_hot --samples 20`.

| Figure | Corner | Least | Greatest | Sigma |
|---|---|---|---|---|
| gain_100hz_db | tt | 39.914 | 39.945 | 0.00719 |
| gain_100hz_db | ss_cold | 39.92 | 39.952 | 0.00723 |
| gain_100hz_db | ff_hot | 39.906 | 39.937 | 0.00717 |
| f_low_hz | tt | 0.0054631 | 0.0059783 | 0.000135 |
| f_low_hz | ss_cold | 0.0010343 | 0.0010552 | 6.24e-06 |
| f_low_hz | ff_hot | 0.25975 | 0.28327 | 0.00591 |
| f_high_hz | tt | 18840 | 20220 | 462 |
| f_high_hz | ss_cold | 14383 | 15632 | 417 |
| f_high_hz | ff_hot | 24269 | 25671 | 477 |

## ac_20db

Made by `signoff sim signoff/fescue.toml ac_20db --corner tt --samples 20`, `signoff sim signoff/fescue.toml ac_20db --corner ss_cold --samples 20`, `signoff sim signoff/fescue.toml ac_20db --corner ff_hot --samples 20`.

| Figure | Corner | Least | Greatest | Sigma |
|---|---|---|---|---|
| gain_100hz_db | tt | 19.986 | 19.996 | 0.00282 |
| gain_100hz_db | ss_cold | 19.986 | 19.996 | 0.00282 |
| gain_100hz_db | ff_hot | 19.985 | 19.995 | 0.00282 |

## open_loop

Made by `signoff sim signoff/fescue.toml open_loop --corner tt --samples 20`, `signoff sim signoff/fescue.toml open_loop --corner ss_cold --samples 20`, `signoff sim signoff/fescue.toml open_loop --corner ff_hot --samples 20`.

| Figure | Corner | Least | Greatest | Sigma |
|---|---|---|---|---|
| a0_db | tt | 113.53 | 115.63 | 0.519 |
| a0_db | ss_cold | 112.08 | 114.53 | 0.608 |
| a0_db | ff_hot | 114.54 | 116.35 | 0.443 |

## noise_40db

Made by `signoff sim signoff/fescue.toml noise_40db --corner tt --samples 20`, `signoff sim signoff/fescue.toml noise_40db --corner ss_cold --samples 20`, `signoff sim signoff/fescue.toml noise_40db --corner ff_hot --samples 20`.

| Figure | Corner | Least | Greatest | Sigma |
|---|---|---|---|---|
| vn_in_uvrms | tt | 2.6478 | 2.7418 | 0.0263 |
| vn_in_uvrms | ss_cold | 2.6001 | 2.7195 | 0.033 |
| vn_in_uvrms | ff_hot | 2.8948 | 2.9634 | 0.0196 |

## cm_50hz

Made by `signoff sim signoff/fescue.toml cm_50hz --corner tt --samples 20`, `signoff sim signoff/fescue.toml cm_50hz --corner ss_cold --samples 20`, `signoff sim signoff/fescue.toml cm_50hz --corner ff_hot --samples 20`.

| Figure | Corner | Least | Greatest | Sigma |
|---|---|---|---|---|
| k | tt | -0.00014747 | 0.00016341 | 7.48e-05 |
| k | ss_cold | -0.00017209 | 0.00017016 | 8.61e-05 |
| k | ff_hot | -0.0001482 | 0.00014355 | 6.7e-05 |
| k_abs | tt | 4.0151e-06 | 0.00016342 | 4.89e-05 |
| k_abs | ss_cold | 8.9915e-06 | 0.00017209 | 5.63e-05 |
| k_abs | ff_hot | 1.5533e-06 | 0.00014821 | 4.52e-05 |
| cmrr_db | tt | 75.734 | 107.93 | 8.7 |
| cmrr_db | ss_cold | 75.285 | 100.92 | 8.3 |
| cmrr_db | ff_hot | 76.582 | 116.17 | 11.1 |
