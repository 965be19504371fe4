# fescue-front recording channel

fescue-front is one capacitively coupled biopotential recording channel for ECG and neural signals, on IHP SG13G2 at 1.2 V. You connect two electrodes to INP and INN, and the channel amplifies their difference by 40 dB or 20 dB, chosen by the static pin RANGE, into OUT, which rests at the mid-rail reference VREF and drives a 2 pF ADC sampling load. Each input is coupled by a 20 pF array of cap_cmim units into a virtual ground of a three-stage amplifier with passive damping compensation, so the electrodes' DC offset never reaches the amplifier and the gain is a ratio of unit counts. Pseudo-resistors of a few hundred teraohms hold the DC level of the virtual grounds and set the lower corner. The pin SETTLE resets the virtual grounds after power-up or an electrode fault.

```
 INP ── 100 units ──┬── XP ──────────────────(+)┌────────────────┐
                    ├── 10 units ── VREF         │   fescue_amp   │
                    └── pseudo-R ‖ settle ── VCMP│ stage1, stage23├──┬── OUT ── 2 pF ADC
                                                 │ Cc N1 to OUT   │  │
 INN ── 100 units ──┬── XN ──────────────────(−)│ Ra-Ca on N2    │  │
                    ├── 1 unit ── OUT            │ gmf N1 to OUT  │  │
                    ├── 9 units ── SN            └────────────────┘  │
                    │     SN to OUT with RANGE or SETTLE high, else VREF
                    └── pseudo-R ‖ settle ── VCMN                     │
 fescue_cmshift: VCMP = VREF + Vsh, VCMN = OUT + Vsh ◄────────────────┘
 fescue_bias: constant-gm beta multiplier with start-up, IBIAS (1 uA) and PBIAS
```

The channel has no synthesised logic. RANGE and SETTLE are static pins, decoded by a few transistor gates inside the capacitor array.

## Pins

| Pin | Direction | Function |
|---|---|---|
| VDD, VSS | supply | 1.08 V to 1.32 V |
| INP, INN | input | electrodes, through their own impedance |
| VREF | input | mid-rail reference; it carries no DC current |
| RANGE | input | CMOS level, low for 40 dB, high for 20 dB |
| SETTLE | input | CMOS level, high for 1 ms or more after power-up or an electrode fault |
| OUT | output | rests at VREF, for a 2 pF sampling load |

## Operating conditions

The benches use the conditions of this table, unless a figure names others.

| Parameter | Condition |
|---|---|
| Supply | 1.08 V to 1.32 V |
| Temperature | 0 C to 70 C |
| Electrode | 1 kOhm in series with 51 kOhm in parallel with 47 nF, each side |
| Electrode DC offset | 0.3 V between INP and INN |
| Common mode at the body | 10 mV at 50 Hz in the transient benches, 0.2 V peak in one case at ss_cold |
| VREF | VDD/2 through 10 kOhm |
| Load | 2 pF at OUT |

## Electrical characteristics

The corners are tt (typical transistors and passives, 1.2 V, 27 C), ss_cold (slow transistors, worst-case passives, 1.08 V, 0 C) and ff_hot (fast transistors, best-case passives, 1.32 V, 70 C). Unless the source column says otherwise, a figure comes from the whole run `signoff run signoff/fescue.toml` on commit dd32faf, in which the amplifier core is simulated from its extracted layout and every other block from its schematic netlist. A figure of the model comes from the bench `model` in that run, which runs on the same netlists.

