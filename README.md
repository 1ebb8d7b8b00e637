# kindly-load

kindly-load is a reference buffer for SKY130 power-management chips. It copies a 0.8 to 1.2 V reference onto a pin and stays stable with any decoupling capacitor from none to 100 nF, with no series resistance. It is a three-stage class-AB unity-gain follower with hybrid cascode compensation: a folded-cascode first stage, a non-inverting current-mirror second stage and a push-pull output stage with a feedforward transconductor. The supply is 1.62 to 1.98 V over -40 to 85 C.

## Block diagram

```
                 +------------------------------- Cc_miller 32.8 pF --------------------+
                 v                                                                       |
 vref ---> (+) input_stage --- vo1 --+--> Mq (source vq) --> Mnd:M7 = 1:4 --> vo2 (Md diode)
 vsense -> (-)  fold_out             |                                        |          |
                fold_mirror <--------|------------------------- Cc_q 2.2 pF --+          |
                   M4 mirror         |                          Mp = 8 Md ----+--> vout -+
                   (lvt, ~7 MHz)     +--> Mn (feedforward) -------------------+
                                     +--> RD 240 k + CD 52 pF to vss  (heavy load)
                                     +--> RL 14 k + CL 1 pF to vss    (light load)

 vq = Vgs(Mnr) + Vsg(Mqr), held by a folded flipped-voltage follower (Ms, Cs 0.5 pF, Cv 4 pF)
 bias_core (beta multiplier, 1.25 uA) --> cascode_bias --> vbn, vbn_cas, vbp, vbp_cas (vss-referenced)
 vsense is tied to vout at the pin.
```

Stage 2 is a current mirror driven from vo1 through a PMOS. Mq feeds the diode Mnd, M7 copies it 4:1 into vo2, and vo2 is loaded only by the diode Md, which Mp copies 8:1. vo2's conductance therefore follows the Mp current, and the transconductance seen from vo1 stays near gmf + gm3 from 1 mA sunk to 1 mA sourced instead of growing with the stage-2 gain. The class-AB current is set by a replica: Vsg(Mq) + Vgs(Mn) equals Vgs(Mnr) + Vsg(Mqr), so at idle Mn runs near 12 bias units and Mq near half a unit, and the product of the Mn and Mp currents is held while the buffer sources or sinks.

Cc_q sets the Q of the light-load pair. Its current reaches vo1 through fold_mirror and the M4 mirror, which is nfet_01v8_lvt so that its pole sits near 7 MHz with less flicker noise than the plain device would give. RD-CD makes vo1 resistive at the 1 to 100 nF crossings, and RL-CL damps vo1 at 30 to 60 MHz. vbp_cas is a bias current across a resistor to vss, so the folding nodes do not follow vdd into Cc_miller.

## Results

Figures from `signoff run signoff/kindly_load.toml` in the clean-clone run of `.ci/run` at commit 7b46230 (2026-12-24), with an empty HOME. Every row runs on the extracted netlist of the drawn core (capacitance only). Offset and noise also run on the schematic (`make schematic-rows`, same run), as the specification gives them. Each row is held at typical (tt, 1.8 V, 27 C), slow_cold (ss, 1.62 V, -40 C, resistors and capacitors high) and fast_hot (ff, 1.98 V, 85 C, low) unless its corner is named.

