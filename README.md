# fescue-front

fescue-front is one biopotential recording channel for a wearable ECG or neural-monitor chip, on IHP SG13G2 at 1.2 V. It is a capacitively coupled amplifier with a gain of 40 dB or 20 dB, chosen by the static pin RANGE. Each electrode input is coupled by a 20 pF cap_cmim array into a virtual ground of a three-stage amplifier, whose feedback units set the gain as a ratio of unit counts. The amplifier is compensated by passive damping: a series Ra-Ca network loads the second-stage output, a reverse Miller capacitor Cc runs from the first-stage output to OUT, and a feedforward NMOS with gmf above gm2 removes the right-half-plane zero. sg13_hv pseudo-resistors hold the DC level of the virtual grounds, and the pin SETTLE shorts them for about 1 ms after power-up or an electrode fault.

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

## Pins

| Pin | Direction | Meaning |
|---|---|---|
| VDD, VSS | supply | 1.08 to 1.32 V, 0 to 70 C |
| INP, INN | input | electrodes, through their own impedance |
| VREF | input | mid-rail reference from outside through a source impedance; it carries no DC current |
| RANGE | input | CMOS level: low selects 40 dB, high selects 20 dB |
| SETTLE | input | CMOS level: hold high for 1 ms after power-up or an electrode fault |
| OUT | output | rests at VREF, drives a 2 pF ADC sampling load |

While SETTLE is high the channel always runs with ten feedback units, whatever RANGE says, because the settle path through the shifter follower would leave the one-unit loop with no phase margin.

## Input pair

The specification names a large sg13_lv NMOS input pair. The input pair is sg13_hv NMOS instead (twelve units of w=250u l=1u a side, 3000 um2), because the kit's PSP model gives sg13_lv NMOS a gate tunnelling current with full shot noise: a 400 um2 sg13_lv device leaks 69 pA at tt and 286 pA at ff with 70 C, which alone gives 31 to 64 uVrms from 1 Hz to 1 kHz on the 24 pF virtual grounds and pulls the pseudo-resistors far below their teraohm value. The thick-oxide device has no modelled gate current. Its larger Vgs does not fit under a mid-rail input at 1.08 V, so fescue_cmshift lifts both virtual grounds by Vsh (0.15 V at ff_hot to 0.31 V at ss_cold in the block_cmshift bench) while OUT rests at VREF. The leakage figures are from `make pair-leakage`, and its table is in the design review.

## Common-mode rejection

The 50 Hz common mode at the body reaches both virtual grounds, and the tail source turns it into a common-mode current in the folded branches. How much of that current reaches N1 depends on the level of N1 against the mirror's input C1. The stage-2 and feedforward NMOS are sized so that N1 sits near 0.42 V, about 75 mV above C1, where the systematic part nulls at every corner. The random part comes mostly from the pair's gate capacitance, whose mismatch the kit's model draws from the device length once per instance, so each side of the pair is twelve separate units. The `cm_50hz` bench prints the CMRR and the ratio k of common-mode to differential gain, and two project rows hold them over 20 mismatch samples at each corner.

## Model

The Python model in fescue/ predicts what the specification judges on statistics and on capacitor ratios: the closed-loop gain G = (Cin/Cf) / (1 + 1/(A b)) with b = Cf/Ctot, its spread from capacitor mismatch, the input-referred noise, and the CMRR at 50 Hz over 1,000 samples. It takes its parameters from its own block runs at each corner, through the netlist that signoff simulates, so the drawn core enters it as extracted. fescue/model.py holds the equations, fescue/bench.py the block runs and the bench `model` of signoff/fescue.toml, fescue/netlist.py is the SPICE reader that the model and the virtual-ground terminal test share, and fescue/measure.py the functions that read simulator output and pick figures. doc/datasheet.md gives the model's figures beside the transistors' at every corner.

The CMRR of each sample is the nominal ratio k of the transistor channel, plus the change that the sample's capacitor units give through the array's charge equations, plus the sum over the matched devices of the first stage and the pseudo-resistors of their sensitivity times the kit's stated matching. The model finds each sensitivity with a run in which every device of a group moves by one sigma of its threshold, current factor, length or width. The bench also runs the channel's own .noise and prints the difference as `noise_error_db`, and it tests its Ctot against the admittance of both virtual grounds of the biased channel (row `ctot_agreement`).

## Logic

The channel has no synthesised logic. RANGE and SETTLE are static pins, decoded by a few transistor gates inside fescue_caparray, so there is no logic testbench, OpenROAD flow or logic fault.

