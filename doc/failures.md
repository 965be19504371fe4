# Design failures

Each entry is a failure met while the channel was brought up, with its cause and its fix. Figures are from development runs of the named benches or of scratch decks around one block (an open-loop and .noise deck of fescue_amp with an ideal DC loop), which are not kept. They are on the schematic netlists, except where an entry names the extracted core.

## Amplifier

**Bias noise at the input.** The first folded cascode, with a wide-swing cascode mirror at N1, read 4.4 uVrms from 1 Hz to 1 kHz for the amplifier alone. The .noise contributions showed the PMOS bias master and the tail above the input pair. With cascodes on both sides the output resistances at N1 match, so about a third of any current common to both folded branches reaches N1. The mirror lost its cascode and the folded sources and mirror went to L=10u, which brought the amplifier to 2.6 uVrms.

**High-Q output pole pair.** With Ra near 21 kOhm and Ca near 0.6 pF the open-loop response peaked near 5 MHz, leaving 9 dB of gain margin in the 20 dB loop. A sweep of Ra and Ca put them at about 160 kOhm and 1.35 pF, which gives 17 dB at every corner with 86 degrees of phase margin.

**Folded branches off at ss_cold.** At ss_cold the bias gives 0.78 uA, and the tail (6 um fingers) mirrored the 2 um input diode by 15.8 instead of 12, while the folded sources (9 um fingers) mirrored their 2.5 um master by 17. Each folded source then carried no more than the pair, the cascodes turned off and OUT railed. Every NMOS mirror now uses 1 um fingers and every folded PMOS source 2.5 um fingers.

**Common mode through the tail.** The first circuit read 72.9 dB of CMRR at 50 Hz at tt and 65.9 dB at ss_cold in `cm_50hz`, and 59.3 dB in the worst of 20 mismatch samples. An ideal 12 uA tail in place of XM0 brought k from -5.1e-4 to -3.5e-5 at ss_cold, and an ideal source with 227 kOhm across it (1/gds of XM0) restored it, so the tail's output conductance was the cause. A tail at L=10u or four times wider barely moved it, because the tail runs near its saturation edge. The conversion of that common-mode current into N1 changed sign with the level of N1: k was -2.3e-4 with N1 at 0.49 V and +2.6e-4 with N1 at C1's level (0.34 V), at all three corners alike. XM11 and XM17 now run at L=10u with W chosen for N1 near 0.42 V, where k is under 3e-5 at every corner.

**Random common-mode error from the pair's length.** One-device sensitivity runs at tt found that the random k came from the input pair's length mismatch, which the kit's model draws once per instance (3 nm sigma on 1 um, area-independent). A 0.3 % longer XM1 moved k by 3.2e-4 through the gate capacitance at XN. Thresholds of the folded sources and mirror gave under 1e-4 together. Each side of the pair is now twelve units of w=250u, and the sigma of k fell from 4.3e-4 to 2.2e-4 at every corner.

**Noise attempts for the stretch row.** The first circuit read 4.08 to 4.51 uVrms. No attempt below changes a bias current, and the final sizes draw 35.7 uA at tt and 47.4 uA at ff_hot in `supply`. The figures are from `noise_40db` on the schematic.

| Attempt | Change | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| 1 | Folded sources and mirror as stacks of two L=10u devices at the same W/L | 2.80 | 2.94 | 3.18 |
| 2 | Attempt 1 with the pair in twelve units of w=250u (3000 um2 a side) | | | 3.14 |
| 3 | Attempt 2 with the folded sources as stacks of three | 2.64 | 2.61 | 2.87 |

After attempt 1 the pair gave half of the noise at ff_hot, and more pair area raised the gate capacitance and so the noise gain, which is why attempt 2 gained little. Attempt 3 meets the stretch row at every corner on the schematic.

**Noise bench on a wrong operating point.** With the new sizes, `noise_40db` without a DC hold read 3.56 uVrms at tt for one width of XM11 and 2.64 uVrms for widths on either side, and 5e9 uVrms at ss_cold for another. The operating point had converged to different virtual-ground levels. Every small-signal bench now holds the zero-current point of the pseudo-resistors with a 1e20 H inductor.

**Loop bench in one mismatch sample.** With the settled sizes, sample 10 of `loop_20db` at ff_hot found no operating point for the .ac analysis after the first operating point had solved by source stepping. The loop bench now uses the vntol and pivtol settings of the other small-signal benches, and all 60 samples solve.

