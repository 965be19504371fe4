# Crossing runs

The crossing runs put each block of the channel through its shortest bench at the corners that the specification's supply, temperature and passive ranges allow beyond the three sign-off corners, and put the whole channel through cases that the sign-off benches leave out. The configuration `crossings/crossings.toml` includes `signoff/fescue.toml`, so it uses the same circuits, benches, sign-off corners and rows, and adds the crossing corners and the decks under `benches/crossings`. CI does not run it.

You can make this record again with `make crossings`, which took 9.7 minutes on 2 cores for this one. It ran on commit 07204d3 with a clean tree. Each figure is one run of `signoff sim` with no mismatch, and the closing line of signoff names the blocks simulated from their schematic netlists, and never the amplifier core fescue_amp, which is simulated from its extracted layout. A limit named by a row is that row's of the specification table, taken from the configuration.

## Corners

The models and conditions below are read from the decks that signoff wrote for the runs. Passives that a corner does not name are typical.

| Corner | Transistors, supply, temperature | Passive sections |
|---|---|---|
| tt | tt, 1.2 V, 27 C | res_typ, cap_typ, hbt_typ |
| ss_lowv_cold | ss, 1.08 V, 0 C | res_typ, cap_typ, hbt_typ |
| ff_lowv_hot | ff, 1.08 V, 70 C | res_typ, cap_typ, hbt_typ |
| ss_bcs | ss, 1.2 V, 27 C, res bcs, cap bcs, hbt bcs | res_bcs, cap_bcs, hbt_bcs |
| ff_wcs | ff, 1.2 V, 27 C, res wcs, cap wcs, hbt wcs | res_wcs, cap_wcs, hbt_wcs |
| ss_cold | ss, 1.08 V, 0 C, res wcs, cap wcs, hbt wcs | res_wcs, cap_wcs, hbt_wcs |
| ff_hot | ff, 1.32 V, 70 C, res bcs, cap bcs, hbt bcs | res_bcs, cap_bcs, hbt_bcs |

## Results

A block still works at a crossing corner when every check of its bench is met there. The blocks are compared with the same bench at tt in the figure tables further down.