## Drawn core

The amplifier core fescue_amp is drawn by layout/fescue_amp.py, which places the kit's PCells (generated by KLayout in batch through layout/pcells.py) and draws every wire at explicit coordinates. Stage 1 comes from layout/stage1.py. `make gds` writes build/gds/fescue_amp.gds, which is never committed.

![Drawn core](doc/plots/fescue_amp_layout.png)

| Part | Arrangement |
|---|---|
| Input pair | 24 units in four rows (ABBAAB, BAABBA, BAABBA, ABBAAB), a dummy at every row end, substrate ties between the rows, gate and drain tracks swapped row by row |
| Tail, mirror | on the pair's centre line, the mirror mirrored about it |
| Folded sources | six rows of the two three-device stacks with dummies, in one n-well with the cascodes |
| Stages 2 and 3, bias branches | a PMOS row and an NMOS row to the right of stage 1, under seven Metal3 buses |
| Cc, Ca, Ra | Cc as two 56.6 um squares beside stage 1, never over the pair; Ra upright in five segments |

The core is 371 um by 168 um. signoff/fescue_amp.toml holds it to the kit's DRC deck, LVS against circuits/fescue_amp.spice, the open-loop gain row on the core alone (benches/core/open_loop.sp, with a bench bias current and follower loop), and rows on layout/rules.py, the project's own measure of the latch-up tie distance (LU.b) and the wide-line spaces (M1.e, M1.f, Mn.e, Mn.f, TM2.bR). In signoff/fescue.toml every channel bench simulates the extracted core. The core-alone open-loop bench agrees with the channel-level one within 0.6 dB on the schematic (114.42 against 114.42 dB at tt, 113.52 against 113.11 at ss_cold, 114.70 against 115.30 at ff_hot, `signoff sim ... open_loop --schematic` on commit f707124 and the channel bench at the same commit).

## Results

