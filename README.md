# fescue-front

fescue-front is one biopotential recording channel for a wearable ECG or neural-monitor chip, on IHP SG13G2 at 1.2 V. It is a capacitively coupled amplifier with a gain of 40 dB or 20 dB, chosen by the static pin RANGE. Each electrode input is coupled by a 20 pF cap_cmim array into a virtual ground of a three-stage amplifier, whose feedback units set the gain as a ratio of unit counts. The amplifier is compensated by passive damping: a series Ra-Ca network loads the second-stage output, a reverse Miller capacitor Cc runs from the first-stage output to OUT, and a feedforward NMOS with gmf above gm2 removes the right-half-plane zero. sg13_hv pseudo-resistors hold the DC level of the virtual grounds, and the pin SETTLE shorts them after power-up or an electrode fault.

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
| SETTLE | input | CMOS level: hold high after an electrode fault or a change of RANGE for T >= tau_e ln(G Cin dV / (Ce x 10 mV)), 0.59 ms for 51 kOhm with 47 nF (table below), and for at least as long after power-up with the body near VREF |
| OUT | output | rests at VREF, drives a 2 pF ADC sampling load |

While SETTLE is high the channel always runs with ten feedback units, whatever RANGE says. When SETTLE falls, the block fescue_release leaves the settle switches in a weak state of about 300 MOhm, returns the range units to VREF about 10 us later and opens the switches 0.37 to 0.67 ms later (the datasheet, section Lower corner and SETTLE), so the channel is released at its unity-gain offset.

SETTLE's length T follows from the electrode's time constant tau_e = Re Ce, the gain G, the input array Cin (20 pF a side) and the electrode step dV. The pulse draws charge through the electrode, and its capacitor gives that charge back after the release, so T is chosen to leave at most 10 mV of it at OUT:

| Electrode | tau_e | T for a 0.3 V step, 40 dB range |
|---|---|---|
| 51 kOhm with 47 nF | 2.4 ms | 0.59 ms |
| 1 MOhm with 1 nF | 1 ms | 4.1 ms |
| 2 MOhm with 10 nF | 20 ms | 36 ms |

Switch RANGE only while SETTLE is high, because a change of range outside it adds nine times OUT's rest error to OUT, which then decays with the lower corner's time constant of up to minutes. doc/datasheet.md is the user guide, with every figure at each corner, the output range, supply rejection, input impedance, area and the design of the blocks.

## Results

The table gives each row of the specification with its worst figure over tt, ss_cold and ff_hot, from the whole run `make test` in a clean clone of commit 38f89bc, with the amplifier core simulated from its extracted layout and every other block from its schematic netlist, and its status as signoff printed it. In that run three simulations stopped with a time step too small at VREF (supply at tt, tran_20db at ff_hot, startup at tt), so three rows read 'not measured' and the run failed; the range decode, the settle-switch driver and the release timer's capacitors have since changed and the benches hold the step to 1 us after SETTLE falls, so the tables below predate those changes (doc/failures.md, Release of SETTLE). The CMRR rows are judged on the model. doc/datasheet.md gives every figure at each corner, with the project's own rows.