**Tail on the edge of triode.** At ss_cold the tail had Vds 0.239 V against a vdsat of 0.129 V, and 0.2 V peak of 50 Hz common mode dipped its node to 0.090 V, while a row on the node's voltage passed. The tail went to 48 fingers at the same 12 uA, and the NB mirrors that share its finger with it doubled too. The row now reads Vds minus vdsat, 123.6 mV at ss_cold in `op_point` on the redrawn core.

## Virtual grounds and operating point

**Default gmin.** With ngspice's default gmin of 1e-12 S across every junction, the teraohm pseudo-resistors were shunted and the operating point failed. The configuration sets gmin to 1e-15 S.

**Roundoff at the capacitor plates.** The kit's cap_cmim puts 55 mOhm in series with its top plate. With 110 top plates on XP, the internal node of each unit carried a roundoff current of about 1e-16 A, 13 fA in all, which the pseudo-resistor could only balance with XP near 0.2 V. The bottom plate of every unit now faces the virtual ground.

**Pseudo-resistor that cannot restore.** A stack with its wells on B, or with its gates on the outer terminals, only conducts the off current of a device at Vgs = 0 in one direction. The operating point then held XP near 0.01 V. Each element now has gate and drain on its outer node and source and well on its inner node, so one element of each pair conducts as a MOS diode and the other through its drain-well junction.

**Convergence with reltol of 1e-4.** The PSP models resolve currents to about 1e-17 A. Through 138 TOhm at tt this is about 1 mV at XP, above the voltage tolerance that reltol=1e-4 sets, so Newton never converged and ngspice fell back to a transient operating point with wrong virtual-ground levels. The configuration keeps the default reltol and sets vntol to 1 mV, and the .ac and .noise benches accept 10 mV.

**No operating point at ss_cold with SETTLE low.** At ss_cold the pseudo-resistors reach 690 TOhm, and the same resolution leaves 5 mV of jitter at XP and XN. ac_20db read -125 dB there, from a transient fallback with OUT at the rail. The XN row of the matrix is about 1e-15 S, below ngspice's default pivot threshold of 1e-13, so the .ac and .noise benches set pivtol to 1e-22, which brought ac_20db to 19.99 dB at ss_cold. Those benches also refuse an operating point with OUT more than 50 mV from VREF, because one run with a smaller relative pivot threshold converged without a fallback to a wrong state. Four of 20 mismatch samples of loop_20db at ss_cold still found no operating point, and with the planted Cc fault the nominal ss_cold run failed the same way, so the fault check read an error instead of a catch. The loop bench now holds the zero-current point of each virtual ground with a 1e9 H inductor across its pseudo-resistor, which is open at the loop's crossover, and all 60 samples converge. The transient benches start with SETTLE high, as after power-up, and meet their rows at ss_cold.

## Release of SETTLE

**A release that multiplied the offset by ten.** SETTLE used to open the settle switches and return the nine range units from OUT to VREF at the same moment. The units' charge then added nine times OUT - VREF to OUT. With the release bench on that circuit (main a5934c1, the bench's HOLD read replaced by SETTLE's own fall), OUT - VREF went from 0.235 mV held to 2.332 mV 1 ms after the release at tt, from 0.224 to 2.227 mV at ss_cold and from 0.279 to 2.752 mV at ff_hot, a change of 2.10, 2.00 and 2.47 mV against the 1 mV of release_shift. The order cannot simply be reversed, because one feedback unit with the switches still strong is the state of the settle-decode fault, with about 15 deg of phase margin (loop_release_40db with SETTLE held high reads 14.7 deg at tt). The release now passes through a weak state: when SETTLE falls each switch's gate moves to a replica bias that leaves it at about 240 to 310 MOhm, which keeps 80 deg of phase margin with one or ten feedback units, the range units follow about 10 us later, and HOLD opens the switches about 0.5 ms later, some eight time constants of the weak state against one unit. The change then reads 0.005, 0.023 and 0.005 mV.

