Design review
=============

Before design, concrete cases (headroom, range, stability and start-up at the worst corner) were worked through the plan by hand, and a second set of cases followed later. Each finding below is stated in our terms with the fix we built, or the reason there is none, and the row or run that covers it. Row names are those of ``signoff/kindly_load.toml`` and its locked limits. Figures come from the ``signoff run`` of the clean-clone CI run of 2026-12-24, on the schematic.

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
     - The light-load branch is 8.4 kOhm with 0.7 pF, and Mn's gate was cut to a quarter to lower the vo1 capacitance. The closed follower keeps 14.5 dB of gain margin at 10 pF. The inner loop on its own, with the outer loop opened, still has only 16.6 deg at 10 pF, so this finding is open.
     - function at 0 and 10 pF; inner_ripple; miller_loop_phase_margin (open) and miller_loop_gain_margin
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
     - Built in part. The drawn core passes DRC and LVS in its configuration of kind analog, signoff/kindly_load_drawn.toml, which so far holds only the quiescent current on the extracted netlist. It stays open until that configuration holds the same limits for every row but offset and noise.
     - signoff/pending ``layout``
   * - S3
     - Cc_q does not set the Q of the non-dominant pair, and no row would show it.
     - moderate
     - Still open. At 98 fF, Cc_q takes 3.5 deg from the Cc_miller inner loop at 10 pF. In the design runs recorded in the design notes, values of 1 to 4 pF do damp that loop (42.7 deg at 4 pF), but their Miller capacitance on vo1 cuts the 10 nF phase margin to 25 to 39 deg.
     - cq_damping (open)
   * - S4
     - At heavy load vout is an AC ground, so the follow bench cannot see an inner loop that oscillates at vo1.
     - serious
     - Fixed. The follow bench also reads the peak-to-peak of vo1 and vo2 over the last 2 us of each plateau, with the time step held near 1 ns there. Both inner-loop benches run at all six loads.
     - inner_ripple; miller_loop and q_loop rows at all six loads
