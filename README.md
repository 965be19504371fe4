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

The specification names a large sg13_lv NMOS input pair. The input pair is sg13_hv NMOS instead (w=2000u l=1u each), because the kit's PSP model gives sg13_lv NMOS a gate tunnelling current with full shot noise: a 400 um2 sg13_lv device leaks 69 pA at tt and 286 pA at ff with 70 C, which alone gives 31 to 64 uVrms from 1 Hz to 1 kHz on the 24 pF virtual grounds and pulls the pseudo-resistors far below their teraohm value. The thick-oxide device has no modelled gate current. Its larger Vgs does not fit under a mid-rail input at 1.08 V, so fescue_cmshift lifts both virtual grounds by Vsh (0.15 V at ff_hot to 0.31 V at ss_cold in the block_cmshift bench) while OUT rests at VREF. The leakage figures are from `make pair-leakage`, and its table is in the design review.

## Results

The table is the specification table that signoff wrote in the whole run `signoff run signoff/fescue.toml` on commit 986b4e3 (2026-12-25), at tt, ss_cold and ff_hot with 20 mismatch samples a corner for the phase-margin row. Every figure comes from the schematic netlists with the kit's cparasitic wire estimates, since no block is drawn or extracted yet. The last five rows are the project's own. The CMRR and model rows wait for the model bench.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Gain at 100 Hz, 40 dB range | at least 39.7, at most 40.3 | 39.912 | dB | ff_hot | 39.912 | 39.925 | met on the schematic |
| Gain at 100 Hz, 20 dB range | at least 19.8, at most 20.2 | 19.988 | dB | ss_cold | 19.988 | 19.993 | met on the schematic |
| Lower -3 dB corner, 40 dB range | at most 1 | 0.27168 | Hz | ff_hot | 0.0010495 | 0.27168 | met on the schematic |
| Upper -3 dB corner, 40 dB range | at least 5000 | 16569 | Hz | ss_cold | 16569 | 28125 | met on the schematic |
| Open-loop DC gain | at least 85 | 107.44 | dB | ss_cold | 107.44 | 108.63 | met on the schematic |
| Phase margin, 20 dB range, 2 pF load | at least 50 | 86.521 | deg | ss_cold | 86.521 | 87.406 | met on the schematic |
| Phase margin, 20 dB range, 2 pF load, every mismatch sample | at least 50 | 86.058 | deg | ss_cold sample 18 | 86.058 | 87.521 | met on the schematic |
| Input-referred noise, 1 Hz to 1 kHz, 40 dB range | at most 5 | 4.5064 | uVrms | ff_hot | 4.0813 | 4.5064 | met on the schematic |
| Input-referred noise, 1 Hz to 1 kHz, 40 dB range (stretch) | at most 3 | 4.5064 | uVrms | ff_hot | 4.0813 | 4.5064 | missed on the schematic (stretch) |
| CMRR at 50 Hz, lowest of the best 99% of 1,000 samples | at least 50 |  | dB |  |  |  | not measured |
| CMRR at 50 Hz, lowest of the best 99% of 1,000 samples (stretch) | at least 60 |  | dB |  |  |  | not measured (stretch) |
| Supply current | at most 50 | 34.833 | uA | tt | 34.833 | 34.833 | met on the schematic |
| Transient gain at 100 Hz, 40 dB range, typical | at least 39.7, at most 40.3 | 39.894 | dB | tt | 39.894 | 39.894 | met on the schematic |
| Transient gain at 100 Hz, 20 dB range, typical | at least 19.8, at most 20.2 | 19.988 | dB | tt | 19.988 | 19.988 | met on the schematic |
| Transient gain at 100 Hz, 40 dB range | at least 39.7, at most 40.3 | 39.858 | dB | ff_hot | 39.858 | 39.9 | met on the schematic |
| Transient gain at 100 Hz, 20 dB range | at least 19.8, at most 20.2 | 19.985 | dB | ff_hot | 19.985 | 19.988 | met on the schematic |
| Bias start-up time after the supply ramp | at most 100 | 0.95915 | us | ss_cold | 0 | 0.95915 | met on the schematic |
| Model noise against transistor .noise, 1 Hz to 1 kHz, 40 dB range | at most 1 |  | dB |  |  |  | not measured |
| Phase margin with SETTLE high, 40 dB range selected, 2 pF load | at least 50 | 80.049 | deg | ff_hot | 80.049 | 80.434 | met on the schematic |
| Phase margin with SETTLE high, 20 dB range selected, 2 pF load | at least 50 | 80.049 | deg | ff_hot | 80.049 | 80.434 | met on the schematic |
| First-stage output N1, one Vgs of the stage-2 and feedforward NMOS | at least 0.3 | 0.44753 | V | ff_hot | 0.44753 | 0.5529 | met on the schematic |
| Input-pair tail node, headroom of the tail source | at least 0.1 | 0.22977 | V | ss_cold | 0.22977 | 0.3314 | met on the schematic |
| OUT within 10 mV of its operating point after a 1 ms SETTLE pulse, from SETTLE falling | at most 5000 | 0 | us | tt | 0 | 0 | met on the schematic |

## Use

You need the `signoff` command (the project's sign-off tool, installed on the machine), ngspice 45 with the kit's OSDI models, the IHP SG13G2 kit under $PDK_ROOT, and Python 3 with the packages in requirements.txt. Only a verdict of SIGNOFF PASS, the last line of `signoff run`, is signed off; SIGNOFF OPEN means that everything that failed is on the list in signoff/pending.

To set up a fresh machine and run the channel's main job, the 40 dB transient at typical, which prints its gain:

```
python3 -m pip install -r requirements.txt && make sim
```

To pass the tests, which is what CI runs (the project's tests, the whole `signoff run signoff/fescue.toml`, then the open list):

```
make test
```

Other targets: `make sizing` writes the gm/ID tables to build/sizing and redraws doc/plots/gmid.png, `make pair-leakage` records the input-pair leakage, and `make caparray` types out circuits/fescue_caparray.spice from circuits/gen_caparray.py. To run one bench at one corner while you work, use `signoff sim signoff/fescue.toml BENCH --corner tt`.

## Files

| Folder | Content |
|---|---|
| circuits/ | one hand-written SPICE subcircuit a block; fescue_caparray.spice is typed out by gen_caparray.py |
| benches/ | plain ngspice decks, one a bench of the specification, plus block benches in benches/blocks |
| signoff/ | fescue.toml, the locked fescue.limits.toml and the list of open items, pending |
| sizing/ | gm/ID sweep deck and script, and the input-pair leakage record |
| tests/ | the virtual-ground terminal test, its cases, and the planted faults |
| doc/ | design review, design failures, plots |

The limits are the specification's, in signoff/fescue.limits.toml. Rows that are not met yet, and parts of the specification not built yet (the model, the drawn core, the remaining planted faults, the crossing runs and the datasheet), are listed in signoff/pending, which CI prints.
