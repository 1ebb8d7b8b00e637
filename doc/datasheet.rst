kindly-load datasheet
=====================

kindly-load buffers a 0.8 to 1.2 V reference onto a pin of a SKY130 chip and is stable with 0 to 100 nF on that pin. It has an offset trim, a power-down mode and a small control block in SystemVerilog that loads the trim and sequences power-down and wake-up.

Unless a row says otherwise, every figure comes from ``signoff run signoff/kindly_load.toml`` of commit 639436e (2026-12-25), called "sign-off run" below. No release run has been made of this circuit. The core holds a 60 pF capacitor from vout to vss of its own (63 pF of output capacitance in all at typical and 57 to 70 pF over the corners, the model bench's fit in the sign-off run), so the pin never sees less than that. (x) marks the extracted netlist of the drawn core (capacitance only), (s) the schematic (``make schematic-rows`` on the same commit) and (m) the Verilog-A model (``make sweep``).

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

Figures from the sign-off run (``signoff run signoff/kindly_load.toml`` of commit 639436e), extracted core (x), unless marked.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Condition
     - typical
     - slow_cold
     - fast_hot
     - slow_hot
     - Limit
   * - Open-loop DC gain (x)
     - vout 1.0 V, no load
     - 102.8 dB
     - 101.2 dB
     - 101.2 dB
     - 101.1 dB
     - 85 dB min
   * - Phase margin, worst load (x)
     - 0 to 100 nF, six loads, no load current
     - 49.5 deg
     - 50.7 deg
     - 48.6 deg
     - 49.3 deg
     - 45 deg min
   * - Gain margin, worst load (x)
     - 0 to 100 nF, no load current
     - 12.8 dB
     - 13.2 dB
     - 12.2 dB
     - 14.1 dB
     - 8 dB min
   * - Offset sigma, 30 samples (x)
     - vref 1.0 V, untrimmed
     - 0.84 mV
     - 0.82 mV
     - 0.86 mV
     - 
     - 1.5 mV max
   * - Input noise (x)
     - 10 kHz
     - 54.4 nV/rtHz (x)
     - 
     - 
     - 
     - 100 nV/rtHz max
   * - Settling to 4 mV, rising / falling 0.4 V (x)
     - 100 nF
     - 28.9 / 29.9 us
     - 35.5 / 32.5 us
     - 33.6 / 26.3 us
     - 43.2 / 40.5 us
     - 50 us max
   * - Settling to 4 mV, rising / falling 0.4 V (x)
     - 100 pF
     - 2.29 / 2.41 us
     - 3.13 / 3.32 us
     - 1.69 / 1.75 us
     - 2.77 / 2.90 us
     - 1 us (stretch, not met)
   * - Peak source / sink current (x)
     - 100 nF step
     - 3.9 / 5.5 mA
     - 3.2 / 4.9 mA
     - 2.6 / 6.2 mA
     - 2.4 / 3.5 mA
     - 2 mA min (project)
   * - Start-up to 4 mV (x)
     - 1 nF, 1 us and 1 ms ramps. The start-up figures are with both enables tied high. A fast supply ramp can then take vout to vdd before it settles.
     - 28.9 us
     - 45.6 us
     - 21.3 us
     - 36.3 us
     - 50 us max
   * - Quiescent current (x)
     - vref 1.0 V, no load, no mismatch
     - 66.8 uA
     - 
     - 
     - 
     - 70 uA max
   * - Supply current in power-down (x)
     - analog core only, no mismatch
     - 11.3 nA
     - 7.1 nA
     - 980 nA
     - 23.0 nA
     - 1000 nA max (project)
   * - Wake-up to 4 mV (x)
     - 1 nF
     - 33.3 us
     - 46.4 us
     - 26.8 us
     - 40.0 us
     - 50 us max
   * - Supply rejection at 10 kHz (x)
     - worst of 10 pF and 100 nF
     - 31.6 dB
     - 29.3 dB
     - 34.0 dB
     - 29.4 dB
     - 40 dB min (project, open)
   * - Model against transistors (m / x)
     - unity-gain frequency at 500 pF
     - 4.7%
     - 4.4%
     - 5.3%
     - 4.1%
     - 15% max

Offset sigma is taken at typical and the two extreme corners, and noise at typical, as the specification gives them.

The quiescent and power-down currents are of the part without mismatch. Mismatch spreads them with the bias core's current.

Load current and load capacitor
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The follower holds these margins with any capacitor from 0 to 100 nF at the DC load currents below (sign-off run, 96 loop points at 1 mA and 100 uA each way, and the load bench stepping the current on in 50 ns). Every point has a single 0 dB crossing.

- Sinking 100 uA: 51.9 deg and 10.1 dB or more at every load and corner. Sinking 1 mA: 10.7 dB or more, and 45 deg or more except 41.1 deg at slow_hot with 100 nF.
- Sourcing 100 uA: 12.2 dB or more, and 44.4 deg or more, the lowest at 10 nF (44.4 to 44.9 deg at fast_hot, slow_hot and typical).
- Sourcing 1 mA: 13.9 dB or more, and 45 deg or more except at 100 nF (37.0 deg at slow_cold, 40.1 at typical).
- A 1 mA step either way leaves 4.1 to 6.8 mV 20 to 25 us after the step, a slow tail of the RD-CD branch, over the 2 mV of the project's row, and a 100 uA step 1.92 mV or less. No step rings.
- The inner loops: the Cc_miller loop has 42.7 deg at worst (100 pF with 100 uA sunk, slow_cold) and the Cc_q loop 12.3 dB or more.
- Output impedance over the load capacitor's own: 1.34 at worst at 10 and 100 pF. Against the pin's whole capacitance, including the 60 pF inside the core, it peaks at 1.61 to 1.74 with no load current and up to 2.29 with 100 uA sunk (design run, signoff/pending).

.. figure:: loop_margins.png

   Phase and gain margin against load at five load currents, the model at 60 loads (lines) beside the extracted core's six (points), ``make sweep`` on commit 639436e.

``make load-sweep`` (thirteen load currents on the extracted core, commit 639436e, design notes) finds 45 deg and 8 dB or more at every load and corner from 300 uA sunk to 50 uA sourced, which is the range this datasheet specifies. With no load current the model's worst point between the six loads is 47.5 deg at fast_hot near 6.2 nF (``make sweep``). Outside the range the rows are open in signoff/pending, with the attempts in the design notes. At ff with a 1.62 V supply and 85 C (``make crossings``, design notes) the rising step into 100 nF takes 49.5 us, the peak source current is 1.74 mA, and 1 mA sourced drives vo1 low enough that the loop gain falls to 46 dB.

Supply rejection
~~~~~~~~~~~~~~~~

.. figure:: psrr.png

   Rejection of a supply ripple at vout with 10 pF and 100 nF, typical and slow_hot, sign-off run.

.. list-table::
   :header-rows: 1

   * - Load
     - 10 kHz
     - 100 kHz
     - 1 MHz
   * - 10 pF, typical / worst corner
     - 33.2 / 31.2 dB
     - 13.7 / 11.9 dB
     - 9.3 / 8.8 dB
   * - 100 nF, typical / worst corner
     - 31.6 / 29.3 dB
     - 24.9 / 23.5 dB
     - 52.6 / 49.0 dB

The table is from the sign-off run; the worst corner is the lowest of the four. The row's 40 dB at 10 kHz is not met: the folding nodes follow vdd into Cc_miller (design notes). With 10 pF the loop no longer rejects above a few hundred kHz, and near 10 MHz the ripple reaches vout at about its own size.

Output accuracy
---------------

The error of vout against vref at 1.0 V adds up from the terms below. The random terms are the worst of 30 mismatch samples at each corner in the release run at ef51d56 (x), except where named. The sign-off run of 639436e gives offset sigma 0.86 mV, load regulation 59 uV, line regulation 73 uV and drift 255 uV (one sample over the 250 uV row, signoff/pending), from a different sample set (README, results). The systematic and noise terms are the second circuit's (CI run of commit 7b46230) and were not rerun.

.. list-table::
   :header-rows: 1

   * - Term
     - Untrimmed
     - Trimmed
     - Source
   * - Random offset, 3 sigma
     - 2.1 mV
     - 0.11 mV (largest residual)
     - offset_sigma (fast_hot, 0.69 mV sigma); trimmed_offset (fast_hot)
   * - Trim step
     -
     - 0.15 mV at slow_cold
     - trim bench on the schematic with the final bias, two samples (design run)
   * - Systematic offset and finite gain
     - 0.02 mV
     - 0.02 mV
     - accuracy bench without mismatch, design runs at each corner (DC gain 96.1 dB alone gives 16 uV)
   * - Load regulation, 100 uA sourced / sunk
     - 0.12 / 0.12 mV
     - the same
     - load_regulation_source and load_regulation_sink, worst sample
   * - Line regulation, 1.62 to 1.98 V
     - 0.06 mV
     - the same
     - line_regulation, worst sample
   * - Temperature drift, -40 to 85 C
     - 0.23 mV
     - 0.23 mV plus the trim's own drift
     - temperature_drift, worst sample; the trim's drift is below
   * - Output noise, 10 Hz to 100 kHz
     - 0.04 mV rms
     - the same
     - noise bench (s)
   * - Sum, worst case
     - 2.6 mV
     - 0.58 mV plus the trim's drift
     -

The trim's drift is open. Its step follows the bias current over gm1 and rises 1.32 to 1.35 times from -40 to 85 C, so a part trimmed at 27 C with code 16 (about 3 mV) is left 0.46 mV low at -40 C and 0.41 mV high at 85 C at typical (accuracy bench with the code tied, schematic, no mismatch, four corners, design run on 4cb226d).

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

trim5 is the sign and trim4 to trim0 the magnitude, so the code runs from -31 to +31, and a positive code raises vout. The code is loaded from trim_pins on the third clock after rst_n rises, or shifted in MSB first on trim_sdi while trim_shift is 1. A serial load shifts through a shadow register, and the new code reaches the DAC in one step on the clock after trim_shift falls, so a load can be made in operation and moves vout once. The range is 4.69 mV or more each way at slow_cold (trim_range_up and trim_range_down, 30 samples), against four times the untrimmed sigma.

Control block
-------------

The control block (rtl/kindly_load_ctrl.sv) was taken through the stock OpenROAD flow on sky130hd at 10 MHz (``make flow``, with the shadow register). It has no routing, DRC or antenna violations. The worst setup slack is 75.3 ns and the worst hold slack 0.23 ns, over the slow and fast Liberty with a 5% derate. Its bench around the model reports 0 failures, and the Icarus reset test finds no unknown output.

Curves
------

.. figure:: loop_gain_typical.png

   Loop gain of the follower at the six loads, typical, extracted core.

.. figure:: settle_10p_typical.png

   0.4 V reference steps into 10 pF, typical, extracted core, from a ``signoff sim`` run of the settle bench at 10 pF made by ``make plots``.

.. figure:: settle_100n_typical.png

   0.4 V reference steps into 100 nF, typical, extracted core.

.. figure:: layout.png

   The drawn core.

The loop-gain, step and supply-rejection curves are written by ``make plots`` (doc/plots.py) from the sign-off run's folders.
