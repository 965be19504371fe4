Design review
=============

The channel plan was reviewed before any circuit work, from the specification and the plan
alone, by working concrete cases through it. The findings F1 to F10 below are the result, each
with the fix that the plan took. A second reading of the plan added R1 and R2. The rows S1 to
S5 were found later, when the first transistor-level channel was simulated, and they changed
the circuit or the plan. V1 to V5 come from a design review of that first channel, and W1 to
W5 from a review of the plan for the drawn core and the model. No limit of the specification
was eased for any of them.

The figures named as covering a row come from ``signoff run signoff/fescue.toml`` on the
schematic netlists (no block is drawn yet), unless another run is named.

Findings on the plan
--------------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 12 26 22

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - F1
     - An sg13_lv NMOS input pair on the virtual grounds leaks picoamperes of gate current
       with full shot noise, which alone exceeds the noise limit and lifts the lower corner
       at ff_hot.
     - Blocks noise_40db and f_low_40db
     - Input pair in sg13_hv NMOS (w=2000u l=1u), deep in weak inversion; the virtual grounds
       are lifted by Vsh so that the thick-oxide Vgs fits.
     - noise_40db and f_low_40db at ff_hot; the pair-leakage record below
   * - F2
     - Thin-oxide range switches on XP or XN tunnel picoamperes at ff_hot.
     - Blocks f_low_40db and noise_40db
     - No switch touches XP or XN. Nine units hang from XN to SN, and SN is switched.
     - ``tests/test_xpxn.py`` on the channel netlist, with the known-bad cases
       ``xpxn_thin_gate`` and ``xpxn_lv_diffusion``
   * - F3
     - Parked range units tied XN to the wrong DC node.
     - Blocks gain and phase-margin rows at ss_cold
     - Removed with F2: XN has DC paths to VCMN only, XP to VCMP only.
     - ``tests/test_xpxn.py``; gain rows and phase_margin_20db_mismatch at ss_cold
   * - F4
     - A plain resistive source puts the electrode resistance inside the 20 dB loop.
     - Blocks phase_margin_20db for a resistive source
     - Benches use the ECG electrode network. The 100 kOhm case belongs to the crossings.
     - phase_margin_20db; the crossing run is pending
   * - F5
     - An open-loop bench that forces OUT to the virtual-ground level measures a point the
       channel never uses.
     - Blocks open_loop_gain at ss_cold
     - The DC loop of ``open_loop`` runs through a fescue_cmshift instance.
     - open_loop_gain at every corner (107.4 dB at ss_cold)
   * - F6
     - A sweep from 10 mHz finds no lower corner at tt and ss_cold.
     - Blocks f_low_40db
     - ``ac_40db`` sweeps from 1 uHz and searches outward from 100 Hz.
     - f_low_40db (1.0 mHz at ss_cold)
   * - F7
     - VCMN at the shifter's compliance limit at ss_cold rectifies the output swing.
     - Degrades margin
     - Wide follower deep in weak inversion: Vsh is 0.31 V at ss_cold, 0.24 V at tt and
       0.15 V at ff_hot (block_cmshift bench).
     - function_40db and function_20db at ss_cold; the crossing run is pending
   * - F8
     - N1 below the first stage's output headroom at ff_hot collapses its gain.
     - Degrades margin
     - Stage-2 and feedforward NMOS at 10 uA/um; the cascode at N1 is gone (S1).
     - n1_level (0.45 V at ff_hot)
   * - F9
     - Nothing settles the virtual grounds after power-up or an electrode step.
     - Degrades use
     - SETTLE closes an sg13_hv PMOS switch across each pseudo-resistor.
     - electrode_step (a 300 mV electrode step and a SETTLE pulse, against a control run)
   * - F10
     - The common-mode input range at ss_cold was only 0.16 V peak.
     - Degrades margin
     - Lower pair Vgs (F7); the tail sits at 0.23 V at ss_cold.
     - tail_headroom (Vds minus vdsat); cmrr_50hz_cm200_samples and h3_cm200_samples
   * - R1
     - With SETTLE high and one feedback unit, the DC path (about 0.7 MOhm from the shifter
       follower into 24 pF at XN) adds a pole near 10 kHz and a zero above 1 MHz, and the
       40 dB loop has no phase margin. When SETTLE falls, a point of the oscillation is
       frozen on XN.
     - Blocks settling with SETTLE
     - SETTLE also selects the ten-unit feedback, so the settle path's zero with 2 pF lies
       near 30 kHz, below the 20 dB crossover. The settle switch is sized for about 2 MOhm.
     - phase_margin_settle_40db and phase_margin_settle_20db (80 degrees at every corner)
   * - R2
     - The start-up row timed IBIAS against its own final value, so a bias that never left
       its zero-current state passed; the output settling figure had the same flaw.
     - Hides a dead bias
     - ``startup`` times IBIAS to 90 % of the conducting operating point of a steady copy of
       the channel, fails when it is not reached, adds a 1 ms supply ramp, and judges OUT
       against its operating point. The OUT figure was later replaced (X2).
     - bias_startup

