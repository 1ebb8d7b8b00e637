kindly-load datasheet
=====================

kindly-load buffers a 0.8 to 1.2 V reference onto a pin of a SKY130 chip and is stable with 0 to 100 nF on that pin. Every figure here comes from ``signoff run signoff/kindly_load.toml`` in the clean-clone CI run of 2026-12-24. Figures marked (x) are from the extracted netlist of the drawn core (capacitance only). Offset and noise are given for both: signoff runs every row on the extracted core, and ``make schematic-rows`` runs those two on the schematic, as the specification gives them (s).

Conditions
----------

.. list-table::
   :header-rows: 1

   * - Corner
     - Process
     - Supply
     - Temperature
     - Resistors and capacitors
   * - typical
     - tt
     - 1.8 V
     - 27 C
     - nominal
   * - slow_cold
     - ss
     - 1.62 V
     - -40 C
     - high
   * - fast_hot
     - ff
     - 1.98 V
     - 85 C
     - low

The reference is driven through 5 kOhm with 100 ns edges and the supply through 1 Ohm. The load is a capacitor to vss with no series resistance.

Electrical characteristics
--------------------------

.. list-table::
   :header-rows: 1

   * - Parameter
     - Condition
     - slow_cold
     - typical
     - fast_hot
     - Limit
   * - Open-loop DC gain (x)
     - vout 1.0 V, no load
     - 97.4 dB
     - 98.6 dB
     - 96.1 dB
     - 85 dB min
   * - Phase margin, worst load (x)
     - 0 to 100 nF
     - 48.5 deg
     - 49.2 deg
     - 48.0 deg
     - 45 deg min
   * - Gain margin, worst load (x)
     - 0 to 100 nF
     - 14.3 dB
     - 15.3 dB
     - 15.6 dB
     - 8 dB min
   * - Unity-gain frequency (x)
     - 0 pF
     - 0.47 MHz
     - 0.58 MHz
     - 0.72 MHz
     -
   * - Unity-gain frequency (x)
     - 100 nF
     - 13.0 kHz
     - 21.2 kHz
     - 31.2 kHz
     -
   * - Output impedance peak over the load capacitor's (x)
     - 10 and 100 pF, no load current
     - 1.32
     - 1.28
     - 1.27
     - 1.41 max (project)
   * - Offset sigma, 30 samples (x)
     - vref 1.0 V
     - 0.99 mV
     - 0.98 mV
     - 0.98 mV
     - 1.5 mV max
   * - Offset sigma, 30 samples (s)
     - vref 1.0 V
     - 0.84 mV
     - 0.83 mV
     - 0.83 mV
     - 1.5 mV max
   * - Input noise (x / s)
     - 10 kHz
     -
     - 52.8 / 52.4 nV/rtHz
     -
     - 100 nV/rtHz max
   * - Settling to 4 mV, rising 0.4 V (x)
     - 100 nF
     - 33.8 us
     - 19.6 us
     - 13.8 us
     - 50 us max
   * - Settling to 4 mV, falling 0.4 V (x)
     - 100 nF
     - 44.2 us
     - 37.2 us
     - 30.1 us
     - 50 us max
   * - Settling to 4 mV, rising / falling 0.4 V (x)
     - 100 pF
     - 2.29 / 2.43 us
     - 1.66 / 1.74 us
     - 1.22 / 1.26 us
     - 1 us (stretch, not met)
   * - Peak source current (x)
     - 100 nF, rising step
     - 3.9 mA
     - 5.6 mA
     - 7.4 mA
     -
   * - Peak sink current (x)
     - 100 nF, falling step
     - 4.7 mA
     - 5.3 mA
     - 6.0 mA
     -
   * - Start-up to 4 mV (x)
     - 1 nF, 1 us ramp
     - 43.1 us
     - 29.4 us
     - 22.2 us
     - 50 us max
   * - Quiescent current (x)
     - vref 1.0 V, no load
     - 39.2 uA (a)
     - 63.6 uA
     - 99.1 uA (a)
     - 70 uA max at typical
   * - Load step error, 20 to 25 us after 100 uA (x)
     - 100 nF, sourced / sunk
     - 2.43 / 2.28 mV
     - 1.51 / 1.43 mV
     - 1.32 / 0.77 mV
     - 2 mV max (project, open at slow_cold)

Input noise is simulated at typical only. The unity-gain frequencies are the ugf_hz figures of the loop bench. (a) The quiescent-current row runs at typical only; the other two corners come from ``signoff sim signoff/kindly_load.toml iq --corner CORNER``, recorded in the design notes.

With a DC load current of 100 uA sunk the follower keeps 47.2 deg or more at every load and corner. With 100 uA sourced it stays stable in the load-step transients at every load and corner, but its loop margins fall to 16.4 deg (slow_cold, 10 nF) and 1.9 dB (slow_cold, 10 pF), and the output impedance peaks at 10.6 times the capacitor's with 100 pF. These rows are open in signoff/pending.

Curves
------

.. figure:: loop_gain_typical.png

   Loop gain of the follower at the six loads, typical corner, extracted core, from Tian's two-run injection.

.. figure:: settle_100n_typical.png

   0.4 V reference steps into 100 nF, typical corner, extracted core. The band is 4 mV.

Both are written by ``make plots`` (doc/plots.py) from the run folders of the last ``make test``.

Output accuracy
---------------

The DC error of vout against vref is the sum of the terms below. Noise, load regulation under a DC load current and supply rejection are not measured yet and are not in the budget.

.. list-table::
   :header-rows: 1

   * - Term
     - Figure
     - Source
   * - Random offset, 3 sigma (x)
     - 3.0 mV
     - offset_sigma, slow_cold (0.99 mV sigma; 0.84 mV on the schematic)
   * - Systematic offset and finite gain (x)
     - 0.31 mV
     - function, worst plateau error over loads and corners (slow_cold, 100 nF)
   * - Total, worst case
     - 3.3 mV
     -

A DC gain of 96.1 dB alone gives 16 uV at 1.0 V, which is inside the second term. The 100 nF plateau error at slow_cold also holds the last of the RD-CD tail.
