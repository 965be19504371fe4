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
| SETTLE | input | CMOS level: hold high after an electrode fault or a change of RANGE for the time T that Lower corner and SETTLE gives (0.59 ms for 51 kOhm with 47 nF), and for at least as long after power-up with the body near VREF |
| OUT | output | rests at VREF, for a 2 pF sampling load |

## Operating conditions

The benches use the conditions of this table, unless a figure names others.

| Parameter | Condition |
|---|---|
| Supply | 1.08 V to 1.32 V |
| Temperature | 0 C to 70 C |
| Electrode | 1 kOhm in series with 51 kOhm in parallel with 47 nF, each side |
| Body (common level of the electrodes) | VDD/2 |
| Electrode DC offset | 0.3 V between INP and INN, and a step to 0.6 V in the electrode-step bench |
| Electrode imbalance in the CMRR figures | one lead with a further 51 kOhm in parallel with 47 nF, the worse of the two leads |
| Common mode at the body | 10 mV at 50 Hz in the transient benches, 0.2 V peak in one case at ss_cold |
| VREF | VDD/2 through 10 kOhm |
| Load | 2 pF at OUT |

The inputs are AC coupled, so the channel takes any electrode DC offset that keeps INP and INN within the supply once it has settled. The SETTLE time after power-up holds with the body near VREF. The offset present while SETTLE is high is stored on the input arrays. A change of offset after SETTLE falls is amplified like a signal, so you must raise SETTLE again after an electrode step. The benches cover 0.3 V and the step from 0.3 V to 0.6 V.

## Electrical characteristics

The corners are tt (typical transistors and passives, 1.2 V, 27 C), ss_cold (slow transistors, worst-case passives, 1.08 V, 0 C) and ff_hot (fast transistors, best-case passives, 1.32 V, 70 C). The table's rows come from the whole run `make test` (`signoff run` of both configurations) in a clean clone of commit 38f89bc. In that run three simulations stopped with a time step too small at VREF as the release timer switched (supply at tt, tran_20db at ff_hot, startup at tt), and their cells read 'run stopped'; the verdict of that run is therefore a failure (see Limitations). The supply rejection, input impedance and common-mode range, and the curves, come from `make datasheet` in another clone of 38f89bc, which stopped at swing_20db for the same reason, so the output range tables below are from the earlier runs on 07204d3. The worst released offsets at ss_cold and ff_hot come from `signoff sim signoff/fescue.toml release --corner CORNER --samples 20` on the circuits and benches of 38f89bc (one ss_cold sample stopped, so that figure is over 19). The time from SETTLE's fall to the settle switches opening comes from `signoff sim signoff/fescue.toml block_release --corner CORNER` on commit caf2ad6, with the release timer and the bias block from their schematic netlists. The crossing figures (doc/crossings.md) and doc/mismatch.md are older and were not remade on this commit, because a whole mismatch record takes over an hour of the machine. The amplifier core is simulated from its extracted layout and every other block from its schematic netlist. A figure of the model comes from the bench `model`, which runs on the same netlists.

