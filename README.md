# kindly-load

kindly-load is a reference buffer for SKY130 power-management chips. It copies a 0.8 to 1.2 V reference onto a pin and stays stable with any decoupling capacitor from none to 100 nF, with no series resistance. It is a three-stage class-AB unity-gain follower with hybrid cascode compensation: a folded-cascode first stage, a non-inverting current-mirror second stage and a push-pull output stage with a feedforward transconductor. The supply is 1.62 to 1.98 V over -40 to 85 C.

## Block diagram

```
                 +------------------------------- Cc_miller 26 pF ----------------------+
                 v                                                                       |
 vref ---> (+) input_stage --- vo1 --+--> mirror_stage --- vo2 --> output_stage (Mp) -+--+--> vout
 vsense -> (-)  fold_out             |    M5 (RS5 || CS5)            |                |
                fold_mirror <--------|--- M6a:M6b = 1:2  --- Cc_q 2.9 pF              |
                   M4 mirror         +--> output_stage (Mn, feedforward) -------------+
                   (lvt, ~7 MHz)     +--> RD 280 k + CD 45 pF to vss  (heavy load)
                                     +--> RL 14 k + CL 1 pF to vss    (light load)

 bias_core (beta multiplier, 1.25 uA) --> cascode_bias --> vbn, vbn_cas, vbp, vbp_cas
 vsense is tied to vout at the pin.
```

Cc_q sets the Q of the light-load pair. Its current reaches vo1 through fold_mirror and the M4 mirror, which is nfet_01v8_lvt so that its pole sits near 7 MHz with less flicker noise than the plain device would give. Stage 2 and Cc_q then act on vo1 like a series R-C branch above a few MHz. M5's source degeneration (RS5 bypassed by CS5) cuts the stage-2 gain below about 1 MHz, so Cc_q's Miller capacitance stays small at the 1 to 10 nF crossings, where RD makes vo1 resistive. RL-CL damps vo1 at 30 to 60 MHz, above what the mirror lets Cc_q reach.

The second stage drives vo2 into a soft clamp (Mc) whose gate comes from a replica of Mp and Mc. When vo1 falls, M6b and Mc turn off together and M7 pulls vo2 to vss, so Mp sources several milliamps. The replica fixes the product of the Mp and Mc currents, and with it the quiescent current, which moves by 6% or less between a 0.8 V and a 1.2 V reference at every corner (design notes). The same product makes the clamp's conductance fall when the buffer sources current, which is why the rows with 100 uA sourced are still open.

## Results

Figures from `signoff run signoff/kindly_load.toml` in the clean-clone run of `.ci/run` (2026-12-24). Every row runs on the extracted netlist of the drawn core (capacitance only) except offset and noise, which the specification gives on the schematic. Each row is held at typical (tt, 1.8 V, 27 C), slow_cold (ss, 1.62 V, -40 C, resistors and capacitors high) and fast_hot (ff, 1.98 V, 85 C, low) unless its corner is named. Worst is the worst figure over every corner and load.

| Row | Limit | Typical | Worst | Where | From | Status |
|---|---|---|---|---|---|---|
| Follower error, 0 to 100 nF (typical) | at most 2 mV | 0.014 mV | 0.014 mV | typical, 100 nF | extracted | met |
| Follower error, 0 to 100 nF | at most 2 mV | 0.014 mV | 0.31 mV | slow_cold, 100 nF | extracted | met |
| Start-up to 4 mV, 1 nF, 1 us and 1 ms ramps | at most 50 us | 29.4 us | 43.1 us | slow_cold, 1 us ramp | extracted | met |
| Open-loop DC gain | at least 85 dB | 98.6 dB | 96.1 dB | fast_hot | extracted | met |
| Phase margin, 0 to 100 nF | at least 45 deg | 49.2 deg | 48.0 deg | fast_hot, 10 nF | extracted | met |
| Gain margin, 0 to 100 nF | at least 8 dB | 15.3 dB | 14.3 dB | slow_cold, 0 pF | extracted | met |
| Offset sigma, 30 samples | at most 1.5 mV | 0.98 mV | 0.99 mV | slow_cold | extracted (a) | met |
| Input noise at 10 kHz (typical only) | at most 100 nV/rtHz | 52.8 nV/rtHz | | | extracted (a) | met |
| Settling, 0.8 to 1.2 V, 100 nF | at most 50 us | 19.6 us | 33.8 us | slow_cold | extracted | met |
| Settling, 1.2 to 0.8 V, 100 nF | at most 50 us | 37.2 us | 44.2 us | slow_cold | extracted | met |
| Quiescent current (typical only) | at most 70 uA | 63.6 uA | | | extracted | met |
| Model against transistors, 500 pF | at most 15% | | | | | open, no model yet |
| Wake-up, logic and flow rows | | | | | | open, not built yet |
| Settling, 100 pF (stretch) | at most 1 us | 1.66 / 1.74 us | 2.43 us | slow_cold, falling | extracted | missed |
| Open-loop DC gain (stretch) | at least 100 dB | 98.6 dB | 96.1 dB | fast_hot | extracted | missed |