**A hold timer on a leaking capacitor.** The first HOLD timer charged a 200 um2 sg13_lv PMOS capacitor from a stack of current sources at PBIAS. It fell after 131 us at tt, 319 us at ss_cold and 41 us at ff_hot, and the same delay came back with a quarter of the charging current. The thin oxide of that area passes about 5 nA at 0.3 V of gate bias at tt, more than the stack's 3 nA, so the oxide set the delay. The capacitor is now an sg13_hv PMOS of 800 um2, and HOLD falls after 505, 490 and 452 us (block_release).

**A replica that loaded the shifter.** The weak state's replica draws about 2 nA from the shifter output through a stack at IBIAS, turned off by an enable switch once HOLD falls. With an sg13_lv switch of minimum length the off stack still drew 46 pA at tt and 1.5 nA at ff_hot from B, enough to move the follower by a millivolt; a 1 um sg13_lv switch left 1.5 nA at ff_hot. An sg13_hv switch leaves 0.11 pA at tt and 3.5 pA at ff_hot (block_pseudores, i_leak_b_fa). With HOLD low the pass gate to the switch's gate also opens, so VDD no longer forward-biases the replica's drain junction.

**Operating points without gmin stepping.** To save time the configuration once added `noopiter gminsteps=0`, which cut the Newton iterations of a channel operating point at ss_cold from 2037 to 390. The release bench at ss_cold then changed OUT by 2.54 mV, rising about 2 mV/ms after the switches opened, while the schematic core held it within 2 uV. Without gmin stepping the operating point failed at ss_cold, source stepping failed too, and ngspice fell back to its transient operating point, which left the electrodes' 47 nF charged (21.7 nA in the electrodes at the start). Their discharge, with the electrode's 2.4 ms time constant, moved OUT. The options were taken out again, and the change reads 0.023 mV at ss_cold. The release bench now refuses a start with more than 10 pA in the electrodes, which the same options trip.

**A release sample that still stops.** With both timer edges slowed and idle breakpoints across them, the release bench ran 20 samples at tt and 20 at ff_hot, but sample 10 of 20 at ss_cold stopped with a time step too small as HOLD fell (0.59 ms, at the SETTLE node), so the datasheet's worst released offset at ss_cold is over 19 samples. The sample rows run at tt only, where every sample finished. The cause is the same stiffness at the timer's switching as in the start-up bench and is not yet removed.

**Common mode frozen at the release.** The virtual grounds keep the common mode that is present when the switches open. Released at the positive peak of 0.2 V of 50 Hz common mode, the worst of ten phases tried at ss_cold, the tail's least Vds over vdsat reads -92.0 mV at ss_cold, -66.9 mV at tt and -37.3 mV at ff_hot (tran_40db_cm200), and in 20 samples at ss_cold the CMRR falls to 56.9 dB and the third harmonic reaches 195 uVpp input-referred. Three attempts were made at ss_cold on the nominal sample. (1) The release as built, with its 0.5 ms weak state: -92.0 mV, no better than the old abrupt release (-91.6 mV). (2) In a copy, a weak state of 36 to 51 ms over the corners (eight copies of the timing capacitor, 25.6 pF, and a weaker current stack): -76.9 mV at its worst phase, CMRR 85.1 dB, third harmonic 13.6 uVpp, at the cost of a 93 ms bench. (3) As (2) with half the replica current: -73.1 mV, 87.7 dB, 10.5 uVpp. The weak switch does not average the common mode but rectifies it: XP's mean settled 0.10 to 0.12 V under its held level while its top clamped near that level, because a weak MOS conducts far more readily in one direction at a swing of 0.15 V. A longer weak state cannot fix that, and a symmetric weak element is the change that remains, which the bias-controlled elements of the bounded lower corner provide. The rows stay listed as unmet, and the datasheet gives the common mode that the channel takes at the worst phase (0.131 V at tt, 0.106 V at ss_cold and 0.169 V at ff_hot peak, tail_cm_range).

**Figures that depend on how the operating point was found.** Once the configuration went back to gmin stepping, a whole run of the sign-off read the control drift of electrode_step at 7.1 to 29.9 fA, where the runs that had set its step read under 0.4 fA after source stepping, and one ss_cold sample of tran_40db_cm200 stopped with a time step too small as HOLD fell. The pseudo-resistors' inner wells carry no current that pins them, so each way of solving the operating point leaves them at a different level, and the transient starts away from rest. electrode_step, cm_50hz and loop_20db now skip the first Newton pass and gmin stepping, and the two common-mode benches skip the first Newton pass, as in the runs that set them; the release bench keeps gmin stepping, which it needs at ss_cold.

