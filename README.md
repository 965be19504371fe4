# fescue-front

fescue-front is one biopotential recording channel for a wearable ECG or neural-monitor chip, on IHP SG13G2 at 1.2 V. It is a capacitively coupled amplifier with a gain of 40 dB or 20 dB, chosen by the static pin RANGE. Each electrode input is coupled by a 20 pF cap_cmim array into a virtual ground of a three-stage amplifier, whose feedback units set the gain as a ratio of unit counts. The amplifier is compensated by passive damping: a series Ra-Ca network loads the second-stage output, a reverse Miller capacitor Cc runs from the first-stage output to OUT, and a feedforward NMOS with gmf above gm2 removes the right-half-plane zero. sg13_hv pseudo-resistors hold the DC level of the virtual grounds, and the pin SETTLE shorts them for about 1 ms after power-up or an electrode fault.

```
 INP ──┤100 units├──┬── XP ────────────────(+)┌─────────────────────────┐
                    ├─┤10 units├─ VREF       │ fescue_amp              │
                    └─[pseudo-R ‖ settle]─ VCMP  stage1 → stage23       ├── OUT ──┬── 2 pF ADC
 INN ──┤100 units├──┬── XN ────────────────(−)│  Cc N1→OUT, Ra-Ca at N2 │         │
                    ├─┤1 unit├─ OUT          │  gmf N1→OUT             │         │
                    ├─┤9 units├─ SN ─[RANGE or SETTLE]─ OUT, else VREF  └──────┘  │
                    └─[pseudo-R ‖ settle]─ VCMN                                    │
 fescue_cmshift: VCMP = VREF + Vsh, VCMN = OUT + Vsh ◄──────────────────────────────┘
 fescue_bias: constant-gm beta multiplier with start-up → IBIAS (1 uA), PBIAS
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

The specification names a large sg13_lv NMOS input pair. The input pair is sg13_hv NMOS instead (w=2000u l=1u each), because the kit's PSP model gives sg13_lv NMOS a gate tunnelling current with full shot noise: a 400 um2 sg13_lv device leaks 69 pA at tt and 286 pA at ff with 70 C, which alone gives 31 to 64 uVrms from 1 Hz to 1 kHz on the 24 pF virtual grounds and pulls the pseudo-resistors far below their teraohm value. The thick-oxide device has no modelled gate current. Its larger Vgs does not fit under a mid-rail input at 1.08 V, so fescue_cmshift lifts both virtual grounds by Vsh (0.15 to 0.31 V) while OUT rests at VREF. The record is `make pair-leakage`, and its table is in the design review.

## Results

The table is the specification table that signoff writes, from the run named under it. Every figure comes from the schematic netlists, with the kit's cparasitic wire estimates; no block is drawn or extracted yet.

RESULTS_TABLE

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
