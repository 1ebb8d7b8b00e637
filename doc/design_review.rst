Design review
=============

Before design, concrete cases (headroom, range, stability and start-up at the worst corner) were worked through the plan by reading it and computing small linear sketches of the loop, with no circuit simulation. A second set of cases followed, then a review of the first circuit, a fresh review of the changed compensation before it was sized, a fresh review of the third circuit's stage 2 before it was sized, a fresh review of the vq follower's Miller compensation before its resistor was settled, and a fresh review of the fourth circuit's compensation before it was sized. Each finding below is stated in our terms with the fix we built, or the reason there is none, and the row or run that covers it. Row names are those of ``signoff/kindly_load.toml`` and its locked limits. Figures come from the ``signoff run`` of the clean-clone CI run of 2026-12-24, on the extracted core, unless a design run is named (design notes).

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 9 35 20

   * - ID
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - R1
     - 1 to 100 nF. Cc_q multiplied by the stage-2 gain puts a pole of a few kHz on vo1, so the loop is a double integrator with 3 to 15 deg of margin and slow ringing.
     - serious
     - RD 330 kOhm with CD 29 pF from vo1 to vss makes vo1 resistive above about 17 kHz. The soft clamp holds the stage-2 gain near 1.5 in the typical operating point, so Cc_q's Miller capacitance stays near 0.25 pF. The heavy-load loop crosses at 30 kHz (slow_cold) to 46 kHz (fast_hot) with 100 nF.
     - phase_margin and gain_margin at 1, 10 and 100 nF; settle_100n_rise and settle_100n_fall; function at 100 nF
   * - R2
     - 10 pF to 10 nF. At the -180 deg crossing the loop gain tends to gm1/gmC, so a low gmC leaves no gain margin.
     - serious
     - gmC is 188 uS against gm1 of 59 uS in the typical operating point (3.2 times), from 9.5 Iu in each cascode branch and wide M3 devices in weak inversion.
     - gain_margin at every load and corner (worst 11.9 dB)
   * - R3
     - 0 and 10 pF. The loop vout, Cc_miller, fold_out, vo1, Mn, vout rings near 25 to 70 MHz.
     - serious
     - Fixed in the second circuit. Cc_q (2.9 pF through a faster lvt M4 mirror) and a 14 kOhm, 1 pF branch damp vo1. The inner loop on its own, with the outer loop opened, has 55.0 deg or more at every load and corner. With 100 uA sourced it still falls to 30.8 deg at slow_cold with 100 pF (signoff/pending).
     - function at 0 and 10 pF; inner_ripple; miller_loop_phase_margin and miller_loop_gain_margin; load_miller_loop_phase_margin (open)
   * - R4
     - 0 and 10 pF. The Cc_q loop crosses next to the poles inside it, and the follower grows at 0 pF.
     - serious
     - With the stage-2 gain near 1.5 and Cc_q at 98 fF, the Cc_q loop stays 19 dB or more below 0 dB at every load and corner.
     - q_loop_phase_margin and q_loop_gain_margin; function and inner_ripple at 0 and 10 pF
   * - R5
     - The loop bench passes a follower that oscillates (three crossings) or a dead one (no crossing).
     - serious
     - The measurement takes the worst of every 0 dB and every -180 deg crossing, with the phase taken modulo 360. No crossing, more than one, or under 60 dB at the lowest frequency prints no figure, only the reason with its frequencies, and the post-processing exits non-zero so that the run fails. The function rows run at all six loads.
     - tests/test_loopgain.py (three-crossing, no-crossing, conditionally stable and low-gain cases); the swapped_folding_nodes fault, caught by phase_margin
   * - R6
     - Settling and start-up taken against the output's own final value read 0 us when the output never moves.
     - moderate
     - Both benches count against vref and print no figure when the output never enters the 4 mV band, when a measure fails or when the run stops early.
     - settle rows, startup
   * - R7
     - fast_hot with vout at 0.8 V. The Mn to M5 current ratio drifts with the drain voltages, so the quiescent current moves with vref.
     - moderate
     - The quiescent current is set by the translinear loop through Mp, Mc and their replica, not by the Mn to M5 ratio alone. It moves by under 4% from a 0.8 V to a 1.2 V reference at every corner (design notes, quiescent current over the reference range).
     - iq; iq_reference_range
   * - R8
     - M4 at typical. Its flicker noise dominates and its mirror pole sits near the light-load pair.
     - moderate
     - M4 cannot be degenerated without pushing the vo1 floor above Mn's gate voltage at fast_hot. We gave it 392 um2 instead, which brings the noise to 75 nV/rtHz. This lowers the mirror pole to about 3 MHz (gm and gate capacitance of the typical operating point), which is the opposite of the fix proposed. The loop rows still hold at 10 pF (gain margin 16.9 dB at typical).
     - noise_10k; offset_sigma; phase_margin and gain_margin at 10 pF
   * - R9
     - A model of stage gm, R and C alone has no fold-node or mirror poles, so it agrees at 500 pF and misses the 10 pF dip.
     - moderate
     - Not built yet. The model must carry gmC, the fold-node capacitances and the M4 and M6 poles, and a project row must compare its 10 pF gain margin with the transistors'.
     - model_ugf (open); signoff/pending ``model``
   * - R10
     - slow_cold with vref at 0.8 V. With body effect the tail drain sits near 0.23 V.
     - moderate
     - The tail is five sink units in moderate inversion, and the input pair is W/L 5 so that its gate voltage stays low.
     - function at slow_cold (0.8 V plateau); the crossing runs are open (signoff/pending ``crossings``)