| Row of the specification | Limit | Worst over the corners | Unit | Where | Status |
|---|---|---|---|---|---|
| Gain at 100 Hz, 40 dB range | at least 39.7, at most 40.3 | 39.913 | dB | ff_hot | met on the schematic |
| Gain at 100 Hz, 20 dB range | at least 19.8, at most 20.2 | 19.989 | dB | ff_hot | met on the schematic |
| Lower -3 dB corner, 40 dB range | at most 1 | 0.27135 | Hz | ff_hot | met on the schematic |
| Upper -3 dB corner, 40 dB range | at least 5000 | 15253 | Hz | ss_cold | met on the schematic |
| Open-loop DC gain | at least 85 | 110.35 | dB | ss_cold | met on the schematic |
| Phase margin, 20 dB range, 2 pF load | at least 50 | 82.337 | deg | ff_hot | met on the schematic |
| Phase margin, 20 dB range, 2 pF load, every mismatch sample | at least 50 | 82.049 | deg | ff_hot sample 20 | met on the schematic |
| Input-referred noise, 1 Hz to 1 kHz, 40 dB range | at most 5 | 2.948 | uVrms | ff_hot | met on the schematic |
| Input-referred noise, 1 Hz to 1 kHz, 40 dB range (stretch) | at most 3 | 2.948 | uVrms | ff_hot | met on the schematic (stretch) |
| CMRR at 50 Hz, lowest of the best 99% of 1,000 samples | at least 50 | 65.397 | dB | ss_cold | met on the schematic |
| CMRR at 50 Hz, lowest of the best 99% of 1,000 samples (stretch) | at least 60 | 65.397 | dB | ss_cold | met on the schematic (stretch) |
| Supply current | at most 50 |  | uA |  | not measured |
| Transient gain at 100 Hz, 40 dB range, typical | at least 39.7, at most 40.3 | 39.921 | dB | tt | met on the schematic |
| Transient gain at 100 Hz, 20 dB range, typical | at least 19.8, at most 20.2 | 19.99 | dB | tt | met on the schematic |
| Transient gain at 100 Hz, 40 dB range | at least 39.7, at most 40.3 | 39.913 | dB | ff_hot | met on the schematic |
| Transient gain at 100 Hz, 20 dB range | at least 19.8, at most 20.2 |  | dB |  | not measured |
| Bias start-up time after the supply ramp | at most 100 |  | us |  | not measured |
| Model noise against transistor .noise, 1 Hz to 1 kHz, 40 dB range | at most 1 | 0.060978 | dB | ss_cold | met on the schematic |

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
| `make mismatch` | runs 20 mismatch samples of the channel benches at every corner, on the extracted and on the schematic core, and writes doc/mismatch.md |
| `make crossings` | runs the block benches at the crossing corners and the channel cases of crossings/crossings.toml and writes doc/crossings.md |
| `make sizing` | writes the gm/ID tables to build/sizing and redraws doc/plots/gmid.png |
| `make pair-leakage` | records the input-pair leakage |
| `make damping` | sweeps Ra and Ca of the damping network and prints the 20 dB range's loop margins |
| `make caparray` | types out circuits/fescue_caparray.spice from circuits/gen_caparray.py |
| `make model` | runs the model bench at every corner and prints its figures |
| `make datasheet` | reruns the datasheet's benches and the model and redraws the curves in doc/plots |

`make mismatch` and `make crossings` run outside CI, on two cores unless RECORD_CORES says otherwise. To run one bench at one corner while you work, use `signoff sim signoff/fescue.toml BENCH --corner tt`.

## Files

| Folder | Content |
|---|---|
| circuits/ | one hand-written SPICE subcircuit a block; fescue_caparray.spice is typed out by gen_caparray.py |
| benches/ | plain ngspice decks, one a bench of the specification, block benches in benches/blocks, the core-alone bench in benches/core and the crossing cases in benches/crossings |
| layout/ | the core's drawing scripts, the kit PCell access, the project's rule and matching scripts and the layout picture script |
| signoff/ | fescue.toml and fescue_amp.toml, their locked limits, and the list of open items, pending |
| crossings/ | the configuration of the crossing corners, which CI does not run |
| fescue/ | the model, its bench and the measurement functions |
| scripts/ | the scripts behind `make mismatch`, `make crossings` and `make datasheet` |
| sizing/ | gm/ID sweep, input-pair leakage record and damping sweep |
| tests/ | the virtual-ground terminal test, the tests of the rule script, the model and the measurement functions, their cases, and the planted faults |
| doc/ | datasheet, design review, design failures, mismatch and crossing records, plots |

The limits are the specification's, in signoff/fescue.limits.toml and signoff/fescue_amp.limits.toml. Rows that are not met yet and parts not built yet are listed in signoff/pending, which CI prints.
