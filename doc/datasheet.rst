kindly-load datasheet
=====================

kindly-load buffers a 0.8 to 1.2 V reference onto a pin of a SKY130 chip and is stable with 0 to 100 nF on that pin. Every figure here comes from ``signoff run signoff/kindly_load.toml`` in the clean-clone CI run of 2026-12-24, on the schematic with estimated wire loads. The core is drawn and passes DRC and LVS, but only its quiescent current is simulated from the extracted layout (signoff/kindly_load_drawn.toml), so no figure here is from an extracted layout.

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
   * - Open-loop DC gain
     - vout 1.0 V, no load
     - 100.5 dB
     - 100.9 dB
     - 95.4 dB
     - 85 dB min
   * - Phase margin, worst load
     - 0 to 100 nF
     - 56.3 deg
     - 54.8 deg
     - 54.9 deg
     - 45 deg min
   * - Gain margin, worst load
     - 0 to 100 nF
     - 11.9 dB
     - 12.8 dB
     - 13.3 dB
     - 8 dB min
   * - Unity-gain frequency
     - 0 pF
     - 0.76 MHz
     - 0.95 MHz
     - 1.20 MHz
     -
   * - Unity-gain frequency
     - 100 nF
     - 29.6 kHz
     - 38.9 kHz
     - 46.5 kHz
     -
   * - Offset sigma, 30 samples
     - vref 1.0 V
     - 0.66 mV
     - 0.70 mV
     - 0.74 mV
     - 1.5 mV max
   * - Input noise
     - 10 kHz
     -
     - 75.0 nV/rtHz
     -
     - 100 nV/rtHz max
   * - Settling to 4 mV, rising 0.4 V
     - 100 nF
     - 22.5 us
     - 14.6 us
     - 10.6 us
     - 50 us max
   * - Settling to 4 mV, falling 0.4 V
     - 100 nF
     - 31.4 us
     - 28.5 us
     - 25.2 us
     - 50 us max
   * - Peak source current
     - 100 nF, rising step
     - 5.7 mA
     - 8.3 mA
     - 10.9 mA
     -
   * - Peak sink current
     - 100 nF, falling step
     - 4.6 mA
     - 5.1 mA
     - 5.7 mA
     -
   * - Start-up to 4 mV
     - 1 nF, 1 us ramp
     - 29.7 us
     - 21.9 us
     - 16.2 us
     - 50 us max
   * - Quiescent current
     - vref 1.0 V, no load
     - 43.7 uA (a)
     - 65.8 uA
     - 95.8 uA (a)
     - 70 uA max at typical

Input noise is simulated at typical only. The unity-gain frequencies are the ugf_hz figures of the loop bench. (a) The quiescent-current row runs at typical only; the other two corners come from ``signoff sim signoff/kindly_load.toml iq --corner CORNER``, recorded in the design notes.

Curves
------

.. figure:: loop_gain_typical.png

   Loop gain of the follower at the six loads, typical corner, from Tian's two-run injection.

.. figure:: settle_100n_typical.png

   0.4 V reference steps into 100 nF, typical corner. The band is 4 mV.

Both are written by ``make plots`` (doc/plots.py) from the run folders of the last ``make test``.

Output accuracy
---------------

The DC error of vout against vref is the sum of the terms below. Noise, load regulation under a DC load current and supply rejection are not measured yet and are not in the budget.

.. list-table::
   :header-rows: 1

   * - Term
     - Figure
     - Source
   * - Random offset, 3 sigma
     - 2.2 mV
     - offset_sigma, fast_hot (0.74 mV sigma)
   * - Systematic offset and finite gain
     - 0.14 mV
     - function, worst plateau error over loads and corners (fast_hot, 1 nF)
   * - Total, worst case
     - 2.4 mV
     -

A DC gain of 95.4 dB alone gives 17 uV at 1.0 V, which is inside the second term.