Second review
-------------

Every case of the second review held for the plan.

.. list-table::
   :header-rows: 1
   :widths: 6 30 9 35 20

   * - ID
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - S1
     - A stage-2 gain below 1 with a linear vo2 load cannot turn Mp on to 2 mA, and a high-impedance load makes the gain 50 or more.
     - serious
     - Fixed. vo2 is loaded by the soft clamp Mc, which gives a gain near 1.5 at the operating point and turns off on a large swing, so M7 pulls vo2 to vss.
     - drive_source and drive_sink (worst 4.6 mA); settle_100n rows
   * - S2
     - Every row is judged on the schematic, so a layout that adds capacitance at vo1 or the M4 mirror is never held to the limits.
     - serious
     - Fixed. The whole core is drawn by layout/kindly_load.py. It passes DRC (KLayout and Magic) and LVS in signoff/kindly_load_drawn.toml, and signoff/kindly_load.toml runs every row but offset and noise on its extracted netlist.
     - signoff/kindly_load_drawn.toml (drc, lvs, iq); every row of signoff/kindly_load.toml; the diode_gate_via layout fault
   * - S3
     - Cc_q does not set the Q of the non-dominant pair, and no row would show it.
     - moderate
     - Met at 10 pF, open at 100 pF. In the second circuit Cc_q adds 24 to 28 deg to the Cc_miller inner loop at 10 pF, and 5.7 to 9.0 deg at 100 pF, where the RL-CL branch already holds that loop near 65 deg. A design run with the same capacitor to vss instead of fold_mirror gives 17 deg less at 10 pF, so the mirror path does the work.
     - cq_damping (open at 100 pF)
   * - S4
     - At heavy load vout is an AC ground, so the follow bench cannot see an inner loop that oscillates at vo1.
     - serious
     - Fixed. The follow bench also reads the peak-to-peak of vo1 and vo2 over the last 2 us of each plateau, with the time step held near 1 ns there. Both inner-loop benches run at all six loads.
     - inner_ripple; miller_loop and q_loop rows at all six loads

Review of the first circuit
---------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 9 35 20

   * - ID
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - R11
     - kindly_load/loopgain.py printed pm_deg = 0 and gm_db = 0 for an outer loop with no 0 dB crossing, with several, or with under 60 dB at its lowest frequency, and a zero reads as a measurement.
     - moderate
     - Fixed. Such a loop prints no figure, gives one line for each reason and exits non-zero, so the row has no value and fails. With 100 uA sourced at slow_cold and 0 pF the loop crosses 0 dB three times, and the row shows it as unmeasured (signoff/pending).
     - tests/test_loopgain.py (no crossing, three crossings, low gain, through the function and the command line); load_phase_margin
   * - R12
     - signoff/pending did not list every part not built, and the locked limits had gained rows (wakeup, logic and flow) that had no bench.
     - moderate
     - Fixed. The lock is copied again, and the pending list holds each of those rows and the keys model, fault_model, trim, power_down, logic, flow and fault_logic.
     - signoff/pending, printed by CI
   * - R13
     - Headroom. The folding nodes sit at 1.24 V at slow_cold against the plan's 1.30 V, and vo1 is 0.1 V above its floor at fast_hot.
     - moderate
     - A project row now holds the smallest vds - vdsat of the conducting signal-path devices at 50 mV or more at every corner. It reads 90.8 mV at fast_hot (M4b) on the extracted core. The plan's 1.30 V folding-node budget is not restored, because that row holds the margin it was for.
     - headroom_signal_path; make crossings
   * - R14
     - The review and the notes credited some checks to a person instead of saying what was run or computed.
     - minor
     - Reworded to say what was run or computed.
     - this file and the design notes

