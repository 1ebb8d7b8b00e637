Design notes
============

These notes keep each design failure met so far, with its cause and its fix. Loop figures named "design run" come from the loop and loop_miller decks run by hand at the typical corner (plain tt, 1.8 V, 27 C, nominal resistors and capacitors) on a variant of the netlists. Figures named "CI run" come from ``signoff run signoff/kindly_load.toml`` in the clean-clone CI run of 2026-12-24.

Stage-2 load
------------

The plan asked for a stage-2 gain below 1, but a linear load that gives that gain lets vo2 move only by I7 times 1/gm, about 50 mV, so Mp could not rise much above its quiescent current. A high-impedance vo2 gives the swing but a gain of 50 or more, and the heavy-load loop becomes a double integrator.

- Fix: vo2 is loaded by Mc, a PMOS whose source is vo2 and whose gate is set by a replica stack (Mr1, Mr2). Near the operating point Mc's 1/gm sets the gain near 1.5. On a large negative swing M6b and Mc turn off together and M7 pulls vo2 to vss.
- The translinear loop Vsg(Mp) + Vsg(Mc) = Vsg(Mr1) + Vsg(Mr2) sets the quiescent current. The CI run gives 8.3 mA of source current into 100 nF at typical and 4.6 mA of sink current at slow_cold, the worst of either.

Small-signal sketch against transistors
---------------------------------------

The compensation values were first chosen on a small-signal sketch of every node (ideal gm, R and C) at the six loads. It predicted 66 deg and 12 dB or more at every load, but the first transistor cut rang at 0 and 10 pF (next note).

- Cause: the sketch took 0.2 pF on vout and 0.15 pF on each folding node. The transistors put the input pair's gate on vsense and wide cascodes on the folding nodes, near 0.8 pF and 0.25 pF, and gmC came out at 132 uS instead of 200 to 400 uS.
- Fix: the values were tuned on loop-gain runs of the transistors from then on, and the sketch is left for the model, which must carry those capacitances.

Light-load ringing
------------------

The first sizing (light-load branch 20 kOhm with 0.26 pF, Mn W/L 60/1, gmC 132 uS) gave three 0 dB crossings at 0 pF (0.92, 58 and 79 MHz) and at 10 pF (0.92, 24 and 29 MHz) in the design run.

- Cause: the Cc_miller current buffer makes a non-dominant pair of Q near sqrt(G CL / (gmC C1)), about 3.5 at 0 pF and 13 at 10 pF. The plan's branch was resistive only above 30 MHz, too high to damp it.
- A 15 kOhm nulling resistor in series with Cc_miller was tried and made it worse (-148 deg at 0 pF), because the Miller branch then no longer ends on the low impedance of the cascode source.
- Fix: a light-load branch of 8.4 kOhm, Mn with a quarter of the gate area (W/L 30/0.5), and gmC raised to 3.2 times gm1. The CI run has no extra crossing at any load.

Phase margin at 10 nF
---------------------

With the light-load branch at 5 kOhm and 2 pF, the design run gave 32 to 40 deg at 10 nF.

- Cause: at 10 nF the loop crosses near 230 kHz, close to the vo1 pole 1 / (2 pi RD C1eff). The light-load capacitor and Mn's 0.28 pF gate both count in C1eff there.
- Fix: Mn's gate cut to a quarter, RD from 600 kOhm to 330 kOhm and the light-load capacitor to 0.7 pF. The CI run gives 54.8 deg at 10 nF, the worst phase margin of the table.

Input noise
-----------

The first sizing gave 111 nV/rtHz at 10 kHz in a .noise design run, and 102 nV/rtHz once the ideal stand-in bias was replaced by the beta multiplier, which lowered gm1.

- Cause: the flicker noise of the M4 mirror, whose gm is 1.7 times gm1. M4 cannot be degenerated without raising the vo1 floor above Mn's gate voltage at fast_hot.
- Fix: M4 at 392 um2 (W/L 28/14), the input pair at W/L 40/8, and 12 kOhm of degeneration on M2. The CI run gives 75.0 nV/rtHz. The larger M4 moves the mirror pole to about 3 MHz, and the loop rows still hold.
- A .noise run of two res_high_po resistors in a divider gave 28.9 nV/rtHz, equal to 4kTR/2 for their 100.7 kOhm, so the kit's poly resistors do make noise in these runs.

Width bins
----------

The bias block's runs showed that a tail of one w=8 device carried 4.6 unit currents instead of 4, because w=8 falls in another model bin than the w=2 unit. The tail and every multiple of a unit device are now separate unit instances.

Systematic offset
-----------------

One variant showed vout 27 mV above vref in its operating point. A scripted edit had changed only one of the two M2 degeneration resistors. Both are now equal, and tests/test_netlists.py checks that the matched devices of the input stage are identical.

Inner-loop benches
------------------

The first inner-loop benches broke the Cc_miller branch with vsense tied to vout. With the Cc_miller branch open the rest of the circuit is the uncompensated follower, which is unstable, so the measured loop gain had right-half-plane poles and its margins meant nothing. The benches now hold vsense at AC ground above DC (1 GH to vout, 1 F to ground), so each inner loop is measured with the outer loop open. They instantiate kindly_load_core, which is the top level's own wiring with the compensation block's folding-node ports brought out, so that no bench repeats the top level.

Open rows and their attempts
----------------------------

Two project rows are open, and both come from the same light-load pair near 25 MHz at 10 pF. Three attempts are recorded here (design runs, typical).

.. list-table::
   :header-rows: 1

   * - Attempt
     - Inner loop at 10 pF
     - Outer phase margin at 10 nF
     - Outer phase margin at 100 nF
   * - As built (RL 8.4 kOhm, CL 0.7 pF, Cc_q 98 fF, RD 330 kOhm)
     - 16.6 deg
     - 55.1 deg
     - 61.9 deg
   * - Light-load branch 8 to 16 kOhm with 1.25 pF
     - 27.7 to 32.1 deg
     - 49.0 to 49.2 deg
     - not run
   * - Cc_q 1 pF, 2 pF, 4 pF
     - 33.6, 39.4, 42.7 deg
     - 39.3, 32.1, 25.4 deg
     - 52.9, 45.6, 36.0 deg
   * - Cc_q 1 pF with RD 200 kOhm
     - 34.7 deg
     - 50.1 deg
     - 41.7 deg

The pair's damping can be bought only with capacitance on vo1, and that capacitance sets the vo1 pole that limits the 10 nF and 100 nF margins. A larger gm1 RD G, at more current, or a larger CD would widen the window. The closed follower is not affected at these loads: the CI run gives 16.9 dB of gain margin at 10 pF and 0.11 mV or less of ripple on vo1 and vo2.

Quiescent current over the reference range
------------------------------------------

Recorded with ``signoff sim signoff/kindly_load.toml iq --corner CORNER --at vref=0.8,1.0,1.2``:

.. list-table::
   :header-rows: 1

   * - Corner
     - 0.8 V
     - 1.0 V
     - 1.2 V
   * - typical
     - 66.7 uA
     - 65.8 uA
     - 64.8 uA
   * - slow_cold
     - 44.4 uA
     - 43.7 uA
     - 42.8 uA
   * - fast_hot
     - 96.9 uA
     - 95.8 uA
     - 94.6 uA

The spread over corners follows the beta multiplier's current, which scales with 1/R of the res_high_po resistor and with temperature. The specification's quiescent-current limit holds at typical only.