The project's own rows, all on the extracted core:

| Row | Limit | Worst | Where | Status |
|---|---|---|---|---|
| vo1 and vo2 ripple, last 2 us of each plateau | at most 5 mV | 0.45 mV | slow_cold, 100 nF | met |
| Cc_miller inner loop, outer loop opened, phase and gain margin | 45 deg, 8 dB | 55.0 deg, 28.7 dB | fast_hot, 0 pF | met |
| Cc_q inner loop, phase and gain margin | 45 deg, 8 dB | no crossing, 17.7 dB | slow_cold, 10 pF | met |
| Phase margin that Cc_q adds to the Cc_miller loop, 10 pF | at least 10 deg | 23.9 deg | fast_hot | met |
| Phase margin that Cc_q adds to the Cc_miller loop, 100 pF | at least 10 deg | 5.7 deg | slow_cold | open |
| Output impedance over the load capacitor's, 10 and 100 pF, no load current | at most 1.41 | 1.32 | slow_cold, 100 pF | met |
| The same with 100 uA sunk / sourced | at most 1.41 | 1.22 / 10.6 | slow_cold, 100 pF | open (sourced) |
| Error from vref, 100 uA stepped on and held 25 us | at most 2 mV | 2.43 mV | slow_cold, 100 nF, sourced | open |
| vout peak-to-peak over the last 5 us of that hold | at most 1 mV | 0.67 mV | slow_cold, 100 nF, sunk | met |
| Follower, 100 uA sunk / sourced, phase margin | at least 45 deg | 47.2 deg / 16.4 deg | 10 nF | open (sourced) |
| Follower, 100 uA sunk / sourced, gain margin | at least 8 dB | 21.6 dB / 1.9 dB | slow_cold, 10 pF sourced | open (sourced) |
| Cc_miller loop, 100 uA sunk / sourced, phase margin | at least 45 deg | 42.1 deg / 30.8 deg | 0 pF sunk / 100 pF sourced | open |
| Cc_q loop, 100 uA sourced, gain margin | at least 8 dB | 7.5 dB | slow_cold, 0 pF | open |
| Smallest vds - vdsat of the signal path | at least 50 mV | 90.8 mV | fast_hot, M4b | met |
| Peak output current into 100 nF, source and sink | at least 2 mA | 3.9 mA | slow_cold, source | met |
| Quiescent current at 0.8 and 1.2 V reference (typical) | at most 70 uA | 65.2 uA | 0.8 V | met |

(a) The specification gives offset and noise on the schematic, but `signoff run` takes every row of the configuration on the extracted core. `make schematic-rows`, part of `make test`, runs both on the schematic with `signoff sim --schematic`: 0.84 mV of offset sigma at worst (slow_cold) and 52.4 nV/rtHz at typical. signoff/pending keeps this as a `tool:` item.

Every open item, with its reason and best figure, is listed in `signoff/pending`, which CI prints. The last line of a run is SIGNOFF OPEN while that list is not empty. Only a last line of SIGNOFF PASS is signed off. The design notes give the attempts behind each open row and the crossing runs.

`.ci/run` takes about 4 minutes on 8 cores, of which the main configuration's run on the extracted core takes 3 (CI aims at 30).

## Ports

| Port | Direction | Range | Notes |
|---|---|---|---|
| vdd | supply | 1.62 to 1.98 V | |
| vss | ground | 0 V | substrate |
| vref | input | 0.8 to 1.2 V | gate of the input pair only |
| vout | output | 0.8 to 1.2 V | 0 to 100 nF to vss, no series resistance needed |
| vsense | input | equal to vout | feedback sense, tied to vout at the pin |

## Layout

The core is drawn by one klayout.db script, layout/kindly_load.py, which reads every device of the six blocks from spice/ and wires them by the netlist's nets. `make layout` writes build/layout/kindly_load_core.gds, and build/layout/kindly_load.gds with the top cell that joins each folding node to its compensation twin with a short metal3 strap.

![kindly_load_core](doc/layout.png)