| Bench | Corner | Check | Figure | Limit | Result |
|---|---|---|---|---|---|
| block_bias | ss_lowv_cold | start-up after the fast ramp | 0.79271 | at most 100 (bias_startup) | met |
| block_bias | ff_lowv_hot | start-up after the fast ramp | 0 | at most 100 (bias_startup) | met |
| block_bias | ss_bcs | start-up after the fast ramp | 0 | at most 100 (bias_startup) | met |
| block_bias | ff_wcs | start-up after the fast ramp | 0 | at most 100 (bias_startup) | met |
| block_bias | ss_lowv_cold | start-up after the slow ramp | 0 | at most 100 (bias_startup) | met |
| block_bias | ff_lowv_hot | start-up after the slow ramp | 0 | at most 100 (bias_startup) | met |
| block_bias | ss_bcs | start-up after the slow ramp | 0 | at most 100 (bias_startup) | met |
| block_bias | ff_wcs | start-up after the slow ramp | 0 | at most 100 (bias_startup) | met |
| block_bias | ss_lowv_cold | start-up with the 20 nA gate sink | 0 | at most 100 (bias_startup) | met |
| block_bias | ff_lowv_hot | start-up with the 20 nA gate sink | 0 | at most 100 (bias_startup) | met |
| block_bias | ss_bcs | start-up with the 20 nA gate sink | 0 | at most 100 (bias_startup) | met |
| block_bias | ff_wcs | start-up with the 20 nA gate sink | 0 | at most 100 (bias_startup) | met |
| block_caparray | ss_lowv_cold | 20 log(n_in_n / n_fb_40db) | 40 | at least 39.7, at most 40.3 (gain_40db) | met |
| block_caparray | ff_lowv_hot | 20 log(n_in_n / n_fb_40db) | 40 | at least 39.7, at most 40.3 (gain_40db) | met |
| block_caparray | ss_bcs | 20 log(n_in_n / n_fb_40db) | 40 | at least 39.7, at most 40.3 (gain_40db) | met |
| block_caparray | ff_wcs | 20 log(n_in_n / n_fb_40db) | 40 | at least 39.7, at most 40.3 (gain_40db) | met |
| block_caparray | ss_lowv_cold | 20 log(n_in_n / n_fb_20db) | 20 | at least 19.8, at most 20.2 (gain_20db) | met |
| block_caparray | ff_lowv_hot | 20 log(n_in_n / n_fb_20db) | 20 | at least 19.8, at most 20.2 (gain_20db) | met |
| block_caparray | ss_bcs | 20 log(n_in_n / n_fb_20db) | 20 | at least 19.8, at most 20.2 (gain_20db) | met |
| block_caparray | ff_wcs | 20 log(n_in_n / n_fb_20db) | 20 | at least 19.8, at most 20.2 (gain_20db) | met |
| block_pseudores | ss_lowv_cold | 1/(2 pi r_pseudo C_unit), with C_unit from block_caparray | 0.0011533 | at most 1 (f_low_40db) | met |
| block_pseudores | ff_lowv_hot | 1/(2 pi r_pseudo C_unit), with C_unit from block_caparray | 0.26436 | at most 1 (f_low_40db) | met |
| block_pseudores | ss_bcs | 1/(2 pi r_pseudo C_unit), with C_unit from block_caparray | 0.0032415 | at most 1 (f_low_40db) | met |
| block_pseudores | ff_wcs | 1/(2 pi r_pseudo C_unit), with C_unit from block_caparray | 0.012089 | at most 1 (f_low_40db) | met |
| open_loop | ss_lowv_cold | open-loop DC gain | 110.46 | at least 85 (open_loop_gain) | met |
| open_loop | ff_lowv_hot | open-loop DC gain | 109.59 | at least 85 (open_loop_gain) | met |
| open_loop | ss_bcs | open-loop DC gain | 111.4 | at least 85 (open_loop_gain) | met |
| open_loop | ff_wcs | open-loop DC gain | 111.8 | at least 85 (open_loop_gain) | met |
| op_point | ss_lowv_cold | N1 level | 0.43786 | at least 0.3 (n1_level) | met |
| op_point | ff_lowv_hot | N1 level | 0.40541 | at least 0.3 (n1_level) | met |
| op_point | ss_bcs | N1 level | 0.46486 | at least 0.3 (n1_level) | met |
| op_point | ff_wcs | N1 level | 0.38188 | at least 0.3 (n1_level) | met |
| op_point | ss_lowv_cold | tail Vds over its vdsat | 121.94 | at least 50 (tail_headroom) | met |
| op_point | ff_lowv_hot | tail Vds over its vdsat | 99.598 | at least 50 (tail_headroom) | met |
| op_point | ss_bcs | tail Vds over its vdsat | 158.64 | at least 50 (tail_headroom) | met |
| op_point | ff_wcs | tail Vds over its vdsat | 160.9 | at least 50 (tail_headroom) | met |
| ac_20db | ss_lowv_cold | gain at 100 Hz | 19.99 | at least 19.8, at most 20.2 (gain_20db) | met |
| ac_20db | ff_lowv_hot | gain at 100 Hz | 19.99 | at least 19.8, at most 20.2 (gain_20db) | met |
| ac_20db | ss_bcs | gain at 100 Hz | 19.989 | at least 19.8, at most 20.2 (gain_20db) | met |
| ac_20db | ff_wcs | gain at 100 Hz | 19.99 | at least 19.8, at most 20.2 (gain_20db) | met |
| tran_40db_cm200 | ss_cold | transient gain at 100 Hz | 39.902 | at least 39.7, at most 40.3 (function_40db) | met |
| loop_20db_100k | ss_cold | phase margin | 85.983 | at least 50 (phase_margin_20db) | met |
| loop_20db_100k | ff_hot | phase margin | 78.516 | at least 50 (phase_margin_20db) | met |
| loop_20db_1meg | ss_cold | phase margin | 66.945 | at least 50 (phase_margin_20db) | met |
| loop_20db_1meg | ff_hot | phase margin | 66.132 | at least 50 (phase_margin_20db) | met |
| block_caparray | ss_lowv_cold | SN switch states | sn_out_r0_s0 -2.7427e-07, sn_out_r0_s1 1, sn_out_r1_s0 1, sn_out_r1_s1 1 | each sn_out_* within 0.1 of its state at tt | met |
| block_caparray | ff_lowv_hot | SN switch states | sn_out_r0_s0 4.4785e-08, sn_out_r0_s1 1, sn_out_r1_s0 1, sn_out_r1_s1 1 | each sn_out_* within 0.1 of its state at tt | met |
| block_caparray | ss_bcs | SN switch states | sn_out_r0_s0 -4.6279e-07, sn_out_r0_s1 1, sn_out_r1_s0 1, sn_out_r1_s1 1 | each sn_out_* within 0.1 of its state at tt | met |
| block_caparray | ff_wcs | SN switch states | sn_out_r0_s0 -3.1877e-06, sn_out_r0_s1 1, sn_out_r1_s0 1, sn_out_r1_s1 1 | each sn_out_* within 0.1 of its state at tt | met |
| block_pseudores | ss_lowv_cold | operating point | no Error line | the bench prints no Error line | met |
| block_pseudores | ff_lowv_hot | operating point | no Error line | the bench prints no Error line | met |
| block_pseudores | ss_bcs | operating point | no Error line | the bench prints no Error line | met |
| block_pseudores | ff_wcs | operating point | no Error line | the bench prints no Error line | met |
| block_cmshift | ss_lowv_cold | operating point | no Error line | the bench prints no Error line | met |
| block_cmshift | ff_lowv_hot | operating point | no Error line | the bench prints no Error line | met |
| block_cmshift | ss_bcs | operating point | no Error line | the bench prints no Error line | met |
| block_cmshift | ff_wcs | operating point | no Error line | the bench prints no Error line | met |
| block_cmshift | ss_lowv_cold | headroom_mv | 25.903 | at least 0 mV, as the bench defines it (VDD - 0.1 V - VCMP - 0.1 V) | met |
| block_cmshift | ff_lowv_hot | headroom_mv | 189.09 | at least 0 mV, as the bench defines it (VDD - 0.1 V - VCMP - 0.1 V) | met |
| block_cmshift | ss_bcs | headroom_mv | 112.14 | at least 0 mV, as the bench defines it (VDD - 0.1 V - VCMP - 0.1 V) | met |
| block_cmshift | ff_wcs | headroom_mv | 202.52 | at least 0 mV, as the bench defines it (VDD - 0.1 V - VCMP - 0.1 V) | met |