| Parameter | Condition | tt | ss_cold | ff_hot | Specification | Source |
|---|---|---|---|---|---|---|
| Gain, 40 dB range | 100 Hz | 39.923 dB | 39.929 dB | 39.914 dB | 39.7 to 40.3 dB | ac_40db |
| Gain, 20 dB range | 100 Hz | 19.990 dB | 19.990 dB | 19.989 dB | 19.8 to 20.2 dB | ac_20db |
| Gain error, sigma of capacitor mismatch | 40 dB range, 100 Hz | 0.0074 dB | 0.0074 dB | 0.0074 dB | | model, 1,000 samples |
| Gain error, sigma of capacitor mismatch | 20 dB range, 100 Hz | 0.0024 dB | 0.0024 dB | 0.0024 dB | | model, 1,000 samples |
| Lower -3 dB corner | 40 dB range | 0.0057 Hz | 0.0010 Hz | 0.27 Hz | at most 1 Hz | ac_40db |
| Upper -3 dB corner | 40 dB range | 19.6 kHz | 15.1 kHz | 25.1 kHz | at least 5 kHz | ac_40db |
| Open-loop DC gain | channel load | 114.4 dB | 113.1 dB | 115.3 dB | at least 85 dB | open_loop |
| Phase margin | 20 dB range, 2 pF | 83.7 deg | 83.6 deg | 82.2 deg | at least 50 deg | loop_20db |
| Phase margin, worst of 20 mismatch samples | 20 dB range, 2 pF | 83.4 deg | 83.2 deg | 81.8 deg | at least 50 deg | loop_20db, 20 samples a corner |
| Phase margin with SETTLE high | 2 pF | 75.8 deg | 76.6 deg | 74.1 deg | at least 50 deg | loop_settle_40db |
| Input-referred noise | 1 Hz to 1 kHz, 40 dB range | 2.71 uVrms | 2.67 uVrms | 2.93 uVrms | at most 5 uVrms (stretch 3) | noise_40db |
| Input-referred noise | 1 Hz to 1 kHz, 40 dB range | 2.70 uVrms | 2.67 uVrms | 2.95 uVrms | | model |
| CMRR at 50 Hz, lowest of the best 99 % of 1,000 samples | 40 dB range | 74.4 dB | 72.7 dB | 75.0 dB | at least 50 dB (stretch 60) | model |
| CMRR at 50 Hz, median of 1,000 samples | 40 dB range | 85.4 dB | 84.2 dB | 86.2 dB | | model |
| CMRR at 50 Hz, nominal | 40 dB range | 102.7 dB | 97.3 dB | 98.9 dB | | cm_50hz in the model's run |
| CMRR at 50 Hz, worst of 20 mismatch samples | 40 dB range | 75.7 dB | 75.3 dB | 76.6 dB | at least 50 dB | cm_50hz, 20 samples a corner |
| CMRR at 50 Hz with 0.2 V peak of common mode | 40 dB range, transient | 100.3 dB | 96.9 dB | 87.5 dB | at least 50 dB | tran_40db_cm200 |
| Supply current | | 35.7 uA | 27.2 uA | 47.4 uA | at most 50 uA at tt | supply (ss_cold and ff_hot from `signoff sim signoff/fescue.toml supply --corner tt,ss_cold,ff_hot` on commit dd32faf) |
| Bias start-up after the supply ramp | 10 us and 1 ms ramps | 0 us | 0.86 us | 0 us | at most 100 us | startup |
| OUT after a 1 ms SETTLE pulse | from SETTLE falling, to within 10 mV | 0 us | 0 us | 0 us | at most 5 ms | startup |

The transient gain of the whole channel at 100 Hz, with 10 mV of 50 Hz common mode on the body, is 39.896, 39.904 and 39.859 dB in the 40 dB range and 19.990, 19.990 and 19.986 dB in the 20 dB range at tt, ss_cold and ff_hot (tran_40db, tran_20db).

### Output range

The output range was measured in the 20 dB range at 100 Hz, with the extracted core, by the decks benches/datasheet/swing_20db.sp and distortion_20db.sp, run with `signoff sim` at each corner on commit dd32faf before the decks were committed. The first deck searches, in eight halvings, the largest output at which the gain stays within 0.1 dB of its small-signal value. That level is already clipping at a rail, because clipping costs the fundamental little.

| Corner | Output within 0.1 dB of gain | HD2 there | HD3 there | Lowest OUT there | Highest OUT there |
|---|---|---|---|---|---|
| tt | 1.19 Vpp | -40 dB | -41 dB | 0.03 V | VDD - 5 mV |
| ss_cold | 1.11 Vpp | -55 dB | -40 dB | 0.00 V | VDD - 4 mV |
| ff_hot | 1.13 Vpp | -39 dB | -40 dB | 0.21 V | VDD - 6 mV |

The second deck runs four fixed output levels (0.2, 0.4, 0.6 and 0.8 Vpp) and prints the harmonics and the creep of OUT's rest level over the record of two periods. Harmonics under -95 dB are at the transient's numerical floor.