- Each block sits in one or two rows, from the bias core at the top to the damping resistors at the bottom. Every MOS group has its own tap ring, and a guard ring runs around the whole bias core.
- The input pair, M2 and M4 are ABBA, the M6 mirror is BAB and the seven tail units are interdigitated, each group with dummies at both ends that are tied to its body. The M4 cascodes sit side by side between dummies, one finger each. R2a and R2b are snakes side by side.
- A device has exactly as many fingers as its nf in the netlist, because the kit's models depend on finger width. M1, M2, M3 and M4 carry the finger counts that this layout uses (2, 2, 6 and 2). Splitting the M4 cascodes as well would cost 1.3 dB of DC gain at fast_hot.
- Every res_high_po is one snake, so the extracted netlist has one head pair per resistor, as the schematic does. Its fingers are sized so that Magic extracts exactly the netlist's length.
- A metal1 stub runs from every terminal up to a metal2 track over its row, and metal3 spines left of the rows join a net's tracks across rows. The ports are labelled on the spines at the top edge, each folding node beside its twin.
- The MIM capacitors lie over the rows. Cc_miller and CD are strips as wide as the rows with the netlist's area, and Cc_q, CL and CS5 keep their netlist size. Cc_miller's terminals are ordered so that its bottom plate is on vout. CD and CL have theirs on vss and Cc_q on fold_mirror.

`signoff run signoff/kindly_load_drawn.toml` signs off the drawn core:

| Check | Result |
|---|---|
| DRC, the kit's KLayout deck and Magic's full rules | no violation |
| LVS, Magic and netgen | 60 devices and 9 ports match |
| Extracted wiring capacitance | 4.8 pF in all |
| Quiescent current on the extracted core, typical | 63.6 uA (at most 70) |
| Planted fault, a missing gate via on diode fingers | caught by LVS |
| Core size | 174.6 x 333.2 um (0.058 mm2) |

The main configuration simulates this extracted netlist (capacitance only) for every row but offset and noise, which the specification gives on the schematic. Cc_miller (26 pF) and CD (45 pF) are strips as wide as the rows, so they run on below the transistor rows and set the core's height. A squarer core would stack them side by side over the rows.

## Use

| Command | What it does |
|---|---|
| `make sim` | the main job: the follower from power-up at the typical corner, at all six loads (`signoff sim`) |
| `make layout` | the core's GDS in build/layout, from layout/kindly_load.py |
| `make test` | the tests that CI runs: the pytest tests, the drawn core's `signoff run signoff/kindly_load_drawn.toml`, then `signoff run signoff/kindly_load.toml` whole |
| `make plots` | the datasheet curves in doc/, from the run folders of the last `make test` |
| `make sketch` | the nodal small-signal sketch (kindly_load/sketch.py) at typical, slow_cold and fast_hot, with no load current and with 100 uA sourced or sunk. Its parameters come from an ngspice operating point of the schematic, and the table of margins, crossing frequency and worst closed-loop pole Q at the six loads goes to build/sketch/table.txt. |
| `make crossings` | each block bench once at the crossing corners of the specification's ranges, outside CI. The table goes to build/crossings/table.rst, and `JOBS=2` runs two benches at a time (four at most). |

`.ci/run` installs what is missing (make, patch, a Python venv with numpy, scipy, pytest and matplotlib), prints `signoff/pending` and calls `make test`.

Tools needed:
- `signoff`, the project's sign-off command. It is required, and only its last line of SIGNOFF PASS means signed off.
- ngspice 45 and the SKY130 PDK (sky130A under `$PDK_ROOT`, models from libs.tech/combined).
- Python 3.11 with venv, GNU make and patch.
- KLayout's Python module in the Python that `$PYTHON_EXE` names (default /opt/eda/bin/python3), for the layout script. signoff runs KLayout, Magic and netgen on the layout.

## Layout of the repository

| Path | Contents |
|---|---|
| spice/ | one hand-written subcircuit a block, and the top level kindly_load |
| benches/ | the ngspice testbenches and the Cc_q command bench |
| tools/ | the crossing-corner runner, and the sketch's operating-point script |
| kindly_load/ | the loop-gain measurement (Tian's two-run injection and the margin rules), and the nodal small-signal sketch |
| layout/ | the klayout.db script that draws the core and renders doc/layout.png |
| signoff/ | the configurations of the schematic and the drawn core, the locked limits and the open-item list |
| tests/ | pytest tests, their cases and the planted faults |
| doc/ | datasheet, design notes, design review, the plot script and the layout picture |