**A start-up stalled by the release timer.** With fescue_release in the channel, ngspice stopped with a time step too small at VREF whenever the range decode switched on a stiff VREF, which had no capacitance but the switches'. Three attempts were made. (1) Idle breakpoints across the fast supply ramp: the start-up bench at ss_cold then stopped at 0.40 ms of the slow ramp. (2) HOLD's driver made long like SSN's: the start-up bench passed at ss_cold and ff_hot, but in the whole run on 38f89bc supply at tt, tran_20db at ff_hot and startup at tt stopped. (3) The VREF pin's 1 pF in the bench fixture: supply at tt, tran_20db at ss_cold and ff_hot and startup at ss_cold and ff_hot then finish (1.72 us and 0 us), but startup at tt still stops at 0.26 ms of the 1 ms supply ramp. A run with steps of at most 0.2 us passed at ss_cold for about four times the CPU. In the whole run on c7124bc, with the 1 pF, the stops moved instead of vanishing: tran_20db at tt, release sample 14 at tt, electrode_step at ss_cold and startup at tt stopped at VREF, so that run failed too. The cure has to be in the circuit: the range decode's picosecond edges, which the timer now drives, must be slowed; bench-side capacitance and breakpoints only move the stall.

**Stops at floating nodes and crowbar edges.** The stops of the whole run on c7124bc were traced in copies of its decks, each rerun with the ADC load's last digit changed (2.001 to 2.009 pF), which changes nothing but ngspice's step sequence. (1) tran_20db at tt stopped as SSN fell, at 1.008 ms, in 3 of 10 such runs, although in the 20 dB range the decode's output does not move: SSN only turns on XMSP2 and so connects SEL_MID, which floats between two off PMOS, to SEL_B. The same runs with itl4=100 stopped at the same instant, so Newton failed at every step size and not for want of iterations; rshunt=1e16 stopped in 2 of 10. With the six decode devices 1 um long, or with 10 fF on SEL_MID, none of 6 stopped, and the decode now uses 1 um devices (gen_caparray.py); tran_20db, tran_40db and startup then finished at tt. (2) A whole run of the fescue configuration with that decode still stopped in release sample 14 at tt as SETTLE fell, in startup at ss_cold as HOLD rose during the slow supply ramp, and in sample 10 of tran_40db_cm200 at ss_cold as HOLD fell. All three edges are those of the settle switch's driver, whose thin-oxide pull-up and pull-down overlapped the pass gates to WG, so each edge briefly tied the replica's weak node to VDD or VSS. (3) The driver made 1 um long throughout, for slower edges, stopped 25 runs of the next whole run, most as HOLD fell (11 of tran_40db_cm200, 5 of 21 release runs at tt), because a slower edge lengthens the overlap. (4) The driver now breaks before it makes: its pull-up and pull-down are thick-oxide devices, and SETTLEB's inverter has a weak pull-up, so the pass gates conduct only while GATE is released. All 21 release runs at tt then finished, with the released shift 0.014 mV at tt against 0.017 mV before, but the next whole run still stopped four runs, three of them as SSN fell (supply at tt, startup at ss_cold, sample 15 of tran_40db_cm200 at ss_cold) and one as HOLD rose during the supply ramp (startup at tt). (5) The supply bench at tt, a 3.5 ms transient with 10 us steps, stopped in 13 of 30 runs that differed only in the ADC load's last digit, 10 of them as SSN fell. An ideal SSN edge into the decode, with the timer's own SSN unloaded, stopped none of 10; slower range-switch gates (100 ns), no VREF-side switch at all, a Schmitt trigger on the timing node (8 of 10), a strong SSN driver, gmin of 1e-12 or 1e-14 and a buffered decode input all still stopped 2 to 8 of 10. With the timer's two MOS capacitors replaced by MIM capacitors of the same value the bench stopped in 4 of 30, 1 of them as SSN fell and 3 as HOLD fell, and with the thin-oxide driver of (2) instead of (4) it stopped in 9 of 30. The timing capacitors are now MIM (0.25 pF and 3.2 pF). That moves HOLD's fall to 504, 675 and 372 us after SETTLE at tt, ss_cold and ff_hot (block_release), against 505, 490 and 452 us with the MOS capacitor, whose capacitance fell with its bias. That whole run still stopped tran_40db at tt and ss_cold, startup at tt and a tran_40db_cm200 sample, all as SSN fell. (6) In a copy of tran_40db at tt cut to 1.2 ms, 6 of 10 digit-changed runs stopped as SSN fell, after steps had grown to 2 us while the timing node neared the first inverter's threshold. The same runs with VREF fed through 1 Ohm instead of 10 kOhm still stopped, naming VREF or INP, so VREF is not stiff: the whole solution fails and VREF is the first free node that ngspice checks. vntol of 1e-6 stopped none of them, but in a run of five benches over the corners it left ss_cold without a valid operating point (OUT at 0.45 V moving to the rail) and still stopped supply at every corner, so the configuration keeps 1 mV. A step ceiling of 1 us or 0.5 us stopped none of 10, and so did idle breakpoints every 1 us for 25 us after SETTLE falls. The benches that release SETTLE now place those breakpoints through one fixture cell, release_steps (benches/fixture.inc), which replaced the ad-hoc grids of release, tran_40db_cm200 and tail_cm_range. The next whole run of the fescue configuration stopped one run, startup at ff_hot, as the slow copy's HOLD fell 372 us after SETTLE under the bench's 2 us step ceiling; bias_startup stays listed. With the slow copy's SETTLE falling 0.5 ms after its ramp instead of 1 ms, and the run ending at 2.3 ms, the start-up bench then finished at every corner (0, 1.72 and 0 us); nothing changed at HOLD's fall, so that edge is still uncovered. `.ci/run` on 80e936a then stopped no run. The start-up and supply benches printed a figure from a run that had stopped (0 us, 0 uA), which only ngspice's own message kept from counting; both now refuse a run that ends early.