Findings from the first simulations
-----------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 12 26 22

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - With the planned cascode mirror at N1, about a third of every current common to both
       folded branches (tail, PMOS bias) reached N1. The amplifier alone read 4.4 uVrms.
     - Blocks noise_40db
     - Plain mirror load with L=10u, folded sources with L=10u. The amplifier alone reads
       2.6 uVrms, and the open-loop gain is still 107 dB or more.
     - noise_40db, open_loop_gain
   * - S2
     - The kit's cap_cmim model puts 55 mOhm in series with its top plate. With the top plate
       on XP, 110 internal nodes add roundoff currents of fA, and no operating point exists.
     - Blocks every .ac and .noise row
     - The bottom plate (MINUS, on Metal5) of every unit faces the virtual ground. Its
       substrate capacitance, about 0.7 fF a unit, is in the XP and XN wire loads.
     - every .ac and .noise row
   * - S3
     - A pseudo-resistor whose wells or gates sit on its outer terminals caps its restoring
       current at the off current of a device at Vgs = 0, so fA of leakage holds XP near 0 V.
     - Blocks every row
     - MOS-bipolar elements with gate and drain on the outer node and source and well on the
       inner node, two in series per side. No well is tied to XP or XN.
     - gain and noise rows; ``tests/test_xpxn.py``
   * - S4
     - Mirrors from unequal finger widths drifted apart at ss_cold: the tail sank 12.3 uA
       against 6.2 uA from each folded source, and the folded branches turned off.
     - Blocks every row at ss_cold
     - Every NMOS mirror is built from 1 um fingers at L=4u, every folded PMOS source from
       2.5 um fingers at L=10u.
     - open_loop_gain and function rows at ss_cold
   * - S5
     - At ss_cold the pseudo-resistors exceed 600 TOhm, and their femtoampere currents fall
       below the PSP current resolution (about 1e-17 A). With SETTLE low, ngspice finds no
       operating point in some cases.
     - Blocked gain_20db and phase_margin_20db_mismatch at ss_cold
     - The .ac and .noise benches accept the operating point to 10 mV and let pivots as small
       as 1e-22 stand. The loop bench holds the zero-current point with a 1e9 H inductor
       across each pseudo-resistor, open from 10 Hz up. Every small-signal bench refuses an
       operating point with OUT more than 50 mV from VREF. The transient benches start from
       SETTLE high, as the channel does after power-up.
     - gain_20db, phase_margin_20db_mismatch and every .ac and .noise row at ss_cold