## Blocks

### block_bias (fescue_bias)

Made by `signoff sim crossings/crossings.toml block_bias --corner tt,ss_lowv_cold,ff_lowv_hot,ss_bcs,ff_wcs --samples 0`. Netlists: Schematic of fescue_bias.

| Figure | tt | ss_lowv_cold | ff_lowv_hot | ss_bcs | ff_wcs |
|---|---|---|---|---|---|
| ibias_op_ua | 1.0006 | 0.85725 | 1.1484 | 1.0821 | 0.92947 |
| fast_t90 | 9e-06 | 9e-06 | 9e-06 | 9e-06 | 9e-06 |
| fast_last | 7.0732e-06 | 9.7927e-06 | 6.4127e-06 | 8.7864e-06 | 6.3227e-06 |
| fast_end | 1.0006e-06 | 8.5725e-07 | 1.1483e-06 | 1.0822e-06 | 9.2947e-07 |
| slow_t90 | 0.0009 | 0.0009 | 0.0009 | 0.0009 | 0.0009 |
| slow_last | 0.00070926 | 0.000753 | 0.00066603 | 0.00073925 | 0.00067571 |
| slow_end | 1.0006e-06 | 8.5725e-07 | 1.1483e-06 | 1.0822e-06 | 9.2947e-07 |
| leak_last | 0.00075417 | 0.00080186 | 0.00070597 | 0.00077804 | 0.00072732 |
| leak_end | 9.8343e-07 | 8.3916e-07 | 1.1327e-06 | 1.0645e-06 | 9.1275e-07 |
| t_start_us | 0 | 0.79271 | 0 | 0 | 0 |
| t_start_slow_us | 0 | 0 | 0 | 0 | 0 |
| t_start_leak_us | 0 | 0 | 0 | 0 | 0 |
| idd | 2.0717e-06 | 1.7623e-06 | 2.3535e-06 | 2.2239e-06 | 1.9407e-06 |
| ibias_end | 1.0006e-06 | 8.5725e-07 | 1.1483e-06 | 1.0822e-06 | 9.2947e-07 |
| irep | -4.9546e-08 | -4.2492e-08 | -5.6934e-08 | -5.3605e-08 | -4.6002e-08 |
| istart | 9.3141e-13 | 1.8262e-15 | 3.6754e-10 | 3.5201e-14 | 1.8111e-11 |
| isense | 7.2059e-08 | 4.8355e-08 | 5.7991e-08 | 6.0771e-08 | 8.3676e-08 |
| idd_ua | 2.0717 | 1.7623 | 2.3535 | 2.2239 | 1.9407 |
| ibias_ua | 1.0006 | 0.85725 | 1.1483 | 1.0821 | 0.92947 |
| irep_na | 49.545 | 42.492 | 56.934 | 53.605 | 46.002 |
| istart_na | 0.00093141 | 1.8262e-06 | 0.36754 | 3.5201e-05 | 0.018111 |
| isense_na | 72.059 | 48.355 | 57.991 | 60.771 | 83.676 |