| Row | Limit | Typical | Worst | Where | From | Status |
|---|---|---|---|---|---|---|
| Follower error, 0 to 100 nF (typical) | at most 2 mV | 0.015 mV | 0.015 mV | typical, 100 nF | extracted | met |
| Follower error, 0 to 100 nF | at most 2 mV | 0.015 mV | 0.30 mV | slow_cold, 100 nF | extracted | met |
| Start-up to 4 mV, 1 nF | at most 50 us | 29.4 us | 42.7 us | slow_cold, 1 us ramp | extracted | met |
| Open-loop DC gain | at least 85 dB | 98.6 dB | 96.1 dB | fast_hot | extracted | met |
| Phase margin, 0 to 100 nF | at least 45 deg | 50.7 deg | 48.2 deg | slow_cold, 100 nF | extracted | met |
| Gain margin, 0 to 100 nF | at least 8 dB | 15.3 dB | 14.2 dB | slow_cold, 0 pF | extracted | met |
| Offset sigma, 30 samples | at most 1.5 mV | 1.02 mV | 1.04 mV | slow_cold | extracted (a) | met |
| Input noise at 10 kHz (typical) | at most 100 nV/rtHz | 56.8 nV/rtHz | | | extracted (a) | met |
| Settling, 0.8 to 1.2 V, 100 nF | at most 50 us | 19.7 us | 33.6 us | slow_cold | extracted | met |
| Settling, 1.2 to 0.8 V, 100 nF | at most 50 us | 38.8 us | 46.0 us | slow_cold | extracted | met |
| Quiescent current (typical) | at most 70 uA | 64.2 uA | | | extracted | met |
| Model against transistors, UGF at 500 pF | at most 15% | 3.4% | 4.2% | fast_hot | model and extracted | met |
| Wake-up to 4 mV, 1 nF | at most 50 us | 32.9 us | 40.1 us | slow_cold | extracted, logic in d_cosim | met |
| Logic bench failures / reset unknowns | 0 | 0 / 0 | | | model, Icarus | met |
| Flow violations / setup / hold slack | 0, 0 ns, 0 ns | 0, 76.0 ns, 0.21 ns | | slow and fast Liberty | OpenROAD | met |
| Settling, 100 pF (stretch) | at most 1 us | 2.18 / 2.27 us | 3.18 us | slow_cold, falling | extracted | missed |
| Open-loop DC gain (stretch) | at least 100 dB | 98.6 dB | 96.1 dB | fast_hot | extracted | missed |

The project's own rows, on the extracted core unless named:

| Row | Limit | Worst | Where | Status |
|---|---|---|---|---|
| vo1 and vo2 ripple, last 2 us of each plateau | at most 5 mV | 0.45 mV | slow_cold, 100 nF | met |
| Cc_miller inner loop, phase and gain margin | 45 deg, 8 dB | 53.8 deg, 32.8 dB | fast_hot, 0 pF | met |
| Cc_q inner loop, gain margin | at least 8 dB | 17.6 dB | slow_cold, 10 pF | met |
| Phase margin that Cc_q adds, 10 / 100 pF | at least 10 deg | 23.9 / 4.5 deg | fast_hot / slow_cold | open at 100 pF |
| Phase margin at 2.3, 3.4 and 5 nF | at least 45 deg | 48.2 deg | typical, 5 nF | met |
| Output impedance over the load capacitor's, no load current | at most 1.41 | 1.36 | slow_cold, 100 pF | met |
| The same with 100 uA sourced | at most 1.41 | 14.0 | slow_cold, 100 pF | open |
| Load step, error after 25 us / ripple | 2 mV / 1 mV | 2.36 / 1.29 mV | slow_cold, sourced | open |
| Follower and inner loops with 100 uA sourced or sunk | 45 deg, 8 dB | see signoff/pending | slow_cold | open |
| Smallest vds - vdsat of the signal path | at least 50 mV | 90.8 mV | fast_hot | met |
| Peak output current into 100 nF | at least 2 mA | 3.9 mA | slow_cold, source | met |
| Quiescent current at 0.8 and 1.2 V reference (typical) | at most 70 uA | 65.7 uA | 0.8 V | met |
| Supply current in power-down | at most 1000 nA | 864 nA | fast_hot | met |
| Trimmed offset, 30 samples | at most 0.3 mV | 0.128 mV | fast_hot | met |
| Trim range each way, 30 samples | at least 4 mV | 5.67 mV | slow_cold | met |
| Load regulation, 100 uA sourced / sunk, 30 samples | at most 250 uV | 180 / 94 uV | fast_hot / slow_cold | met |
| Line regulation, 1.62 to 1.98 V, 30 samples | at most 100 uV | 84 uV | fast_hot | met |
| Temperature drift, -40 to 85 C, 30 samples | at most 250 uV | 215 uV | fast_hot | met |
| Model against transistors, 10 pF gain margin | at most 2 dB | 0.51 dB | slow_cold | met |
| Model's phase margin at 500 pF | at least 45 deg | 65.3 deg | slow_cold | met |