Findings on the first circuit
-----------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 12 26 22

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - V1
     - 1 V of 50 Hz common mode at the body through both electrode networks, 40 dB range.
       The review read 62.2 dB at tt on nominal transistors. The project's ``cm_50hz`` bench
       read 72.9 dB at tt, 65.9 dB at ss_cold and 89.8 dB at ff_hot on the first circuit,
       and 61.7 to 81.5 dB over 20 mismatch samples at tt (59.3 dB lowest at ss_cold), with
       k = -2.3e-4 and a sigma of k of 4.3e-4. The review's lower figures were not
       reproduced with this bench. An ideal tail current removed most of the systematic
       part, so the tail's output conductance (4.8 uS at tt) was converted into a
       differential error by the folded branches.
     - Blocks cmrr_50hz at its 1 % point
     - The level of N1 sets how the folded branches pass a common-mode current. With the
       stage-2 and feedforward NMOS at L=10u, N1 sits near 0.42 V, about 75 mV above the
       mirror's C1, where the systematic k nulls at every corner (k = -4.7e-6 at tt). The
       random part came from the pair's length mismatch, which the kit draws once per
       instance, through the gate capacitance at the virtual grounds. Each side is now
       twelve units, which halves that part.
     - ``cmrr_50hz_samples`` (every sample at least 50 dB) and ``cm_ratio_3sigma``
       (3 sigma of k at most 3.2e-3), 20 samples at every corner: 66.6 dB lowest on the
       schematic, 75.3 dB lowest on the extracted core, sigma of k 6.7e-5 to 8.6e-5 there
   * - V2
     - 5 of 20 mismatch samples of a 40 dB small-signal deck at ss_cold found no operating
       point.
     - Blocks V1's rows at ss_cold
     - Every small-signal bench of the channel (``ac_40db``, ``ac_20db``, ``noise_40db``,
       ``cm_50hz``, ``loop_20db``) holds the zero-current point of each pseudo-resistor with
       a 1e20 H inductor, with the vntol and pivtol settings of S5. At ff_hot, where the
       operating point solves without it, the figures agree within 0.5 % (f_high 25.71 kHz
       against 25.83 kHz, noise 2.873 against 2.869 uVrms). At tt the deck without the hold
       converged to a different state (noise 4.07 uVrms against 2.64).
     - ``make mismatch`` (doc/mismatch.md) and the rows with samples
   * - V3
     - Noise 4.51 uVrms at ff_hot, 10 % under the limit before the layout adds gate wiring.
     - Degrades margin
     - Folded sources as stacks of three L=10u devices, the mirror as stacks of two, the pair
       at 3000 um2 a side. Three attempts are recorded in the design failures.
     - noise_40db and noise_40db_stretch (2.61 to 2.87 uVrms on the schematic)
   * - V4
     - The compensation fault patched circuits/fescue_amp.spice, which is not simulated once
       the core is extracted.
     - Loses the circuit fault
     - The circuit fault is a range decode that ignores SETTLE in fescue_caparray, which
       stays schematic. The layout fault is a patch of the layout script.
     - The faults of ``signoff run``
   * - V5
     - 0.2 V peak of 50 Hz common mode at ss_cold drops the tail node below the tail's
       saturation voltage.
     - Degrades CMRR and linearity at ss_cold
     - The V1 repair left the tail as it was, and the tail still dips to 0.090 V at ss_cold
       (73 mV on the first circuit). The output no longer shows it: 0.29 mV of 50 Hz and 0.12 mV of
       third harmonic at OUT on the extracted core, against 16 mV and 2.7 mV on the first
       circuit, because the common-mode current now nulls at N1. The case became two
       project rows, and the dip is listed in signoff/pending.
     - ``function_40db_cm200`` and ``cmrr_50hz_cm200`` at every corner; ``make crossings``
       (doc/crossings.md)