Review of the changed compensation
----------------------------------

Before the second circuit was sized, a fresh review worked the changed plan (fast lvt M4, Cc_q of 1.2 to 1.6 pF, a degenerated lvt M5, RD 220 kOhm with CD 45 to 65 pF) through a small-signal sketch of every node and a large-signal sketch of the 100 nF paths. It ran no circuit simulation and guessed the parasitics the plan did not give. Its findings, and what the sized circuit shows for each, are below.

.. list-table::
   :header-rows: 1
   :widths: 6 30 9 35 20

   * - ID
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - C1
     - 100 uA sourced, 0 and 10 pF. The M4 pole and the M5 lead-lag leave Cc_q only a few uS of damping at 20 MHz. The sketch gave 17 and 11.5 deg for the inner loop and an unstable follower at 0 pF.
     - serious
     - Partly fixed. Cc_q grew to 2.9 pF and Mp shrank. The follower does not oscillate with 100 uA sourced at any load or corner. The inner loop and the outer loop's gain margin with 100 uA sourced are still under their limits at slow_cold. The soft clamp's falling conductance is the cause, as the review said (design notes, attempts 1 and 10).
     - load_ripple (met); load_miller_loop_phase_margin, load_gain_margin, zout_peaking (open)
   * - C2
     - No load current, 0 and 10 pF, inner loop 39 to 44 deg in the sketch, and 34 deg at 0 pF with 100 uA sunk.
     - serious in the sketch
     - Not seen on the transistors with no load current: the inner loop has 55.0 deg or more. With 100 uA sunk it has 42.1 deg at 0 pF.
     - miller_loop_phase_margin (met); load_miller_loop_phase_margin (open)
   * - C3
     - 100 nF, the plan's crossing (35 kHz) does not follow from its numbers. The sketch gave 38 to 45 deg with the RD-CD zero near the crossing.
     - serious
     - The crossing is restated from runs (13 kHz at slow_cold, 100 nF). RD went to 280 kOhm and gm1 up with seven tail units. The follower has 48.5 deg at slow_cold with 100 nF, and 48.0 deg at fast_hot with 10 nF, the worst of the row.
     - phase_margin at 100 nF
   * - C4
     - Falling step into 100 nF. CD charges through RD during the slew, so the input carries a decaying error after it. The sketch gave 44 to 70 us at slow_cold.
     - serious
     - CD held at 45 pF and gm1 raised. 44.2 us at slow_cold, the tightest locked margin.
     - settle_100n_fall
   * - C5
     - Load-current step into 100 nF: the same RD-CD tail leaves 2.1 to 3.7 mV at 20 to 25 us.
     - serious at 65 pF
     - Open. 2.43 mV at slow_cold with 100 uA sourced, met at every other load and corner. Reading later would hide it, so the bench keeps the 25 us hold.
     - load_error (open)
   * - C6
     - The plan's stage-2 gain above 3 MHz (about 3) does not add up with the RS5-CS5 lead-lag and Cc_q loading vo2.
     - moderate
     - Restated. CS5 is 1 pF and RS5 50 kOhm, so the gain returns above about 3 MHz. The design notes give what the sized circuit does instead of the plan's figure.
     - design notes; cq_damping at 10 pF
   * - C7
     - 100 pF step, Miller slew limit makes 1 us out of reach.
     - minor
     - None. It is a stretch row, and Cc_miller at 20 pF makes it slower: 2.4 us at slow_cold.
     - settle_100p_rise and settle_100p_fall (stretch, printed)
   * - C8
     - Text faults in the plan (noise area, vout node capacitance, stage-2 gain quoted twice), and cq_damping does not test the mirror path: the same capacitor to ground would also add damping.
     - minor
     - The text is corrected in the design notes. A design run with Cc_q to vss instead of fold_mirror gives 54.9 deg at 10 pF against 71.4 deg through the mirror, and 45.6 against 68.7 deg at 100 pF, so the mirror path does the work.
     - design notes (second circuit); cq_damping

Review of the trim, power-down and logic
----------------------------------------