(a) `signoff run` takes every row on the extracted core. `make schematic-rows` runs offset and noise on the schematic: 0.73 mV of offset sigma at worst (slow_cold) and 56.2 nV/rtHz at typical. signoff/pending keeps this as a `tool:` item.

Every open item, with its reason and best figure, is in `signoff/pending`, which CI prints, and the design notes give the attempts behind each. The run ends SIGNOFF OPEN while that list is not empty; only a last line of SIGNOFF PASS is signed off. The three planted faults (swapped folding nodes, a halved Miller capacitor, a sequencer that releases the output first) are each caught. `.ci/run` took about 16 minutes on the shared 8 cores (CI aims at 30).

### Release run

`signoff run signoff/kindly_load.toml --release`, run once in the clone of that CI run, ended SIGNOFF FAIL (exit 1): a release allows no open item, and the nine project rows listed in signoff/pending (cq_damping at 100 pF and the rows with 100 uA of load current) failed, with the same figures as the CI run. Every locked row, the model, wake-up, logic and flow rows, and the three faults passed. No release is cut while those rows stand.

## Ports

The analog core (kindly_load_core, the drawn cell):

| Port | Direction | Range | Notes |
|---|---|---|---|
| vdd | supply | 1.62 to 1.98 V | |
| vss | ground | 0 V | substrate |
| vref | input | 0.8 to 1.2 V | gate of the input pair only |
| vout | output | 0.8 to 1.2 V | 0 to 100 nF to vss, no series resistance needed; pulled to vss through about 4.5 kOhm in power-down |
| vsense | input | equal to vout | feedback sense, tied to vout at the pin |
| en_bias, en_out | input | 1.8 V logic | both high to run; both low is power-down, set by the control logic |
| trim0 to trim5 | input | 1.8 V logic | offset trim, trim5 the sign, a positive code raises vout |
| fold_out_comp, fold_mirror_comp | internal | | tied to fold_out and fold_mirror at the top level |

The control logic (rtl/kindly_load_ctrl.sv) takes clk (10 MHz), rst_n, pd, trim_pins[5:0], trim_shift and trim_sdi, and drives en_bias, en_out and trim[5:0]. pd, trim_shift and trim_sdi must come from logic on the same clock. The five-port kindly_load that the benches use ties both enables to vdd and every trim bit to vss.

## Layout

The core is drawn by one klayout.db script, layout/kindly_load.py, which reads every device of the eight blocks from spice/ and wires them by the netlist's nets. `make layout` writes build/layout/kindly_load_core.gds, and build/layout/kindly_load.gds with the top cell that joins each folding node to its compensation twin with a short metal3 strap.

![kindly_load_core](doc/layout.png)

- Each block sits in one or two rows, from the bias core at the top to the damping resistors at the bottom. Every MOS group has its own tap ring, and a guard ring runs around the whole bias core.
- The input pair, M2 and M4 are ABBA, Mq sits among Mqr's fingers (BBA repeated), Mnd sits between M7's fingers, and the nine tail units are interdigitated, each group with dummies at both ends that are tied to its body. The M4 cascodes sit side by side between dummies, one finger each. R2a and R2b are snakes side by side.
- A device has exactly as many fingers as its nf in the netlist, because the kit's models depend on finger width. M1, M2, M3 and M4 carry the finger counts that this layout uses (2, 2, 6 and 2). Splitting the M4 cascodes as well would cost 1.3 dB of DC gain at fast_hot.
- Every res_high_po is one snake, so the extracted netlist has one head pair per resistor, as the schematic does. Its fingers are sized so that Magic extracts exactly the netlist's length.
- A metal1 stub runs from every terminal up to a metal2 track over its row, and metal3 spines left of the rows join a net's tracks across rows. The ports are labelled on the spines at the top edge, each folding node beside its twin.
- The MIM capacitors lie over the rows. Cc_miller and CD are strips as wide as the rows with the netlist's area, and Cc_q, CL, Cv and Cs keep their netlist size. Cc_miller's terminals are ordered so that its bottom plate is on vout. CD, CL and Cv have theirs on vss, Cs on vdd and Cc_q on fold_mirror.

`signoff run signoff/kindly_load_drawn.toml` signs off the drawn core (same CI run):