### block_caparray (fescue_caparray)

Made by `signoff sim crossings/crossings.toml block_caparray --corner tt,ss_lowv_cold,ff_lowv_hot,ss_bcs,ff_wcs --samples 0`. Netlists: Schematic of fescue_caparray.

| Figure | tt | ss_lowv_cold | ff_lowv_hot | ss_bcs | ff_wcs |
|---|---|---|---|---|---|
| sn_out_r0_s0 | -2.1271e-05 | -2.7427e-07 | 4.4785e-08 | -4.6279e-07 | -3.1877e-06 |
| sn_out_r1_s0 | 1 | 1 | 1 | 1 | 1 |
| sn_out_r0_s1 | 1 | 1 | 1 | 1 | 1 |
| sn_out_r1_s1 | 1 | 1 | 1 | 1 | 1 |
| ron_out_max_kohm | 1.504 | 13.525 | 1.1486 | 3.2438 | 0.86769 |
| ron_ref_max_kohm | 1.504 | 13.525 | 1.1486 | 3.2438 | 0.86769 |
| c_unit_ff | 200.22 | 200.2 | 200.25 | 180.38 | 220.05 |
| n_fb_40db | 1 | 1 | 1 | 1 | 1 |
| n_fb_20db | 10 | 10 | 10 | 10 | 10 |
| n_fb_settle | 10 | 9.9999 | 10 | 10 | 10 |
| n_in_n | 100 | 100 | 100 | 100 | 100 |
| n_in_p | 100 | 100 | 100 | 100 | 100 |
| n_ref_p | 10 | 10 | 10 | 10 | 10 |
| c_xp_pf | 22.144 | 22.142 | 22.147 | 19.95 | 24.338 |
| c_xn_40db_pf | 22.144 | 22.142 | 22.147 | 19.95 | 24.338 |
| c_balance_40db_ff | 0.05 | 0.041371 | 0.040704 | 0.024998 | -0.025 |
| c_xn_20db_pf | 22.144 | 22.142 | 22.147 | 19.95 | 24.338 |
| c_balance_20db_ff | 0.05 | 0.041371 | 0.040704 | 0.024998 | -0.025 |
| unit_gain_40db | 40 | 40 | 40 | 40 | 40 |
| unit_gain_20db | 20 | 20 | 20 | 20 | 20 |