| Parameter | Condition | tt | ss_cold | ff_hot | Specification | Source |
|---|---|---|---|---|---|---|
| Gain, 40 dB range | 100 Hz | 39.922 dB | 39.928 dB | 39.913 dB | 39.7 to 40.3 dB | ac_40db |
| Gain, 20 dB range | 100 Hz | 19.990 dB | 19.990 dB | 19.989 dB | 19.8 to 20.2 dB | ac_20db |
| Gain error, sigma of capacitor mismatch | 40 dB range, 100 Hz | 0.0074 dB | 0.0074 dB | 0.0074 dB |  | model, 1,000 samples |
| Gain error, sigma of capacitor mismatch | 20 dB range, 100 Hz | 0.0024 dB | 0.0024 dB | 0.0024 dB |  | model, 1,000 samples |
| Lower -3 dB corner | 40 dB range | 0.0057 Hz | 0.0010 Hz | 0.2713 Hz | at most 1 Hz | ac_40db |
| Upper -3 dB corner | 40 dB range | 20036 Hz | 15253 Hz | 25836 Hz | at least 5 kHz | ac_40db |
| Open-loop DC gain | channel load | 111.5 dB | 110.3 dB | 112.4 dB | at least 85 dB | open_loop |
| Phase margin | 20 dB range, 2 pF | 83.8 deg | 83.7 deg | 82.3 deg | at least 50 deg | loop_20db |
| Phase margin, worst of 20 mismatch samples | 20 dB range, 2 pF | 83.6 deg | 83.3 deg | 82.0 deg | at least 50 deg | loop_20db, 20 samples a corner |
| Phase margin with SETTLE high | 40 dB range selected, 2 pF | 76.2 deg | 76.9 deg | 74.7 deg | at least 50 deg | loop_settle_40db |
| Phase margin in the release, worse of one and ten feedback units | settle switches weak, 40 dB range, 2 pF | 80.3 deg | 82.4 deg | 79.8 deg | at least 50 deg | loop_release_40db |
| Input-referred noise | 1 Hz to 1 kHz, 40 dB range | 2.72 uVrms | 2.70 uVrms | 2.95 uVrms | at most 5 uVrms (stretch 3) | noise_40db |
| CMRR at 50 Hz, lowest of the best 99 % of 1,000 samples | 40 dB range, electrode imbalance | 65.6 dB | 65.4 dB | 65.6 dB | at least 50 dB (stretch 60) | model |
| CMRR at 50 Hz, median of 1,000 samples | 40 dB range, electrode imbalance | 77.0 dB | 77.3 dB | 76.7 dB |  | model |
| CMRR at 50 Hz, worst of 20 mismatch samples | 40 dB range, electrode imbalance | 72.8 dB | 73.2 dB | 73.0 dB | at least 50 dB | cm_50hz, 20 samples a corner |
| Ratio k of common-mode to differential gain, 3 sigma of 20 samples | 50 Hz, 40 dB range | 3.67e-04 | 4.14e-04 | 3.43e-04 | at most 3.2e-3 | cm_50hz, 20 samples a corner |
| CMRR at 50 Hz with 0.2 V peak of common mode, released at its peak | 40 dB range, transient | 82.0 dB | 73.7 dB | 88.4 dB | at least 50 dB | tran_40db_cm200 |
| CMRR at 50 Hz with 0.2 V peak of common mode, released at its peak, worst of 20 samples | 40 dB range, transient |  | 56.9 dB |  | at least 60 dB (unmet) | tran_40db_cm200, 20 samples at ss_cold |
| Third harmonic of 0.2 V peak common mode released at its peak, input-referred, worst of 20 samples | 150 Hz at OUT |  | 195.3 uVpp |  | at most 10 uVpp (unmet) | tran_40db_cm200, 20 samples at ss_cold |
| Tail Vds over vdsat, least under 0.2 V peak of common mode released at its peak | 40 dB range, transient | -67.0 mV | -92.0 mV | -37.3 mV | at least 0 mV (unmet) | tran_40db_cm200 |
| Transient gain, 40 dB range | 100 Hz, 10 mV of 50 Hz common mode | 39.921 dB | 39.928 dB | 39.913 dB | 39.7 to 40.3 dB | tran_40db |
| Transient gain, 20 dB range | 100 Hz, 10 mV of 50 Hz common mode | 19.990 dB | 19.990 dB | run stopped | 19.8 to 20.2 dB | tran_20db |
| Transient gain with 0.2 V peak of common mode, released at its peak | 40 dB range | 39.877 dB | 39.772 dB | 39.901 dB | 39.7 to 40.3 dB | tran_40db_cm200 |
| Supply current |  | run stopped |  |  | at most 50 uA at tt | supply |
| Bias start-up after the supply ramp | 10 us and 1 ms ramps | run stopped | 1.72 us | 0.00 us | at most 100 us | startup |
| Time from SETTLE's fall to the settle switches opening |  | 504 us | 675 us | 372 us | at least 300 us | block_release |
| Output offset, magnitude of OUT - VREF, released | 1 ms after the switches open, 40 dB range | 0.265 mV | 0.212 mV | 0.268 mV | at most 5 mV | release |
| Change of OUT - VREF in the release | held to released, 40 dB range | 0.029 mV | 0.012 mV | 0.012 mV | at most 1 mV | release |
| Output offset, magnitude of OUT - VREF, released, worst of 20 mismatch samples | 1 ms after the switches open, 40 dB range | 1.80 mV | 1.79 mV (19 samples) | 1.85 mV | at most 5 mV at tt | release, 20 samples a corner |
| OUT after a 300 mV electrode step | 2 ms SETTLE pulse, three electrode time constants after the switches open, against the control run | 4.51 mV | 5.08 mV | 4.10 mV | at most 10 mV | electrode_step |
| Drift of OUT without disturbance, as a current drawn from XN | 2 ms to 12 ms | 0.25 fA | -0.21 fA | -0.16 fA | -0.5 to 0.5 fA | electrode_step |
| Drift of OUT without disturbance, input-referred | 9 ms from 1 ms after SETTLE falls | 0.06 uV | 0.07 uV | 0.01 uV | at most 10 uV | electrode_step |
| First-stage output N1 | operating point | 0.423 V | 0.429 V | 0.431 V | at least 0.3 V | op_point |
| Tail Vds over vdsat | operating point | 158.4 mV | 122.7 mV | 186.8 mV | at least 50 mV | op_point |
| Shifter VCMN source Vds over vdsat | OUT at VREF + 0.4 V | -146.6 mV | -142.0 mV | -75.1 mV | at least 50 mV (unmet) | op_point |
| Model noise against transistor .noise | 1 Hz to 1 kHz, 40 dB range | 0.029 dB | 0.061 dB | 0.038 dB | at most 1 dB | model |
| Model Ctot against the channel's admittance | XN and XP | 0.39 % | 0.29 % | 0.55 % | at most 2 % | model |

