kindly-load datasheet
=====================

kindly-load buffers a 0.8 to 1.2 V reference onto a pin of a SKY130 chip and is stable with 0 to 100 nF on that pin. It has an offset trim, a power-down mode and a small control block in SystemVerilog that loads the trim and sequences power-down and wake-up.

Unless a row says otherwise, every figure comes from ``signoff run signoff/kindly_load.toml`` in the clean-clone ``.ci/run`` of commit 7b46230 (2026-12-24), called "CI run" below. (x) marks the extracted netlist of the drawn core (capacitance only), (s) the schematic (``make schematic-rows`` in the same CI run) and (m) the Verilog-A model (``make sweep``).

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Block
     - Direction
     - Notes
   * - vdd, vss
     - core
     - supply
     - 1.62 to 1.98 V, vss is the substrate
   * - vref
     - core
     - input
     - 0.8 to 1.2 V, gate only
   * - vout, vsense
     - core
     - output, input
     - vsense tied to vout at the pin; 0 to 100 nF to vss with no series resistance
   * - en_bias, en_out, trim0 to trim5
     - core
     - input, 1.8 V logic
     - driven by the control block
   * - clk, rst_n
     - control
     - input
     - 10 MHz; rst_n is asserted asynchronously and released through two flops
   * - pd
     - control
     - input
     - 1 is power-down; must come from logic on clk
   * - trim_pins[5:0], trim_shift, trim_sdi
     - control
     - input
     - trim code at reset, or a serial load on clk

Operating conditions
--------------------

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
   * - slow_hot
     - ss
     - 1.62 V
     - 85 C
     - high

The reference is driven through 5 kOhm with 100 ns edges and the supply through 1 Ohm.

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
     - 0 to 100 nF, six loads
     - 48.2 deg
     - 50.7 deg
     - 49.9 deg
     - 45 deg min
   * - Phase margin between loads (x)
     - 2.3, 3.4 and 5 nF
     -
     - 48.2 deg worst over the corners
     -
     - 45 deg min (project)
   * - Gain margin, worst load (x)
     - 0 to 100 nF
     - 14.2 dB
     - 15.3 dB
     - 15.6 dB
     - 8 dB min
   * - Unity-gain frequency (x)
     - 0 pF / 100 nF
     - 0.36 MHz / 12.8 kHz
     - 0.44 MHz / 21.0 kHz
     - 0.55 MHz / 30.8 kHz
     -
   * - Offset sigma, 30 samples (x / s)
     - vref 1.0 V, untrimmed
     - 1.04 / 0.73 mV
     - 1.02 / 0.72 mV
     - 1.00 / 0.71 mV
     - 1.5 mV max
   * - Input noise (x / s)
     - 10 kHz
     -
     - 56.8 / 56.2 nV/rtHz
     -
     - 100 nV/rtHz max
   * - Output noise (s)
     - 10 Hz to 100 kHz, no load
     -
     - 39.3 uV rms
     -
     -
   * - Settling to 4 mV, rising / falling 0.4 V (x)
     - 100 nF
     - 33.6 / 46.0 us
     - 19.7 / 38.8 us
     - 14.0 / 31.9 us
     - 50 us max
   * - Settling to 4 mV, rising / falling 0.4 V (x)
     - 100 pF
     - 3.01 / 3.18 us
     - 2.18 / 2.27 us
     - 1.59 / 1.64 us
     - 1 us (stretch, not met)
   * - Peak source / sink current (x)
     - 100 nF step
     - 3.9 / 4.7 mA
     - 5.6 / 5.3 mA
     - 7.4 / 5.9 mA
     - 2 mA min (project)
   * - Start-up to 4 mV (x)
     - 1 nF, 1 us and 1 ms ramps
     - 42.7 us
     - 29.4 us
     - 22.4 us
     - 50 us max
   * - Quiescent current (x)
     - vref 1.0 V, no load
     -
     - 64.2 uA
     -
     - 70 uA max
   * - Supply current in power-down (x)
     - analog core only
     - 0.14 nA
     - 2.8 nA
     - 864 nA
     - 1000 nA max (project)
   * - Wake-up to 4 mV (x)
     - 1 nF
     - 40.1 us
     - 32.9 us
     - 26.7 us
     - 50 us max
   * - Wake-up to 4 mV (x, design run)
     - 100 nF
     - 60.2 us
     - 44.3 us
     - 33.5 us
     - not a row; open
   * - Model against transistors (m / x)
     - unity-gain frequency at 500 pF
     - 2.5%
     - 3.4%
     - 4.2%
     - 15% max

Input noise is simulated at typical only. The 100 nF wake-up comes from ``signoff sim signoff/kindly_load.toml wakeup --corner typical,slow_cold,fast_hot --at cload=1e-7`` on the commit before the CI run's, with the same circuit.