**A power-up release with the body at VSS.** Both pin tables gave T, the SETTLE time of an electrode's discharge (0.59 ms for 51 kOhm with 47 nF), for power-up too, and the operating conditions let INP and INN sit anywhere within the supply. A deck of the whole channel on the extracted core (40 dB range, the benches' fixture, no signal, the supply ramped from zero in 10 us with the input arrays uncharged, SETTLE falling 0.59 ms after the ramp, OUT - VREF read 1 ms after HOLD falls) left OUT at the rail with INP and INN at VSS: +595.2 mV at tt and +532.4 mV at ss_cold, unchanged at the end of the run. At SETTLE's fall XP and XN were still 113 and 182 mV below VCMP and VCMN at tt, 436 and 349 mV at ss_cold. Cause: with the inputs at VSS both virtual grounds start near VSS and the input pair is off, so OUT falls and takes VCMN = OUT + Vsh down with it, and the XN settle switch, its gate at VSS, stops conducting. XN charges only once XP, through its own switch, has turned the pair on. T covers the electrode giving its charge back after a step, not the arrays charging at power-up. With the body at VDD/2 and 0.3 V between the inputs the same deck read 0.24, 0.69 and 0.27 mV at tt, ss_cold and ff_hot. With the inputs at VSS only the pseudo-resistors restore the virtual grounds; their small-signal R Cin on the 20 pF array is 46 min at tt (138 TOhm) and 3.9 h at ss_cold (694 TOhm). A 20 s run at tt, to show the recovery, stopped with a time step too small at 0.29 ms. Fix: the documents give T after power-up for a body near VREF only and list the body at VDD/2 among the operating conditions; the circuit still does not recover from a body at VSS. The figures are from development runs of that deck on caf2ad6 (not in the project) through `signoff sim`, with steps of at most 2 us (tt) and 1 us (ss_cold) with the inputs at VSS, and 1 us (tt, ff_hot) and 0.5 us (ss_cold) with the body at VDD/2, the last two with the start-up bench's 0.25 us breakpoints across the ramp; with 1 us steps the ss_cold run stopped with a time step too small.

**A model run that ran out of memory.** The model's channel deck keeps a plot for every .ac, and with 106 sensitivity runs of the extracted core it grew to about 8 GB. Two such runs at once, the sign-off's and the datasheet's, were killed by the kernel. The deck now destroys each plot once its figure is written, and a run takes 2.6 minutes at tt.

## Benches