### Output range

The output range was measured in the 20 dB range at 100 Hz by the decks benches/datasheet/swing_20db.sp and distortion_20db.sp. The first deck searches, in eight halvings, the largest output at which the gain stays within 0.1 dB of its small-signal value. That level is already clipping at a rail, because clipping costs the fundamental little.

| Corner | Output within 0.1 dB of gain | HD2 there | HD3 there | Lowest OUT there | Highest OUT there |
|---|---|---|---|---|---|
| tt | 1.19 Vpp | -40 dB | -41 dB | 0.03 V | VDD - 5 mV |
| ss_cold | 1.11 Vpp | -55 dB | -40 dB | 0.00 V | VDD - 4 mV |
| ff_hot | 1.13 Vpp | -39 dB | -40 dB | 0.21 V | VDD - 7 mV |

The second deck runs four fixed output levels (0.2, 0.4, 0.6 and 0.8 Vpp) and prints the harmonics and the creep of OUT's rest level over the record of two periods. Harmonics under -95 dB are at the transient's numerical floor.

| Corner | Output | HD2 | HD3 | Creep of the rest level |
|---|---|---|---|---|
| tt | 0.4 Vpp | under -95 dB | under -95 dB | 0.96 mV/s |
| tt | 0.6 Vpp | under -95 dB | under -95 dB | 0.75 mV/s |
| tt | 0.8 Vpp | -90 dB | under -95 dB | 4.1 mV/s |
| ss_cold | 0.4 Vpp | under -95 dB | under -95 dB | 1.3 mV/s |
| ss_cold | 0.6 Vpp | -87 dB | -93 dB | 0.78 mV/s |
| ss_cold | 0.8 Vpp | -82 dB | -88 dB | 0.42 mV/s |
| ff_hot | 0.4 Vpp | -92 dB | under -95 dB | 4.1 mV/s |
| ff_hot | 0.6 Vpp | -76 dB | -82 dB | 39 mV/s |
| ff_hot | 0.8 Vpp | -57 dB | -62 dB | 470 mV/s |

For a linear signal keep OUT within 0.8 Vpp at tt and ss_cold and within 0.4 Vpp at ff_hot. At ff_hot the pseudo-resistors are near 3 TOhm, and VCMN follows OUT through the shifter, so a large swing drives the XN pseudo-resistor into conduction on one half-wave. This rectifies, and the rest level of OUT creeps while the swing lasts (last column of the second table). At ff_hot the lowest OUT also stops near 0.21 V while the amplifier's inner nodes stay within their range, which fits the same conduction.

### Supply rejection and input impedance

