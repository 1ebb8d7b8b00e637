Design notes
============

These notes keep each design failure met so far, with its cause and its fix. In the first section, on the fourth circuit, figures named "sign-off run" come from ``signoff run signoff/kindly_load.toml`` of commit 639436e, the final circuit, on the extracted core. In the sections after it they come from the same command at commit 73825f1, the third circuit. Figures named "CI run" come from the same command in the clean-clone CI run of 2026-12-24 at commit dc02f4b, the circuit before the vq follower's Miller compensation. Figures named "design run" come from ``signoff sim signoff/kindly_load.toml BENCH --corner CORNER`` on a scratch copy of spice/ that holds the change named beside them, on the schematic, with the core's wiring and no wire loads. Figures named "sketch" come from the nodal small-signal sketch (``make sketch``). Figures named "release run" come from ``signoff run signoff/kindly_load.toml --release`` on the extracted core at commit ef51d56, the circuit of the third section below before its vbp_cas resistor went from 440 to 530 kOhm. The sections after the third circuit describe the second circuit unless they say otherwise. Figures named "design run on the extracted core" come from ``signoff sim`` without ``--schematic`` on a scratch copy with its own layout.

Fourth circuit: an output capacitor and a damped Cc_q
-----------------------------------------------------

The third circuit no longer oscillated when it sourced, but its datasheet range was 300 uA sunk to 10 uA sourced (``make load-sweep`` on 73825f1). Both misses follow from G, the transconductance seen from vo1, which rises about sixteen times from idle to 1 mA sourced (32 gm(Mq), sketch) and about eleven times to 1 mA sunk (gm(Mn)).