| Corner | Output | HD2 | HD3 | Creep of the rest level |
|---|---|---|---|---|
| tt | 0.4 Vpp | under -95 dB | under -95 dB | 0.25 mV/s |
| tt | 0.6 Vpp | under -95 dB | under -95 dB | 0.86 mV/s |
| tt | 0.8 Vpp | -90 dB | under -95 dB | 5.1 mV/s |
| ss_cold | 0.4 Vpp | under -95 dB | under -95 dB | 0.032 mV/s |
| ss_cold | 0.6 Vpp | -88 dB | -93 dB | 0.4 mV/s |
| ss_cold | 0.8 Vpp | -81 dB | -88 dB | 0.39 mV/s |
| ff_hot | 0.4 Vpp | -93 dB | under -95 dB | 4 mV/s |
| ff_hot | 0.6 Vpp | -76 dB | -82 dB | 39 mV/s |
| ff_hot | 0.8 Vpp | -57 dB | -62 dB | 470 mV/s |

For a linear signal keep OUT within 0.8 Vpp at tt and ss_cold and within 0.4 Vpp at ff_hot. At ff_hot the pseudo-resistors are near 3 TOhm, and VCMN follows OUT through the shifter, so a large swing drives the XN pseudo-resistor into conduction on one half-wave. This rectifies, and the rest level of OUT creeps while the swing lasts (last column of the second table). At ff_hot the lowest OUT also stops near 0.21 V while the amplifier's inner nodes stay within their range, which fits the same conduction.

## Curves

Closed-loop gain of both ranges at the three corners, from ac_40db and ac_20db (legend: lower and upper -3 dB corners):

![Closed-loop gain](plots/gain.png)

Input-referred noise density in the 40 dB range at tt, from noise_40db and from the model:

![Input-referred noise](plots/noise.png)

Loop gain and phase of the 20 dB range with the 2 pF load, from loop_20db:

![Loop gain, 20 dB range](plots/loop_20db.png)

The model's CMRR at 50 Hz and gain error over 1,000 samples at tt:

![Model CMRR](plots/model_cmrr.png)

![Model gain error](plots/model_gain_error.png)

The curves are redrawn by `make datasheet` from runs of the named benches (its run reruns them, with the model at tt). Each plot names the commit that made it in its lower left corner.

The drawn amplifier core, 371 um by 168 um:

![Drawn core](plots/fescue_amp_layout.png)

## Operation

### Ranges

With RANGE low the feedback capacitance is one unit and the gain is 100. With RANGE high nine more units join it through the switch at SN, and the gain is 10. The upper corner is set by the amplifier's bandwidth and lies above 15 kHz in the 40 dB range at every corner. In the 20 dB range it lies between 171 kHz and 292 kHz, and the lower corner is ten times lower than in the 40 dB range (legend of the gain plot, from `make datasheet` on commit 747b2c1).

### Lower corner and SETTLE