### block_pseudores (fescue_pseudores)

Made by `signoff sim crossings/crossings.toml block_pseudores --corner tt,ss_lowv_cold,ff_lowv_hot,ss_bcs,ff_wcs --samples 0`. Netlists: Schematic of fescue_pseudores.

| Figure | tt | ss_lowv_cold | ff_lowv_hot | ss_bcs | ff_wcs |
|---|---|---|---|---|---|
| i_leak_a_fa | 0.003876 | -0.0031008 | 0.0085707 | -0.014561 | 0.0053265 |
| r_pseudo_tohm | 137.98 | 689.33 | 3.0064 | 272.2 | 59.83 |
| r_settle_mohm | 1.9428 | 2.7314 | 1.5602 | 2.5954 | 1.5273 |
| inject_step_uv | 34.287 | 22.418 | 49.46 | 26.298 | 43.071 |
| q_inject_fc | 0.82288 | 0.53803 | 1.187 | 0.63116 | 1.0337 |
| f_low_estimate_hz | 0.005761 | 0.0011533 | 0.26436 | 0.0032415 | 0.012089 |

### block_cmshift (fescue_cmshift)

Made by `signoff sim crossings/crossings.toml block_cmshift --corner tt,ss_lowv_cold,ff_lowv_hot,ss_bcs,ff_wcs --samples 0`. Netlists: Schematic of fescue_cmshift, fescue_pseudores.

| Figure | tt | ss_lowv_cold | ff_lowv_hot | ss_bcs | ff_wcs |
|---|---|---|---|---|---|
| vsh_p_mv | 243.05 | 314.1 | 150.91 | 287.86 | 197.48 |
| vsh_n_mv | 243.05 | 314.1 | 150.91 | 287.86 | 197.48 |
| vsh_mismatch_mv | -4.2976e-09 | -8.11e-09 | -2.6312e-09 | -8.5252e-09 | -2.6495e-09 |
| i_follower_na | 62.249 | 58.528 | 67.007 | 58.544 | 68.254 |
| headroom_mv | 156.95 | 25.903 | 189.09 | 112.14 | 202.52 |
| gout_p_us | 1.9624 | 2.0432 | 1.8261 | 1.8498 | 2.1459 |
| gout_n_us | 1.9624 | 2.0432 | 1.8261 | 1.8498 | 2.1459 |

### open_loop (fescue_amp)

Made by `signoff sim crossings/crossings.toml open_loop --corner tt,ss_lowv_cold,ff_lowv_hot,ss_bcs,ff_wcs --samples 0`. Netlists: Schematic of fescue_bias, fescue_cmshift.

| Figure | tt | ss_lowv_cold | ff_lowv_hot | ss_bcs | ff_wcs |
|---|---|---|---|---|---|
| a0_db | 111.54 | 110.46 | 109.59 | 111.4 | 111.8 |

### op_point (fescue_channel)

Made by `signoff sim crossings/crossings.toml op_point --corner tt,ss_lowv_cold,ff_lowv_hot,ss_bcs,ff_wcs --samples 0`. Netlists: Schematic of fescue_cmshift, fescue_bias, fescue_caparray, fescue_pseudores.