The offset trim, the power-down switches and the control logic were sized before their plan had a fresh review, because the three parts were built in parallel. The review came afterwards. It read only the specification and a short plan of the three parts and the model, and computed its cases from the figures that plan states (for example the trim step as Iu/64 over gm1 at each corner, and the ladder's headroom from its device voltages). It ran no circuit simulation. Its findings are below, with what we did about each.

.. list-table::
   :header-rows: 1
   :widths: 6 30 9 35 20

   * - ID
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - P1
     - Trim over temperature. The step is Iu/64 over gm1 and rises about 1.5 times from -40 to 85 C (0.18 to 0.28 mV across the corners). A part trimmed once at 27 C to code 8 is left about 0.4 mV off at -40 C and -0.36 mV at 85 C, so about 15% of parts miss the 0.3 mV residual at the ends (estimate from the corner steps, no run).
     - serious
     - Open. The trim search trims at each corner, which hides it. A step that tracks the offset's own temperature behaviour needs a reworked reference for the ladder. Listed in signoff/pending (trim_temperature).
     - trim rows (step at each corner, CI run); a fixed code over temperature, design run (design notes, offset trim): 0.46 mV low at -40 C and 0.41 mV high at 85 C for code 16 at typical
   * - P2
     - Trim loaded by serial shift. The register drives the DAC directly, so vout passes through every intermediate code (loading -1 over +1 passes +24, 6.8 mV at fast_hot, for 100 ns).
     - moderate
     - Fixed. A serial load shifts into a shadow register, which is copied to the DAC on the clock after trim_shift falls.
     - logic bench (serial shift, code held, which fails on the RTL before the fix, design run)
   * - P3
     - Power-down current with the logic. Waking needs the 10 MHz clock, and the clocked flops draw a few tenths of a microampere beside the 864 nA of the core at fast_hot.
     - moderate
     - None in the circuit. The iq_power_down row covers the analog core only, and the datasheet must say so.
     - iq_power_down (core only)
   * - P4
     - Wake-up with 100 nF. vout is discharged in power-down, so the output has to recharge the capacitor.
     - moderate
     - Measured, not fixed: 44.3, 60.2 and 33.5 us at typical, slow_cold and fast_hot with 100 nF (design run, ``signoff sim signoff/kindly_load.toml wakeup --corner typical,slow_cold,fast_hot --at cload=1e-7``). The locked wakeup row takes 1 nF and is met. Listed in signoff/pending (wakeup_100n).
     - wakeup (1 nF); the design run above
   * - P5
     - pd is not synchronised. An edge inside the setup window can be seen differently by the en_out flop and the bias counter.
     - minor
     - None. pd must come from logic on the logic's clock, which the datasheet must state. A synchroniser would add two clocks to every sequence.
     - logic bench (pd driven on the clock's grid)

Checked and found sound by the review: the trim's sign and step against one side's gm, the range against 4 sigma, the ladder's headroom at slow_cold, the trim's capacitance and noise on the folding nodes, power-down entry with no load capacitor, the enable order, the model's pair limit and the vout discharge resistance.

Review of the third circuit
---------------------------

The change of stage 2 and the class-AB control had a fresh review before sizing. The reviewer read only the specification and the changed plan with its first-cut netlists, and ran its own ngspice decks on the schematic at the four corners: operating points at vout 0.8, 1.0 and 1.2 V and at 1 mA and 100 uA each way, loop gain by double injection at six loads and five load currents, the vq follower's loop opened at the Ms gate, 0.4 V steps into 100 nF, 10 mV steps on the marginal cases, wake-up in three enable orders, the power-down states, and supply rejection split by block. It did not run the extracted layout, mismatch, noise, the trim or the bias start-up. Design runs below are ``signoff sim signoff/kindly_load.toml BENCH --schematic`` (design notes, third circuit); the release run is ``signoff run signoff/kindly_load.toml --release`` on the extracted core.

.. list-table::
   :header-rows: 1
   :widths: 6 30 9 35 20

   * - ID
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - V1
     - 1 mA sourced at typical, fast_hot and slow_hot. Mq goes into triode (Vsd 64 to 96 mV) because vq sits only 65 to 100 mV above Vgs(Mnd), and Mp tops out at 771 uA (fast_hot).
     - serious
     - Mnd and M7 are nfet_01v8_lvt at L = 0.5 um (Mnd 4/0.5, M7 four fingers), Mq is 32/0.5 and Mqr 64/0.5. The loop bench finds the operating point at 1 mA sourced at every corner.
     - load_phase_margin and load_error at 1 mA sourced; headroom (xmir_drive, xmir_vq and xmir_fold are signal nets)
   * - V2
     - 0.4 V rising step into 100 nF takes 61 to 88 us at typical, fast_hot and slow_hot, with 0.6 to 1.1 mA of source drive.
     - serious
     - Follows from V1, and fixed with it.
     - settle_100n_rise and settle_100n_fall at four corners (release run)
   * - V3
     - 0 and 10 pF with 100 uA sourced at every corner, 1 mA sourced at typical and slow_cold, and 0 pF with 1 mA sunk: gain margin 2.8 to 7.8 dB or several 0 dB crossings. 10 mV steps do not oscillate.
     - serious
     - Partly fixed. Cv (4 pF on vq) brought 10 pF to 13.9 to 20.5 dB in design runs of the final circuit. 0 pF with 100 uA and 1 mA sourced and 100 pF with 1 mA sourced keep more than one crossing. Five attempts are in the design notes, and the rows stay open with their figures.
     - load_gain_margin, load_phase_margin, load_ripple (release run); signoff/pending
   * - V4
     - 10 nF with 100 uA sourced at 40 to 43 deg, 10 nF with no load current at slow_hot 44.3 deg, 100 nF with 1 mA sourced or sunk at 39 to 44 deg.
     - serious
     - RD 240 kOhm, CD 52 pF and Cc_q 2.2 pF. Design runs of the final circuit: 10 nF with no load current 49 to 51 deg, with 100 uA sourced 46 to 48 deg. The release run, extracted: 46.0 deg at worst with no load current (fast_hot, 10 nF) and 43 to 46 deg with 100 uA sourced. 100 nF with 1 mA sourced stays at 37 to 55 deg and is listed.
     - phase_margin, load_phase_margin (release run)
   * - V5
     - vq follower loop 23 to 26 deg at idle, 9 deg at slow_hot with 1 mA sourced; a 1 uA step on vq rings near 200 MHz.
     - serious
     - Cs (vq_gate to vdd) gave 77 deg at idle in the reviewer's deck. Cv, added for V3, brought a pair near 2.5 MHz back (27 deg at slow_cold idle). A larger Cs costs the heavy-load margins, so the pair is listed as open.
     - the reviewer's vq_loop deck rerun on the final netlist (design notes); sketch worst Q; signoff/pending
   * - V6
     - Output enabled while the bias is off: vout rises to 1.98 V at fast_hot because nothing drives vq_gate. Both enables together: vout peaks at 1.72 V (fast_hot) and dips to -0.31 V (slow_cold).
     - moderate
     - The power-down block enables the output only while en_bias is high (a NAND of the enables). The control block raises en_out BIAS_CYCLES clocks after en_bias, which the logic bench checks.
     - wakeup (release run); logic bench; the planted fault output_before_bias
   * - V7
     - Supply rejection at 10 kHz 28.9 to 35.5 dB. The new blocks give 47 to 58 dB; the loss is in the input stage and bias.
     - moderate
     - Open. A vss-referenced vbp_cas reached 39.1 dB at worst (release run), but no resistor value kept both the trim at slow_cold and the gain at slow_hot, so the final circuit keeps the vdd-referenced bias (29.6 to 35.5 dB, design runs). Four attempts are in the design notes. Listed.
     - psrr_10k (release run)
   * - V8
     - Output disabled at fast_hot: Ms leaks 0.15 to 0.23 uA through Mq and M7. Full power-down 1.34 uA.
     - minor
     - None. The iq_power_down row (1000 nA) judges it.
     - iq_power_down (release run)
   * - V9
     - Mi2 31 to 46 mV into triode at fast_hot, so the vq follower has 17 to 19 dB of DC gain there.
     - minor
     - Ms is 8/1 (was 8/0.5), so vq_gate sits lower. At fast_hot Mi2 has 0.30 to 0.32 V across it against a Vdsat of 0.22 V, with no load current and with 1 mA sunk.
     - the operating point of the loop bench at fast_hot (design run); the headroom bench does not check Mi2, whose drain is vq_gate
   * - V10
     - The idle current is 10.5 to 13.5 Iu, not the plan's 14, because Md and Mp had different finger widths.
     - minor
     - Md is one Mp finger. The idle is the geometric mean of the two replica currents scaled by the mirror ratio (design notes).
     - iq, iq_reference_range (release run)

Review of the second circuit in use
-----------------------------------

A review of the landed second circuit, run as a user would, found these faults. Each is fixed or listed, with what covers it.

.. list-table::
   :header-rows: 1
   :widths: 6 30 9 35 20

   * - ID
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - U1
     - Sourcing: 17 to 37 deg and 1.3 to 7.6 dB with 100 uA sourced at every corner, and oscillation (27 to 125 mV peak-to-peak) at 100 pF and 1 nF with 1 mA sourced.
     - serious
     - The third circuit (design notes). With 100 uA sourced the follower keeps 43 deg or more at 10 nF and 54 deg or more at 100 nF, and with 1 mA sourced 57 deg or more at 10 nF. 0 pF (and 10 and 100 pF at slow_cold) keep more than one crossing, and 1 nF with 1 mA sourced has 6.3 to 7.9 dB. These stay listed with their figures.
     - load_phase_margin, load_gain_margin, load_ripple, load_error, zout_peaking at 1 mA and 100 uA each way (release run); signoff/pending
   * - U2
     - Supply rejection was not measured; a design run gave 28 to 35 dB at 10 kHz.
     - serious
     - Not fixed. The entry is found (the folding nodes follow vdd into Cc_miller), and four attempts are in the design notes.
     - psrr_10k at 10 pF and 100 nF, four corners (release run)
   * - U3
     - slow_hot: the falling 0.4 V step into 100 nF took 50.4 us.
     - serious
     - Nine tail units and Cc_miller 32.8 pF, then the third circuit's RD-CD: 39.6 us falling and 42.5 us rising at slow_hot.
     - settle_100n_rise and settle_100n_fall at slow_hot (release run)
   * - U4
     - The trim review's paragraph here did not say what that review computed or that it ran no simulation.
     - minor
     - The trim review's paragraph now says what it computed and that it ran no simulation.
     - this file
   * - U5
     - The README's main job failed on a fresh clone: ``make sim`` stopped with "there is no file build/layout/kindly_load_core.gds".
     - serious
     - ``make sim`` builds the layout first, every README command builds what it needs, and .ci/run runs ``make sim`` on its clean checkout before the tests.
     - .ci/run (the clean-clone CI run)

Review of the vq follower's compensation
----------------------------------------

The vq follower's compensation went from a 0.5 pF Cs at vq_gate to vdd to a 2 pF Miller capacitor across Ms with a nulling resistor, because the follower's own loop had 2.4 deg with 1 mA sourced and the whole buffer rang after 1 mA sourced load steps (design notes, load steps of 1 mA sourced). Before the resistor was settled, a fresh review read only the specification and the changed plan with its first-cut netlists (Rz 54 kOhm by its comment, 58.7 kOhm as simulated), and ran 144 ngspice runs of its own on the schematic at the four corners: the follower's loop opened at the Ms gate with Tian's two injections (85 runs, 0 to 100 nF, no load current and 100 uA and 1 mA each way), the main loop at six loads and four load currents, 1 mA sourced load steps, 0.4 V steps into 100 nF, a kick at 0 pF, wake-up, the quiescent current, noise and supply rejection, each beside a copy with the old Cs. It did not run the extracted core, mismatch, the load steps at fast_hot and slow_hot or sunk load steps. Its findings are below with what we did. The sign-off run is ``signoff run signoff/kindly_load.toml`` of commit 73825f1, on the extracted core (design notes).

.. list-table::
   :header-rows: 1
   :widths: 6 30 9 35 20

   * - ID
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - F1
     - 100 nF with 1 mA sourced: the main loop has 38.4 deg at typical, 35.6 deg at slow_cold and 44.3 deg at slow_hot, 2.0 to 2.4 deg less than with the old Cs. 42.4 deg at slow_hot with 1 mA sunk, as before.
     - serious
     - Not fixed. The miss is older than the change. A smaller Cs gives some of it back (1 pF: 37.1 deg at slow_cold, design run) but leaves the follower less margin against the wiring at vq_z (finding F4), so Cs stays at 2 pF. Listed with its figure.
     - load_phase_margin (sign-off run); signoff/pending
   * - F2
     - 0 pF with 1 mA sourced oscillates at 214 to 246 MHz (300 to 500 mV peak-to-peak) at typical and slow_cold, with the old Cs too. At slow_cold the loop bench still reads 101.7 deg and 7.4 dB there.
     - serious
     - Not from the change. It is the Cc_miller inner loop with the Mp current of 1 mA (design notes, attempts on the light loads while sourcing). A loop broken at vout cannot show a local loop that is unstable by itself, so the inner-loop rows and the load bench's ripple judge this case, and they fail there.
     - load_miller_loop_phase_margin, load_ripple at 0 pF (sign-off run); signoff/pending
   * - F3
     - Editing the cload and iload lines at the top of a loop or load deck changes nothing, because the deck's last .param block sets them again.
     - serious
     - No change. The decks are written by ``signoff sim``, which puts each run's values in that last block, and the bench's own ``.param iload`` is the default for rows that name no load current. Every sweep goes through ``signoff sim --at`` (``make load-sweep``, ``make follower-loop``).
     - the run folders' run.sp
   * - F4
     - The follower's margin falls about 0.2 deg per fF of capacitance at vq_z or vq_gate, because that capacitance and Rz make a pole near the follower's crossing: 62.1 deg with none, 44.6 deg with 100 fF at vq_z (typical, 10 pF, 1 mA sourced).
     - moderate
     - Confirmed on the extracted core, where vq_z carries about 50 fF to ac ground (extracted netlist): with Rz 58 kOhm the follower had 36.6 to 41.3 deg with 0 and 10 pF and 1 mA sourced. Rz of 30 and 40 kOhm gave 49.9 and 47.9 deg at worst over the four corners, 0 and 10 pF and 1 mA either way, the first limited by sinking and the second by sourcing, so Rz is 35 kOhm (design runs on the extracted core).
     - ``make follower-loop`` (design notes)
   * - F5
     - With 100 nF and a sourced load the follower's phase passes -180 deg at 10 to 50 kHz while its gain is 41 to 83 dB.
     - minor
     - No change. The follower is conditionally stable there with 41 dB or more in hand, and the reviewer's 0.4 V steps into 100 nF with 1 mA sourced settled as with the old Cs (25.2 against 24.8 us rising, typical).
     - ``make follower-loop`` lists every such crossing
   * - F6
     - The specification has no load-step limits, and the reviewer's window after the step still held a slow tail of 0.19 mV/us.
     - minor
     - The project's load_error and load_ripple rows set 2 mV and 1 mV, 20 to 25 us after the step. The tail is the RD-CD doublet recharging (design notes), and the rows stay listed.
     - load_error, load_ripple (sign-off run); signoff/pending
   * - F7
     - Rz was 58.7 kOhm, not the 54 kOhm of its comment, and not 2 / gm(Mqr) (64 to 97 kOhm). The layout comment said that the substrate reached vq_gate only through Rz, which Cs itself contradicts.
     - minor
     - Rz is now 35 kOhm, chosen on the extracted core (finding F4), and its comment gives that reason. The layout comment now gives the real reason for the plate's side.
     - spice/mirror_stage.spice, layout/kindly_load.py
   * - F8
     - Wake-up about 1 us slower (27.1 against 25.9 us at typical, 10 pF), and supply rejection at 10 MHz up to 6 dB worse with 1 nF and 1 mA sourced.
     - minor
     - No change. The wake-up row's limit is 50 us, and the supply rows are read at 10 kHz, where nothing moved.
     - wakeup, psrr_10k (sign-off run)

Checked and found sound by the review, on the schematic with Rz 58.7 kOhm: the follower's loop at every one of its 85 points (62.0 deg and 19.3 dB at worst), the recovery from 1 mA sourced steps at 10 pF to 1 nF (about 0.8 mV of ripple, where the old Cs rang at 66 to 280 mV), 0.4 V steps into 100 nF (42.0 us at worst, slow_hot), the quiescent current (66.78 uA), the input noise at 10 kHz (53.7 nV/rtHz), the right-half-plane zero of Rz against 1 / gm(Ms) (near 31 MHz at slow_cold with 1 mA sunk, by its own estimate) and the corner spread of Rz and Cs.

Review of the fourth circuit
----------------------------

The fourth circuit's first cut put 20 pF at vout, cut Cc_q to 1.5 pF and turned the heavy-load branch round with two channels across RD that follow the Mq and Mn currents (design notes, fourth circuit). Before sizing, a fresh review read only the specification and the changed plan with its first-cut netlists, and ran the loop, Cc_miller loop, Cc_q loop, load, zout, settle, start-up, follow, quiescent-current and supply-rejection benches on the schematic at the four corners, at 0, 3.3 pF, 10 pF, 100 pF, 1, 10 and 100 nF with 1 mA and 100 uA each way and none, with five fixed-seed mismatch samples (seed 1) on the loop at 10 pF, 10 nF and 100 nF, and seven one-change copies. It did not run the extracted core, the gain, noise, offset, accuracy, trim, Q-control, model, wake-up, power-down or headroom benches, mismatch on the inner loops, or corners outside the four. Its findings are below with what we did. The sign-off run is ``signoff run signoff/kindly_load.toml`` of commit 639436e on the extracted core (design notes).

.. list-table::
   :header-rows: 1
   :widths: 6 30 9 35 20

   * - ID
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - D1
     - The Cc_miller loop has 23.8 deg at 0 pF with 1 mA sourced (typical and slow_cold), and under 45 deg from 200 to 300 uA sourced. It crosses at 50 to 85 MHz, because 20 pF at vout is too small for G at 1 mA sourced.
     - serious
     - XCo is 60 pF, which the review found to give 72 to 93 deg there. With it the Cc_miller loop has 42.7 deg at worst with a load current (slow_cold, 100 pF, 100 uA sunk) and 52.9 deg with none, and no longer rings with 1 mA sourced at 0 pF. 8 of 96 points stay under 45 deg (signoff/pending).
     - load_miller_loop_phase_margin, miller_loop_phase_margin (sign-off run)
   * - D2
     - The Cc_q loop has 6.6 to 7.2 dB of gain margin at slow_cold with 1 mA sourced, at every load. It peaks at -6.5 dB near 84 MHz past -180 deg. The change does not cause it.
     - serious
     - XRq (4.5 kOhm with its heads) in series with Cc_q, which the review found to give 10.3 dB or more. The Cc_q loop now has 12.3 dB or more at every load current, and 21.1 dB with none. The phase margin that Cc_q adds to the inner loop fell to 9.41 deg at slow_cold with 100 pF, under the project's 10 deg (signoff/pending).
     - load_q_loop_gain_margin, q_loop_gain_margin, cq_damping (sign-off run)
   * - D3
     - 100 nF with no load current: 44.7 deg at slow_cold, and four of five mismatch samples under 45 deg. The channels' idle conductance (1.7 to 2.9 uS) takes the branch from 240 to 140 to 165 kOhm. From idle to 1 mA sourced G rises about 16 times and the branch conductance only 1.6 times.
     - serious
     - The channels are gone (design notes, damping that follows G), so the branch is 240 kOhm at every load current. 100 nF with no load current has 56.4 deg at slow_cold, and the five mismatch samples at 10 pF and 10 nF hold 47.8 deg and 12.2 dB or more at the four corners.
     - phase_margin, mismatch_phase_margin (sign-off run)
   * - D4
     - The falling 0.4 V step into 100 nF takes 53.7 us at slow_hot, against 39.4 us without the channels. nd swings by 0.4 V while vo1 slews, the channels clamp it, and the output overshoots twice as far.
     - serious
     - The channels are gone. Raising RD to 430 kOhm had brought the settle to 48.5 us but start-up and wake-up over 50 us (design notes). The falling step into 100 nF settles in 40.5 us at slow_hot, start-up takes 45.6 us and wake-up 46.3 us at slow_cold.
     - settle_100n_fall, startup, wakeup (sign-off run)
   * - D5
     - The 1 mA load steps leave 2.05 to 2.19 mV at slow_hot up to 10 nF and 3.2 mV at 100 nF (ripple 2.7 mV), mostly the RD-CD tail. At the hot corners 1 mA sourced also pulls vo1 to 0.32 V, which puts XM4cb in triode, drops the DC loop gain to 63 dB and shifts vout by 1.8 mV at DC.
     - serious
     - Not fixed. Stronger channels shortened the tail but took the 100 nF margin with 1 mA sunk to 34 to 39 deg, and a larger CD slowed the tail (design notes). The DC shift needs vo1 held above about 0.45 V at 1 mA sourced, which a wider Mq or a 1:8 drive mirror did only by 25 to 40 mV (design notes). Without the channels the 1 mA steps leave 4.1 to 6.8 mV (48 of 96 points), as in the third circuit, and the DC shift is unchanged.
     - load_error, load_ripple (sign-off run); signoff/pending
   * - D6
     - Output impedance peaks 1.52 times at 100 pF with 100 uA sourced (fast_hot) and 1.42 with 100 uA sunk (slow_cold). With a capacitor inside the core, the row at 10 pF cannot see loop peaking, because the internal capacitor takes most of the test current.
     - moderate
     - XRq, as for D2. The zout bench still divides by the load capacitor alone, so at 10 pF the datasheet gives the output impedance against the pin's whole capacitance from a design run. The row reads 1.34 at worst. Against the pin's whole capacitance the peak is 1.61 to 2.29 (41 of 60 points over 1.41, design run), which signoff/pending lists.
     - zout_peaking (sign-off run); the zout bench with the whole-pin figure added (design run on the extracted core, design notes); signoff/pending (zout_whole_pin)
   * - D7
     - Supply rejection at 10 kHz is 28.5 to 35.4 dB at every corner, with or without the change.
     - moderate
     - Not from this change. The row stays open for the supply-rejection work.
     - psrr_10k (sign-off run); signoff/pending

Checked and found sound by the review, on the schematic of the first cut: start-up (39.4 us at slow_cold), the follower's error and inner ripple (0.50 mV at most), the quiescent current (66.8 uA at typical), the drive into 100 nF (2.36 mA sourced and 3.28 mA sunk at slow_hot) and the outer loop from 0 to 10 nF at every load current (54.9 deg and 12.3 dB at least).