**A whole run over its CPU time.** Three `.ci/run` in fresh clones on one eight-core machine, all with the simulated files of caf2ad6 (109.1 CPU-minutes in the last record), took 173.7 CPU-minutes on 4065d81 (30 min wall), 153.0 on 713c166 with `signoff run -j 2` (82 min wall) and 151.5 on a89c1d3 (27 min wall), against at most 120. startup at tt took 6.6 and 5.2 minutes inside the two eight-job runs (from its run folder's file times) and 3.85 CPU-minutes alone, so the same files move by 20 CPU-minutes between runs, and two jobs did not bring the run under the limit; they were dropped again, as they tripled the wall time. The cause of the rise over the last record was not found. Not fixed: the whole run stays over 120 CPU-minutes on this machine until the benches' cost is cut.

**Probes lost in the extraction.** Once the channel simulated the extracted core, `open_loop` and `op_point` stopped, because they probed `@n.xdut.xs23.xm11` and `v(xdut.xa.xs1.tail)`, and `startup` read IBIAS at the core's XMB0. Extraction renumbers the devices and names inner nets as `xs1_tail`. The benches now read the tail as `xs1_tail`, IBIAS at the output pair of the bias block, which stays schematic, and no longer print the stage-2 transconductances.

**Electrode step on the extracted core.** In the crossing runs a 300 mV electrode step recovered by a 1 ms SETTLE pulse left OUT 13.1 mV from its rest level at tt (7.2 mV on the schematic). While SETTLE is high the input capacitors recharge through the electrode's 51 kOhm and 47 nF, and after the virtual grounds are released that capacitor gives its charge back with a 2.4 ms time constant, which reaches OUT through the input array. A 10 ms pulse left 8.5 mV. The case is listed as unmet.

**Supply in a control block.** The first start-up bench used {vdd} inside .control, where ngspice does not substitute it. It reads the steady supply's node voltage instead.

**Start-up not exercised.** In the bias block bench the loop started on device leakage during both supply ramps, so the ramps alone did not show that the start-up device works. A case with a 20 nA sink on the NMOS gate node holds the loop off without the start-up device at tt and ss_cold, and starts with it.

**Replica current off by narrow-width effect.** The PBIAS replica (0.5 um wide) read 63 nA at tt against 5 um mirror fingers. The bias mirror uses 0.5 um fingers, and the replica reads 50 nA.

**Bias bench at ss with bcs passives.** In the crossing runs the bias block bench stopped with timestep too small at 3.7 us of the 10 us supply ramp, with ss transistors and bcs passives. The bias itself starts, which a run with a smaller step showed. The bench now caps the step at 0.1 us.

**Stalled gm/ID sweep.** The first sweep used abstol=1e-16 and vntol=1e-10, fell back to gmin and source stepping and wrote truncated tables. The sweep sets only reltol=1e-7.

**Charge made by the integration on the extracted core.** With no electrode step, OUT of the extracted channel ramped about 0.24 mV/ms after SETTLE fell at tt under method=gear, while the schematic core held it within 1 uV. Over 9 ms the pseudo-resistors delivered 1e-19 C into XN, against 4.4e-16 C that the ramp needs, so the charge came from the integration. Tighter vntol, chgtol or abstol left the ramp within 2 %, and trap or steps of at most 1 us took it from 2.19 mV to 0.12 mV and 0.14 mV. With the pair's 600 extracted fingers merged into 24 instances the ramp vanished under gear too. Every transient bench that judges a level now runs on trap with a bounded step. A deck's own `.options` line wins over the configuration's, because signoff writes its line first. The start-up bench stays on gear, since it has to pass the supply ramps and judges the bias current. At tt the transient rows moved as follows (gear, then trap): tran_40db 39.8963 to 39.8967 dB, tran_20db 19.9894 to 19.9895 dB, tran_40db_cm200 39.8953 to 39.8957 dB with its CMRR 96.07 to 95.98 dB and its third harmonic 2.79 to 2.74 uVpp. The rest level of OUT moved 0.095 mV over the 40 dB record under gear and 0.006 mV under trap.

**A control copy in the same matrix.** The first electrode-step bench ran the stepped channel and an undisturbed copy in one deck. At ss_cold the copy's OUT drifted 59.7 uV input-referred over 9 ms, against 4.8 uV for the copy alone and 0.007 uV on the schematic core, and the figure changed with the step size. The stepping of one copy fed the other copy's integration error. The control is now a transient of its own on the same single channel, compared on the stepped run's time points, and the drift reads 1.3, 1.2 and 0.6 uV at tt, ss_cold and ff_hot.

**A recovery time that could only read zero.** After the release the electrode's 47 nF gives back the charge that the SETTLE pulse drew, so the stepped run's error against its control only grew, and t_recover_us read 0 us or nothing. The row is now the settled error of OUT three electrode time constants after the settle switches open, read at the end of the record, with a 2 ms pulse (4.5, 5.1 and 4.1 mV at tt, ss_cold and ff_hot). The pulse length follows T >= tau_e ln(G Cin dV / (Ce x 10 mV)). One other case was run by the bench at tt: an electrode of 1 MOhm with 1 nF (T = 4.1 ms) read 2.9 mV with a 5 ms pulse and 56.3 mV with a 2 ms pulse.

**Drift at the numerical floor of the extracted core.** The control run's drift, taken as a current drawn from XN through one feedback unit, read -1.95 fA at ss_cold on the extracted core under trap with steps of at most 2 us, against -0.04 fA on the schematic core at every corner and -0.06 to +0.07 fA on the schematic core with XP's and XN's extracted capacitances added. Trap with 2 us steps also stopped with a time step too small when SSN fell at ss_cold. Single changes of vntol (1e-6), reltol (1e-5) or chgtol (1e-18) left -1.8 to -0.9 fA at ss_cold, and abstol of 1e-15 did not finish within signoff's time limit. With steps of at most 1 us under trap it reads 0.36, -0.21 and 0.12 fA at tt, ss_cold and ff_hot, under the 0.5 fA of drift_current_40db, for about twice the CPU, but 0.5 us steps read 0.45 and 0.85 fA at ss_cold and ff_hot, so the figure is not converged in the step: the extracted core's floor is about 1 fA either way, and the row passes on it with little margin. The extraction's capacitances do not set it, and the 600 single-finger pair devices of the extraction, against 24 in the schematic, are the likely cause (not shown). Before the change, the channel's power-up also moved the virtual grounds by up to 0.4 V at ss_cold, where the operating point of those runs fell back to a transient one, and charged the electrodes, whose discharge moved the control by 61 uV input-referred over 9 ms; the bench's electrodes are now held discharged until 0.85 ms. The figures are from development runs of the control alone.

**A settling row that could not fail.** out_settling read 0 us at every corner. It took the last time OUT was outside the band, which fell in the power-up before SETTLE did, clipped the negative difference to 0, and its run ended at 3 ms. The row was replaced by electrode_step, which times OUT from SETTLE falling against the control run, runs 9 ms past the pulse, and prints no figure when OUT is outside the band in the last millisecond. A 1 ms pulse had left OUT 13.1 mV from its rest level at tt, so the pulse is now two electrode time constants (4.8 ms).

**Operating-point bench on the schematic core.** op_point probed the tail under its extracted net name (xs1_tail). On the schematic core that name made a floating node of its own, the operating point failed and every schematic mismatch sample of the bench was lost. The bench now reads the node under both names through a teraohm probe and stops when it finds neither.

**A mismatch sample without an operating point.** On the redrawn core, sample 11 of loop_20db at ff_hot found no operating point: gmin and source stepping both failed, so phase_margin_20db_mismatch had 59 of 60 values and its check stopped. With every node tied to ground through 10 POhm (`.option rshunt=1e16`, 3000 times the pseudo-resistors' value when hot) or with gmin at 1e-12 the sample converged, with a phase margin of 82.36 deg either way. The bench now sets rshunt.

**A record script behind its bench.** op_point's output offset became a figure line (`output_offset_mv`), while scripts/mismatch.py still read the older echo line from each sample's log, so `make mismatch` stopped at its last bench after 57 minutes. The script now takes the offset as a figure like any other, and runs op_point on both cores.

## Model

**Amplifier noise read in open loop.** The first model bench took the amplifier's input noise from an open-loop deck with the inputs held by ideal sources, and its channel noise read 0.76 dB under the transistor .noise at tt. With the capacitors outside the core at the inputs and the measured Ctot, the open-loop reading was still 0.65 dB under, while a closed-loop deck with the same lumped capacitors agreed with the channel within 0.01 dB. In open loop N1 swings far from its closed-loop state and reaches the gates through the cascodes, the folded nodes and the pair's drain overlap. The model now takes the amplifier's input noise in closed loop with the 20 dB range's feedback and refers it through that loop's noise gain, and it agrees within 0.04 dB at every corner.

**Lumped capacitors counted twice.** The closed-loop deck first read 2.79 uVrms at tt against 2.71 for the channel, because its shunt capacitors repeated the wiring capacitance that the extracted core already holds at INP and INN. The deck now places only the capacitors outside the core.

**Ctot short of the channel's admittance.** The model's Ctot with the pair's gate capacitance from the device's own operating-point capacitances, the tail following half a step, read 4.3 % under the admittance at XN. The admittance itself first read 29.2 pF at XP with OUT held at AC ground, because N1 then swings freely and charges XP through the cascode's source. With N1 held instead, both virtual grounds read 27.9 pF. The pair's drains swing against the gates through the folded nodes, which a device alone with its drain held does not show. The model now measures the core's own input capacitance with N1 held, and agrees within 0.6 % at every corner.

**Gain 0.08 dB above the channel.** The model read 39.996 dB at 100 Hz against 39.922 dB for the transistors at tt. The shifter drives the far end of the XN pseudo-resistor with OUT through its follower, so the pseudo-resistor's own 1.7 fF act as feedback next to the 200 fF unit. The model counts that capacitance, measured in its block run and scaled by the follower's gain, and agrees within 0.005 dB.

**Two simulator traps.** An `ac lin 2` sweep returns one point, so the model's decks sweep three. After several .ac analyses ngspice numbered the first noise plot differently, and `setplot noise1` failed. The decks run their .noise analyses first.

**Mismatch basis of the pair.** The kit draws a device's w and l once per instance. The model grouped the pair's draws by extracted device (300 fingers a side), so it averaged the length error 25 times more than the twelve drawn units a side do, and its 1 % point of CMRR read 74.4 dB at tt. Drawn per drawn unit for the length and per finger for the width, the worse basis for each, it reads 66.1 dB at tt (`signoff sim signoff/fescue.toml model --corner tt`, before the core was redrawn).

**A noise comparison that could not see Ctot.** The model took the amplifier's input noise from a closed-loop deck with the channel's own network, divided by its Ctot/Cf and multiplied back by the same ratio, so taking the pair's 5.9 pF of gate out of Ctot moved it 0.004 dB. The amplifier's noise now comes from a deck with its own feedback network (56.4 pF), and the same break moves the agreement from 0.23 dB to 2.28 dB. The model now reads about 0.2 dB under the transistors at every corner. A run with a smaller deck network (22.4 pF) turned the error to 0.15 dB over, which fits about 1.6 pF more effective input capacitance in closed loop than the 5.9 pF measured with N1 held. That cause is inferred from two runs only.

**Measurement tests that missed broken picks.** Two deliberate breaks of fescue/measure.py, a sample pick that returned the second value and a worst pick that returned the first key when higher is worse, passed all 36 tests, because every case put the extreme on the second element or on the key that sorts first. The tests now put the extreme first, in the middle and last, in both directions, on keys that do not sort first.

## Layout

**Drawing behind the schematic.** The tail, XM14, XM16 and the NB mirrors of the bias were widened in the schematic while layout/stage1.py and layout/fescue_amp.py kept the old widths, so LVS failed (XS1/XM0 W=48 in the schematic against 24 in the layout). The channel benches kept running on the extraction of the old drawing, because the extraction does not wait for LVS. The core was redrawn (371 um by 168 um to 424.5 um by 170.5 um), and tests/test_layout.py compares every drawn device's w, l and ng with circuits/ through the hierarchy, so a resize on one side fails the tests.

**A pair pitch that did not follow the device.** The pair was placed at a fixed 36 um pitch with units 34.8 um wide. With the pair at l=1.1u the four rows merged into one active island that shorted INP, INN and the dummies, and the script reported success. The pitches now follow from the PCell's extent and the Activ space rule, and the scripts stop on Activ of two devices closer than that rule and on a drawing outside its frame.

**Two drawings at once.** The kit's PCell library writes a file of a fixed name under TMPDIR, and two `make gds` runs at the same time failed once. KLayout now runs with a temporary folder under the build's own PCell folder.