| Figure | tt | ss_lowv_cold | ff_lowv_hot | ss_bcs | ff_wcs |
|---|---|---|---|---|---|
| n1_v | 0.42256 | 0.43786 | 0.40541 | 0.46486 | 0.38188 |
| tail_v | 0.2896 | 0.23861 | 0.24964 | 0.29012 | 0.28929 |
| output_offset_mv | 0.23546 | 0.22297 | 0.29933 | 0.23929 | 0.23378 |
| tail_margin_mv | 159.66 | 121.94 | 99.598 | 158.64 | 160.9 |
| shift_margin_mv | -146.59 | -145.57 | -150.61 | -162.08 | -118.6 |

### ac_20db (fescue_channel)

Made by `signoff sim crossings/crossings.toml ac_20db --corner tt,ss_lowv_cold,ff_lowv_hot,ss_bcs,ff_wcs --samples 0`. Netlists: Schematic of fescue_bias, fescue_caparray, fescue_pseudores, fescue_cmshift.

| Figure | tt | ss_lowv_cold | ff_lowv_hot | ss_bcs | ff_wcs |
|---|---|---|---|---|---|
| gain_100hz_db | 19.99 | 19.99 | 19.99 | 19.989 | 19.99 |

## Channel cases

### 0.2 V of 50 Hz common mode, 40 dB transient

Made by `signoff sim crossings/crossings.toml tran_40db_cm200 --corner ss_cold --samples 0` from `benches/crossings`. Netlists: Schematic of fescue_bias, fescue_caparray, fescue_pseudores, fescue_cmshift.

| Figure | ss_cold |
|---|---|
| tail_min_v | 0.089764 |
| tail_margin_min | -0.025418 |
| tail_margin_min_mv | -25.418 |
| first_half | 0.4845 |
| second_half | 0.48457 |
| gain_db | 39.902 |
| cm_50hz_mv | 0.26513 |
| cmrr_db | 97.453 |
| h3_150hz_mv | 0.12133 |
| h3_in_uvpp | 2.4543 |

### Plain 100 kOhm source, 20 dB loop

Made by `signoff sim crossings/crossings.toml loop_20db_100k --corner ss_cold,ff_hot --samples 0` from `benches/crossings`. Netlists: Schematic of fescue_bias, fescue_caparray, fescue_pseudores, fescue_cmshift.

| Figure | ss_cold | ff_hot |
|---|---|---|
| f_cross | 4.5454e+05 | 6.7945e+05 |
| phase_cross | -94.017 | -101.48 |
| pm_deg | 85.983 | 78.516 |

### Plain 1 MOhm source, 20 dB loop

Made by `signoff sim crossings/crossings.toml loop_20db_1meg --corner ss_cold,ff_hot --samples 0` from `benches/crossings`. Netlists: Schematic of fescue_bias, fescue_caparray, fescue_pseudores, fescue_cmshift.

| Figure | ss_cold | ff_hot |
|---|---|---|
| f_cross | 5.1144e+05 | 7.1883e+05 |
| phase_cross | -113.06 | -113.87 |
| pm_deg | 66.945 | 66.132 |

### Plain benches for comparison

The same crossing configuration runs the sign-off decks of these cases, unchanged.

| Bench | Corner | Figures | Command |
|---|---|---|---|
| tran_40db | ss_cold | first_half = 0.48438, second_half = 0.48448, gain_db = 39.902 | `signoff sim crossings/crossings.toml tran_40db --corner ss_cold --samples 0` |
| loop_20db | ss_cold | f_cross = 1.5203e+05, phase_cross = -96.284, pm_deg = 83.716 | `signoff sim crossings/crossings.toml loop_20db --corner ss_cold,ff_hot --samples 0` |
| loop_20db | ff_hot | f_cross = 2.5592e+05, phase_cross = -97.661, pm_deg = 82.339 | `signoff sim crossings/crossings.toml loop_20db --corner ss_cold,ff_hot --samples 0` |