Findings on the plan for the drawn core and the model
-----------------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 12 26 22

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - W1
     - A model bench without samples runs nominal models, so a model that asked the
       transistors for mismatch would read the nominal common-mode gain.
     - Would pass cmrr_50hz on a figure that the transistors fail
     - The model takes its random part from its own sensitivity runs times the kit's
       matching, checked against the transistor rows on ``cm_50hz``. Its sigma of k is
       7.97e-5, 9.18e-5 and 7.16e-5 at tt, ss_cold and ff_hot, against 7.48e-5, 8.61e-5 and
       6.70e-5 from 20 transistor samples in the same run (``signoff run`` on commit dd32faf).
     - cmrr_50hz, with ``cmrr_50hz_samples`` and ``cm_ratio_3sigma`` beside it; doc/datasheet.md
   * - W2
     - The CMRR budget rested on the nominal figure, while the random part sets the 1 % point.
     - Blocks cmrr_50hz at tt
     - Budget k as its systematic part plus 2.33 sigma, at most 1e-3 at every corner. After
       V1 this is 5.2e-4 at tt, 5.5e-4 at ss_cold and 5.3e-4 at ff_hot on the schematic, and
       1.8e-4, 2.1e-4 and 1.7e-4 on the extracted core (doc/mismatch.md, with nominal k of
       7e-6, -1.4e-5 and 1.1e-5), where each finger of the pair is its own device.
     - ``cm_ratio_3sigma`` and ``cmrr_50hz_samples``
   * - W3
     - One 80 um square of MIM for Cc breaks MIM.g (5625 um2 at most).
     - Blocks drc of fescue_amp
     - Cc is two 56.6 um squares, in the schematic and the layout.
     - drc of signoff/fescue_amp.toml
   * - W4
     - A start-up bench that times IBIAS to its own final value passes a dead bias.
     - Hides a dead bias
     - Fixed before this review (R2).
     - bias_startup
   * - W5
     - The pair's gate capacitance is in no capacitor element, so a model that adds up
       netlist capacitors reads the noise gain 9 % low.
     - Biases model_noise_agreement
     - The model measures the core's own input capacitance with N1 held at AC ground and adds
       the capacitor elements outside the core. Its Ctot is tested against the admittance of
       both virtual grounds of the biased channel, and agrees within 0.3 % to 0.6 %. The pair's
       gate alone, with its drain held, read 4 % low (doc/failures.md).
     - ``ctot_agreement`` and model_noise_agreement

Input-pair leakage record
-------------------------

``make pair-leakage`` simulates one input device of each type, biased as in the channel, and
prints its DC gate current, its gate current noise and the noise that current gives from 1 Hz
to 1 kHz into 24 pF. The table below is the output of that run on the kit's PSP models.

============  ========  =======  ==========  ===============  =================  ==================  ===================  =======================
Device        Corner    Vgs (V)  Ig (A)      Ig/area (A/um2)  i_n 1 Hz (A/rtHz)  i_n 10 Hz (A/rtHz)  sqrt(2qIg) (A/rtHz)  v_n 1 Hz-1 kHz (uV rms)
============  ========  =======  ==========  ===============  =================  ==================  ===================  =======================
sg13_lv_nmos  tt, 27 C  0.305    6.930e-11   1.73e-13         4.721e-15          4.721e-15           4.712e-15            31.3
sg13_hv_nmos  tt, 27 C  0.570    -3.469e-18  -1.73e-21        3.166e-20          3.166e-19           1.054e-18            0.00664
sg13_lv_nmos  ff, 70 C  0.260    2.859e-10   7.15e-13         9.603e-15          9.603e-15           9.571e-15            63.7
sg13_hv_nmos  ff, 70 C  0.489    -3.469e-18  -1.73e-21        3.447e-20          3.447e-19           1.054e-18            0.00723
============  ========  =======  ==========  ===============  =================  ==================  ===================  =======================

The sg13_lv device (w=40u l=10u, 400 um2) leaks 1.7e-13 A/um2 at this bias, more than the
1.5e-14 A/um2 that the plan assumed, with full shot noise. The sg13_hv gate current is at the
simulator's numerical floor, and its noise rises with frequency, so it is capacitive coupling
and not tunnelling.