The lower corner is set by the pseudo-resistor and the feedback capacitance. The pseudo-resistors change by a factor of about 200 over the corners (696 TOhm at ss_cold, 138 TOhm at tt and 3.2 TOhm at ff_hot in the model's block run), so the lower corner spreads from 0.001 Hz to 0.27 Hz. At ss_cold the time constant is minutes. An offset that the channel must recover from, such as an electrode step, must therefore be cleared with SETTLE.

While SETTLE is high, a switch of about 2 MOhm across each pseudo-resistor ties XP to VCMP and XN to VCMN, the input arrays charge to the electrodes' present level, and the channel runs with ten feedback units whatever RANGE says. When SETTLE falls the switches open and the virtual grounds keep their charge. OUT then restarts from the input's value at that instant, so the DC level present while SETTLE was high is stored on the input arrays. In the 40 dB range the nine range units move from OUT to VREF at the same instant and add about nine times OUT's rest error at that moment. OUT then relaxes toward VREF with the lower corner's time constant. In every sign-off run OUT is within 10 mV of its operating point at the moment SETTLE falls (row out_settling).

The start-up bench holds SETTLE high for 1 ms after the supply is up, and OUT is at its operating point when SETTLE falls, so hold it at least that long. After a 300 mV electrode step, a 1 ms pulse leaves OUT 13.1 mV (tt) from its rest level, because the electrode's 47 nF gives back the charge that the pulse drew after the virtual grounds are released. A 10 ms pulse leaves 8.5 mV. These figures are from the crossing record (doc/crossings.md) and are listed as unmet against the 10 mV that out_settling uses.

### Common mode

The inputs are AC coupled, so any electrode DC level is allowed as long as the input pads stay within the supply. A 50 Hz common mode of 0.2 V peak at the body leaves the gain at 39.84 dB or more and the CMRR at 87 dB or more at every corner (tran_40db_cm200). In that case the tail node of the input pair dips to 0.090 V at ss_cold, under the 0.1 V of headroom that the operating-point row asks for, while the gain and CMRR hold. This is listed as unmet.

### Source impedance

The 20 dB range has the largest loop gain and is the range whose stability depends on the source. With a plain 100 kOhm source in place of the electrode the phase margin is 86 deg at ss_cold and 79 deg at ff_hot, and with 1 MOhm it is 67 deg and 66 deg (doc/crossings.md, loop_20db_100k and loop_20db_1meg).

## Model

The Python model in fescue/ predicts the channel's gain, its spread from capacitor mismatch, its noise and its CMRR over 1,000 samples from its own block runs at each corner. The CMRR limit of the specification is judged on the model, because signoff draws mismatch only through a row's samples. The model reads the capacitor units and their nets from the simulated netlist, and it measures the unit capacitance, the amplifier's input capacitance, the pseudo-resistor's resistance, the shifter's noise, and the amplifier's loop gain and input noise in its block runs.

The gain is G = (Cin/Cf) / (1 + 1/(A b)) with b = Cf/Ctot. Cf holds the feedback unit, the core's wiring from OUT to INN, and the 1.7 fF of the XN pseudo-resistor, whose far end follows OUT through the shifter. The input-referred noise is the amplifier's input noise density times Ctot/Cin, plus the pseudo-resistors' current noise 4kT/R and the shifter's noise through R, integrated from 1 Hz to 1 kHz. The amplifier's input noise is read in closed loop, with the arrays' capacitors in lumped form and the 20 dB range's feedback (a noise gain near 14), and referred to its input through that loop's noise gain, while the channel runs at a noise gain near 140. In open loop the first stage's output swings far from its closed-loop state, and the reading is 0.65 dB low (doc/failures.md). Each CMRR sample is the nominal ratio k of the transistor channel, plus what the sample's capacitor units give through the array's charge equations (each unit drawn with the kit's 1 % over the square root of its area in um2), plus the sum over the matched devices of the first stage and of the pseudo-resistors of their sensitivity times the kit's stated matching. The model finds each sensitivity with a run in which every device of a group moves by one sigma of its threshold, current factor, length or width.

The model agrees with the transistors as follows, in the same run:

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| Noise, model against transistor .noise | 2.705 / 2.705 uVrms (0.003 dB) | 2.673 / 2.674 uVrms (0.004 dB) | 2.946 / 2.933 uVrms (0.037 dB) |
| Ctot at XN, model against the channel's admittance | 28.05 / 27.94 pF | 30.05 / 29.96 pF | 26.16 / 26.02 pF |
| Gain at 100 Hz, 40 dB range, model against ac_40db | 39.926 / 39.923 dB | 39.930 / 39.929 dB | 39.918 / 39.914 dB |
| Sigma of k, model against 20 transistor samples | 7.97e-5 / 7.48e-5 | 9.18e-5 / 8.61e-5 | 7.16e-5 / 6.70e-5 |
| CMRR, model's lowest of the best 95 % against the worst of 20 transistor samples | 75.9 / 75.7 dB | 74.6 / 75.3 dB | 76.9 / 76.6 dB |

The model's spread of k is 6 % to 7 % wider than that of the 20 transistor samples at every corner, so the model is not more optimistic than the transistors. The transistor sigma is itself uncertain by about 16 % from 20 samples. The worst of 20 samples is expected near the 5 % point of the distribution, and the model's 5 % point lies within 0.7 dB of it. The devices contribute more of the spread (sigma of k 6.8e-5 at tt, from the mirror's threshold and the pair's length above all) than the capacitor units (4.4e-5). The rows `model_noise_agreement` (at most 1 dB) and `ctot_agreement` (at most 2 %) hold the first two lines of this table.

## Limitations

- After a 300 mV electrode step, a 1 ms SETTLE pulse leaves OUT more than 10 mV from its rest level (13.1 mV at tt, 10.9 mV at ss_cold). A longer pulse helps (8.5 mV with 10 ms).
- With 0.2 V peak of 50 Hz common mode at ss_cold the tail node of the input pair dips to 0.090 V.
- At ff_hot a large output swing rectifies in the XN pseudo-resistor and moves the rest level of OUT (see Output range).