| Check | Result |
|---|---|
| DRC, the kit's KLayout deck and Magic's full rules | no violation |
| LVS, Magic and netgen | 114 devices and 17 ports match |
| Extracted wiring capacitance | 6.1 pF in all |
| Quiescent current on the extracted core, typical | 64.2 uA (at most 70) |
| Planted fault, a missing gate via on diode fingers | caught by LVS |
| Core size | 184.5 x 354.7 um (0.065 mm2) |

The main configuration simulates this extracted netlist (capacitance only) for every row but offset and noise, which the specification gives on the schematic. Cc_miller (26 pF) and CD (45 pF) are strips as wide as the rows, so they run on below the transistor rows and set the core's height. A squarer core would stack them side by side over the rows.

## Use

| Command | What it does |
|---|---|
| `make sim` | the main job: builds the layout, then runs the follower from power-up at the typical corner, at all six loads, on the extracted core (`signoff sim`) |
| `make layout` | the core's GDS in build/layout, from layout/kindly_load.py |
| `make model` | compiles the Verilog-A model with OpenVAF into build/model |
| `make cosim` | compiles the control logic for ngspice's d_cosim (Icarus) into build/cosim |
| `make test` | what CI runs: the pytest tests, `signoff run signoff/kindly_load_drawn.toml`, `signoff run signoff/kindly_load.toml` whole, and the schematic rows |
| `make logic`, `make flow` | the logic's bench and reset test, and its OpenROAD flow, on their own |
| `make sweep` | the model, fitted at 1 mA and 100 uA sunk, none, and 100 uA and 1 mA sourced, at 60 loads from 0 to 100 nF at each corner beside the extracted core's six at the same currents (build/sweep/margins.csv, doc/loop_margins.png), outside CI |
| `make plots` | the datasheet's step, loop-gain and supply-rejection curves in doc/, from the run folders of the last `signoff run` (it runs `make signoff` first when there are none) |
| `make sketch` | the nodal small-signal sketch from schematic operating points (build/sketch/table.txt) |
| `make crossings` | each block bench once at the crossing corners of the specification's ranges, outside CI (build/crossings/table.rst) |
| `make load-sweep` | the follower's margins on the extracted core at six loads and thirteen DC load currents from 1 mA sunk to 1 mA sourced at each corner, outside CI (build/load_sweep/margins.csv) |

`.ci/run` installs what is missing (make, patch, a Python venv with numpy, scipy, pytest and matplotlib), checks the tools below, prints `signoff/pending`, runs `make sim` on its clean checkout to show that the main job works from nothing, and then calls `make test`.

Tools needed:
- `signoff`, the project's sign-off command. It is required, and only its last line of SIGNOFF PASS means signed off.
- ngspice 45 and the SKY130 PDK (sky130A under `$PDK_ROOT`, models from libs.tech/combined, sky130_fd_sc_hd for the logic).
- OpenVAF for the model, Icarus Verilog for the logic's runs, Yosys and OpenROAD with OpenROAD-flow-scripts under `$FLOW_HOME` for the logic's flow.
- Python 3.11 with venv, GNU make and patch.
- KLayout's Python module in the Python that `$PYTHON_EXE` names (default /opt/eda/bin/python3), for the layout script. signoff runs KLayout, Magic and netgen on the layout.

## Layout of the repository

| Path | Contents |
|---|---|
| spice/ | one hand-written subcircuit a block, and the top levels kindly_load and kindly_load_core |
| benches/ | the ngspice testbenches and the command benches (model, trim search, logic, flow, Cc_q, headroom) |
| model/ | the Verilog-A model |
| rtl/ | the trim register and power-down sequencer |
| flow/ | the OpenROAD flow's configuration, constraints and timing script for the logic |
| tools/ | the crossing-corner runner, the sketch's operating-point script, the model sweep and the trim sweep |
| kindly_load/ | the loop-gain measurement, the nodal sketch, the model fit, the trim search and the shared command-bench code |
| layout/ | the klayout.db script that draws the core and renders doc/layout.png |
| signoff/ | the configurations of the core and the drawn core, the locked limits and the open-item list |
| tests/ | pytest tests, the logic's reset test, their cases and the planted faults |
| doc/ | datasheet, design notes, design review, the plot script and the plots |