The tables are the specification tables that signoff wrote in the whole runs of `make signoff` (`signoff run signoff/fescue.toml` and `signoff run signoff/fescue_amp.toml`) on commit dd32faf, at tt, ss_cold and ff_hot, with 20 mismatch samples a corner for the rows that say so. Both configurations signed off (SIGNOFF PASS). In the channel every block but the amplifier core is simulated from its schematic netlist, and the core from its extracted layout (the kit's KLayout-drawn devices extracted by Magic with wiring capacitance). signoff's status column says "on the schematic" for every channel row, because the channel holds schematic blocks. The CMRR rows of the specification and the two model rows are judged on the model bench, which runs on the same netlists. The last ten rows of the first table are the project's own.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status | Netlists |
|---|---|---|---|---|---|---|---|---|
| Gain at 100 Hz, 40 dB range | at least 39.7, at most 40.3 | 39.914 | dB | ff_hot | 39.914 | 39.929 | met | extracted core in the schematic channel |
| Gain at 100 Hz, 20 dB range | at least 19.8, at most 20.2 | 19.989 | dB | ff_hot | 19.989 | 19.99 | met | extracted core in the schematic channel |
| Lower -3 dB corner, 40 dB range | at most 1 | 0.27137 | Hz | ff_hot | 0.0010417 | 0.27137 | met | extracted core in the schematic channel |
| Upper -3 dB corner, 40 dB range | at least 5000 | 15102 | Hz | ss_cold | 15102 | 25105 | met | extracted core in the schematic channel |
| Open-loop DC gain | at least 85 | 113.11 | dB | ss_cold | 113.11 | 115.32 | met | extracted core in the schematic channel |
| Phase margin, 20 dB range, 2 pF load | at least 50 | 82.196 | deg | ff_hot | 82.196 | 83.723 | met | extracted core in the schematic channel |
| Phase margin, 20 dB range, 2 pF load, every mismatch sample | at least 50 | 81.817 | deg | ff_hot sample 5 | 81.817 | 83.939 | met | extracted core in the schematic channel |
| Input-referred noise, 1 Hz to 1 kHz, 40 dB range | at most 5 | 2.9327 | uVrms | ff_hot | 2.6742 | 2.9327 | met | extracted core in the schematic channel |
| Input-referred noise, 1 Hz to 1 kHz, 40 dB range (stretch) | at most 3 | 2.9327 | uVrms | ff_hot | 2.6742 | 2.9327 | met (stretch) | extracted core in the schematic channel |
| CMRR at 50 Hz, lowest of the best 99% of 1,000 samples | at least 50 | 72.654 | dB | ss_cold | 72.654 | 75.013 | met | model, from its runs on the extracted core in the schematic channel |
| CMRR at 50 Hz, lowest of the best 99% of 1,000 samples (stretch) | at least 60 | 72.654 | dB | ss_cold | 72.654 | 75.013 | met (stretch) | model, from its runs on the extracted core in the schematic channel |
| Supply current | at most 50 | 35.697 | uA | tt | 35.697 | 35.697 | met | extracted core in the schematic channel |
| Transient gain at 100 Hz, 40 dB range, typical | at least 39.7, at most 40.3 | 39.896 | dB | tt | 39.896 | 39.896 | met | extracted core in the schematic channel |
| Transient gain at 100 Hz, 20 dB range, typical | at least 19.8, at most 20.2 | 19.989 | dB | tt | 19.989 | 19.989 | met | extracted core in the schematic channel |
| Transient gain at 100 Hz, 40 dB range | at least 39.7, at most 40.3 | 39.859 | dB | ff_hot | 39.859 | 39.904 | met | extracted core in the schematic channel |
| Transient gain at 100 Hz, 20 dB range | at least 19.8, at most 20.2 | 19.986 | dB | ff_hot | 19.986 | 19.99 | met | extracted core in the schematic channel |
| Bias start-up time after the supply ramp | at most 100 | 0.86005 | us | ss_cold | 0 | 0.86005 | met | extracted core in the schematic channel |
| Model noise against transistor .noise, 1 Hz to 1 kHz, 40 dB range | at most 1 | 0.037244 | dB | ff_hot | 0.0030392 | 0.037244 | met | model, from its runs on the extracted core in the schematic channel |
| Phase margin with SETTLE high, 40 dB range selected, 2 pF load | at least 50 | 74.135 | deg | ff_hot | 74.135 | 76.624 | met | extracted core in the schematic channel |
| Phase margin with SETTLE high, 20 dB range selected, 2 pF load | at least 50 | 74.135 | deg | ff_hot | 74.135 | 76.624 | met | extracted core in the schematic channel |
| First-stage output N1, one Vgs of the stage-2 and feedforward NMOS | at least 0.3 | 0.41671 | V | tt | 0.41671 | 0.42519 | met | extracted core in the schematic channel |
| Input-pair tail node, headroom of the tail source | at least 0.1 | 0.23896 | V | ss_cold | 0.23896 | 0.34321 | met | extracted core in the schematic channel |
| OUT within 10 mV of its operating point after a 1 ms SETTLE pulse, from SETTLE falling | at most 5000 | 0 | us | tt | 0 | 0 | met | extracted core in the schematic channel |
| CMRR at 50 Hz, 40 dB range, every mismatch sample | at least 50 | 75.285 | dB | ss_cold sample 11 | 75.285 | 116.17 | met | extracted core in the schematic channel |
| Common-mode to differential ratio k at 50 Hz, 3 sigma of 20 mismatch samples | at most 0.0032 | 0.00023687 |  | ss_cold, 3sigma of 20 samples | -0.0002796 | 0.00023687 | met | extracted core in the schematic channel |
| Transient gain at 100 Hz, 40 dB range, with 0.2 V peak of 50 Hz common mode | at least 39.7, at most 40.3 | 39.843 | dB | ff_hot | 39.843 | 39.904 | met | extracted core in the schematic channel |
| CMRR at 50 Hz with 0.2 V peak of common mode, 40 dB range, from the transient | at least 50 | 87.478 | dB | ff_hot | 87.478 | 100.3 | met | extracted core in the schematic channel |
| Model's virtual-ground capacitance Ctot against the channel's admittance at XN and XP | at most 2 | 0.57213 | % | ff_hot | 0.302 | 0.57213 | met | model, from its runs on the extracted core in the schematic channel |

The drawn core alone, in signoff/fescue_amp.toml, passes the kit's DRC deck and LVS against its schematic, and signs off (SIGNOFF PASS). Its rows are the locked open-loop gain and the project's own rule figures. A space figure of 6 um (M1.f) or 20 um (TM2.bR) is the rule script's search distance, because the core has no qualifying pair of lines.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status | Netlists |
|---|---|---|---|---|---|---|---|---|
| Open-loop DC gain of the amplifier core with its channel load | at least 85 | 113.52 | dB | ss_cold | 113.52 | 114.73 | met | extracted core |
| Largest distance from N+ Activ outside NWell to a substrate tie (LU.b) | at most 20 | 10.3 | um | tt | 10.3 | 10.3 | met | drawn core, measured by layout/rules.py |
| Space beside a Metal1 line wider than 0.3 um, run above 1 um (M1.e) | at least 0.22 | 0.4 | um | tt | 0.4 | 0.4 | met | drawn core, measured by layout/rules.py |
| Space beside a Metal1 line wider than 10 um, run above 10 um (M1.f) | at least 0.6 | 6 | um | tt | 6 | 6 | met | drawn core, measured by layout/rules.py |
| Space beside a Metal2 to Metal5 line wider than 0.39 um, run above 1 um (Mn.e) | at least 0.24 | 0.3 | um | tt | 0.3 | 0.3 | met | drawn core, measured by layout/rules.py |
| Space beside a Metal2 to Metal5 line wider than 10 um, run above 10 um (Mn.f) | at least 0.6 | 1.2 | um | tt | 1.2 | 1.2 | met | drawn core, measured by layout/rules.py |
| Space beside a TopMetal2 line wider than 5 um, run above 50 um (TM2.bR) | at least 5 | 20 | um | tt | 20 | 20 | met | drawn core, measured by layout/rules.py |

Records outside CI: doc/mismatch.md (20 samples of the main benches at every corner, `make mismatch`) and doc/crossings.md (block benches at the crossing corners and the channel cases, `make crossings`), both on the extracted core. doc/datasheet.md is the user guide, with the supply current at every corner, the output range and the model's agreement with the transistors.

## Use

You need the `signoff` command (the project's sign-off tool, installed on the machine), ngspice 45 with the kit's OSDI models, the IHP SG13G2 kit under $PDK_ROOT, and Python 3 with the packages in requirements.txt. Only a verdict of SIGNOFF PASS, the last line of `signoff run`, is signed off; SIGNOFF OPEN means that everything that failed is on the list in signoff/pending.

To set up a fresh machine and run the channel's main job, the 40 dB transient at typical, which prints its gain:

```
python3 -m pip install -r requirements.txt && make sim
```

To pass the tests, which is what CI runs (the project's tests, the drawing of the core, the whole `signoff run` of signoff/fescue.toml and signoff/fescue_amp.toml, then the open list):

```
make test
```

Other targets:

| Target | What it does |
|---|---|
| `make gds` | draws the core into build/gds/fescue_amp.gds |
| `make layout-plot` | redraws doc/plots/fescue_amp_layout.png |
| `make mismatch` | runs 20 mismatch samples of ac_40db, ac_20db, open_loop, noise_40db and cm_50hz at every corner and writes doc/mismatch.md |
| `make crossings` | runs the block benches at the crossing corners and the channel cases of crossings/crossings.toml and writes doc/crossings.md |
| `make sizing` | writes the gm/ID tables to build/sizing and redraws doc/plots/gmid.png |
| `make pair-leakage` | records the input-pair leakage |
| `make caparray` | types out circuits/fescue_caparray.spice from circuits/gen_caparray.py |
| `make model` | runs the model bench at every corner and prints its figures |
| `make datasheet` | reruns the datasheet's benches and the model and redraws the curves in doc/plots |

`make mismatch` and `make crossings` run outside CI, on two cores unless RECORD_CORES says otherwise. To run one bench at one corner while you work, use `signoff sim signoff/fescue.toml BENCH --corner tt`.

## Files

| Folder | Content |
|---|---|
| circuits/ | one hand-written SPICE subcircuit a block; fescue_caparray.spice is typed out by gen_caparray.py |
| benches/ | plain ngspice decks, one a bench of the specification, block benches in benches/blocks, the core-alone bench in benches/core and the crossing cases in benches/crossings |
| layout/ | the core's drawing scripts, the kit PCell access, the project's rule script and the layout picture script |
| signoff/ | fescue.toml and fescue_amp.toml, their locked limits, and the list of open items, pending |
| crossings/ | the configuration of the crossing corners, which CI does not run |
| fescue/ | the model, its bench and the measurement functions |
| scripts/ | the scripts behind `make mismatch`, `make crossings` and `make datasheet` |
| sizing/ | gm/ID sweep deck and script, and the input-pair leakage record |
| tests/ | the virtual-ground terminal test, the tests of the rule script, the model and the measurement functions, their cases, and the planted faults |
| doc/ | datasheet, design review, design failures, mismatch and crossing records, plots |

The limits are the specification's, in signoff/fescue.limits.toml and signoff/fescue_amp.limits.toml. Rows that are not met yet and parts not built yet would be listed in signoff/pending, which CI prints. It now holds only the two crossing cases that missed (doc/crossings.md).