With 100 uA sunk the follower keeps 45 deg or more at every load and corner. With 100 uA sourced it settles after a load step at every load and corner, but its loop margins fall to 18.4 deg (slow_cold, 100 nF) and 1.3 dB (slow_cold, 10 pF), with no single crossing at slow_cold with 0, 100 pF and 1 nF, and a step leaves a ring near 2.5 MHz (1.3 mV peak-to-peak 20 us after it). These rows are open in signoff/pending.

Output accuracy
---------------

The error of vout against vref at 1.0 V adds up from the terms below. Each row is held by every one of 30 mismatch samples at each corner in the CI run (x), except where named.

.. list-table::
   :header-rows: 1

   * - Term
     - Untrimmed
     - Trimmed
     - Source
   * - Random offset, 3 sigma
     - 3.1 mV
     - 0.13 mV (largest residual)
     - offset_sigma (slow_cold, 1.04 mV sigma); trimmed_offset (fast_hot)
   * - Trim step
     -
     - 0.18 to 0.28 mV
     - trim bench, mean step at slow_cold and fast_hot
   * - Systematic offset and finite gain
     - 0.02 mV
     - 0.02 mV
     - accuracy bench without mismatch, design runs at each corner (DC gain 96.1 dB alone gives 16 uV)
   * - Load regulation, 100 uA sourced / sunk
     - 0.18 / 0.09 mV
     - the same
     - load_regulation_source and load_regulation_sink, worst sample
   * - Line regulation, 1.62 to 1.98 V
     - 0.08 mV
     - the same
     - line_regulation, worst sample
   * - Temperature drift, -40 to 85 C
     - 0.22 mV
     - 0.22 mV plus the trim's own drift
     - temperature_drift, worst sample; the trim's drift is below
   * - Output noise, 10 Hz to 100 kHz
     - 0.04 mV rms
     - the same
     - noise bench (s)
   * - Sum, worst case
     - 3.7 mV
     - 0.67 mV plus the trim's drift
     -

The trim's drift is open. Its step follows the bias current over gm1 and rises about 1.5 times from -40 to 85 C, so a code set at 27 C moves by up to code x 0.05 mV at either end (about 0.4 mV for a 2 sigma part, review estimate). No run of a fixed code over temperature has been made yet.

Power-down and wake-up
----------------------

In power-down (en_bias = en_out = 0) the bias core, the cascode bias and every branch are off, Mp and Mn are held off, and vout is pulled to vss through an nfet of about 4.5 kOhm, so a 100 nF capacitor is discharged in about 2 ms. The control block sequences the two enables on clk:

.. list-table::
   :header-rows: 1

   * - Event
     - en_bias
     - en_out
   * - rst_n low
     - 0 at once
     - 0 at once
   * - pd falls
     - 1 at the next clock
     - 1 after 40 more clocks (4 us), once the bias is up
   * - pd rises
     - 0 one clock after en_out
     - 0 at the next clock

The wake-up time is the bias start (about 2 us), the 4 us wait and the recharge of the load from 0 V, whose RD-CD tail sets most of it. The supply current in power-down does not include the control block's clock.

Trim interface
--------------

trim5 is the sign and trim4 to trim0 the magnitude, so the code runs from -31 to +31, and a positive code raises vout. The code is loaded from trim_pins on the third clock after rst_n rises, or shifted in MSB first on trim_sdi while trim_shift is 1. Every shift reaches the DAC at once, so a serial load should be made in power-down: in operation vout follows every intermediate code for a clock. The range is 5.7 mV or more each way at slow_cold (trim_range_up and trim_range_down, 30 samples), against four times the untrimmed sigma.

Control block
-------------

The control block (rtl/kindly_load_ctrl.sv) was taken through the stock OpenROAD flow on sky130hd at 10 MHz (``make flow``, in the CI run). It has no routing, DRC or antenna violations. The worst setup slack is 76.0 ns and the worst hold slack 0.21 ns, over the slow and fast Liberty with a 5% derate. Its bench around the model reports 0 failures, and the Icarus reset test finds no unknown output.

Curves
------

.. figure:: loop_margins.png

   Phase and gain margin against load, one pair of panels for each load current, the model fitted at that current at 60 loads (m) and the extracted core at six (x), from ``make sweep`` at commit 89ae994.

.. figure:: loop_gain_typical.png

   Loop gain of the follower at the six loads, typical, extracted core.

.. figure:: settle_10p_typical.png

   0.4 V reference steps into 10 pF, typical, extracted core, from a ``signoff sim`` run of the settle bench at 10 pF made by ``make plots``.

.. figure:: settle_100n_typical.png

   0.4 V reference steps into 100 nF, typical, extracted core.

.. figure:: layout.png

   The drawn core.

The loop-gain and step curves are written by ``make plots`` (doc/plots.py) from the CI run's folders, in its clone.