The supply rejection is the differential gain over the gain from VDD to OUT, with VREF from a quiet source (benches/datasheet/psrr.sp). The supply enters at the virtual grounds, so both ranges give the same figure to 0.001 dB.

| Corner | 50 Hz, 40 dB range | 1 kHz, 40 dB range | 50 Hz, 20 dB range | 1 kHz, 20 dB range |
|---|---|---|---|---|
| tt | 76.9 dB | 76.6 dB | 76.9 dB | 76.6 dB |
| ss_cold | 77.7 dB | 77.2 dB | 77.7 dB | 77.2 dB |
| ff_hot | 75.7 dB | 75.6 dB | 75.7 dB | 75.6 dB |

The input impedance at 50 Hz is read without the electrodes (benches/datasheet/input_impedance.sp), once with both inputs driven together (common mode) and once in opposite phase (differential, the drive over half the difference of the pin currents). Driven together, each input sees its 20 pF array in series with the capacitance of its virtual ground, which follows the common mode, and both pins load the body alike. In opposite phase the pins differ, because the loop holds XN at XP: at tt INP reads 645 MOhm and INN 90 MOhm (zin_diff_inp_mohm and zin_diff_inn_mohm). The common mode, which sets the CMRR, loads both electrodes alike, so an imbalance of the electrodes alone turns it into a differential signal (the imbalance case of the CMRR figures).

| Corner | Common mode, both inputs together | Differential |
|---|---|---|
| tt | 322 MOhm (9.88 pF) | 316 MOhm (10.08 pF) |
| ss_cold | 309 MOhm (10.30 pF) | 287 MOhm (11.08 pF) |
| ff_hot | 336 MOhm (9.47 pF) | 350 MOhm (9.09 pF) |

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

## Operation

### Ranges

With RANGE low the feedback capacitance is one unit and the gain is 100. With RANGE high nine more units join it through the switch at SN, and the gain is 10. The upper corner is set by the amplifier's bandwidth and lies above 15 kHz in the 40 dB range at every corner. In the 20 dB range it lies between 173 kHz and 300 kHz, and the lower corner is ten times lower than in the 40 dB range (legend of the gain plot).

Switch RANGE only while SETTLE is high. Outside SETTLE, a change from the 20 dB to the 40 dB range moves the nine range units from OUT to VREF and adds nine times OUT's rest error to OUT, which then decays with the lower corner's time constant.

### Lower corner and SETTLE