Findings on the signed-off channel
----------------------------------

The channel that first signed off with its core drawn was read again as a design review, with
its extracted netlist, its GDS, the model's logs and extra decks. X1 to X14 are the result.
X7 to X9 concern the DC path and the lower corner, which the next change of the channel covers,
so they stay open here. No limit of the specification was eased. Unless another run is named,
a figure below comes from the whole run ``make test`` on commit 60890e7, on the extracted core.

.. list-table::
   :header-rows: 1
   :widths: 6 34 12 26 22

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - X1
     - With no electrode step at all, OUT of the extracted channel ramped about 0.24 mV/ms
       after SETTLE fell at tt under method=gear, while the schematic core held it within
       0.003 mV. Under trap it stayed within 0.13 mV over 9 ms. The pseudo-resistors deliver
       1e-19 C into XN in that window, against 4.4e-16 C that the ramp needs, so the charge
       is made by the integration. With the pair's 600 extracted fingers merged back into 24
       instances the ramp vanished under gear too.
     - Corrupted every extracted transient row
     - Every transient bench that judges a level runs on trap with a bounded step, and gives
       its reason in a comment. The start-up bench stays on gear, because it must pass the
       supply ramp and judges the bias current. The electrode-step bench runs an undisturbed
       control of the same channel and reports its drift.
     - out_drift_40db (1.34, 1.15 and 0.64 uV at tt, ss_cold and ff_hot, at most 10 uV); electrode_step
   * - X2
     - out_settling read 0 us at every corner. It found the last crossing during power-up and
       clipped the negative difference to 0, and its run ended at 3 ms.
     - A row that could not fail
     - The row became electrode_step: a 300 mV step on INP, a SETTLE pulse of two electrode
       time constants (4.8 ms), the time from SETTLE falling until OUT stays within 10 mV of
       the control run, and no figure when the band is not reached by the end of the run. A
       pulse left out gives no figure.
     - electrode_step (0 us at every corner; a pulse left out gives no figure)
   * - X3
     - At ss_cold the tail had Vds 0.239 V against a vdsat of 0.129 V, and 0.2 V peak of
       common mode dipped it into triode, while a row on the tail's node voltage passed. The
       shifter's VCMN source leaves saturation when OUT rises 96 mV above VREF at ss_cold.
     - Thin margin that the rows hid
     - The tail is twice as wide (48 fingers) at the same current, and the row reads Vds minus
       vdsat at the operating point. Under 0.2 V peak of common mode the CMRR and the third
       harmonic at OUT are held in 20 mismatch samples at ss_cold. The shifter's margin with
       OUT at VREF + 0.4 V is a row, listed as unmet in signoff/pending until the DC path
       changes.
     - tail_headroom (159.7, 123.6 and 188.7 mV at tt, ss_cold and ff_hot); cmrr_50hz_cm200_samples, h3_cm200_samples; dc_path_range
       (unmet); tail_cm_range in the datasheet
   * - X4
     - The kit draws w and l once per instance. The schematic's pair is 12 instances a side
       and the extraction 300, so the model, grouped by extracted device, and the extracted
       sample rows averaged the length error 25 times more than a drawn unit does.
     - The CMRR margin read about 8 dB optimistic
     - The model draws the pair's length once per drawn unit and its width once per finger,
       the worse basis of each, and prints that basis. ``make mismatch`` records both
       netlists. With the old grouping the 1 % point read 74.4 dB at tt, with the new one
       66.1 dB (``signoff sim signoff/fescue.toml model --corner tt``, before the redrawn core).
     - cmrr_50hz (65.9, 65.7 and 65.5 dB); ``make mismatch``, whose record in doc/mismatch.md
       is not yet remade on the redrawn core
   * - X5
     - The model's noise divided the closed-loop deck's noise by the same Ctot/Cf that it
       multiplied it back by, so a wrong Ctot did not move it.
     - The model's main comparison was nearly circular
     - The amplifier's input noise comes from a deck with its own feedback network (0.5 pF of
       feedback and 50 pF of shunt, 56.4 pF in all). Taking the pair's gate capacitance out of
       the model's Ctot now moves the agreement from 0.23 dB to 2.28 dB.
     - model_noise_agreement (0.237, 0.185 and 0.229 dB)
   * - X6
     - Two deliberate breaks of fescue/measure.py passed all 36 tests.
     - Tests that could not catch a broken pick
     - The tests put the extreme first, in the middle and last, in both directions, on keys
       that do not sort first. The two breaks fail six and three of them.
     - tests/test_measure.py
   * - X7
     - Without the DC hold, the SETTLE-low operating point fails at tt, and the floating wells
       of the pseudo-resistors have no junction to the substrate in the model.
     - The recorded DC state exists only by the hold
     - Covered by the next change of the channel, with the DC path.
     - open
   * - X8
     - The lower corner spans 270 to 1 over the corners, and switching RANGE outside SETTLE
       adds nine times OUT's rest error to OUT.
     - The channel depends on SETTLE
     - The datasheet says to switch RANGE only while SETTLE is high. The defined lower corner
       comes with the next change of the channel.
     - open
   * - X9
     - A switched 2 pF load dips OUT by 452 mV, and no bench shows the recovery.
     - A user's ADC sees it
     - Covered by the next change of the channel.
     - open
   * - X10
     - The pair was placed at a fixed pitch, and a longer pair merged every row into one
       active island while the script reported success.
     - A resize drew a broken core silently
     - Pitches come from the PCell's extent and the Activ space (Act.b), and the scripts stop
       on Activ of two devices closer than Act.b and on a drawing outside its frame. A pair at
       l=1.1u now stops the script. tests/test_layout.py compares the drawn size table with
       circuits/ through the hierarchy, and fails on a change of either side.
     - tests/test_layout.py; lvs
   * - X11
     - LVS merges parallel units, so two swapped pair units kept every check green while the
       centroids moved 6 um apart.
     - The matching arrangement was unguarded
     - layout/matching.py prints the pair's unit order per row, the distance between the INP
       and INN centroids and their gate wiring per layer. The planted fault
       tests/faults/pair_swap.patch swaps two units and fails the centroid row at 6 um.
     - pair_centroid_distance (0 um), pair_wiring_balance (0.23 %)
   * - X12
     - The mirror's active lay 1.0 um from the folded sources' n-well, and its halves were
       45.7 um apart.
     - Unmodelled shift of the CMRR null
     - The mirror is interdigitated as 8B 7A 7B 8A under a substrate tie row, 3.5 um from the
       n-well. Each half is a series pair whose upper and lower devices sit on opposite sides
       of the centre, so a linear gradient cancels in each half's stack.
     - mirror_centroid_distance (0 um), mirror_nwell_space (3.5 um)
   * - X13
     - The model's CMRR had no electrode-imbalance term.
     - The CMRR assumed balanced electrodes without saying so
     - One lead carries a further 51 kOhm in parallel with 47 nF, in the model and in
       ``cm_50hz``, which report the worse lead. It costs 0.3 to 0.6 dB at the 1 % point.
     - cmrr_50hz, cmrr_50hz_samples
   * - X14
     - The datasheet mixed runs of several commits and lacked the input impedance, PSRR,
       output offset, area and electrode offset.
     - Mixed provenance, missing user data
     - The datasheet's table comes from the whole run on 60890e7, and its other figures from
       runs on commits with the same circuits, benches and configurations, each named. It gives
       the input impedance, PSRR, output offset (tt only), area and electrode offset. The
       mismatch record is not yet remade on the redrawn core.
     - doc/datasheet.md