- At 0 to 10 pF while sourcing, the Cc_miller inner loop (vout, Cc_miller, fold_out, M3b, vo1, G, vout) crossed at 50 to 100 MHz, above the fold pole, with 2 to 24 deg (sign-off run of 73825f1, and design runs of the first cut below).
- The Cc_q loop had under 8 dB of gain margin with 100 uA to 1 mA sourced (-1.8 dB at worst, sign-off run of 73825f1).
- At 1 to 100 nF the loop crosses near gm1 RD G / CL, which must lie between the RD-CD doublet and the pole that RD makes with C1eff, the capacitance vo1 carries (Cc_q's Miller load, the light-load branch and the gates of Mn and Mq). The crossing walks with G and CL, the window does not.

The fourth circuit keeps the hybrid cascode compensation and the third circuit's stage 2. It adds two parts to the compensation block and changes one value.

- XCo, a 60 pF MIM from vout to vss inside the core. The inner loop's gain above the fold pole is G Cc_miller / (s C1eff (Cc_miller + Cout)), so a fixed Cout lowers its crossing whatever the user puts on the pin. The buffer's own output capacitance is now 63 pF at typical and 57 to 70 pF over the corners (the model bench's fitted c_out in the sign-off run), and the load rows' 0 pF point is really 63 pF.
- XRq, 4.5 kOhm (res_high_po 0.35/3.6, with its heads) in series with Cc_q. Its zero with Cc_q, 1 / (2 pi 4.5 kOhm 1.5 pF) or about 23 MHz, lifts the Cc_q loop's gain margin with a sourced load, and the output impedance's peaking at 100 pF with it.
- Cc_q from 2.2 to 1.5 pF, which lowers its Miller load on vo1 and so widens the heavy-load window.

The core grew from 0.086 to 0.125 mm2 (196.5 by 637.8 um, ``signoff run signoff/kindly_load_drawn.toml`` of 73825f1 and 639436e), most of it XCo's strip over the rows.

Sketch before sizing
~~~~~~~~~~~~~~~~~~~~

The nodal sketch (``make sketch``, 52 operating points from the transistors at the four corners and the thirteen load currents of ``make load-sweep``, six loads each) now gives for each point the heavy-load window and the Cc_miller inner loop beside the outer margins: the RD-CD doublet 1 / (2 pi R CD), the estimated crossing gm1 R G / (2 pi CL) and the vo1 pole 1 / (2 pi R C1eff), with G and C1eff read off the sketch's own network at 100 kHz, and the inner loop's unity-gain frequency, phase margin and the Q of a second-order loop with that margin. The full table is build/sketch/table.txt. On the first cut of the plan (20 pF at vout, Cc_q 1.5 pF, and the damping branch of the next section with its two channels) the sketch gave 18.7 deg and a Q of 3.04 for the inner loop at slow_cold with 0 pF and 1 mA sourced (98 MHz), 44.7 deg for the outer loop at slow_cold with 100 nF and no load current, and at 100 nF with 1 mA sourced a crossing of 142 kHz against a vo1 pole of 264 kHz. On the transistors the same first cut read 23.8 deg and 44.7 deg at those points (design runs), so the sketch held within 5 deg where the loop is tight.

The final circuit's sketch, summarised over the four corners and six loads for each load current (R is RD, 240 kOhm):

.. list-table::
   :header-rows: 1

   * - Load current (uA sourced)
     - Lowest phase margin (deg)
     - Lowest gain margin (dB)
     - 100 nF, slow_cold: doublet / crossing / vo1 pole (kHz)
     - 10 nF, slow_hot: doublet / crossing / vo1 pole (kHz)
     - Cc_miller loop, lowest: crossing / margin (deg) / Q
   * - -1000
     - 42.3 (slow_hot, 100 nF)
     - 12.5 (slow_cold, 100 pF)
     - 9.96 / 215 / 169
     - 9.36 / 1.62e+03 / 48.6
     - 3.57 MHz / 46.7 / 1.14 (slow_cold, 1 nF)
   * - -300
     - 63.1 (slow_hot, 100 nF)
     - 11.8 (slow_cold, 100 pF)
     - 9.96 / 123 / 197
     - 9.36 / 964 / 145
     - 9.12 MHz / 45.2 / 1.18 (fast_hot, 100 pF)
   * - -100
     - 55.6 (fast_hot, 10 nF)
     - 11.8 (slow_cold, 0 pF)
     - 9.96 / 63.6 / 125
     - 9.36 / 532 / 114
     - 5.31 MHz / 45.2 / 1.18 (slow_cold, 100 pF)
   * - -30
     - 53.3 (slow_hot, 10 nF)
     - 13.2 (slow_cold, 0 pF)
     - 9.96 / 32.5 / 119
     - 9.36 / 326 / 113
     - 5.87 MHz / 56.0 / 0.90 (slow_cold, 0 pF)
   * - -10
     - 52.6 (slow_hot, 10 nF)
     - 14.2 (fast_hot, 0 pF)
     - 9.96 / 25.2 / 121
     - 9.36 / 287 / 112
     - 2.26 MHz / 56.9 / 0.88 (slow_hot, 100 pF)
   * - +0
     - 52.2 (slow_hot, 10 nF)
     - 14.2 (fast_hot, 0 pF)
     - 9.96 / 23.4 / 123
     - 9.36 / 278 / 111
     - 2.13 MHz / 53.8 / 0.95 (slow_hot, 100 pF)
   * - +10
     - 51.7 (slow_hot, 10 nF)
     - 13.3 (slow_cold, 0 pF)
     - 9.96 / 23.5 / 124
     - 9.36 / 280 / 111
     - 2.08 MHz / 51.6 / 1.01 (slow_hot, 100 pF)
   * - +20
     - 51.2 (slow_hot, 10 nF)
     - 12.6 (slow_cold, 0 pF)
     - 9.96 / 25.5 / 124
     - 9.36 / 291 / 110
     - 2.07 MHz / 50.2 / 1.04 (slow_hot, 100 pF)
   * - +30
     - 50.7 (slow_hot, 10 nF)
     - 12.6 (slow_cold, 0 pF)
     - 9.96 / 28.8 / 124
     - 9.36 / 312 / 109
     - 2.1 MHz / 49.5 / 1.06 (slow_hot, 100 pF)
   * - +50
     - 49.7 (slow_hot, 10 nF)
     - 13.2 (fast_hot, 0 pF)
     - 9.96 / 37.9 / 123
     - 9.36 / 372 / 107
     - 2.23 MHz / 49.2 / 1.07 (slow_hot, 100 pF)
   * - +100
     - 48.9 (slow_hot, 10 nF)
     - 13.8 (fast_hot, 0 pF)
     - 9.96 / 64.8 / 118
     - 9.36 / 572 / 102
     - 3.76 MHz / 50.2 / 1.04 (fast_hot, 100 pF)
   * - +300
     - 47.7 (slow_cold, 100 nF)
     - 15.8 (slow_cold, 10 nF)
     - 9.96 / 172 / 101
     - 9.36 / 1.39e+03 / 89.9
     - 1.5 MHz / 46.3 / 1.15 (slow_cold, 1 nF)
   * - +1000
     - 40.3 (slow_cold, 100 nF)
     - 15.1 (slow_cold, 10 nF)
     - 9.96 / 438 / 85.1
     - 9.36 / 3.04e+03 / 83.9
     - 2.45 MHz / 45.9 / 1.16 (typical, 1 nF)

The estimated crossing passes the vo1 pole at 10 nF with any load current and at 100 nF from about 300 uA either way, so those are the points the heavy-load window still limits. The inner loop's Q stays at 1.18 or less at every point.

Damping that follows G, tried and dropped
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The first cut turned the heavy-load branch round (CD from vo1 to nd, RD from nd to vss, so that nd rests at vss) and put two channels across RD: an nfet_01v8_lvt 0.42/3.2 gated by Mnd's gate, whose conductance follows the Mq current, and an nfet_01v8 0.42/4 gated by vo1, which follows Mn. At zero Vds a channel's conductance follows its overdrive as the copied device's gm does. The fresh review (design review, review of the fourth circuit) and the design runs below found three faults in it, and it was dropped.

- The channels follow G only in part. From idle to 1 mA sourced G rose about sixteen times and the branch conductance 1.6 times. At idle they already carried 1.7 to 2.9 uS, which took the branch from 240 to 140 to 165 kOhm and the 100 nF margin to 44.7 deg at slow_cold.
- Large signals. After a step nd swings by 0.4 V and the channels conduct with nd as their source, so vo1 sees CD directly while it slews, and CD is recharged during the slew. The falling 0.4 V step into 100 nF took 53.7 us at slow_hot, against 39.4 us without the channels (review). With RD raised to 430 kOhm, which gave back the idle margin, the sign-off configuration on the extracted core of that circuit read 52.6 us for start-up and 55.1 us for wake-up at slow_cold (limit 50 us for both), because nd then recovers through RD alone (design run of ``signoff run signoff/kindly_load.toml`` on the working tree, not committed). RD of 300 and 330 kOhm put wake-up at 50.3 and 52.0 us and the falling settle at 52.9 and 51.8 us at slow_hot (design runs on the extracted core).
- With the branch turned round, CD's bottom plate (0.38 pF in the extracted netlist) sits on nd, which at the inner loop's frequencies is vo1. On the schematic that 0.38 pF alone took the Cc_miller loop with 100 uA sunk at 0 pF from 50.0 to 38.4 deg (typical, design run). A 2 pF CL gave back 9 deg there but cost 3 deg at 10 nF.

With RD from vo1 to nd and CD from nd to vss, as in the third circuit, the plate sits on vss and the large-signal recovery is the third circuit's (start-up 45.6 us and wake-up 46.3 us at slow_cold, design run on the extracted core).

Design runs
~~~~~~~~~~~

Each row is ``signoff sim signoff/kindly_load.toml BENCH --schematic`` (or on the extracted core where named) on a copy of the project with one change, at the four corners, six loads and load currents of 1 mA and 100 uA each way and none. Phase margin and gain margin are the worst of the loop bench, the Cc_miller loop and the Cc_q loop.

.. list-table::
   :header-rows: 1

   * - Circuit
     - Loop
     - Cc_miller loop
     - Cc_q loop, gain margin
     - Load error / ripple, worst
     - Kept
   * - First cut: 20 pF at vout, Cc_q 1.5 pF, branch turned round with both channels
     - 44.7 deg (slow_cold, 100 nF, none)
     - 23.8 deg (0 pF, 1 mA sourced)
     - 6.6 dB (slow_cold, 1 mA sourced)
     - 3.2 / 2.7 mV (slow_hot, 100 nF, 1 mA sunk)
     - no
   * - Vout capacitor 40 pF
     - 44.7 deg
     - 42.5 deg (slow_cold, 0 pF, 1 mA sourced)
     - 6.5 dB
     - 3.2 / 2.7 mV
     - no
   * - 40 pF, CD 78 pF (loop at 1 to 100 nF only)
     - 53.2 deg
     - 
     - 
     - 
     - no
   * - 40 pF, CD 78 pF, RD 430 kOhm, the sourcing channel doubled, RL 9.5 kOhm, CL 3 pF
     - 50.1 deg
     - 48.5 deg
     - 9.4 dB
     - 10.6 / 5.7 mV: the larger CD slows the tail after 1 mA steps
     - no
   * - The same with CD 65 pF
     - 46.7 deg
     - 48.5 deg
     - 9.4 dB
     - 6.6 / 5.0 mV
     - no
   * - Sinking channel doubled (0.42/2)
     - 34.5 to 39.3 deg (100 nF, 1 mA sunk)
     - 
     - 
     - 8.1 to 11.5 mV
     - no
   * - Mn doubled to 60/0.5 with its replica
     - 46.8 deg
     - 
     - 
     - 1 mA sourced shifts vout by 4.3 mV at fast_hot, because vo1 idles 40 mV lower
     - no
   * - 60 pF at vout, 4.5 kOhm with Cc_q, RD 430 kOhm, both channels (the review's variant)
     - 49.1 deg
     - 46.7 deg
     - 10.0 dB
     - 3.0 / 3.2 mV; falling settle 48.5 us at slow_hot
     - no, start-up and wake-up (above)
   * - The same, no channels, branch as in the third circuit (extracted core)
     - 37.7 deg (slow_cold, 100 nF, 1 mA sourced)
     - 42.2 deg (1 nF, 1 mA sourced)
     - 
     - 
     - yes

On the extracted core
~~~~~~~~~~~~~~~~~~~~~

The sign-off run (``signoff run signoff/kindly_load.toml`` of commit 639436e, extracted core, four corners) against the third circuit's (73825f1):

.. list-table::
   :header-rows: 1

   * - Row
     - Third circuit
     - Fourth circuit
   * - Phase margin, no load current, worst of six loads
     - 45.7 deg (fast_hot, 10 nF)
     - 48.6 deg (fast_hot, 10 nF); 56.4 deg or more at 100 nF
   * - Gain margin, no load current
     - 9.3 dB (slow_cold, 10 pF)
     - 12.2 dB (fast_hot, 0 pF)
   * - Five mismatch samples at 10 pF and 10 nF (new rows)
     - 44.55 deg at fast_hot, 10 nF (seeds of the loop bench, held-out runs)
     - 47.8 deg and 12.2 dB
   * - Follower with 1 mA and 100 uA either way
     - 7 points with more than one crossing, 33.7 deg
     - one crossing everywhere, 37.0 deg (slow_cold, 100 nF, 1 mA sourced), 10.1 dB; 6 of 96 under 45 deg
   * - Cc_miller loop with load current
     - 2.1 deg, -47.4 dB
     - 42.7 deg, 14.6 dB; 8 of 96 under 45 deg
   * - Cc_q loop with load current
     - 16.7 deg, -1.8 dB
     - 86.1 deg, 12.3 dB
   * - Output impedance over the load capacitor's
     - 4.01 (23 of 40 over 1.41)
     - 1.34
   * - Load step, error / ripple after 20 to 25 us
     - 6.83 / 115.7 mV (0 pF with 1 mA sourced rang)
     - 6.79 / 2.04 mV, no ringing
   * - Phase margin Cc_q adds at 10 and 100 pF
     - 15.8 deg
     - 9.41 deg (slow_cold, 100 pF)
   * - Settling into 100 nF, start-up, wake-up (slow corners)
     - 42.5 / 40.9 us, 45.6 us, 46.3 us
     - 43.2 / 40.5 us, 45.6 us, 46.4 us
   * - Quiescent current, typical
     - 66.8 uA
     - 66.8 uA

The offset sigma moved from 0.72 to 0.86 mV at worst and the temperature drift's worst sample from 191 to 255 uV (over the 250 uV row) with no change to the DC path, because the two added elements shift ngspice's sequence of mismatch draws (as the Miller Cs did before). The model rows hold (model_ugf 5.3% at worst, the 10 pF gain margin within 1.53 dB, 79.0 deg at 500 pF, the 10 nF margin with 1 mA sourced within 2.3 deg).

What is still open, and why
~~~~~~~~~~~~~~~~~~~~~~~~~~~

- 100 nF with 1 mA either way (37.0 to 41.1 deg) and 10 nF with 100 uA sourced (44.4 to 44.9 deg). The sketch puts the estimated crossing past the vo1 pole there. A larger CD (78 pF) brought every point from 1 to 100 nF to 53 deg (design run) but slowed the 1 mA step's tail to 10.6 mV, and the channels that followed G broke the large-signal rows. C1eff is 4.7 to 6.8 pF, mostly Cc_q's Miller load and CL, and the window is about CD / C1eff.
- The 1 mA load step's tail. After the step vo1 moves by 0.3 to 0.4 V to carry the new current, CD recharges through RD (about 12 us), and the input must carry RD's current, so the error 20 us later is about dV1 / (gm1 RD) times exp(-20 us / (RD CD)). A faster doublet or a smaller RD moves the heavy-load crossing toward the doublet, and the channels that made RD smaller only at high current failed on large signals. At the hot corners 1 mA sourced also shifts vout by 1 to 1.8 mV at DC: vo1 falls to 0.31 V and M4cb goes into triode (Vds 0.05 V against 0.2 V of Vdsat), so the DC loop gain falls from 101 to 63 dB. vo1's range is bounded by the M4 cascode (about 0.45 V) and by M3b at 1.62 V (about 0.9 V), and the sourced and sunk swings (0.30 and 0.41 V at slow_hot) do not fit in it together. A wider Mq (64 um), a 1:8 drive mirror with a 4:1 replica and a wider Mn each moved one end by 25 to 40 mV and the other the wrong way (operating-point design runs).
- The Cc_miller loop with 100 uA sunk at 0 to 100 pF (42.7 deg) and at 1 nF with 1 mA sourced (43.7 deg). Every 0.1 pF on vo1 costs the sunk case about 3 deg (design runs with 0.38 pF added).
- The Q that Cc_q sets at 100 pF (cq_damping, 9.41 deg at slow_cold): a larger Cc_q narrows the heavy-load window (2.2 pF against 1.8 pF cost 1.7 deg at 10 nF with 100 uA sourced, design run).
- The output impedance against the pin's whole capacitance, which the zout row cannot see with a capacitor inside the core (1.61 to 2.29, design run).

Bench and tool faults met on the way
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

- The Q-control bench found no Cc_q line in the first sign-off configuration run with XRq, because it looked for the capacitor between vo2 and fold_mirror (the extracted netlist numbers it). It now finds Cc_q by vo2 and nq (xcomp_nq when extracted), its nets beside Rq.
- The two planted faults on the compensation block stopped applying once its lines moved ("1 out of 1 hunk FAILED"). Both patches were made again on the new lines; swapped_folding_nodes now moves Rq's end to fold_out, so that Cc_q still lands on the wrong folding node. All three faults are caught in the sign-off run.
- The logic bench, which runs the Verilog-A model on its default parameters, stopped with "timestep too small" near 213 us when c_out's default was set to the new 60 pF, so the default stays at 0.5 pF (the model bench sets the fitted value). It failed as well in the first sign-off run of the channel circuit, which ran while the model was being edited.
- The new mismatch rows made ``signoff sim`` of the loop bench run every point five more times. ``make sweep`` then crashed on the run folders named ``_sample_N``, and ``make load-sweep`` and ``make crossings`` ran each loop point six times (stopped and rerun). The four tools that call the loop bench now pass ``--samples 0``.

Load-current sweep and model sweep
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

``make load-sweep JOBS=3`` on commit 639436e (312 runs, 3.7 minutes, build/load_sweep/margins.csv; the tool now passes ``--samples 0``, because the mismatch rows would otherwise run every point five more times):

.. list-table::
   :header-rows: 1

   * - Load current
     - Worst phase margin
     - Worst gain margin
   * - 1 mA sunk
     - 41.1 deg (slow_hot, 100 nF)
     - 10.7 dB (slow_cold, 100 pF)
   * - 300 uA sunk
     - 62.2 deg (fast_hot, 100 nF)
     - 10.3 dB (slow_cold, 100 pF)
   * - 100 uA sunk
     - 51.9 deg (fast_hot, 10 nF)
     - 10.1 dB (slow_cold, 0 pF)
   * - 30 uA sunk
     - 49.4 deg (fast_hot, 10 nF)
     - 11.3 dB (slow_cold, 0 pF)
   * - 10 uA sunk
     - 48.9 deg (fast_hot, 10 nF)
     - 12.3 dB (fast_hot, 0 pF)
   * - none
     - 48.6 deg (fast_hot, 10 nF)
     - 12.2 dB (fast_hot, 0 pF)
   * - 10 uA sourced
     - 48.2 deg (fast_hot, 10 nF)
     - 11.8 dB (slow_cold, 0 pF)
   * - 20 uA sourced
     - 47.8 deg (fast_hot, 10 nF)
     - 11.1 dB (slow_cold, 0 pF)
   * - 30 uA sourced
     - 47.4 deg (slow_hot, 10 nF)
     - 11.2 dB (slow_cold, 0 pF)
   * - 50 uA sourced
     - 46.2 deg (slow_hot, 10 nF)
     - 11.4 dB (fast_hot, 0 pF)
   * - 100 uA sourced
     - 44.4 deg (fast_hot, 10 nF)
     - 12.2 dB (fast_hot, 0 pF)
   * - 300 uA sourced
     - 43.9 deg (fast_hot, 10 nF)
     - 12.6 dB (typical, 10 nF)
   * - 1 mA sourced
     - 37.0 deg (slow_cold, 100 nF)
     - 13.9 dB (slow_cold, 100 nF)

Every point has one crossing. The follower holds 45 deg and 8 dB at every load and corner from 300 uA sunk to 50 uA sourced (the third circuit: to 10 uA sourced), short of the 1 mA either way that this circuit aimed at.

``make -o layout sweep`` on commit 639436e (6.8 minutes on two ngspice processes, doc/loop_margins.png) fitted the model at each corner and load current and ended with no failure. At the six loads the model is within 2.3 deg of the extracted core. With no load current it dips to 47.5 to 49.3 deg near 6.2 to 7.6 nF, between the six loads. With 100 uA sourced it dips to 44.2 to 45.5 deg at 9.2 to 13.7 nF, with 1 mA sourced to 37.7 deg at 82 nF (slow_cold) and 39.7 deg at 55 nF (typical), and with 1 mA sunk to 39.1 deg at 55 nF (slow_hot). Its gain margin with 1 mA sourced dips to 7.0 to 8.2 dB at 3 to 8 nF, where the extracted core has 13.5 dB or more at 1 and 10 nF; the model fits the vq follower from fixed entries at 1 MHz, and putting the measured vq and vq_gate entries into its matrix brings that margin back near the transistors' (9.9 to 16.1 dB against 14.5 dB at 1 nF, design run). No row judges it.

Crossings of the fourth circuit
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

``make crossings JOBS=4`` on commit df1c03f (the circuit of 639436e, extracted core, 22.1 minutes, part of it at low priority beside the CI run; build/crossings/table.rst) ran every block bench once at the six crossing corners of the section on crossings below. It exits with the seven failures that the third circuit's run had: at ff hot with a 1.62 V supply the loop bench finds no figure with 1 mA sourced at 0 pF (DC loop gain 46.2 dB, vo1 near its floor), so that corner's load-current rows are not measured. Worst figures over the loads:

.. list-table::
   :header-rows: 1

   * - Figure
     - ss cold
     - ff hot, low supply
     - ss, passives low
     - ff, passives high
     - sf
     - fs
   * - Start-up, 1 us ramp
     - 38.6 us
     - 29.2 us
     - 32.3 us
     - 33.8 us
     - 28.2 us
     - 29.3 us
   * - DC gain
     - 101.3 dB
     - 99.5 dB
     - 101.6 dB
     - 102.8 dB
     - 102.3 dB
     - 103.2 dB
   * - Phase margin, no load current
     - 50.6 deg
     - 49.0 deg
     - 50.2 deg
     - 49.5 deg
     - 49.7 deg
     - 49.4 deg
   * - Gain margin, no load current
     - 12.2 dB
     - 13.2 dB
     - 11.1 dB
     - 13.8 dB
     - 13.1 dB
     - 12.6 dB
   * - Cc_miller inner loop, no load current
     - 54.7 deg
     - 55.3 deg
     - 54.0 deg
     - 54.3 deg
     - 55.2 deg
     - 54.8 deg
   * - Phase margin, 100 uA sourced
     - 44.5 deg
     - not measured, with the 1 mA run
     - 43.7 deg
     - 45.6 deg
     - 45.3 deg
     - 44.2 deg
   * - Phase margin, 1 mA sourced
     - 36.9 deg
     - no figure (DC gain 46.2 dB)
     - 37.3 deg
     - 55.0 deg
     - 40.7 deg
     - 41.6 deg
   * - Settling, 0.8 to 1.2 V / 1.2 to 0.8 V, 100 nF
     - 32.8 / 28.9 us
     - 49.5 / 34.8 us
     - 29.6 / 25.3 us
     - 44.1 / 32.9 us
     - 29.1 / 29.4 us
     - 35.8 / 30.3 us
   * - Peak source current into 100 nF
     - 3.20 mA
     - 1.74 mA
     - 3.22 mA
     - 2.19 mA
     - 3.65 mA
     - 2.82 mA
   * - Phase margin that Cc_q adds, worst of 10 and 100 pF
     - 9.58 deg
     - 12.2 deg
     - 9.67 deg
     - 15.7 deg
     - 12.2 deg
     - 14.1 deg
   * - Quiescent current, vref 1.0 V
     - 51.9 uA
     - 71.9 uA
     - 63.9 uA
     - 66.4 uA
     - 65.3 uA
     - 68.3 uA
   * - Wake-up, 1 nF
     - 37.9 us
     - 33.6 us
     - 30.2 us
     - 40.7 us
     - 32.7 us
     - 33.8 us

Against the third circuit's crossings the margins with no load current rose by 2 to 4 deg and 2 to 3 dB, and the Cc_miller loop by 5 to 9 deg. The rising step into 100 nF at ff hot with a 1.62 V supply takes 49.5 us (limit 50 us). The peak source current there is 1.74 mA, under the project's 2 mA; the third circuit gives the same on the schematic (1.75 mA against 1.74 mA, ``signoff sim`` of the settle bench at that corner, design runs), so its crossing run missed it too, and the earlier section's list of misses left it out. The Cc_q damping misses its 10 deg at the two ss corners with cold passives as at slow_cold (signoff/pending), and the load-current rows miss where signoff/pending lists them.

Third circuit: a drive that follows the load current
-----------------------------------------------------

The second circuit held its loop with no load current and when sinking, but sourcing 100 uA left 17 to 37 deg and 1.3 to 7.6 dB at every corner, and with 1 mA sourced the follower oscillated at 100 pF and 1 nF. Sourcing tripled gm3, the soft clamp's replica loop lowered the clamp's current so the stage-2 gain rose with it, and Mn nearly turned off, so the transconductance seen from vo1, G = A2 gm3 + gmf, grew four to five times at 100 uA.

Stage 2 is now a current mirror driven from vo1 through a PMOS, with a diode load on vo2 and a replica that sets the class-AB current.

- Mq (pfet_01v8_lvt 32/0.5, gate vo1, source vq) feeds the diode Mnd. M7 copies Mnd 4:1 into vo2, and vo2 is loaded only by the diode Md (one Mp finger), which Mp copies 8:1. The Mp current is 32 times the Mq current.
- vo2 sits on 1/gm(Md), which follows the Mp current. The stage-2 gain is A2 = 4 gm(Mq)/gm(Md), close to 1 while both run in weak inversion, so G is close to gmf + gm3 at every load current instead of growing with A2.
- Vsg(Mq) + Vgs(Mn) = vq. vq is made by a replica: Mnr (Mn/12) at one bias unit gives ref_n, and Mqr (2 Mq) at one unit sits on top. At idle Mn runs near 12 Iu and Mq near Iu/2, and in weak inversion the product of the Mn and Mp currents is held, so the idle current is set by ratios. When the buffer sources, vo1 falls and Mn keeps a floor current that falls as 1/I(Mp), 0.3 uA at 1 mA.
- vq must supply up to 35 uA to Mq (1 mA sourced). A folded flipped-voltage follower does it: Mqr's drain (fold) is held near 0.25 V by Mcg (gate vbn_cas), two sink units take 2 Iu from fold, a pfet unit feeds Iu into vq_gate, and Ms supplies the rest. Cs (2 pF) runs from vq_gate to vq through Rz (35 kOhm) as Miller compensation across Ms, and Cv (4 pF, vq to vss) holds Mq's source still at the light-load crossings. Cs first went from vq_gate to vdd (0.5 pF), which left the follower 2.4 deg with 1 mA sourced (load steps of 1 mA sourced, below).
- The M5 mirror, its source degeneration, M7's current-source load, the soft clamp and its replica are gone. Cc_q still runs from vo2 into fold_mirror.
- The power-down block enables the output only while en_bias is high (a NAND of the two enables), because nothing holds vq_gate without the bias. A pfet switch holds vq_gate at vdd when the output is off, so Ms is off and Mq carries nothing.

Sizing after the review
~~~~~~~~~~~~~~~~~~~~~~~

The changed plan had a fresh review before sizing (design review, review of the third circuit). Its first cut, with Mq 4/0.5, Mnd 1/1 and a plain FVF, failed in four ways that the sizing then fixed. Each figure below is a design run on the schematic (``signoff sim signoff/kindly_load.toml loop --schematic --corner CORNER --at cload=... --at iload=...``).

- Mq went into triode at 1 mA sourced at the hot corners, because Mnd (1/1) needed about 1 V at 19 uA and vq sat only 65 to 100 mV above it. vout fell to 0.96 V at typical, and at fast_hot and slow_hot the loop bench found the operating point off. Mnd and M7 became nfet_01v8_lvt at L = 0.5 um, Mq went to 32/0.5 so that it stays near weak inversion, and with 1 mA sourced vo1 now sits at 0.42 V at slow_cold and 0.32 V at fast_hot (operating point of the loop bench, design runs).
- Md was one 2 um finger against Mp's 7 um fingers, so Mp carried only 0.86 of its ratio. Md is now one Mp finger.
- The FVF's replica device (Mqr) sat in triode because Ms's gate was only a few mV below vq. The folded FVF (Mcg, fold) fixed it. The review then showed the follower's own loop at 23 to 26 deg, which Cs fixed (77 deg at idle, reviewer's injection deck at vq_gate). Adding Cv later brought a pair near 2.5 MHz back (27 deg at slow_cold idle, Q near 2 in the sketch). A larger Cs to vdd (2 to 8 pF) damps it but slows vq into the heavy-load crossings: with 8.2 pF the 10 nF margin with 1 mA sourced fell from 66 to 13 deg at slow_cold. Cs stayed at 0.5 pF until the Miller compensation of the section on 1 mA load steps replaced it.
- With G near gmf + gm3 at idle the 10 nF margin fell to 43 to 44 deg. RD went from 280 to 240 kOhm with CD from 45 to 52 pF (the doublet stays near 13 kHz), and Cc_q from 2.9 to 2.2 pF, which lowers its Miller load on vo1. The 10 nF margin with no load current came back to 48 to 49 deg at the four corners.


Loop margins on the extracted core
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Phase margin / gain margin of the follower from ``signoff run signoff/kindly_load.toml`` of commit 73825f1 (extracted core, the final circuit, called the sign-off run), at 0, 10 pF, 100 pF, 1 nF, 10 nF and 100 nF. x marks a load with more than one 0 dB crossing. Against the CI run of dc02f4b, with Cs from vq_gate to vdd, the figures with no load current and when sinking are the same within 2 deg and 1.5 dB. When sourcing, the Miller Cs removed the extra crossings at 100 pF with 100 uA (slow_cold, slow_hot) and at 10 pF with 1 mA (slow_cold), and raised the gain margin at 1 nF with 1 mA from 6.3 to 8.4 dB to 13.8 to 14.8 dB and at typical with 100 pF and 100 uA from 5.0 to 12.6 dB. It cost 1 to 3 deg at 10 and 100 nF with 100 uA sourced and 2 to 6 deg with 1 mA sourced (100 nF at slow_cold: 37 to 34 deg).

.. list-table::
   :header-rows: 1

   * - Corner
     - Load current
     - 0
     - 10 pF
     - 100 pF
     - 1 nF
     - 10 nF
     - 100 nF
   * - typical
     - 1 mA sunk
     - 98 / 18.4
     - 98 / 16.7
     - 98 / 12.1
     - 94 / 15.4
     - 70 / 29.0
     - 61 / 46.8
   * - typical
     - 100 uA sunk
     - 98 / 16.7
     - 97 / 13.8
     - 96 / 11.5
     - 84 / 20.9
     - 56 / 37.7
     - 58 / 57.1
   * - typical
     - none
     - 97 / 12.1
     - 96 / 10.4
     - 93 / 16.1
     - 66 / 22.2
     - 46 / 22.2
     - 56 / 36.9
   * - typical
     - 100 uA sourced
     - x
     - 97 / 11.9
     - 95 / 12.6
     - 74 / 15.8
     - 42 / 14.7
     - 54 / 27.7
   * - typical
     - 1 mA sourced
     - x
     - 98 / 17.9
     - 97 / 14.9
     - 93 / 14.0
     - 54 / 13.3
     - 37 / 16.3
   * - slow_cold
     - 1 mA sunk
     - 101 / 17.0
     - 101 / 15.7
     - 101 / 11.3
     - 98 / 13.7
     - 77 / 27.2
     - 59 / 45.1
   * - slow_cold
     - 100 uA sunk
     - 101 / 15.6
     - 101 / 12.8
     - 100 / 10.3
     - 91 / 18.8
     - 63 / 34.7
     - 58 / 53.7
   * - slow_cold
     - none
     - 99 / 10.2
     - 98 / 9.3
     - 94 / 16.0
     - 64 / 21.8
     - 48 / 23.5
     - 55 / 38.8
   * - slow_cold
     - 100 uA sourced
     - x
     - 100 / 12.8
     - 98 / 12.6
     - 81 / 15.5
     - 43 / 13.9
     - 53 / 25.6
   * - slow_cold
     - 1 mA sourced
     - x
     - 100 / 17.6
     - 100 / 15.0
     - 97 / 14.0
     - 59 / 13.5
     - 34 / 14.3
   * - fast_hot
     - 1 mA sunk
     - 96 / 19.5
     - 96 / 17.4
     - 96 / 12.5
     - 91 / 16.4
     - 65 / 30.0
     - 63 / 47.1
   * - fast_hot
     - 100 uA sunk
     - 95 / 17.3
     - 95 / 14.2
     - 93 / 12.2
     - 78 / 22.9
     - 51 / 40.6
     - 58 / 60.2
   * - fast_hot
     - none
     - 95 / 13.5
     - 95 / 11.2
     - 92 / 15.8
     - 66 / 21.9
     - 46 / 21.5
     - 56 / 35.7
   * - fast_hot
     - 100 uA sourced
     - 95 / 11.1
     - 95 / 10.7
     - 92 / 12.3
     - 68 / 15.8
     - 41 / 15.8
     - 55 / 29.5
   * - fast_hot
     - 1 mA sourced
     - x
     - 95 / 17.4
     - 95 / 14.0
     - 88 / 13.8
     - 52 / 14.3
     - 53 / 21.8
   * - slow_hot
     - 1 mA sunk
     - 97 / 20.1
     - 97 / 18.7
     - 96 / 16.9
     - 87 / 25.0
     - 51 / 42.0
     - 41 / 61.6
   * - slow_hot
     - 100 uA sunk
     - 98 / 16.9
     - 98 / 14.1
     - 97 / 12.5
     - 85 / 22.3
     - 56 / 39.6
     - 58 / 59.2
   * - slow_hot
     - none
     - 97 / 12.0
     - 97 / 10.9
     - 94 / 16.9
     - 67 / 23.1
     - 46 / 22.5
     - 56 / 37.1
   * - slow_hot
     - 100 uA sourced
     - x
     - 97 / 12.6
     - 96 / 13.2
     - 77 / 16.5
     - 42 / 14.6
     - 53 / 26.9
   * - slow_hot
     - 1 mA sourced
     - x
     - 98 / 18.2
     - 97 / 15.2
     - 93 / 14.8
     - 57 / 14.3
     - 43 / 18.1

Load-current sweep
~~~~~~~~~~~~~~~~~~

``make load-sweep`` runs the loop bench on the extracted core at the six loads and thirteen DC load currents from 1 mA sunk to 1 mA sourced at each corner (312 runs, 2.9 minutes with JOBS=4, build/load_sweep/margins.csv). On commit 73825f1:

.. list-table::
   :header-rows: 1

   * - Load current
     - Worst phase margin
     - Worst gain margin
   * - 1 mA sunk
     - 41.3 deg (slow_hot, 100 nF)
     - 11.3 dB (slow_cold, 100 pF)
   * - 300 uA sunk
     - 62.0 deg (fast_hot, 100 nF)
     - 10.3 dB (slow_cold, 100 pF)
   * - 100 uA sunk
     - 50.8 deg (fast_hot, 10 nF)
     - 10.3 dB (slow_cold, 100 pF)
   * - 30 uA sunk
     - 46.8 deg (fast_hot, 10 nF)
     - 10.8 dB (slow_cold, 10 pF)
   * - 10 uA sunk
     - 46.0 deg (fast_hot, 10 nF)
     - 9.8 dB (slow_cold, 10 pF)
   * - none
     - 45.7 deg (fast_hot, 10 nF)
     - 9.3 dB (slow_cold, 10 pF)
   * - 10 uA sourced
     - 45.2 deg (fast_hot, 10 nF)
     - 8.5 dB (slow_cold, 0 pF)
   * - 20 uA sourced
     - 44.8 deg (fast_hot, 10 nF)
     - 7.5 dB (slow_cold, 0 pF)
   * - 30 uA sourced
     - 44.2 deg (slow_hot, 10 nF)
     - 7.6 dB (slow_cold, 0 pF)
   * - 50 uA sourced
     - no single crossing at 1 of 24 points (slow_cold, 0 pF)
     - 
   * - 100 uA sourced
     - no single crossing at 3 of 24 points
     - 
   * - 300 uA sourced
     - no single crossing at 4 of 24 points
     - 
   * - 1 mA sourced
     - no single crossing at 4 of 24 points
     - 

With Cs from vq_gate to vdd (commit after dc02f4b) the same sweep gave the same range and figures within 0.6 deg and 0.1 dB up to 30 uA sourced, and no single crossing at 5, 9 and 5 of 24 points with 100 uA, 300 uA and 1 mA sourced. The follower holds 45 deg and 8 dB at every load and corner from 300 uA sunk to 10 uA sourced. The first run of the sweep stopped because tools/load_sweep.py looked for run folders named with ``{:g}`` (cload_0), while signoff sim names them by the Python form of each value (cload_0.0); the tool now builds the same names, and a test holds them.

Dense load sweep of the final circuit
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

``make sweep`` on commit 73825f1 (7.9 minutes on two ngspice processes, build/sweep/margins.csv, doc/loop_margins.png) fitted the model at each corner and load current and ended with no failure. Worst phase margin, model over 60 loads / extracted core over six:

.. list-table::
   :header-rows: 1

   * - Load current
     - typical
     - slow_cold
     - slow_hot
     - fast_hot
   * - 1 mA sunk
     - 57.5 / 60.7 deg
     - 57.8 / 58.9 deg
     - 39.2 / 41.3 deg
     - 56.4 / 62.5 deg
   * - 100 uA sunk
     - 53.0 / 55.6 deg
     - 56.9 / 58.3 deg
     - 52.5 / 55.8 deg
     - 49.9 / 50.8 deg
   * - none
     - 45.4 / 46.4 deg
     - 46.2 / 47.6 deg
     - 45.4 / 46.3 deg
     - 44.7 / 45.7 deg
   * - 100 uA sourced
     - 41.5 / 41.7 deg
     - 42.2 / 42.6 deg
     - 41.2 / 41.6 deg
     - 41.0 / 41.3 deg
   * - 1 mA sourced
     - 36.2 / 36.6 deg
     - 34.2 / 33.7 deg
     - 41.8 / 42.7 deg
     - 46.2 / 52.0 deg

With no load current the model dips to 44.7 deg at fast_hot near 7.6 nF, between the six loads. Loop runs of the extracted core there (``signoff sim signoff/kindly_load.toml loop --corner fast_hot,typical,slow_hot --at cload=5e-9,6.2e-9,7.57e-9,9.24e-9``) give 45.2 deg at fast_hot with 7.57 nF, 45.3 deg with 6.2 nF and 45.9 to 46.7 deg at typical and slow_hot, so the 45 deg of the specification holds between the rows with no load current, by 0.2 deg. With a load current the model has no figure only at 0 to 16 pF while sourcing (10 to 12 of its loads with 100 uA, 4 to 14 with 1 mA), where the extracted core has one crossing at 10 pF and none at 0 pF. The hole at 1.5 to 2.8 nF with 1 mA sourced that the second circuit's sweep found is gone. At the six loads the model is within 2.6 deg of the extracted core at every corner and load current wherever both have a figure, so the larger gaps in the table are dips of the model between the six loads.

Load steps of 1 mA sourced
~~~~~~~~~~~~~~~~~~~~~~~~~~

The load bench steps the load current on in 50 ns and reads the error 20 to 25 us later. On the extracted core of the circuit with Cs from vq_gate to vdd, a 1 mA sourced step into 0 to 1 nF never recovered at any corner (release run): vout swung between about -0.7 and 0.65 V. A rerun of that deck at typical with 10 pF, saving the internal nets, showed the sequence. The step drives vout below vss within 100 ns, vo1 falls to its floor, and Mq draws more than Ms can supply, so vq falls to 0.6 V. When the loop recovers, vq overshoots to 1.46 V and the follower's fold node rises with it, so Mqr is in triode, Mcg is cut off and the follower holds vq high with vq_gate near 0.97 V. The output then sits near 0.65 V with both Mp and Mn conducting, and falls into a rail-to-rail burst every few tens of microseconds.

The cause is the vq follower's own loop. Opened at the Ms gate (a zero-volt source between vq_gate and the gate, with Tian's two injections added to the loop bench's deck, now ``make follower-loop``), it had 27.9 deg at typical with no load current and 2.4 deg and 2.4 dB at typical with 10 pF and 1 mA sourced (5.9 deg at slow_cold), on the schematic. Sourcing raises gm(Ms) about tenfold, which carries the vq pole up into the crossing that Cs set at vq_gate. On the extracted core the wiring at fold took the margin below zero (-8.4 deg at typical with 1 mA sourced), which is why the schematic recovered (2.78 mV at typical with 10 pF) and the extracted core did not.

Three attempts were run on the extracted core.

.. list-table::
   :header-rows: 1

   * - Attempt
     - Result
     - Kept
   * - An nfet_01v8 diode (1/1) from fold to vss, which stays off at fold's 0.25 V and catches fold when it rises
     - Error 59 mV and ripple 110 mV (from 1.69 V and 1.49 V), with the output near 0.94 V between bursts every 19 us in which fold rose to 0.84 V
     - no
   * - A push-pull follower, with a sink on vq beside Ms so that vq can be pulled down as well as up
     - The step rang near 4.5 MHz at about 80 mV peak-to-peak, with an error of 38.8 to 52 mV
     - no
   * - Miller compensation across Ms: Cs 2 pF from vq_gate to vq through Rz
     - The follower keeps 51.4 deg or more over four corners, 0 to 100 nF and 1 mA and 100 uA each way on the extracted core (``make follower-loop``), and 1 mA sourced steps into 10 pF to 1 nF recover at every corner
     - yes

Rz was first 58 kOhm. The fresh review of the change (design review) found the follower's margin sensitive to capacitance at vq_z, about 0.2 deg per fF, and the extracted core has about 50 fF there, so with 58 kOhm the follower kept only 36.6 to 41.3 deg with 0 and 10 pF and 1 mA sourced (``signoff sim`` of the loop bench on the extracted core with the follower probe, four corners). With 30 kOhm the worst was 49.9 deg (1 mA sunk, where Rz sits below 1 / gm(Ms) and the zero moves into the right half plane), with 40 kOhm 47.9 deg (1 mA sourced), so Rz is 35 kOhm. ``make follower-loop`` on commit 73825f1 (80 points: four corners, 0, 10 pF, 1 nF and 100 nF, no load current and 100 uA and 1 mA each way, extracted core) gives one crossing at every point, 51.4 deg at worst (fast_hot, 10 pF, 1 mA sourced) and 52.2 deg at worst while sinking (slow_cold, 1 mA). With 100 nF and a sourced load the phase passes -180 deg at 7 to 54 kHz with the gain above 0 dB at two points (slow_cold with 100 uA, typical with 1 mA), so the follower is conditionally stable there inside the main loop. A smaller Cs gives back some of the 100 nF margin with 1 mA sourced (1 pF: 37.1 deg against 35.6 deg at 2 pF, slow_cold, schematic) but leaves less margin against the wiring (55 to 61 deg against 62 to 67 deg with 60 fF and 30 fF added at vq_z and vq_gate, schematic), so Cs stays at 2 pF. Cv of 0, 1 and 2 pF left the 100 nF margin at 35.6 deg, so Cv stays at 4 pF.

Two misses remain with 1 mA sourced (sign-off run):

- 0 pF rings at every corner (error 5.1 to 34.8 mV and ripple 1.1 to 115.7 mV, the largest at typical). The schematic oscillates by itself there at 214 to 246 MHz (the review's kick deck), with the old Cs too. It is the Cc_miller inner loop of the next section, not the vq follower.
- With 10 pF to 100 nF the error 20 to 25 us after the step is 2.9 to 5.5 mV, over the 2 mV of the row, with 0.71 to 1.15 mV of ripple (1 mA sunk: 2.8 to 6.8 mV). It is a slow tail, not an offset: at typical with 10 pF (first cut with Rz 58 kOhm, extracted core, design run) the error is 5.58 mV at 10 us, 2.09 mV at 25 us and 0.52 mV at 50 us, and 0.2 mV at DC. To carry Mq's 35 uA, vo1 moves about 0.18 V. CD then recharges through RD with a time constant near 15 us (the RD-CD doublet near 13 kHz), and the input must carry RD's current, so vout stays off by about (vo1 - v(nd)) / (gm1 RD). A smaller tail needs a smaller vo1 step for the same Mq current, a larger gm1 RD or a faster doublet, and each of those moves the heavy-load crossings or the quiescent current (attempts for the second circuit). The rows stay open.

Two smaller faults turned up in the release run:

- The logic bench, which runs the control block around the Verilog-A model, stopped with "timestep too small" near the first power-down. The refitted model's vq follower is a stiff loop that bias_on switches, and trapezoidal steps rang on it. The bench now integrates with Gear, and its rows pass.
- The planted fault halved_miller_capacitor was judged on the model's 500 pF phase margin. With the third circuit that margin falls from about 81 to 56 deg with the slip, which its 45 deg row does not see. The fault is now judged on the transistors' margin between 2.3 and 5 nF (38.2 deg at typical with the slip, schematic design run).

Attempts on the light loads while sourcing
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With 100 uA or 1 mA sourced the follower still has more than one 0 dB crossing at 0 pF, and at 100 pF with 1 mA sourced. The Cc_miller inner loop causes it. Its gain at high frequency is about G Z(vo1) Cc_miller/(Cc_miller + CL), and G grows from about 1 mS at idle to about 10 mS at 1 mA sourced, because Mq leaves weak inversion. The inner loop then crosses where the folding-node, vo2 and drive poles sit, and the outer loop gain shows its resonance as a bump above 0 dB at 50 to 150 MHz (0 and 10 pF) or near 6 MHz (100 pF). Sinking 1 mA does the same at 0 pF through gmf, where the inner loop has 18 to 24 deg at 1 GHz (the outer loop keeps 96 deg or more and 14 dB or more there).

Each attempt below is a design run on the schematic at slow_cold (and slow_hot where named), on the circuit of its time, with loads 0, 10 pF, 100 pF, 1 nF, 10 nF and 100 nF. Figures are phase margin / gain margin of the follower, x where there is more than one crossing.

.. list-table::
   :header-rows: 1

   * - Attempt
     - 100 uA sourced
     - 1 mA sourced
     - Kept
   * - None (circuit before the attempts, RL 14 kOhm, CL 1 pF)
     - x, 101/8.5, 99/9.7, 81/12.6, 42/17.1, 49/29.3
     - x, x, 101/14.1, 95/14.5, 60/17.4, 47/25.3
     -
   * - RL-CL damping: RL 6.7 kOhm with CL 2 pF, RL 3.4 kOhm with CL 1 and 2 pF
     - 10 pF worse in each (4.4, no single crossing, no single crossing)
     - 0 pF still x, 10 pF 8.3 to 11.6 dB at best
     - no
   * - Mq source degeneration, 10 and 20 kOhm
     - 0 pF still x, 10 pF 5.5 and 3.8 dB
     - no operating point at 1 mA (the drop leaves too little drive)
     - no
   * - Low-pass on Mq's gate, 50 and 100 kOhm with 0.25 and 0.5 pF
     - x at 0, 10 and 100 pF in each
     - x at 0 and 10 pF in each, and at 100 pF in two of the three
     - no (Cc_q needs stage 2 at high frequency)
   * - Series resistor in Cc_miller, res_high_po w=0.7 l=1.7 and l=0.35
     - x at 0 pF, and at 10 pF x or 1.4 dB
     - x at 0, 10 and 100 pF
     - no
   * - Cv on vq, 2 and 4 pF to vss
     - 4 pF: x, 101/14.8, 100/5.7, 85/12.6, 48/18.7, 55/31.5
     - 4 pF: 102/7.4, 102/18.8, x, 98/9.9, 66/14.3, 38/19.2
     - yes, 4 pF
   * - Larger Cs on vq_gate, 2 and 8.2 pF
     - 2 pF: x, 101/14.7, 100/15.3, 83/8.3, 45/14.8, 54/28.0
     - 2 pF: 102/7.1, 102/18.8, 101/19.5, x, 59/8.2, 35/14.5
     - no (10 and 100 nF fall)

None of these moves the 0 pF case, because G itself is what the inner loop sees. What would: an output stage whose gm3 grows less with current (Mp in strong inversion, which costs drive at slow_cold), or a Cc_q path whose damping scales with gm3. Neither was tried.

Output impedance with no load current
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The zout row asks that the output impedance stay within 1.41 times the capacitor's own at 10 and 100 pF. With no load current the sign-off run gives 1.18 to 1.35 at 10 pF and 1.43 to 1.52 at 100 pF (slow_cold the worst), so 100 pF misses at every corner. The circuit before the Miller Cs gave 1.54 there at slow_cold, and the schematic gives 1.36 (1.38 before), so the extracted wiring adds about 0.16 (design runs, ``signoff sim signoff/kindly_load.toml zout --corner typical,slow_cold --at cload=1e-10 --at iload=0``, with and without ``--schematic``). The peak lies at 2.7 MHz, five times the loop's crossing at 100 pF, where the light-load pair that Cc_q and the M4 mirror damp sits (a closed-loop Q of 1.14 at 2.5 MHz in the sketch). It is not the vq follower's: with Rz of 30 and 40 kOhm the extracted core gives 1.515 both times. More Cc_q would damp the pair but loads vo1 at the 10 nF crossing, whose margin is 45.2 deg at fast_hot between the rows (dense load sweep above). No attempt was run, and the row stays listed with its figure.

Supply rejection
~~~~~~~~~~~~~~~~

The psrr bench puts 1 V of AC on the supply ahead of its 1 Ohm and reads vout at 10 kHz, 100 kHz and 1 MHz, with the reference at 1.0 V through 5 kOhm. The third circuit as first sized gave 33.5 dB at typical with 10 pF and 29.6 dB at slow_cold with 100 nF, against the project's 40 dB.

We found the entry by moving groups of devices onto a second, quiet supply in scratch decks (schematic, 10 kHz, typical, 10 pF / 100 nF). A group that carries a bias reference must move with the devices it biases, or the split itself makes a ripple:

.. list-table::
   :header-rows: 1

   * - Devices on the quiet supply
     - Rejection
   * - none
     - 33.5 / 31.9 dB
   * - vq follower and its bias units
     - 33.4 / 31.8 dB
   * - Md and Mp
     - 34.4 / 32.8 dB
   * - M2a, M2b with their resistors and the vbp generator
     - 33.6 / 32.0 dB
   * - M3a, M3b and the vbp_cas generator
     - 56.3 / 54.7 dB

The folding nodes followed vdd. vbp_cas was a drop below vdd (0.93 V/V of the ripple), and fold_out sits one Vsg of M3b above it. Cc_miller hangs on fold_out, so the ripple reached the input as jw Cc_miller 0.93 V/V, about 1.9 uA per volt at 10 kHz and 25 mV per volt over gm1. Fix: vbp_cas is now Iu across a resistor to vss, with the M3-density diode Mpcs above it fed by a bias unit (Mpcu), so the folding nodes are referenced to vss. M2's replica (XMpk on vbp_cas) follows, so M2 keeps its Vsd across corners. With 440 kOhm this gave 44.5 / 42.9 dB at typical, 41.8 / 39.7 at slow_cold, 46.7 / 45.6 at fast_hot and 41.3 / 39.5 at slow_hot, and the release run gave 39.1 dB at slow_hot with 100 nF.

The release run then found the trim broken at slow_cold: the range fell to 2.4 to 4.9 mV over the 30 samples and the trim4 step turned negative (-1.25 mV in sample 24). The folding nodes sat at 1.15 V at slow_cold against 1.24 V with the old vdd-referenced bias (1.30 and 1.35 V at typical and fast_hot), and the trim ladder's branches need the old level. A design run with the old cascode bias gave 4.74 mV again. Fix: 530 kOhm, which puts the folding nodes back near 1.25 V at slow_cold. The trim range at slow_cold on the extracted core is then 4.62 mV or more over 30 samples (``signoff sim signoff/kindly_load.toml trim --corner slow_cold``), and the rejection in design runs is 44.1 / 42.5 dB at typical, 41.4 / 39.2 at slow_cold, 46.3 / 45.1 at fast_hot and 40.4 / 38.6 at slow_hot. The CI run of that commit then failed at slow_hot: the open-loop gain fell to 83.9 dB, the signal path's smallest vds - vdsat to -13.6 mV, and the regulation and drift rows over their limits for a few samples. Iu R is PTAT, so the folding nodes that 530 kOhm puts at 1.25 V at slow_cold sit higher at 85 C, and M2 leaves saturation at 1.62 V. 440 kOhm breaks the trim at slow_cold and 530 kOhm the gain at slow_hot, so no resistor serves both. The vdd-referenced vbp_cas generator of the second circuit is back, and the row stays open at its figures (29.6 to 35.5 dB in design runs, worst at slow_cold with 100 nF). A vss-referenced generator would need a level that does not drift with temperature, for example a Vgs-based stack in place of Iu R.

What was left with the vss-referenced generator came mostly from the body effect of M3a and M3b, whose wells are on vdd. Moving M3b's well alone to the quiet supply gave 45.3 dB at slow_hot with 100 nF. Two ways to act on it were tried and not kept:

- Wells on their own sources (M3a on fold_mirror, M3b on fold_out, Mpcs on pc): 46.3 to 51.9 dB with 10 pF and 44.3 to 50.8 dB with 100 nF at the four corners. Without the body effect the folding nodes sit about 0.1 V lower, M3b leaves saturation when vo1 rises to sink 1 mA (fold_out 1.04 V, vo1 0.99 V at typical), and the follower lost its single crossing at 100 pF with 1 mA sunk at every corner and fell to 34 deg at 100 nF with 1 mA sunk (typical). A larger resistor (580 kOhm) restored the 1 mA sunk case at 10 and 100 nF but not the light loads.
- Both wells on pc, the vss-referenced copy of the folding nodes: 10 nF with 1 mA sunk fell to 32 to 62 deg, and 100 pF with 100 uA or 1 mA sourced had no single crossing at every corner.

The slow_hot corner
~~~~~~~~~~~~~~~~~~~

The specification's ranges include ss at 1.62 V and 85 C with the passives high (slow_hot). There the second circuit took 50.4 us for the falling 0.4 V step into 100 nF (extracted core, against 50 us). During the falling slew vo1 rises to about 1.45 V, CD charges through RD from 0.60 to 1.05 V, and after the slew the RD-CD doublet leaves a tail at the input that decays with a time constant of about 15 us. Design runs on the schematic at slow_hot:

- CD 37 pF: the fall took 46.3 us, but the 100 nF phase margin fell to 41 to 46 deg. CD 30 pF: 39 deg. Not kept.
- Two diode clamps on vo1: 2 us shorter, but the DC gain at fast_hot fell to 92.9 dB with 88 and 80 dB at the clamp's onset. Not kept.
- A clamp on nd (CD's top plate): no change. Not kept.
- Nine tail units (was seven) with Cc_miller 32.8 pF (was 26 pF): gm1 RD is larger, so the tail at the input is smaller, and Cc_miller keeps the light-load crossing where it was. The fall took 46.3 us at slow_hot and 41.0 us at slow_cold, with 49 deg or more at 10 nF and no load current. Kept. The tail current comes from M2, so the quiescent current did not change. Ten units with 39 pF gave 45.0 us but would shrink the trim range to about 4 mV at slow_cold (5.67 mV times 7/10), so nine were kept.

With the third circuit's stage 2 and RD-CD (240 kOhm, 52 pF) the release run gives 39.6 us falling and 42.5 us rising at slow_hot, and 35.6 / 35.1 us at slow_cold (extracted core).

Model and sketch of the new stage 2
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The sketch and the Verilog-A model lost the s5 and m6 nodes of the old stage 2 and gained drive, vq and vq_gate (the sketch also carries fold, ref_n and the reference's 5 kOhm from the loop bench). In the model Mq drives drive from vo1 and from vq, M7 pulls vo2 against the Md diode, and the vq follower is its own small loop (Ms from vq_gate, Mqr through Mcg into vq_gate, Cs and Cv). Mp, Mn, Mq and M7 carry a drain transcapacitance apart from their gate-drain capacitance, because the fitted entries are strongly one-sided (Mp at 1 mA sourced: about 58 fF one way and 1.5 fF the other). The model bench now also runs on the schematic, which it expands into the extraction's flat net names.

On the schematic, the model rows read (``signoff sim signoff/kindly_load.toml model --schematic --corner typical,slow_cold,fast_hot,slow_hot``, on the circuit before the supply-rejection change):

.. list-table::
   :header-rows: 1

   * - Row (limit)
     - typical
     - slow_cold
     - fast_hot
     - slow_hot
   * - model_ugf, 500 pF (15% max)
     - 0.87%
     - 0.64%
     - 1.12%
     - 0.84%
   * - model_gain_margin_10p (2 dB max)
     - 0.79 dB
     - 0.63 dB
     - 0.98 dB
     - 0.52 dB
   * - model_phase_margin_500p (45 deg min)
     - 81.0 deg
     - 80.3 deg
     - 80.5 deg
     - 82.1 deg
   * - model_phase_margin_10n_source, 1 mA (5 deg max)
     - 0.60 deg
     - 0.58 deg
     - 0.77 deg
     - 0.60 deg

The model is poor at 10 pF with 1 mA sourced, where no row judges it: both it and the transistors peak near 130 MHz, and the model's peak is about 6 dB higher. The largest difference there is the M4 mirror, whose internal cascode node the model reduces to one fitted lag.

Against the transistor loop runs at slow_cold on the schematic, the sketch agrees within 1.0 deg of phase margin and 1.8 dB of gain margin wherever both give one figure. It disagrees at 10 pF with 1 mA sourced, where it finds a resonance near 141 MHz that reaches +2 dB while the transistors' stays at -9 dB.

Solved over load current at the four corners (``make sketch`` on commit 73825f1, build/sketch/table.txt), the worst figures over the six loads are:

.. list-table::
   :header-rows: 1

   * - Corner
     - Load current
     - Lowest phase margin
     - Lowest gain margin
     - Loads with no single crossing
   * - typical
     - 1 mA sunk
     - 63.4 deg (100 nF)
     - 13.7 dB (100 pF)
     - none
   * - typical
     - 100 uA sunk
     - 57.2 deg (10 nF)
     - 12.6 dB (100 pF)
     - none
   * - typical
     - none
     - 49.0 deg (10 nF)
     - 13.3 dB (10 pF)
     - none
   * - typical
     - 100 uA sourced
     - 44.9 deg (10 nF)
     - 13.4 dB (100 pF)
     - 0
   * - typical
     - 1 mA sourced
     - 39.0 deg (100 nF)
     - 8.2 dB (0)
     - 10 pF
   * - slow_cold
     - 1 mA sunk
     - 61.6 deg (100 nF)
     - 13.1 dB (100 pF)
     - none
   * - slow_cold
     - 100 uA sunk
     - 58.8 deg (100 nF)
     - 11.7 dB (100 pF)
     - none
   * - slow_cold
     - none
     - 49.7 deg (10 nF)
     - 12.1 dB (10 pF)
     - none
   * - slow_cold
     - 100 uA sourced
     - 46.0 deg (10 nF)
     - 13.4 dB (100 pF)
     - 0
   * - slow_cold
     - 1 mA sourced
     - 36.0 deg (100 nF)
     - 7.6 dB (0)
     - 10 pF
   * - slow_hot
     - 1 mA sunk
     - 42.3 deg (100 nF)
     - 17.6 dB (100 pF)
     - none
   * - slow_hot
     - 100 uA sunk
     - 57.1 deg (10 nF)
     - 13.7 dB (100 pF)
     - none
   * - slow_hot
     - none
     - 48.5 deg (10 nF)
     - 13.6 dB (10 pF)
     - none
   * - slow_hot
     - 100 uA sourced
     - 44.6 deg (10 nF)
     - 13.9 dB (100 pF)
     - 0
   * - slow_hot
     - 1 mA sourced
     - 45.0 deg (100 nF)
     - 15.5 dB (10 nF)
     - 0
   * - fast_hot
     - 1 mA sunk
     - 65.1 deg (100 nF)
     - 13.8 dB (100 pF)
     - none
   * - fast_hot
     - 100 uA sunk
     - 53.4 deg (10 nF)
     - 13.2 dB (100 pF)
     - none
   * - fast_hot
     - none
     - 48.7 deg (10 nF)
     - 13.9 dB (10 pF)
     - none
   * - fast_hot
     - 100 uA sourced
     - 44.7 deg (10 nF)
     - 13.1 dB (10 pF)
     - 0
   * - fast_hot
     - 1 mA sourced
     - 55.4 deg (100 nF)
     - 6.4 dB (0)
     - none

With Cs from vq_gate to vdd the sketch's worst closed-loop pole Q was near 2 at every point, at 2 to 3.7 MHz: the vq follower's own pair (Cs and Cv), which the review's deck measured at 27 deg of loop phase margin at slow_cold with no load current. With the Miller Cs and Rz (``make sketch`` on commit 73825f1) the worst Q with no load current is 1.14 (slow_cold, 100 pF, 2.5 MHz), and 1.9 with 1 mA sourced at 1 nF (near 2 MHz). Above 100 MHz, with 1 mA sourced, the sketch has an unstable pair at 0 pF at every corner and a Q of 19.4 at 10 pF (slow_cold): the Cc_miller inner loop of the attempts on the light loads while sourcing.

Second circuit: Cc_q sets the light-load Q
------------------------------------------

The first circuit met every locked row, but it had three faults that a user would meet.

- Sourcing a DC load current of 30 to 100 uA made the follower oscillate near 16 MHz at 0 to 100 pF, at every corner (load bench, design runs: 222 mV peak-to-peak at typical with 0 pF and 100 uA sourced).
- The Cc_miller inner loop had 16.6 deg at 10 pF, and the output impedance with 10 pF peaked at 2.87 times the capacitor's own (zout bench, typical).
- Cc_q did not set the Q. cq_damping read -4.2 to +2.6 deg.

Cause, from the sketch and from .op runs at typical:

- Sourcing 100 uA raises gm3 from 325 to 1140 uS and lowers gmf from 436 to 203 uS. The soft clamp's current falls from 2.4 to 0.4 uA as the Mp current rises, because the replica loop holds the product of the two currents. Its conductance falls with it, so the stage-2 gain rises from 2.5 to about 5 and the vo2 pole falls from about 33 to 6 MHz. The Cc_miller loop then loses 55 deg near 10 MHz.
- Cc_q's current reaches vo1 only through fold_mirror, M3a and the M4 mirror. M4 was nfet_01v8 W/L 28/14 (2.3 pF of gate each, sized for flicker noise), so that mirror's pole sat near 3.5 MHz, far below the 20 MHz light-load pair.

The kit's nfet_01v8_lvt has much lower flicker noise than nfet_01v8. .noise design runs of a single device at 11.6 uA and 10 kHz gave these output current noises:

.. list-table::
   :header-rows: 1

   * - Device, W/L in um
     - Gate capacitance
     - Current noise at 10 kHz
   * - nfet_01v8, 28/14
     - 2.16 pF
     - 2.79 pA/rtHz
   * - nfet_01v8, 10/5
     - 0.28 pF
     - 6.04 pA/rtHz
   * - nfet_01v8_lvt, 20/10
     - about 1.1 pF
     - about 2.0 pA/rtHz
   * - nfet_01v8_lvt, 14/7
     - 0.54 pF
     - 2.28 pA/rtHz
   * - nfet_01v8_lvt, 10/5
     - 0.28 pF
     - 2.70 pA/rtHz

Its mismatch coefficient is higher (5.5 against 3.4 mV um), so the size is set by the offset. With the other changes held, lvt 14/7 gave 1.37 mV of offset sigma at typical, 16/8 gave 1.25 mV, 20/10 gave 1.08 mV and 12/6 gave 1.55 mV (30 samples each). 20/10 was kept. Its mirror pole is near 7 MHz.

The changes, each kept for the reason given:

- M4a/M4b: nfet_01v8_lvt W/L 20/10. This moves the mirror pole from 3.5 to about 7 MHz, and the input noise falls from 75 to 53 nV/rtHz (CI run).
- Cc_q: 2.9 pF (was 98 fF). With the faster mirror, stage 2 and Cc_q act on vo1 above a few MHz like a series R-C branch, with R near (1 + C2/Cc_q)/gm2 and C near A2 Cc_q.
- M5: nfet_01v8_lvt W/L 4/0.5, with a 50 kOhm res_high_po source degeneration bypassed by 1 pF. Below about 1 MHz this cuts gm5 about three times, so Cc_q's Miller capacitance on vo1 stays near 1 pF at the 1 and 10 nF crossings. Above a few MHz the gain comes back for Cc_q. The lvt device's lower Vgs makes up the 0.1 V across the resistor, so vo1 and the class-AB current stay where they were (63.6 uA at typical, CI run).
- Mp: W 56 um (was 80). It sits in stronger inversion, so gm3 grows less when sourcing, and vo2 carries less gate capacitance. It still sources 3.9 mA into 100 nF at slow_cold (CI run).
- Tail: seven sink units (was five), so gm1 RD is larger and the CD tail of start-up and settling is smaller at the input (next note).
- Cc_miller 20 pF (was 9.8), RD 280 kOhm (was 330), CD 45 pF (was 29), RL 14 kOhm with CL 1 pF (was 8.4 kOhm with 0.7 pF). The light-load crossing moves to about 0.65 MHz.

The result, CI run, extracted core:

- The Cc_miller inner loop has 55.0 deg or more at every load and corner.
- The output impedance peaks at 1.32 times the capacitor's own or less at 10 and 100 pF with no load current.
- Cc_q adds 24 to 28 deg to that loop at 10 pF.
- The follower no longer oscillates at any load or corner with 100 uA sourced or sunk (load bench, ripple 0.67 mV or less).
- Every locked row is still met, the tightest being start-up (43.1 us at slow_cold against 50) and the 1.2 to 0.8 V step into 100 nF (44.2 us at slow_cold against 50).

A design run with the same 2.9 pF from vo2 to vss instead of fold_mirror checks that the mirror path, not the capacitance on vo2, does the work. At typical with 10 pF the Cc_miller loop has 71.4 deg with Cc_q into fold_mirror, 54.9 deg into vss and 37.8 deg without it. At 100 pF the figures are 68.7, 45.6 and 63.7 deg, and the output impedance peaks at 1.21 against 1.91 times the capacitor's.

What this costs and what is still open is in the attempts below and in signoff/pending: sourcing 100 uA still leaves the outer loop with 16.4 deg at 10 nF and 1.9 dB at 10 pF at slow_cold.

Sign-off on the extracted core
------------------------------

Two faults turned up when signoff/kindly_load.toml moved onto the drawn core.

- The circuit fault swapped_folding_nodes no longer applied: its patch still held the first circuit's compensation lines, so signoff reported the patch as failed, not caught. Fix: the patch was made again against the present compensation block, and the fault now rebuilds the layout (``build = "make layout"``), because the layout script wires by the netlist's nets and the slip must reach the extracted core. phase_margin catches it (CI run).
- Offset and noise also run on the extracted core, since signoff takes every row of a configuration on its configured netlist. Putting the two added tail units in the tail's interdigitated group renumbered the extracted devices, and the fixed seeds then fell on other devices. The extracted offset sigma moved from 0.73 to 0.98 mV between two runs of the same circuit, both within the specification's 1.5 mV. The schematic's figure, which the specification asks for, is 0.84 mV (``make schematic-rows``). signoff/pending keeps this as a tool item.

Nodal sketch
------------

The compensation was first worked on a nodal small-signal sketch of every node (fold_out, fold_mirror, the M4 gate, the M4 cascode sources, vo1, the M6 gate, the M5 source, vo2, vout, the RD-CD and RL-CL branches and both cascode bias nets). kindly_load/sketch.py holds it, and ``make sketch`` fills its parameters from an ngspice operating point of the schematic at each corner, with and without a DC load current. It will be the structure of the Verilog-A model.

Two elements had to be added before its gain margin matched the transistors. The first is the transcapacitance of the long devices: the L = 8 um pair's drain current lags its gate by about 7 ns, and M4 (L = 10 um) by about 4 ns. The second is the cascode bias nets, which sit on 2 to 3 uS diodes and follow the folding nodes above a few MHz. Without them the sketch's gain margin came out 2 to 40 dB high.

At typical, against the loop bench on the schematic (``signoff sim signoff/kindly_load.toml loop --corner typical --schematic``):

.. list-table::
   :header-rows: 1

   * - Load current
     - Load
     - Phase margin, transistors / sketch
     - Gain margin, transistors / sketch
     - Crossing, transistors / sketch
   * - none
     - 0
     - 92.2 / 92.9 deg
     - 17.5 / 16.5 dB
     - 608 / 610 kHz
   * - none
     - 1 nF
     - 54.2 / 54.6 deg
     - 22.8 / 23.2 dB
     - 401 / 402 kHz
   * - none
     - 10 nF
     - 50.8 / 51.0 deg
     - 32.2 / 32.9 dB
     - 125 / 125 kHz
   * - none
     - 100 nF
     - 54.0 / 54.1 deg
     - 49.8 / 50.6 dB
     - 21.5 / 21.5 kHz
   * - 100 uA sourced
     - 10 pF
     - 91.8 / 92.5 deg
     - 6.3 / 6.5 dB
     - 625 / 627 kHz
   * - 100 uA sourced
     - 10 nF
     - 24.0 / 24.1 deg
     - 11.9 / 12.0 dB
     - 202 / 203 kHz
   * - 100 uA sunk
     - 10 nF
     - 49.7 / 49.9 deg
     - 26.6 / 27.5 dB
     - 234 / 235 kHz

Every other load and load current agrees as closely (build/sketch/table.txt). The sketch's worst closed-loop pole Q with no load current is 0.98 or less at every load and corner. With 100 uA sourced it rises to 3.0 at 10 pF and 5.8 at 100 pF at slow_cold, where sourcing turns Mn almost off (gmf 394 to 36 uS at typical) and triples gm3 (279 to 974 uS). That is the source case that stays open.

Verilog-A model
---------------

model/kindly_load.va has one node for each node of the sketch that sets the loop: both folding nodes, the PMOS cascode gate net, the M4 diode node and its cascode gate net, vo1 with the RD-CD and RL-CL branches, the M5 source, the M6 gate, vo2 and vout. Each stage is a transconductance, an output conductance and a node capacitance. The pair and M4 carry their transcapacitance, Cc_miller, Cc_q and the gate-drain capacitances of Mp and Mn are couplings, and the input offset, the trim code and the two enables act on the input pair and the output stage. The output current is limited smoothly to the sourced and sunk limits, and the pair to its tail current. The output limit is centred on the load current of the fit (i_load), so its slope there is exactly the fitted gm3 and gmf. It is continuous-time only.

The parameters come from the model bench (benches/model.py), which runs at each corner and load current on the extracted core. A DC source draws the run's load current from vout in every one of its runs:

- One operating point of the closed follower at vref = 1.0 V gives vout, the systematic offset and the tail current (a 0 V source in the pair's sources).
- Fourteen AC runs force the model's nodes. Each node is tied through 1 F to a source, all at AC ground but one, so each run gives one column of the nodal admittance matrix over the model's nodes, with every stage loaded by the real next one. The loop stays closed at DC through a 1 GH inductor from vout to vsense.
- Two more operating points hold vout 0.2 V below and above vref and give the output current limits, the switch's current plus the load current.
- kindly_load/model_fit.py reads the conductances at 10 Hz and the capacitances at 1 MHz. Devices added on a model node are taken up by that node's conductance and capacitance to ground, by the transconductances into m6, vo2 and vout, and by the couplings that the model carries. Couplings that the model leaves out count as capacitance to ground, and reverse transconductances (from vout into vo1 or vo2, for example) are dropped. Its tests stamp the model's own equations with known values and get them back within 2%.

The first fit had only the stages and the compensation capacitors. It agreed on the unity-gain frequency at 500 pF within 5% but put the 10 pF gain margin 2 to 4 dB low, and with the cascode gate nets added it came out 3.3 to 4.0 dB high, with the -180 deg crossing at 17 MHz against 10.6 MHz. The fit at 10 MHz showed why: the pair's transconductance lags by 24 deg and M4's by 19 deg there, as a transcapacitance would (the magnitude rises by the matching 9%). With cm_pair and cm4 in the model the figures at each corner, on the circuit with Cc_miller at 26 pF (below) and before the trim and power-down were added, are (model bench, run by ``make sweep``, which calls ``signoff sim signoff/kindly_load.toml model --corner NAME``). The CI run of the merged circuit gives 2.5 to 4.2% on the unity-gain frequency and 0.46 to 0.51 dB on the 10 pF gain margin.

.. list-table::
   :header-rows: 1

   * - Corner
     - UGF at 500 pF, model / extracted
     - PM at 500 pF
     - GM at 10 pF
   * - typical
     - 416 / 407 kHz (2.3%)
     - 70.9 / 71.9 deg
     - 16.0 / 15.5 dB
   * - slow_cold
     - 315 / 309 kHz (1.7%)
     - 65.4 / 66.4 deg
     - 15.6 / 15.0 dB
   * - fast_hot
     - 540 / 525 kHz (2.9%)
     - 73.7 / 74.6 deg
     - 16.2 / 15.8 dB

Load current
~~~~~~~~~~~~

The buffer must hold its loop from 1 mA sunk to 1 mA sourced. The model bench takes the load current from the row's iload (positive when sourced, none where the row sets none), so the operating point, the admittances and the limits are those of the loaded buffer. With no load current the card gains i_load = 0 and the three model rows print the same figures as before, to the last digit.

The project row model_phase_margin_10n_source allows 5 deg between the model's and the extracted core's phase margins at 10 nF with 1 mA sourced, with the model fitted there. The transistors' figure comes from a loop run of the extracted core in the same bench, through the same Tian code as the loop bench (kindly_load/loopgain.py). Where a loop has several 0 dB crossings the bench prints the reason in place of the figure and of the difference, and the row then has no value. The bench prints the 10 nF margins at every load current.

Figures from ``signoff sim signoff/kindly_load.toml model --corner CORNER``, and with ``--at iload=1e-3`` for 1 mA sourced, at commit 89ae994:

.. list-table::
   :header-rows: 1

   * - Corner
     - Load current
     - UGF error at 500 pF
     - GM at 10 pF, model / extracted
     - PM at 10 nF, model / extracted
   * - typical
     - none
     - 3.4%
     - 15.7 / 15.3 dB
     - 50.2 / 50.7 deg (0.4)
   * - typical
     - 1 mA sourced
     - no figure, three 0 dB crossings in both
     - no figure, three 0 dB crossings in both
     - 17.2 / 25.6 deg (8.4)
   * - slow_cold
     - none
     - 2.5%
     - 15.3 / 14.8 dB
     - 53.7 / 53.9 deg (0.2)
   * - slow_cold
     - 1 mA sourced
     - no figure, three 0 dB crossings in both
     - no figure, three 0 dB crossings in both
     - 13.1 / 25.5 deg (12.4)

The same bench in ``make sweep`` gives 8.6 deg at slow_hot and 4.7 deg at fast_hot with 1 mA sourced, and 2.4 deg or less with 100 uA either way, 1 mA sunk or none at every corner. The row is missed at three corners and stands in signoff/pending. We did not tune the model to it.

- Cause: with 1 mA sourced the loop at 10 nF crosses 0 dB near 440 kHz on the flank of a resonance, where the extracted core's phase turns by more than 50 deg between 300 and 600 kHz. Between 300 and 600 kHz the model's gain is within 0.8 dB and its phase within 8 deg of the transistors', and on that slope this is worth 8 to 12 deg of margin.
- A scratch script that solves the loop on the stage runs' admittance matrix found where the model parts. The measured matrix gives 25.5 deg at typical (transistors 25.6) and the fitted model's own entries 17.4 deg. Putting back only the measured couplings from vo1, vo2 and vout into the PMOS cascode gate net vbp_cas gives 24.5 deg. At slow_cold the three figures are 26.1, 14.9 and 23.8 deg against the transistors' 25.5. The model carries only a capacitance from vo1 to vbp_cas. vbp_cas sits on a diode of about 2 uS and drives both cascodes at about 170 uS each, so the 30 fF or so that couple vout into it reach vo1 near 450 kHz. With no load current the same entries move the 10 nF margin by 0.4 deg.
- Fix, not made: carry those couplings as admittances into vbp_cas in the model. It would move the figures of the three rows with no load current, so it is left for a change of its own.

Dense load sweep
~~~~~~~~~~~~~~~~

``make sweep`` (tools/model_sweep.py) fits the model at each corner with 1 mA and 100 uA sunk, none, and 100 uA and 1 mA sourced. It runs each fit at 60 loads from 0 to 100 nF and sets the extracted core's six loop runs at the same load current beside it (build/sweep/margins.csv, which has a load-current column, and doc/loop_margins.png, one pair of panels for each current). A load with no figure is a gap in the plot and is counted in the summary, and a fit or run that fails makes the sweep exit non-zero.

The run at commit 89ae994 (``make sweep``, 7 minutes on two ngspice processes) ended with no failure. Its worst phase margins, model over 60 loads and extracted core over six:

.. list-table::
   :header-rows: 1

   * - Load current
     - typical
     - slow_cold
     - slow_hot
     - fast_hot
   * - 1 mA sunk
     - 51.7 / 56.4 deg
     - 52.3 / 54.5 deg
     - 37.8 / 40.8 deg
     - 52.1 / 59.3 deg
   * - 100 uA sunk
     - 50.1 / 51.3 deg
     - 51.8 / 53.8 deg
     - 49.4 / 51.0 deg
     - 49.5 / 50.9 deg
   * - none
     - 47.4 / 50.7 deg
     - 48.0 / 48.2 deg
     - 46.6 / 48.7 deg
     - 47.1 / 49.9 deg
   * - 100 uA sourced
     - 25.9 / 26.9 deg
     - 5.6 / 18.4 deg
     - 24.6 / 26.2 deg
     - 35.0 / 36.5 deg
   * - 1 mA sourced
     - -18.6 / 9.1 deg
     - -17.5 / 10.2 deg
     - -16.4 / 9.1 deg
     - -18.6 / 8.1 deg

With 100 uA sourced the model has no figure at 8, 22, 4 and 1 of its 60 loads (in corner order) and the extracted core at 0, 3, 0 and 0 of six. With 1 mA sourced the counts are 29, 33, 23 and 27, and 3, 4, 1 and 3.

At the six loads the model is within 2.3 deg and 3.2 dB of the extracted core, except in two places. With 100 uA sourced it reads 3.0 to 8.5 deg low at 1 nF, and with 1 mA sourced 4.7 to 12.7 deg low at 10 nF (the row above). At 100 nF it is within 1 deg at every load current.

The sweep shows two faults of the circuit itself.

- With 1 mA sourced the model has no phase margin between about 1.5 and 2.8 nF at every corner (-16 to -19 deg), between the six loads. Loop runs of the extracted core there give three 0 dB crossings at 1.9 and 2.3 nF and -2.0 deg at 2.8 nF at typical, and three crossings at all three loads at slow_cold (``signoff sim signoff/kindly_load.toml loop --corner typical,slow_cold --at cload=1.9e-9,2.3e-9,2.8e-9 --at iload=1e-3``).
- With 1 mA sunk at slow_hot the extracted core has 40.8 deg at 100 nF.

The sweep found a dip that the six loads missed. With Cc_miller at 20 pF the model's phase margin fell to 43.1 to 44.4 deg between 2.3 and 3.4 nF, where the crossing hands over from Cc_miller to the RD-CD branch. Loop runs on the extracted core at those loads confirmed it (``signoff sim signoff/kindly_load.toml loop --corner NAME --at cload=2.3e-9,3.4e-9,5e-9 --at iload=0``):

.. list-table::
   :header-rows: 1

   * - Corner
     - 2.3 nF
     - 3.4 nF
     - 5 nF
   * - typical
     - 45.2 deg
     - 44.4 deg
     - 45.1 deg
   * - slow_cold
     - 45.2 deg
     - 45.9 deg
     - 47.7 deg
   * - fast_hot
     - 46.1 deg
     - 44.7 deg
     - 44.7 deg

- Cause: the light-load crossing (gm1 / Cc_miller) still lies above the RD-CD doublet's reach at 2 to 5 nF, so the loop there has neither the Miller capacitor's margin nor the damping branch's.
- Fix: the model was swept over RD, CD and Cc_miller before any transistor run (a scratch script on the fitted cards). RD up 20% cut the dip to 40 deg and RD down 15% cost 100 nF 4 deg. CD up 30% helped 100 nF but would lengthen the start-up tail, which is the tightest locked margin. Cc_miller up 30% lifted the dip to 46 to 48 deg in the model and left the 100 nF crossing where it was. Cc_miller is now 26 pF (114 by 114 um).
- Result on the extracted core (same command, loads 0 to 100 nF with 2.3, 3.4 and 5 nF added): worst 48.2 deg (slow_cold, 100 nF), 48.5 deg at typical 5 nF, 48.7 deg at fast_hot 5 nF, and 10 nF up from 48.0 to 50.1 deg. The 100 nF falling step at slow_cold slows from 44.2 to 45.9 us, start-up stays at 43.1 us, and cq_damping at 10 pF is 23.6 deg or more (``signoff sim`` of settle, startup and qcontrol at each corner).

The project row phase_margin_between_loads keeps the three loads in CI.

Two failures followed the change to 26 pF.

- The circuit fault swapped_folding_nodes stopped applying, as it had once before: its patch still held the 20 pF line, and the clean-clone CI run reported the fault as an error, not a catch. Fix: the patch was made again against the present compensation block. The halved_miller_capacitor patch was made at the same time.
- Two load-current project rows that had been met were missed in that CI run (``.ci/run`` on a clean clone). With 100 uA sourced at slow_cold the load step leaves a ring near 2.5 MHz that is still 1.29 mV peak-to-peak 20 to 25 us after the step (100 pF; 1.23 mV at 1 nF; 0.84 mV with 20 pF). With 100 uA sunk at 0 pF the Cc_miller inner loop is now conditionally stable (phase at -180 deg at 12.4 MHz with gain above 0 dB) while the follower stays stable. Cause: the larger Miller capacitor raises the inner loop's gain at high frequency, in the load-current states whose margins were already open. No fix yet: both rows are in signoff/pending with these figures, beside the sourced-state rows they belong with.

Accuracy bench
--------------

benches/accuracy.sp gives the DC terms of the error budget with mismatch: load regulation at 100 uA sourced and sunk, line regulation from 1.62 to 1.98 V and the spread of vout - vref over -40, 27 and 85 C. Two failures were met while writing it.

- The first version read each term at the end of a 60 to 100 us plateau of one transient. The load terms came out at 237 uV and then 63 uV as the plateaus grew, because the RD-CD tail was still settling (design runs at typical). Fix: each state is now an operating point, checked against vref within 5 mV so that a bias core stuck off voids the run. Load regulation is then 46 to 195 uV over 30 samples at each corner.
- ngspice's compose read a list of negative numbers as one difference, so the drift came out as 0 for every sample with a negative offset. Fix: the largest and smallest of the three are taken with (a + b +- abs(a - b)) / 2 on let vectors.

Start-up and settling tail
--------------------------

An intermediate point with Cc_q at 4.2 pF, RD 250 kOhm and CD 65 pF needed 53.3 us to start up at slow_cold with a 1 us supply ramp, against 50 us (design run). Its falling step into 100 nF took 46.4 us.

- Cause: after vo1 settles, CD still charges through RD with a time constant near 20 us at slow_cold. The input must carry the RD current, so vout stays off by (vo1 - v(nd)) / (gm1 RD), about 15 mV at 20 us (design run waveform of nd).
- Fix: CD back to 45 pF, and gm1 raised with two more tail units, so the same RD current needs a smaller input error. Start-up is 43.1 us and the falling step 44.2 us at slow_cold (CI run). Both remain the tightest locked margins.

First circuit
-------------

The notes below were met while sizing the first circuit. Its figures are those of that circuit.

Stage-2 load
~~~~~~~~~~~~

The plan asked for a stage-2 gain below 1, but a linear load that gives that gain lets vo2 move only by I7 times 1/gm, about 50 mV, so Mp could not rise much above its quiescent current. A high-impedance vo2 gives the swing but a gain of 50 or more, and the heavy-load loop becomes a double integrator.

- Fix: vo2 is loaded by Mc, a PMOS whose source is vo2 and whose gate is set by a replica stack (Mr1, Mr2). Near the operating point Mc's 1/gm sets the gain near 1.5. On a large negative swing M6b and Mc turn off together and M7 pulls vo2 to vss.
- The translinear loop Vsg(Mp) + Vsg(Mc) = Vsg(Mr1) + Vsg(Mr2) sets the quiescent current. The CI run gives 8.3 mA of source current into 100 nF at typical and 4.6 mA of sink current at slow_cold, the worst of either.

Small-signal sketch against transistors
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The compensation values were first chosen on a small-signal sketch of every node (ideal gm, R and C) at the six loads. It predicted 66 deg and 12 dB or more at every load, but the first transistor cut rang at 0 and 10 pF (next note).

- Cause: the sketch took 0.2 pF on vout and 0.15 pF on each folding node. The transistors put the input pair's gate on vsense and wide cascodes on the folding nodes, near 0.8 pF and 0.25 pF, and gmC came out at 132 uS instead of 200 to 400 uS.
- Fix: the values were tuned on loop-gain runs of the transistors from then on, and the sketch is left for the model, which must carry those capacitances.

Light-load ringing
~~~~~~~~~~~~~~~~~~

The first sizing (light-load branch 20 kOhm with 0.26 pF, Mn W/L 60/1, gmC 132 uS) gave three 0 dB crossings at 0 pF (0.92, 58 and 79 MHz) and at 10 pF (0.92, 24 and 29 MHz) in the design run.

- Cause: the Cc_miller current buffer makes a non-dominant pair of Q near sqrt(G CL / (gmC C1)), about 3.5 at 0 pF and 13 at 10 pF. The plan's branch was resistive only above 30 MHz, too high to damp it.
- A 15 kOhm nulling resistor in series with Cc_miller was tried and made it worse (-148 deg at 0 pF), because the Miller branch then no longer ends on the low impedance of the cascode source.
- Fix: a light-load branch of 8.4 kOhm, Mn with a quarter of the gate area (W/L 30/0.5), and gmC raised to 3.2 times gm1. The CI run has no extra crossing at any load.

Phase margin at 10 nF
~~~~~~~~~~~~~~~~~~~~~

With the light-load branch at 5 kOhm and 2 pF, the design run gave 32 to 40 deg at 10 nF.

- Cause: at 10 nF the loop crosses near 230 kHz, close to the vo1 pole 1 / (2 pi RD C1eff). The light-load capacitor and Mn's 0.28 pF gate both count in C1eff there.
- Fix: Mn's gate cut to a quarter, RD from 600 kOhm to 330 kOhm and the light-load capacitor to 0.7 pF. The CI run gives 54.8 deg at 10 nF, the worst phase margin of the table.

Input noise
~~~~~~~~~~~

The first sizing gave 111 nV/rtHz at 10 kHz in a .noise design run, and 102 nV/rtHz once the ideal stand-in bias was replaced by the beta multiplier, which lowered gm1.

- Cause: the flicker noise of the M4 mirror, whose gm is 1.7 times gm1. M4 cannot be degenerated without raising the vo1 floor above Mn's gate voltage at fast_hot.
- Fix: M4 at 392 um2 (W/L 28/14), the input pair at W/L 40/8, and 12 kOhm of degeneration on M2. The CI run gives 75.0 nV/rtHz. The larger M4 moves the mirror pole to about 3 MHz, and the loop rows still hold.
- A .noise run of two res_high_po resistors in a divider gave 28.9 nV/rtHz, equal to 4kTR/2 for their 100.7 kOhm, so the kit's poly resistors do make noise in these runs.

Width bins
~~~~~~~~~~

The bias block's runs showed that a tail of one w=8 device carried 4.6 unit currents instead of 4, because w=8 falls in another model bin than the w=2 unit. The tail and every multiple of a unit device are now separate unit instances.

Systematic offset
~~~~~~~~~~~~~~~~~

One variant showed vout 27 mV above vref in its operating point. A scripted edit had changed only one of the two M2 degeneration resistors. Both are now equal, and tests/test_netlists.py checks that the matched devices of the input stage are identical.

Inner-loop benches
~~~~~~~~~~~~~~~~~~

The first inner-loop benches broke the Cc_miller branch with vsense tied to vout. With the Cc_miller branch open the rest of the circuit is the uncompensated follower, which is unstable, so the measured loop gain had right-half-plane poles and its margins meant nothing. The benches now hold vsense at AC ground above DC (1 GH to vout, 1 F to ground), so each inner loop is measured with the outer loop open. They instantiate kindly_load_core, which is the top level's own wiring with the compensation block's folding-node ports brought out, so that no bench repeats the top level.

Crossings
---------

Each block's benches ran once at the crossings of the specification's ranges with ``make crossings JOBS=3`` (tools/crossings.py, a scratch configuration under build/crossings that includes signoff/kindly_load.toml and adds the six corners) on commit 73825f1, on the extracted core, in 27.6 minutes while other runs shared the machine. The corners are ss at 1.62 V and -40 C with nominal passives (ss cold), ff at 1.62 V and 85 C (ff hot, low supply), ss at 1.62 V and -40 C with resistors and capacitors low (ss, passives low), ff at 1.98 V and 85 C with them high (ff, passives high), and sf and fs at 1.8 V and 27 C. Worst figures over the loads (the full table is build/crossings/table.rst):

.. list-table::
   :header-rows: 1

   * - Figure
     - ss cold
     - ff hot, low supply
     - ss, passives low
     - ff, passives high
     - sf
     - fs
   * - Start-up, 1 us ramp
     - 38.6 us
     - 29.2 us
     - 32.3 us
     - 33.9 us
     - 28.3 us
     - 29.3 us
   * - DC gain
     - 101.3 dB
     - 99.5 dB
     - 101.6 dB
     - 102.8 dB
     - 102.3 dB
     - 103.2 dB
   * - Phase margin, no load current
     - 47.6 deg
     - 46.1 deg
     - 47.3 deg
     - 46.5 deg
     - 46.6 deg
     - 46.4 deg
   * - Gain margin, no load current
     - 9.1 dB
     - 10.8 dB
     - 8.9 dB
     - 11.1 dB
     - 10.6 dB
     - 10.2 dB
   * - Cc_miller inner loop, no load current
     - 47.8 deg
     - 50.0 deg
     - 45.0 deg
     - 51.7 deg
     - 48.7 deg
     - 48.7 deg
   * - Settling, 0.8 to 1.2 V, 100 nF
     - 32.5 us
     - 49.1 us
     - 29.4 us
     - 43.4 us
     - 28.3 us
     - 35.3 us
   * - Settling, 1.2 to 0.8 V, 100 nF
     - 29.2 us
     - 34.8 us
     - 25.4 us
     - 33.7 us
     - 29.8 us
     - 30.6 us
   * - Follower error
     - 0.03 mV
     - 0.04 mV
     - 0.02 mV
     - 0.05 mV
     - 0.01 mV
     - 0.01 mV
   * - Output impedance peak, no load current
     - 1.54
     - 1.44
     - 1.58
     - 1.40
     - 1.45
     - 1.44
   * - Phase margin that Cc_q adds, worst of 10 and 100 pF
     - 17.3 deg
     - 17.2 deg
     - 15.9 deg
     - 15.9 deg
     - 17.6 deg
     - 16.2 deg
   * - Headroom, smallest vds - vdsat
     - 116 mV
     - 112 mV
     - 124 mV
     - 111 mV
     - 113 mV
     - 122 mV
   * - Quiescent current, vref 1.0 V
     - 51.9 uA
     - 71.9 uA
     - 63.9 uA
     - 66.4 uA
     - 65.3 uA
     - 68.3 uA
   * - Wake-up, 1 nF
     - 37.9 us
     - 33.6 us
     - 30.2 us
     - 40.6 us
     - 32.6 us
     - 33.8 us
   * - Phase margin / gain margin, 1 mA sunk
     - 58.9 deg / 10.8 dB
     - 46.7 deg / 15.2 dB
     - 59.1 deg / 10.8 dB
     - 60.9 deg / 12.8 dB
     - 61.0 deg / 12.3 dB
     - 60.3 deg / 11.9 dB
   * - Phase margin / gain margin, 100 uA sunk
     - 57.7 deg / 10.0 dB
     - 53.4 deg / 12.2 dB
     - 53.5 deg / 9.6 dB
     - 57.5 deg / 12.7 dB
     - 56.2 deg / 11.7 dB
     - 55.0 deg / 11.3 dB
   * - Phase margin / gain margin, 100 uA sourced, 10 pF to 100 nF
     - 41.5 deg / 12.0 dB
     - 40.8 deg / 11.6 dB
     - 40.7 deg / 11.2 dB
     - 42.2 deg / 12.0 dB
     - 42.1 deg / 12.5 dB
     - 41.0 deg / 11.2 dB
   * - Phase margin / gain margin, 1 mA sourced, 10 pF to 100 nF
     - 33.7 deg / 12.7 dB
     - no figure (DC loop gain 46.2 dB)
     - 34.1 deg / 11.9 dB
     - 51.4 deg / 14.9 dB
     - 37.1 deg / 11.9 dB
     - 38.3 deg / 12.8 dB

Every locked row that applies at a crossing holds there, with two small margins: the rising 0.4 V step into 100 nF takes 49.1 us at ff hot with a 1.62 V supply (the limit is 50 us; 23.4 us on the second circuit), and the gain margin with no load current is 8.9 dB at ss with passives low. The project's rows miss where signoff/pending already lists them at the four corners (the load-current rows and the output impedance at 100 pF with no load current), and in three places more:

- With 1 mA sourced at ff hot with a 1.62 V supply the loop bench finds no figure at any load, because its DC loop gain is 46.2 dB against the 60 dB it asks of a loop. vq sits at 0.78 V there, so vo1 falls to 0.26 V to give Mq 35 uA, and the first stage's output leaves saturation (operating point of the 1 nF run: vout 3 mV under vref). The datasheet does not give 1 mA sourced as a range that holds.
- The Cc_miller inner loop with no load current has 45.0 deg at ss with passives low and 10 pF, at its project limit.
- The quiescent current reaches 71.9 uA at ff hot with a 1.62 V supply, and 72.9 uA there with a 0.8 V reference. The specification's quiescent-current limit holds at typical only (1.8 V, 27 C), so this is recorded here and not kept as a row.

Attempts for the second circuit
-------------------------------

Each attempt below is a design run at typical unless a corner is named. Figures are the Cc_miller inner loop at 10 pF ("inner"), the follower's phase margin at 1 to 100 nF ("heavy") and the 100 uA sourcing case.

.. list-table::
   :header-rows: 1
   :widths: 5 35 60

   * - No.
     - Change on the first circuit
     - Result
   * - 1
     - Soft clamp Mc three times wider (stage-2 gain near 1)
     - Worse. The replica loop moved the quiescent current to 81 uA, and the inner loop fell to 9 deg.
   * - 2
     - M4 nfet_01v8_lvt 14/7, Cc_q 0.8 to 1.6 pF
     - Inner 60 deg and output impedance peak 1.09 at 10 pF. Heavy 35 deg at 10 nF, and offset sigma 1.37 mV.
   * - 3
     - As 2, with the RL-CL branch removed
     - Three 0 dB crossings at 10 pF (2 deg). The branch still damps 30 to 60 MHz, above what Cc_q reaches through M4.
   * - 4
     - As 2, with a 5 or 15 kOhm nulling resistor in series with Cc_q
     - Sourcing at 0 pF fell from 76 to 42 and 12 deg, and at 10 pF to 37 and 23 deg.
   * - 5
     - As 2, with M5 (nfet_01v8) degenerated by 50 kOhm bypassed by 3 pF
     - Heavy 46 to 51 deg, inner 59 deg. vo1 rose 50 mV, and the quiescent current went to 97 uA.
   * - 6
     - As 5, with M5 as nfet_01v8_lvt
     - Quiescent current back to 67 uA. Heavy 48 to 60 deg, inner 69 deg, sourcing at 10 pF 31 deg.
   * - 7
     - Cc_q split in two 3.2 pF halves with a 20 or 40 kOhm res_high_po from their midpoint to vss, to make its admittance second order below 1 MHz
     - Heavy 18 deg at 1 nF. The first half loads vo2 at every frequency and puts a pole near 1.5 MHz in the Mp path.
   * - 8
     - As 6 with Cc_q 4.2 pF, RD 250 kOhm, CD 65 pF, Mp 48 um
     - Every inner and light-load figure met, cq_damping 14 to 29 deg at both loads. Start-up 53 us at slow_cold (previous note), and the load step still 2.6 mV off 20 us after it.
   * - 9
     - As 8 with RD 350 to 450 kOhm and CD 18 to 29 pF
     - Start-up and settling 17 to 34 us, load-step error at or under 1.6 mV. Heavy 40 to 45 deg.
   * - 10
     - The kept circuit with M7 at half its current, so the clamp's current falls less when sourcing
     - Sourcing at slow_cold gave three 0 dB crossings at 10 and 100 pF.
   * - 11
     - The kept circuit with M7 at two or three units, with the replica's Mr1 widened to 9 to 16 um
     - Sourcing improved (1 nF 50 to 62 deg, inner loop 45 deg or more, output impedance peak 1.2 to 1.5 at slow_cold with three units). M7 sets a floor on the M5 and Mn currents, so the quiescent current rose to 70 to 84 uA, and the 10 nF phase margin fell to 35 to 44 deg.

The trade that the attempts show is this. The heavy-load crossing must lie between the RD-CD doublet and the vo1 pole, 1/(RD CD) and 1/(RD C1eff), over a decade of load. Cc_q's Miller capacitance is part of C1eff, and the damping that Cc_q gives grows with that capacitance. So Cc_q trades against CD, and CD against the start-up and load-step tails. The source case adds the soft clamp, whose conductance falls when Mp's current rises. A clamp that kept its conductance, or an M7 that rose with the source current, would remove the largest part of it. Attempt 11 shows the second at a fixed M7: it needs more current than the 70 uA limit leaves, so M7 has to rise only while the buffer sources. We keep them as the next step for the rows in signoff/pending.

cq_damping at 100 pF (5.7 to 9.0 deg, CI run) is open for a plainer reason. At 100 pF the RL-CL branch already holds the Cc_miller loop near 65 deg without Cc_q, so Cc_q adds little there. The same row at 10 pF, where the pair needs it, reads 24 to 28 deg.

Quiescent current over the reference range
------------------------------------------

Recorded with ``signoff sim signoff/kindly_load.toml iq --corner CORNER --at vref=0.8,1.0,1.2`` on the extracted core:

.. list-table::
   :header-rows: 1

   * - Corner
     - 0.8 V
     - 1.0 V
     - 1.2 V
   * - typical
     - 65.2 uA
     - 63.6 uA
     - 62.0 uA
   * - slow_cold
     - 40.3 uA
     - 39.2 uA
     - 38.0 uA
   * - fast_hot
     - 101.3 uA
     - 99.1 uA
     - 96.8 uA

The spread over corners follows the beta multiplier's current, which scales with 1/R of the res_high_po resistor and with temperature. The specification's quiescent-current limit holds at typical only.

Offset trim
-----------

The trim (spice/trim_dac.spice) draws a small current out of one folding node. Current drawn from fold_out acts like a rise of vref, so the follower moves vout up by that current over gm1, and current drawn from fold_mirror moves it down. trim5 picks the node and trim4..trim0 the current, so a positive code raises vout - vref.

- The current comes from an M-2M ladder of 17 identical sink units (nfet_01v8 w=2 l=4, gate vbn), the same unit that sets the bias sinks. A foot unit halves the ladder current to Iu/2, and each rung halves it again, so trim4 carries Iu/4 and trim0 Iu/64 (about 20 nA at typical). A termination branch takes the last Iu/64 to vdd.
- A bit that is off sends its branch to vdd through a dump switch, so every branch top stays in saturation and the halving holds for every code. The ladder therefore draws Iu/2 (0.6 uA) from vdd at every code.
- Each branch reaches a common node (sum) through a pass switch, and two sign switches join sum to fold_out (trim5 low) or fold_mirror (trim5 high). Six inverters inside the block give the switches their inverted gates.
- The ladder hangs on vbn, so it stops with the bias core and power-down needs nothing more.

We chose the ladder over parallel binary-weighted units because a plain binary array of the bias unit would need 31 LSB devices of Iu/64 each, that is a W/L 64 times below the unit, or a separate reference branch. The ladder gives the same weights with 17 units of one size and ratios set by matching alone.

.. list-table::
   :header-rows: 1

   * - Devices
     - Size (W/L in um)
     - Reason
   * - Ladder units (XMfoot, XMr2 to XMr5, XMb*, XMta, XMtb)
     - nfet_01v8, 2/4
     - the bias sink unit, in its width bin, so the LSB tracks Iu
   * - Pass switches (XMp0 to XMp4)
     - pfet_01v8, 1/0.5
     - plain device, because an lvt switch that is off leaks into the folding node (below)
   * - Dump switches (XMd0 to XMd4)
     - pfet_01v8, 1/0.5
     - full supply across the gate, only needs to hold the branch near vdd
   * - Sign switches (XMso, XMsm)
     - pfet_01v8_lvt, 1/0.5
     - source at a folding node (about 1.3 V at slow_cold). The one that is off has both ends near folding-node voltage, so it does not leak
   * - Inverters (XMi0n to XMi5p)
     - nfet_01v8 and pfet_01v8, 1/0.5
     - logic only, no static current with the inputs at the rails

The step is Iu/64 over gm1. We allot 0.3 mV of the error budget to the trimmed residual, against 3.0 mV for the untrimmed random offset (3 sigma), so the mean step must be below 0.3 mV. It follows Iu over gm1 across the corners and is largest at fast_hot (0.26 to 0.28 mV). A smaller LSB would shrink the range at slow_cold, where 31 steps each way give 5.7 mV or more, against four times the untrimmed offset sigma (0.95 mV there on the extracted core).

The ladder's mismatch shows at the trim4 transition, where the whole current of the lower bits hands over to trim4. The step from code 15 to 16 (msb_step_mv, printed by the bench) spreads over 0.14 to 0.50 mV across the 90 samples, against a mean step of 0.18 to 0.28 mV, so that single step can exceed the 0.3 mV allotment. The trim3 transitions (7 to 8, 23 to 24) show it too, less strongly. The ladder stays monotonic (the smallest of these steps is 0.14 mV), so the search ends on the two codes either side of zero and leaves at most half the widest step, 0.25 mV at worst. The trimmed_offset row checks the residual itself. Units of four times the area would halve this spread, but 17 of them at w=4 l=8 would be wider than the core's rows.

The step moves with temperature, because Iu and gm1 do not track. A fixed code of 16 on each side (trim4, about 3 mV), on the schematic with no mismatch, gives these figures (accuracy bench with the code tied at the wrapper, ``signoff sim signoff/kindly_load.toml accuracy --schematic --samples 0`` at the four corners on a scratch copy, commit 4cb226d), as vout - vref (0.02 mV or less at code 0):

.. list-table::
   :header-rows: 1

   * - Corner (supply and process)
     - -40 C
     - 27 C or the corner's own
     - 85 C
   * - typical
     - 2.61 / -2.58 mV
     - 3.07 / -3.05 mV
     - 3.48 / -3.48 mV
   * - slow_cold and slow_hot
     - 2.56 / -2.52 mV
     -
     - 3.38 / -3.38 mV
   * - fast_hot
     - 2.69 / -2.66 mV
     -
     - 3.63 / -3.65 mV

A part trimmed at 27 C with that code is therefore left about 0.46 mV low at -40 C and 0.41 mV high at 85 C at typical, on top of its untrimmed drift, and about 0.3 mV each way for the code that cancels a 3-sigma offset. The step rises 1.32 to 1.35 times from -40 to 85 C. The temperature_drift row measures untrimmed parts and does not see it, so the item stays in signoff/pending. A step that tracks the offset's own temperature behaviour needs a ladder reference that follows gm1.

Trim search
~~~~~~~~~~~

benches/trim.py is the signoff command bench for the trim. For each corner and mismatch sample it keeps one interactive ngspice session open (pipe mode), so every code is simulated on the same mismatch draw. The trim inputs are DC sources at 0 or vdd through 1 kOhm.

1. A transient from the supply ramp (200 us, mean of the last 10 us) gives the untrimmed offset and the supply current at code 0.
2. An operating point at code 0 must agree with it within 20 uV. Every later operating point must keep vout - vref within 30 mV and the supply current within 5% of the transient's, because an operating point can fall into the bias core's zero-current state.
3. The search (kindly_load/trim.py) sets the sign against the untrimmed offset and tries the magnitude bits from trim4 down, keeping each bit while the residual keeps its sign. It then measures the next code up and takes the smaller residual. That is seven operating points at most.
4. Codes 31 and -31 give the range each way.
5. A second transient at the chosen code gives the figure, and it must agree with the search's operating point within 20 uV.

The bench fails when a simulation fails, an output line is missing or garbled, or no code nulls the offset (full scale leaves the residual with its untrimmed sign). tests/test_trim.py checks the codes, a known answer for each sign, the search against every code of a linear DAC, and refused output. One sample takes about 10 s on the extracted core, so the three corners add about 15 CPU minutes to CI.

Results on the extracted core, 30 samples each, from the trim rows and the bench's printed figures in the CI run of ``make test`` (``signoff run signoff/kindly_load.toml``). Design runs of ``signoff sim signoff/kindly_load.toml trim --samples 30 --corner CORNER -j 2`` gave the same spread before the trim row moved in the layout (below).

.. list-table::
   :header-rows: 1

   * - Corner
     - Mean step
     - Range up / down, least
     - Step from 15 to 16
     - Untrimmed offset, sigma
     - Trimmed residual, worst
     - Codes chosen
   * - typical
     - 0.222 to 0.240 mV
     - 6.89 / 6.90 mV
     - 0.21 to 0.43 mV
     - 0.953 mV
     - 0.109 mV
     - -10 to 7
   * - slow_cold
     - 0.184 to 0.198 mV
     - 5.69 / 5.69 mV
     - 0.14 to 0.36 mV
     - 0.948 mV
     - 0.152 mV
     - -12 to 8
   * - fast_hot
     - 0.261 to 0.280 mV
     - 8.10 / 8.10 mV
     - 0.29 to 0.50 mV
     - 0.963 mV
     - 0.124 mV
     - -8 to 7

The worst residual, 0.152 mV at slow_cold (sample 12), sits on a 0.30 mV step at the trim3 transition from -8 to -7. The project rows trimmed_offset (at most 0.3 mV), trim_range_up and trim_range_down (at least 4 mV each) hold every sample at all three corners. The untrimmed sigmas are the same as those of the offset bench (``signoff sim signoff/kindly_load.toml offset --samples 30 --corner typical,slow_cold,fast_hot -j 2``), because both decks draw the same mismatch for a sample.

``python3 tools/trim_sweep.py RUN`` runs every code on one sample of a trim bench run folder, with the bench's own session, and writes the table to build/trim_sweep. On slow_cold sample 12 of the CI run it found the same code as the search (-7, 0.151 mV), with steps from 0.14 to 0.31 mV, the widest at the trim3 transitions. Sweeps of the worst sample at each corner of the earlier design runs also agreed with the search.

Locked rows after the trim
~~~~~~~~~~~~~~~~~~~~~~~~~~

At code 0 the trim puts the sum node and its switches on fold_out and draws no current from either folding node. The figures below are from the CI run of ``make test`` on the extracted core. Noise and quiescent current at the extreme corners come from ``signoff sim signoff/kindly_load.toml BENCH --corner typical,slow_cold,fast_hot -j 2``, outside the rows, which hold them at typical only.

.. list-table::
   :header-rows: 1

   * - Row (worst over loads)
     - typical
     - slow_cold
     - fast_hot
     - CI run before the trim (typical / slow_cold / fast_hot)
   * - Offset sigma, 30 samples, extracted
     - 0.953 mV
     - 0.948 mV
     - 0.963 mV
     - 0.98 / 0.99 / 0.98 mV
   * - Offset sigma, 30 samples, schematic
     - 0.831 mV
     - 0.835 mV
     - 0.831 mV
     - 0.83 / 0.84 / 0.83 mV
   * - Phase margin, 0 to 100 nF
     - 49.1 deg
     - 48.5 deg
     - 48.0 deg
     - 49.2 / 48.5 / 48.0 deg
   * - Gain margin, 0 to 100 nF
     - 15.2 dB
     - 14.2 dB
     - 15.5 dB
     - 15.3 / 14.3 / 15.6 dB
   * - Follower error, 0 to 100 nF
     - 0.014 mV
     - 0.316 mV
     - 0.023 mV
     - 0.014 / 0.31 mV / not recorded
   * - Input noise at 10 kHz, extracted / schematic
     - 52.8 / 52.4 nV/rtHz
     - 49.7 / 49.2 nV/rtHz
     - 54.4 / 54.1 nV/rtHz
     - 52.8 / 52.4 nV/rtHz at typical
   * - Quiescent current, vref 1.0 V
     - 64.2 uA
     - 39.6 uA
     - 99.9 uA
     - 63.6 / 39.2 / 99.1 uA
   * - Quiescent current, vref 0.8 V
     - 65.7 uA
     - 40.7 uA
     - 102.1 uA
     - 65.2 / 40.3 / 101.3 uA
   * - load_ripple, 100 uA sourced, 1 nF
     -
     - 0.84 mV
     -
     - 0.34 mV at slow_cold

The margins, follower error and noise moved by 0.1 deg, 0.1 dB, 0.01 mV and 0.1 nV/rtHz or less. The follower sourcing 100 uA at slow_cold lost margin (below), and its ripple row at 1 nF holds with less room than before. The quiescent current rose by the ladder's 0.6 uA (0.7 uA at fast_hot), and the quiescent-current rows, held at typical only, stay below 70 uA.

The extracted offset sigma moved because the extracted core has 41 more devices and the fixed seeds fall on other devices (the effect recorded under Sign-off on the extracted core). The schematic's figure, from ``make schematic-rows``, did not move.

Failures met
~~~~~~~~~~~~

- The first pass switches were pfet_01v8_lvt. At fast_hot the five that are off (source at the dumped branch, near vdd, gate at vdd) leaked into the folding node, and the untrimmed offset of the nominal schematic was -1.82 mV (trim bench at fast_hot with ``--samples 0 --schematic``). Fix: plain pfet_01v8 pass switches. The same run then gave -0.020 mV, with the same step (0.267 mV) and a range of 8.28 mV each way instead of 10.08 mV up and 6.48 mV down.
- The first version of the bench read ngspice's output through a buffered reader but waited for the pipe with select, so a reply that arrived in one piece with its end marker was never seen and the slow_cold run hung until its time-out. Fix: the bench reads the pipe's raw bytes and looks for the marker in what it has.
- With the trim row at the bottom of the core, the first run of ``make test`` missed load_ripple: 2.80 mV at slow_cold with 1 nF and 100 uA sourced, against 0.34 mV before the trim (limit 1 mV). The follower's phase margin in that case fell from 28.9 to 16.4 deg, while the schematic with and without the trim gave 47.2 and 47.3 deg. Cause: the extracted core had 16 fF more between fold_out and fold_mirror, and about 15 fF more from each to vss, from their tracks running side by side along the trim row to the sign switches at its far end and from their spines running down to it. Fix, from ``signoff sim signoff/kindly_load.toml load --corner slow_cold --at cload=1e-9 --at iload=1e-4`` on each layout: the trim row was placed right under the input stage with the sign switches at its spine end, which gave 0.84 mV and 22.0 deg. The row at the bottom with the sign switches at the spine end gave 16.1 deg, and the row at the top of the core 2.42 mV. This sourcing case is open in signoff/pending for its loop margins, and its ripple moves by millivolts with a few fF on the folding nodes.
- An operating point of a deck whose supply is only a PWL ramp is solved at the ramp's 0 V start, which left vout at 0 V. Fix: the supply source has a DC value of vdd for operating points beside its ramp for transients.

Power-down
----------

Two 1.8 V logic inputs of kindly_load_core, both active high, turn the buffer off. en_bias low turns off the bias core, the cascode bias and every branch. en_out low turns off the output stage and pulls vout to vss. The five-port kindly_load ties both to vdd. Power-down is en_bias = en_out = 0, and every switch is a kit transistor. The two inverters that the switches need (en_bias_b, en_out_b) are in the power_down block.

.. list-table::
   :header-rows: 1

   * - Device
     - Block
     - Type, W/L in um
     - In power-down
     - Why this size
   * - XMoff_vbcore
     - power_down
     - pfet_01v8, 1/0.5
     - vbcore to vdd, so every core mirror is off
     - holds an idle node only, and leaks pA beside the 1.25 uA unit when off
   * - XMs4
     - bias_core
     - nfet_01v8, 1/0.5
     - opens the start-up branch, which would otherwise run from vbcore (at vdd) through XMs3 into vn
     - in series with XMs3 (1/1), so it adds little to its resistance
   * - XMoff_vn
     - bias_core
     - nfet_01v8, 1/0.5
     - vn to vss
     - holds vn against leakage and coupling only
   * - XMoff_vbn
     - power_down
     - nfet_01v8, 1/0.5
     - vbn to vss, every sink unit off
     - as XMoff_vbcore
   * - XMoff_vbp
     - power_down
     - pfet_01v8, 1/0.5
     - vbp to vdd, M2 and the vbp diode off
     - as XMoff_vbcore
   * - XMoff_vo2
     - power_down
     - pfet_01v8, 1/0.5
     - vo2 to vdd, Mp off
     - beats M7's 1.25 uA while the bias runs alone, and adds one 0.29 um2 junction to vo2. A plain pfet leaks less into vo2 than the lvt device.
   * - XMoff_vclamp
     - mirror_stage
     - pfet_01v8, 1/0.5
     - vclamp to vdd, Mc off
     - beats XMr3's 1.25 uA while the bias runs alone
   * - XMoff_vo1
     - power_down
     - nfet_01v8, 1/0.5
     - vo1 to vss, Mn and M5 off
     - holds vo1 within about 10 mV of vss against M3b's current while the bias runs alone (design run)
   * - XMoff_vout
     - power_down
     - nfet_01v8, 1/1
     - vout to vss
     - 4.1 to 4.6 kOhm at the three corners (.op at 0.1 V across it)
   * - inverters
     - power_down
     - pfet_01v8 and nfet_01v8, 1/0.5
     - en_bias_b and en_out_b high
     - each drives two switch gates

The switches on vo1 and vo2 are off in normal operation. Their drain junctions add a few fF to nodes that carry pF. An off 1/0.5 nfet_01v8 leaks 5 pA at fast_hot (.op), against the tens of nA that 1 mV of input error gives at vo1.

Released state
~~~~~~~~~~~~~~

In power-down vout is held at vss through XMoff_vout (about 4.4 kOhm at typical), and a 100 nF capacitor is discharged with a time constant near 0.45 ms. The only current left is leakage, almost all of it Mp's. Mp is a 56/0.5 um pfet_01v8_lvt with the whole supply across it, and on its own it leaks 0.83 uA at fast_hot (an .op of the device alone). That current also lifts vout to 3.8 mV at fast_hot.

Wake-up sequence
~~~~~~~~~~~~~~~~

The control logic (rtl/kindly_load_ctrl.sv) sets en_bias on the first clock after pd falls and en_out BIAS_CYCLES clocks later. We simulate it inside the transistor run with d_cosim and Icarus (``make cosim`` compiles it into build/cosim with ``BIAS_CYCLES`` as a make variable, 40 by default). benches/wakeup.sp holds the buffer in power-down with the supply up for 30 us, then drops pd. The logic's clock (10 MHz), rst_n and pd come from voltage sources through 1 kOhm, with 5 ns clock edges, and reach the logic through adc_bridges. Its outputs drive the core's pins through dac_bridges with 2 ns edges and 1 kOhm. The figure is the time from pd's falling edge to vout entering, and staying in, 4 mV of vref, with 1 nF.

After en_bias rises the start-up branch kicks the core from vn = 0, and the core is at its final current within 2 us at every corner. vbp is the slowest bias net, because it slews from vdd across M2's 3.5 pF of gate on one 1.25 uA unit. Times from en_bias until each net stays within 5 mV of its value at en_out, on the extracted core:

.. list-table::
   :header-rows: 1

   * - Net
     - typical
     - slow_cold
     - fast_hot
   * - vbcore
     - 0.66 us
     - 1.68 us
     - 0.43 us
   * - vbp
     - 2.82 us
     - 3.96 us
     - 2.17 us
   * - vbp_cas
     - 3.02 us
     - 3.72 us
     - 2.37 us
   * - vbn_cas
     - 1.99 us
     - 3.63 us
     - 1.01 us

The bias therefore needs 40 clocks at 10 MHz (BIAS_CYCLES = 40, the logic's default), with little to spare at slow_cold. Each further 10 clocks adds about 1 us to the wake-up (design runs with 20, 80 and 120 clocks, before XMoff_vn was added), so 50 clocks would still leave about 9 us of the 50 us limit at slow_cold.

Results
~~~~~~~

From ``signoff sim signoff/kindly_load.toml wakeup iq_pd --corner typical,slow_cold,fast_hot -j 2`` on the extracted core, with ``make cosim`` at BIAS_CYCLES = 40:

.. list-table::
   :header-rows: 1

   * - Figure
     - typical
     - slow_cold
     - fast_hot
     - Limit
   * - Wake-up, 1 nF
     - 32.8 us
     - 40.0 us
     - 26.4 us
     - at most 50 us
   * - Supply current in power-down
     - 2.8 nA
     - 0.1 nA
     - 863 nA
     - at most 1000 nA
   * - vout in power-down
     - 11 uV
     - 0.1 uV
     - 3.8 mV
     -

After en_out rises, vout reaches vref within about 6 us, overshoots by up to 30 mV at typical and then creeps into the band. The creep is the RD-CD tail of the start-up note above: vo1 sits at vss in power-down, so CD is discharged and has to charge through RD again. It sets most of the wake-up time at every corner.

Failures met
~~~~~~~~~~~~

- The first circuit left vn to the XMn1 diode in power-down. At slow_cold the supply ramp coupled vn up to 0.40 V, and at -40 C the diode's leakage does not bring it down. XMs2 then ended the start-up kick within 70 ns of en_bias, and the core crawled up from a low current for 4 us. The bias nets were within 5 mV of their final values only 7.6 us after en_bias, and en_out at 4 us released the output stage with vbn still at 0.09 V (design run, schematic). Fix: XMoff_vn pulls vn to vss in power-down, so the kick always starts from the same state. The core is now up 1.7 us after en_bias at slow_cold (extracted core).
- With XMs4 between XMs3's source and vn, the .op of every loop bench failed at slow_cold: dynamic gmin stepping, true gmin stepping and source stepping all failed, and the transient op left vout 10 mV from vref, which the benches refuse. Removing any one group of the new switches let it converge, so the circuit sat at the edge of what the solver finds. Fix: XMs4 moved to XMs3's drain side (vbcore to XMs3). The .op of gain, loop, loop_miller, loop_q, noise and zout then converged at the three corners on the schematic.

Locked rows after the change
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

We ran ``signoff sim signoff/kindly_load.toml BENCH --corner typical,slow_cold,fast_hot -j 2`` on the extracted core for startup, iq, gain, loop, loop_miller, loop_q, follow, noise and offset (``--samples 10``), before and after the power-down devices. Worst figures:

.. list-table::
   :header-rows: 1

   * - Figure
     - Before
     - After
   * - Follower error, 0 to 100 nF
     - 0.310 mV
     - 0.297 mV
   * - Start-up, 1 us ramp, slow_cold
     - 43.1 us
     - 42.5 us
   * - Open-loop DC gain, fast_hot
     - 96.09 dB
     - 96.09 dB
   * - Phase margin, fast_hot, 10 nF
     - 48.0 deg
     - 47.9 deg
   * - Gain margin, slow_cold, 0 pF
     - 14.3 dB
     - 14.1 dB
   * - Cc_miller loop phase margin, fast_hot, 0 pF
     - 55.0 deg
     - 54.7 deg
   * - Cc_q loop gain margin, slow_cold, 10 pF
     - 17.6 dB
     - 17.7 dB
   * - Input noise at 10 kHz, typical / fast_hot
     - 52.8 / 54.4 nV/rtHz
     - 52.8 / 54.4 nV/rtHz
   * - Quiescent current, typical
     - 63.6 uA
     - 63.6 uA
   * - Offset sigma, 10 samples, worst corner
     - 0.83 mV
     - 0.75 mV

The offset moved because the added devices renumber the extracted netlist, so the fixed seeds fall on other devices (see the sign-off note above). Settle, load, zout, qcontrol and headroom were not rerun here. With 100 uA sourced, which stays open, the follower's gain margin at slow_cold with 10 pF went from 1.86 to 1.71 dB.
Trim and power-down logic
-------------------------

rtl/kindly_load_ctrl.sv holds the 6-bit trim register and the power-down sequencer. Every register is reset asynchronously by an internal reset that a two-stage synchroniser releases on the second rising clock edge after rst_n rises. The trim register takes trim_pins on the next edge, so the pins must be stable from the release of rst_n until three clock edges later. Loading from the pins wins over trim_shift on that edge. After it, each edge with trim_shift high shifts trim_sdi into a shadow register at bit 0, so the first bit sent ends in bit 5, and the edge after trim_shift falls copies the shadow register to trim in one step. The DAC therefore never sees the codes in between: a load moves vout once, by the difference of the two codes. The logic bench checks it (serial shift, code held), and with the RTL before the shadow register that check fails (design run of the bench on a scratch copy). The longer trim block moved the sequencer down by 11 lines, so the planted fault output_before_bias, a patch on the sequencer, was remade at the new line numbers; the logic bench still catches it with 3 failed checks (design run on a patched copy).

.. list-table::
   :header-rows: 1

   * - Event
     - en_bias
     - en_out
   * - rst_n low
     - 0 at once
     - 0 at once
   * - pd falls
     - 1 at the next edge
     - 1 at BIAS_CYCLES edges after en_bias (4 us at 10 MHz)
   * - pd rises
     - 0 one edge after en_out
     - 0 at the next edge

pd, trim_shift and trim_sdi are sampled straight into the registers, because the sequencer must answer pd at the next edge. They must therefore come from logic on the same clock. An asynchronous pd needs a synchroniser ahead of the block, which adds two clocks to both sequences.

Bench around the model
~~~~~~~~~~~~~~~~~~~~~~

benches/logic.py first runs the Icarus reset test (tests/logic/reset_test.sv). The test holds rst_n low with every input unknown, then with the clock running, then with every input known, releases it and runs 400 clocks of random inputs from a fixed seed. It counts every output bit that is x or z at each of 860 samples. It was checked against two broken copies of the RTL: without the trim register's reset it counts 384, and with synchronous resets 160 (the second copy is also a pytest test).

The script then compiles the RTL for d_cosim (Icarus) and model/kindly_load.va with OpenVAF, and runs one 520 us ngspice transient with 1 nF on vout. The model keeps its own parameters except vos = -1.5 mV and trim_step = 0.25 mV. Every logic input is a PWL source with 2 ns edges behind 1 kOhm and 20 fF, and every output is a dac_bridge with 2 ns edges behind 1 kOhm and 50 fF. The checks are:

- every output is low in each of the three resets, one of them from a running, trimmed state;
- with trim_pins at 0, vout - vref equals vos;
- code -9 shifted in serially and code +6 loaded from the pins each appear on the model's pins and move vout - vref by the code times trim_step, within half a step (0.125 mV), against the untrimmed run;
- after pd rises, en_out falls at the next edge and en_bias exactly one clock later;
- after pd falls, en_bias rises at the next edge and en_out BIAS_CYCLES clocks after it, within 10 ns;
- vout stays within 4 mV of vref from 50 to 60 us after pd falls;
- vout has fallen below 50 mV 40 us into the last reset.

Two traps of the mixed run:

- An adc_bridge with in_low below in_high passes each clock edge as 0, x, 1, and Icarus takes both steps as rising edges. The bias counter then counted 40 clocks in 3.2 us. Both thresholds are set to half the supply.
- d_cosim maps a port vector MSB first. The output bridges follow the RTL's port order (trim5 to trim0), and a reversed list read codes -9 and +6 as -5 and +24.

The model first kept its output conductance toward vout_op with en_out low, so vout stayed near 90 mV in power-down instead of reaching vss. The output conductance now goes off with the output stage, and vout ends the last reset at 21.7 mV (``make logic``).

Flow
~~~~

flow/config.mk takes the RTL through the stock OpenROAD-flow-scripts flow for sky130hd, with an 80 x 80 um die, a 10 MHz clock and input and output delays of 20% of the period. The flow repairs at the slow and fast corners (ss_n40C_1v60 and ff_n40C_1v95, which gave less setup and hold slack than ss_100C_1v60 and ff_100C_1v95 when the four were timed on the same routed block) with a hold margin of 0.25 ns. Repair after the clock tree is done in flow/post_cts.tcl with the SDC read again. rst_n is a false path, because its release is synchronised inside the block. The recovery and removal checks of the internal reset stay timed.

benches/flow.py runs the flow in its own folder and then flow/timing.tcl in OpenROAD on 6_final.odb with the flow's SPEF, once for each library, with set_timing_derate -early 0.95 and -late 1.05. violations adds the routing DRC and antenna counts from the route step's metrics and DRC report to the signal nets that the final database leaves without wires. An infinite slack, which OpenSTA gives when nothing is timed, fails the bench.

Results
~~~~~~~

``signoff sim signoff/kindly_load.toml logic`` and ``signoff sim signoff/kindly_load.toml flow`` with the shadow register:

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
     - Limit
     - Run time
   * - failures
     - 0 of 21 checks
     - 0
     - 17 s
   * - reset_unknowns
     - 0
     - 0
     - (in the above)
   * - violations
     - 0
     - 0
     - 85 s
   * - setup_slack_ns
     - 75.34 (slow), 78.35 (fast)
     - at least 0
     -
   * - hold_slack_ns
     - 1.30 (slow), 0.23 (fast)
     - at least 0
     -

With the shadow register the routed block holds 24 flip-flops, 72 logic cells, 67 timing-repair buffers and 4 clock-tree cells, 1832 um2 of cells at 54% utilisation (it was 17 flip-flops in 1394 um2). Setup slack is set by the 20 ns port budgets, since the logic itself is a few nanoseconds deep.

The fault output_before_bias swaps en_bias and en_out in the wake-up branch, so the output stage comes on before its bias. ``signoff run signoff/kindly_load.toml --only faults`` reported it caught by logic_bench (3 failed checks), and the faults check of ``make test`` passed with it.