The lower corner is set by the pseudo-resistor and the feedback capacitance. The pseudo-resistors change by a factor of about 200 over the corners (694 TOhm at ss_cold, 138 TOhm at tt and 3.2 TOhm at ff_hot in the model's block run), so the lower corner spreads from 0.001 Hz to 0.27 Hz. At ss_cold the time constant is minutes. An offset that the channel must recover from, such as an electrode step, must therefore be cleared with SETTLE.

While SETTLE is high, a switch of about 2 MOhm across each pseudo-resistor ties XP to VCMP and XN to VCMN, the input arrays charge to the electrodes' present level, and the channel runs with ten feedback units whatever RANGE says. When SETTLE falls, the release block fescue_release takes the channel to its unity-gain state in three steps:

| Time after SETTLE falls | Settle switches | Feedback units, 40 dB range | Phase margin |
|---|---|---|---|
| 0 | weak, about 300 MOhm | ten | loop_release_40db, pm_ten_deg |
| about 10 us (SSN falls) | weak | one | loop_release_40db, pm_one_deg |
| 0.37 to 0.67 ms over the corners (HOLD falls) | open | one | the 40 dB range's own |

In the weak state each switch's gate sits at a replica bias (fescue_pseudores, a 24-finger copy of the switch on a current of about 2 nA from IBIAS), so the switch is far weaker than in the settle state but still strong against the feedback unit. The range units then leave OUT while the virtual grounds are still tied, and the shorts open only after about eight time constants of the weak state. OUT is left at the unity-gain offset of the channel, within a fraction of a millivolt of its value while SETTLE was high (rows release_offset and release_shift, table above). A release in one step, as in earlier versions, added nine times OUT - VREF to OUT, 2.0 to 2.5 mV nominal.

The virtual grounds keep their charge once the shorts open. OUT then restarts from the input's value at that instant, so the DC level present while SETTLE was high is stored on the input arrays.

The pulse draws charge through the electrode, and the electrode's capacitor Ce gives that charge back after the release, with the electrode's time constant tau_e. The part of it that reaches OUT is about G Cin dV / Ce e^(-T/tau_e) for a pulse of length T after an electrode step dV, with G the gain and Cin the 20 pF of each input array. To leave at most 10 mV of it, hold SETTLE high for

T >= tau_e ln(G Cin dV / (Ce x 10 mV))

| Electrode | tau_e | T for a 0.3 V step, 40 dB range |
|---|---|---|
| 51 kOhm with 47 nF | 2.4 ms | 0.59 ms |
| 1 MOhm with 1 nF | 1 ms | 4.1 ms |
| 2 MOhm with 10 nF | 20 ms | 36 ms |

After power-up the input arrays must first charge through the settle switches. With the body near VREF, as in the benches, T covers this. With INP and INN at VSS, a release 0.59 ms after a 10 us supply ramp leaves OUT at the rail at tt and ss_cold, where it stays for minutes or longer (Design failures, section Release of SETTLE).

A longer pulse costs nothing but time. The bench electrode_step holds the settled error of OUT after a 300 mV step against an undisturbed run of the same channel (table above).

### Common mode

The virtual grounds keep whatever common mode is present when the settle switches open, and the pair's gates then swing about that level. The worst case is a release at the positive peak of the 50 Hz common mode, the phase that the benches tran_40db_cm200 and tail_cm_range use (the worst of ten phases tried at ss_cold). At that phase the tail source of the input pair stays in saturation up to a 50 Hz common mode of 0.131 V peak at tt, 0.106 V at ss_cold and 0.169 V at ff_hot (tail_cm_range, in steps of about 6 mV). Keep the body's 50 Hz common mode under these amplitudes at the channel's inputs, or release SETTLE away from its peak. With 0.2 V peak at ss_cold, a release at the negative peak left the tail 123 mV of margin and a release at a zero crossing 2 to 8 mV (phase search of tran_40db_cm200 on the nominal sample, development run).

Beyond that amplitude the channel still amplifies, but the tail leaves saturation on every trough. With 0.2 V peak released at the positive peak, the tail's least Vds over vdsat is negative at every corner (row tail_margin_cm200, unmet), and in 20 mismatch samples at ss_cold the CMRR falls to about 57 dB and the third harmonic of the common mode reaches about 0.2 mVpp input-referred (rows cmrr_50hz_cm200_samples and h3_cm200_samples, unmet). A driven right leg, which reduces the body's common mode, is the remedy at system level.

### Source impedance

The 20 dB range has the largest loop gain and is the range whose stability depends on the source. With a plain 100 kOhm source in place of the electrode the phase margin is 86 deg at ss_cold and 79 deg at ff_hot, and with 1 MOhm it is 67 deg and 66 deg (doc/crossings.md, loop_20db_100k and loop_20db_1meg).

## Design

### Input pair

The specification names a large sg13_lv NMOS input pair. The input pair is sg13_hv NMOS instead (twelve units of w=250u l=1u a side, 3000 um2), because the kit's PSP model gives sg13_lv NMOS a gate tunnelling current with full shot noise. A 400 um2 sg13_lv device leaks 69 pA at tt and 286 pA at ff with 70 C, which alone gives 31 to 64 uVrms from 1 Hz to 1 kHz on the 24 pF virtual grounds and pulls the pseudo-resistors far below their teraohm value (`make pair-leakage`, table in the design review). The thick-oxide device has no modelled gate current. Its larger Vgs does not fit under a mid-rail input at 1.08 V, so fescue_cmshift lifts both virtual grounds by Vsh (0.15 V at ff_hot to 0.31 V at ss_cold in the block_cmshift bench) while OUT rests at VREF.

### Common-mode rejection

The 50 Hz common mode at the body reaches both virtual grounds, and the tail source turns it into a common-mode current in the folded branches. How much of that current reaches N1 depends on the level of N1 against the mirror's input C1. The stage-2 and feedforward NMOS are sized so that N1 sits near 0.42 V, about 75 mV above C1, where the systematic part nulls at every corner. The random part comes mostly from the pair's gate capacitance, whose mismatch the kit's model draws from the device length once per instance, and from the mirror's threshold. Each side of the pair is therefore twelve separate units, and the mirror's halves are interdigitated.

### Drawn core

The amplifier core fescue_amp is drawn by layout/fescue_amp.py, which places the kit's PCells (generated by KLayout in batch through layout/pcells.py) and draws every wire at explicit coordinates. Stage 1 comes from layout/stage1.py. Pitches follow from each PCell's extent and the Activ space rule, and the scripts stop on Activ of two devices closer than that rule. `make gds` writes build/gds/fescue_amp.gds, which is never committed.

| Part | Arrangement |
|---|---|
| Input pair | 24 units in four rows (NPPNNP, PNNPPN, PNNPPN, NPPNNP), a dummy at every row end, substrate ties between the rows, gate and drain tracks swapped row by row |
| Tail | on the pair's centre line |
| Mirror | the two series stacks interdigitated as 8B 7A 7B 8A under a substrate tie row, 3.5 um from the folded sources' n-well |
| Folded sources | six rows of the two three-device stacks with dummies, in one n-well with the cascodes |
| Stages 2 and 3, bias branches | a PMOS row and an NMOS row to the right of stage 1, under seven Metal3 buses |
| Cc, Ca, Ra | Cc as two 56.6 um squares beside stage 1, never over the pair; Ra upright in five segments |

![Drawn core](plots/fescue_amp_layout.png)

The core is 424.5 um by 170.5 um. signoff/fescue_amp.toml holds it to the kit's DRC deck, LVS against circuits/fescue_amp.spice, the open-loop gain row on the core alone (benches/core/open_loop.sp), the project's own measure of the latch-up tie distance (LU.b) and the wide-line spaces (M1.e, M1.f, Mn.e, Mn.f, TM2.bR) in layout/rules.py, and the matching rows of layout/matching.py: the INP and INN centroids of the pair, the balance of their gate wiring per layer from GatPoly to Metal3, the centroids of the mirror's halves and the mirror's space to the n-well. A swap of two pair units, which LVS cannot see, fails the centroid row (planted fault tests/faults/pair_swap.patch).

The extraction leaves Ra's body capacitance (22.4 fF to VSS) on a floating node of its own. Lumped, it would add about 11 fF to N2 and 11 fF to NA, against the 1.35 pF of Ca.

### Area

The drawn core takes 72,370 um2 (424.5 um by 170.5 um, figure `fescue_amp.area_um2` of the layout sign-off). The other blocks are not drawn yet, and their area is an estimate from their schematics. The two input arrays hold 220 units of 11.5 um by 11.5 um, about 47,000 um2 at a 13 um pitch with a ring of dummy units. The bias, the two pseudo-resistors and the shifter hold about 5,000 um2 of devices and wells. With 20 % for wiring between the blocks, the rest comes to about 62,000 um2, and the whole channel to about 0.13 mm2 (estimate).

## Model

The Python model in fescue/ predicts the channel's gain, its spread from capacitor mismatch, its noise and its CMRR over 1,000 samples from its own block runs at each corner. The CMRR limit of the specification is judged on the model, because signoff draws mismatch only through a row's samples. The model reads the capacitor units and their nets from the simulated netlist, and it measures the unit capacitance, the amplifier's input capacitance, the pseudo-resistor's resistance, the shifter's noise, and the amplifier's loop gain and input noise in its block runs. fescue/model.py holds the equations, fescue/bench.py the block runs and the bench `model`, fescue/netlist.py the SPICE reader, and fescue/measure.py the functions that read simulator output and pick figures.

The gain is G = (Cin/Cf) / (1 + 1/(A b)) with b = Cf/Ctot. Cf holds the feedback unit, the core's wiring from OUT to INN, and the 1.7 fF of the XN pseudo-resistor, whose far end follows OUT through the shifter. The input-referred noise is the amplifier's input noise density times Ctot/Cin, plus the pseudo-resistors' current noise 4kT/R and the shifter's noise through R, integrated from 1 Hz to 1 kHz. The amplifier's input noise is read from a deck of the core alone in a feedback network of its own (0.5 pF of feedback and 50 pF of shunt at each input, 56.4 pF in all), referred to its input through that deck's noise gain, so the channel's Ctot enters the model only through its own equation. A Ctot without the pair's gate capacitance moves the model's noise 2.3 dB from the transistors', where the old closed-loop reading of the channel's own network moved it 0.004 dB.

Each CMRR sample is the nominal ratio k of the transistor channel, plus what the sample's capacitor units give through the array's charge equations (each unit drawn with the kit's 1 % over the square root of its area in um2), plus the sum over the matched devices of the first stage and of the pseudo-resistors of their sensitivity times the kit's stated matching, plus the electrode imbalance. The model finds each sensitivity with a run in which every device of a group moves by one sigma of its threshold, current factor, length or width. The kit draws w and l once per device instance, so the same pair reads better the more instances it is split into. The model draws the pair's length once per drawn unit (twelve a side) and its width once per finger, the worse basis for each, while the extracted netlist that the sample rows simulate has one instance per finger (300 a side). The imbalance is one lead with a further 51 kOhm in parallel with 47 nF, on the electrode lead that gives the lower 1 % point. It costs 0.3 dB to 0.6 dB over the corners at the 1 % point.

The model agrees with the transistors as follows, in the same run (transistor sigma of k from the 3 sigma row of cm_50hz):

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| Noise, model against transistor .noise | 2.734 / 2.725 uVrms (0.029 dB) | 2.715 / 2.696 uVrms (0.061 dB) | 2.961 / 2.948 uVrms (0.038 dB) |
| Ctot at XN, model against the channel's admittance | 28.02 / 27.91 pF | 30.02 / 29.93 pF | 26.13 / 25.99 pF |
| Gain at 100 Hz, 40 dB range, model against the transistors | 39.926 / 39.922 dB | 39.932 / 39.928 dB | 39.918 / 39.913 dB |
| Sigma of k, model against 20 transistor samples | 1.89e-4 / 1.17e-4 | 1.88e-4 / 1.33e-4 | 1.95e-4 / 1.05e-4 |
| CMRR, model's lowest of the best 95 % against the worst of 20 transistor samples | 68.3 / 72.8 dB | 68.0 / 73.2 dB | 68.1 / 73.0 dB |

The deck's noise is now referred by the deck's own gain, and the model reads the noise within 0.07 dB of the transistors at every corner. With the pair's gate capacitance set to zero in the block run, the agreement moves to 2.00 dB at tt (`signoff sim signoff/fescue.toml model --corner tt` on a patched copy), so the comparison sees the model's Ctot. The model's spread of k is about 1.5 times that of the transistor samples, because the model draws the pair's length once per drawn unit while the extracted netlist that the samples simulate draws it once per finger. The CMRR limit is judged on the model, the worse of the two. The transistor sigma is itself uncertain by about 16 % from 20 samples. The rows `model_noise_agreement` (at most 1 dB) and `ctot_agreement` (at most 2 %) hold the first two lines of this table.

## Limitations

- The shifter's VCMN source leaves saturation when OUT rises about 96 mV above VREF at ss_cold, so a sustained large output moves OUT's rest level (row dc_path_range, unmet, -146.6 mV at tt, -142.0 mV at ss_cold and -75.1 mV at ff_hot against at least 50 mV).
- At ff_hot a large output swing rectifies in the XN pseudo-resistor and moves the rest level of OUT (see Output range).
- The lower corner spans 0.001 Hz to 0.27 Hz over the corners, and without SETTLE the channel recovers from an offset in seconds at ff_hot and minutes at ss_cold.
- ngspice can stop with a time step too small as one of the release timer's edges passes under a step of a few us. The benches hold the step to 1 us for 25 us after each fall of SETTLE (release_steps in the bench fixture), which covers SSN's fall; HOLD's fall is not covered; it once stopped the start-up bench at ff_hot, and in the last runs no bench stopped there. A user's own transient should also keep its step to 1 us across SSN's fall (see the design failures, Release of SETTLE, Stops at floating nodes and crowbar edges).
- The virtual grounds keep the common mode present at the release, so a 50 Hz common mode above about 0.1 V peak at ss_cold, released at its peak, takes the tail out of saturation (rows tail_margin_cm200, cmrr_50hz_cm200_samples and h3_cm200_samples, unmet; see Common mode).
- Only the amplifier core is drawn. The area of the rest is an estimate.