Ra's body capacitance (22 fF to VSS on a floating node in the extraction) is left floating there.
Lumped, it is about 11 fF on N2 and 11 fF on NA (comment in layout/fescue_amp.py), against the
1.35 pF of Ca. The comment on PCAS now gives its level at each corner (0.21 V at ss_cold).

Findings on the repaired channel
--------------------------------

The repaired channel (main a5934c1) was read again as a design review, with extra decks on the
extracted and the schematic core and the tests and the drawing broken on purpose in copies. Q1
to Q10 are its findings; Q11 came later, from a power-up release run on caf2ad6. No limit of
the specification was eased.

.. list-table::
   :header-rows: 1
   :widths: 5 30 15 35 15

   * - ID
     - Finding
     - Consequence
     - Fix
     - Covered by
   * - Q1
     - Every transient projection kept both ends of its record, so each cosine term took up
       OUT's DC over the point count: about 2.7 uVpp of false third harmonic at 40 dB and gain
       rows 0.024 dB low.
     - A quarter of the H3 row spent on an artefact
     - benches/projection.inc projects a half-open record of whole 40 ms spans with the means
       removed and the drift taken from the means of the two halves. benches/projection.sp
       projects a synthetic OUT of known rest level, ramp and tones. The old projection, planted
       as tests/faults/projection_ends.patch, reads 2.52 uVpp of third-harmonic error and
       0.028 dB of gain error there (``ngspice -b benches/projection.sp`` on a patched copy).
     - projection_gain, projection_h3, projection_cmrr; the fault check
   * - Q2
     - After SETTLE fell, the electrode's 47 nF gave its charge back, so electrode_step's error
       only grew and t_recover_us could read only 0 or no figure. The extracted control drifted
       1.34 uV input-referred over 9 ms, about 3 fA at XN.
     - A row that could not show its margin; numerical charge at the size of the leakage budget
     - The row is the settled error of OUT three electrode time constants after the switches
       open (4.5, 5.1 and 4.1 mV at tt, ss_cold and ff_hot with a 2 ms pulse, development runs).
       SETTLE's length is given as T >= tau_e ln(G Cin dV / (Ce x 10 mV)) in the README and the
       datasheet; a 1 MOhm with 1 nF electrode (T = 4.1 ms) read 2.9 mV with a 5 ms pulse and
       56.3 mV with a 2 ms pulse. The drift is printed as a current into XN through one feedback
       unit; with steps of at most 1 us it reads 0.36, -0.21 and 0.12 fA, against -1.95 fA at
       ss_cold with 2 us steps and -0.04 fA on the schematic core. It is not converged in the
       step (0.85 fA at ff_hot with 0.5 us steps), so the extracted core's floor is about 1 fA
       and the row passes on it with little margin.
     - electrode_step, drift_current_40db (at most 0.5 fA), out_drift_40db
   * - Q3
     - The virtual grounds keep the common mode present at the release. tail_cm_range and
       tran_40db_cm200 released at the best phase.
     - The common-mode rows passed at one release phase only
     - Both benches release at the positive peak, the worst of ten phases tried at ss_cold, and
       tran_40db_cm200 prints the tail's least Vds over vdsat over its record. The margin is
       negative at every corner (-66.9, -92.0 and -37.3 mV at tt, ss_cold and ff_hot in a
       development run), and at ss_cold the CMRR and third-harmonic sample rows fail. Three
       attempts, recorded in doc/failures.md, showed that a longer weak state rectifies the
       common mode instead of averaging it. The datasheet gives the common mode that the channel
       takes at the worst phase.
     - tail_margin_cm200, cmrr_50hz_cm200_samples, h3_cm200_samples (unmet, in signoff/pending);
       tail_cm_range in the datasheet
   * - Q4
     - SETTLE's fall opened the settle switches and returned the nine range units to VREF at
       once, which added nine times OUT - VREF to OUT: 2.10, 2.00 and 2.47 mV at tt, ss_cold
       and ff_hot in the release bench on a5934c1.
     - Every release multiplied the output offset by ten
     - fescue_release holds each settle switch in a weak state (a replica-biased gate, 240 to
       310 MOhm) from SETTLE's fall until HOLD falls 0.37 to 0.67 ms later. The range units follow
       SETTLE about 10 us after it falls. loop_release_40db gives the phase margin of both weak
       states (one and ten feedback units); with SETTLE held high in that bench, the state of
       the settle-decode fault, it reads 14.7 deg at tt. The bench ``release`` refuses a start
       from a transient operating point (more than 10 pA in the electrodes).
     - phase_margin_release_40db, release_hold_time, release_offset, release_shift and their
       20-sample rows at tt
   * - Q5
     - input_impedance drove one input with the other held, so INN looked into a virtual
       ground (158 MOhm).
     - Wrong user data
     - The bench drives both inputs together and then in opposite phase, and gives the
       common-mode and the differential impedance at 50 Hz.
     - doc/datasheet.md, input impedance table
   * - Q6
     - A pair dummy left out of the drawing passed DRC, LVS and every matching row.
     - The dummies were unguarded
     - layout/matching.py counts the pair's and the mirror's end units with no VSS-gated
       neighbour within the unit spacing. tests/faults/dummy_missing.patch leaves the right-hand
       dummy of the pair's bottom row out and fails that row.
     - unguarded_end_units (0); the fault check of signoff/fescue_amp.toml
   * - Q7
     - np.unwrap dropped in the polar function and the NaN check removed from the sweep reader
       passed every test.
     - Tests that could not catch a wrong phase or a garbled record
     - tests/test_measure.py reads off the grid where the phase wraps between 170 and -170
       degrees, and puts NaN and inf in the sweeps of value_at, gain_db_at, phase_deg_at and
       integrated_noise. Dropping np.unwrap fails 4 tests and removing the NaN check 16.
     - tests/test_measure.py
   * - Q8
     - The model's noise comparison computed the deck's noise gain from the same measured gate
       capacitance, so an error there half-cancelled.
     - The comparison was still partly circular
     - The deck's output noise is referred by the deck's own .ac gain from INP
       (fescue.model.refer_to_input). With the pair's gate capacitance set to zero in the block
       run, noise_error_db reads 2.00 dB at tt against 0.023 dB
       (``signoff sim signoff/fescue.toml model --corner tt`` on a patched copy).
     - model_noise_agreement, ctot_agreement
   * - Q9
     - The datasheet's tables came from several commits, doc/mismatch.md from an earlier core,
       and the output offset was given at tt only. CI took 206 CPU-minutes.
     - Mixed provenance; a CI over its time on a smaller machine
     - The datasheet's table comes from the whole run on 38f89bc and its other figures and
       curves from ``make datasheet`` and ``signoff sim`` on the same commit, named once. The
       output offset is given from the released state at every corner with its worst sample.
       cm_50hz shares one operating point among its electrode cases (the imbalance applied by
       substitution from the electrode path currents), loop_20db reads its loop from one ``sp`` analysis,
       both solve by source stepping, and tran_40db_cm200 records from 1 ms after the switches
       open. ``make datasheet`` stopped at swing_20db, so the output range tables are older.
     - doc/datasheet.md. The whole run on 38f89bc took 141.3 CPU-minutes of user time and 1.6
       of system time by ``time``, while other runs shared the machine, over the 120 allowed, and
       doc/mismatch.md was not remade; both stay open.
   * - Q10
     - The mirror's halves are stacks of two devices placed 8B 7A 7B 8A, a common centroid by
       gate area only.
     - Small at 3 uA; unguarded
     - The core's sizes did not change, so the core was not redrawn, and the split into
       mirrored single fingers waits for the drawing of every leaf.
     - Open
   * - Q11
     - SETTLE's T was given for power-up too; with INP and INN at VSS, a release 0.59 ms
       after the ramp left OUT at the rail.
     - Wrong user data
     - T after power-up is stated for a body near VREF.
     - The datasheet, section Lower corner and SETTLE
