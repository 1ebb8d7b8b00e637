# kindly-load

kindly-load is a reference buffer for SKY130 power-management chips. It copies a 0.8 to 1.2 V reference onto a pin and stays stable with any decoupling capacitor from none to 100 nF, with no series resistance. It is a three-stage class-AB unity-gain follower with hybrid cascode compensation: a folded-cascode first stage, a non-inverting current-mirror second stage and a push-pull output stage with a feedforward transconductor. The supply is 1.62 to 1.98 V over -40 to 85 C.

## Block diagram

```
                 +------------------------------- Cc_miller 32.8 pF --------------------+
                 v                                                                       |
 vref ---> (+) input_stage --- vo1 --+--> Mq (source vq) --> Mnd:M7 = 1:4 --> vo2 (Md diode)
 vsense -> (-)  fold_out             |                                        |          |
                fold_mirror <--------|------ 4.5 k ------------ Cc_q 1.5 pF --+          |
                   M4 mirror         |                          Mp = 8 Md ----+--> vout -+
                   (lvt, ~7 MHz)     +--> Mn (feedforward) -------------------+--> 60 pF to vss (in the core)
                                     +--> RD 240 k + CD 52 pF to vss  (heavy load)
                                     +--> RL 14 k + CL 1 pF to vss    (light load)

 vq = Vgs(Mnr) + Vsg(Mqr), held by a folded flipped-voltage follower (Ms, Miller Cs 2 pF with Rz 35 k, Cv 4 pF)
 bias_core (beta multiplier, 1.25 uA) --> cascode_bias --> vbn, vbn_cas, vbp, vbp_cas
 vsense is tied to vout at the pin.
```

Stage 2 is a current mirror driven from vo1 through a PMOS. Mq feeds the diode Mnd, M7 copies it 4:1 into vo2, and vo2 is loaded only by the diode Md, which Mp copies 8:1. vo2's conductance therefore follows the Mp current, and the transconductance seen from vo1 stays near gmf + gm3 from 1 mA sunk to 1 mA sourced instead of growing with the stage-2 gain. The class-AB current is set by a replica: Vsg(Mq) + Vgs(Mn) equals Vgs(Mnr) + Vsg(Mqr), so at idle Mn runs near 12 bias units and Mq near half a unit, and the product of the Mn and Mp currents is held while the buffer sources or sinks.

Cc_q sets the Q of the light-load pair. Its current reaches vo1 through a 4.5 kOhm resistor, fold_mirror and the M4 mirror, which is nfet_01v8_lvt so that its pole sits near 7 MHz with less flicker noise than the plain device would give. The resistor keeps the Cc_q loop's gain margin when Mq carries a sourced load. RD-CD makes vo1 resistive at the 1 to 100 nF crossings, and RL-CL damps vo1 at 30 to 60 MHz. A 60 pF capacitor from vout to vss inside the core keeps the Cc_miller inner loop's crossing below the fold pole when the buffer sources 1 mA into a small load, so the pin never carries less than 57 to 70 pF over the corners (63 pF at typical, the model bench's fit in the sign-off run).

## Results

Figures from `signoff run signoff/kindly_load.toml` of commit 639436e (2026-12-25), called the sign-off run. Every row runs on the extracted netlist of the drawn core (capacitance only) at typical (tt, 1.8 V, 27 C), slow_cold (ss, 1.62 V, -40 C, resistors and capacitors high), fast_hot (ff, 1.98 V, 85 C, low) and slow_hot (ss, 1.62 V, 85 C, high), unless its corner is named. Offset and noise also run on the schematic (`make schematic-rows`), as the specification gives them; the schematic figures below are from the clean-clone CI run of commit df1c03f, which has the same circuit.

| Row | Limit | Worst | Where | Status |
|---|---|---|---|---|
| Follower error, 0 to 100 nF (typical) | at most 2 mV | 0.012 mV | typical | met |
| Follower error, 0 to 100 nF | at most 2 mV | 0.078 mV | slow_cold | met |
| Start-up to 4 mV, 1 nF | at most 50 us | 45.6 us | slow_cold | met |
| Open-loop DC gain | at least 85 dB | 101.1 dB | slow_hot | met |
| Phase margin, 0 to 100 nF | at least 45 deg | 48.6 deg | fast_hot, 10 nF | met |
| Gain margin, 0 to 100 nF | at least 8 dB | 12.2 dB | fast_hot, 0 pF | met |
| Offset sigma, 30 samples | at most 1.5 mV | 0.86 mV (extracted), 0.63 mV (schematic) | fast_hot | met |
| Input noise at 10 kHz (typical) | at most 100 nV/rtHz | 54.4 nV/rtHz (extracted), 53.5 (schematic) | typical | met |
| Settling, 0.8 to 1.2 V, 100 nF | at most 50 us | 43.2 us | slow_hot | met |
| Settling, 1.2 to 0.8 V, 100 nF | at most 50 us | 40.5 us | slow_hot | met |
| Quiescent current (typical, no mismatch) | at most 70 uA | 66.8 uA | typical | met |
| Model against transistors, UGF at 500 pF | at most 15% | 5.3% | fast_hot | met |
| Wake-up to 4 mV, 1 nF | at most 50 us | 46.4 us | slow_cold | met |
| Logic bench failures / reset unknowns | 0 | 0 / 0 | model, Icarus | met |
| Flow violations / setup / hold slack | 0, 0 ns, 0 ns | 0, 75.3 ns, 0.23 ns | slow and fast Liberty | met |
| Settling, 100 pF (stretch) | at most 1 us | 3.32 us | slow_cold, falling | missed |
| Open-loop DC gain (stretch) | at least 100 dB | 101.1 dB | slow_hot | met |

The project's own rows:

| Row | Limit | Worst | Where | Status |
|---|---|---|---|---|
| Cc_miller inner loop, no load current | 45 deg, 8 dB | 52.9 deg, 62.7 dB | fast_hot | met |
| Phase margin that Cc_q adds, 10 / 100 pF | at least 10 deg | 9.41 deg | slow_cold, 100 pF | open |
| Phase margin at 2.3, 3.4 and 5 nF | at least 45 deg | 48.7 deg | fast_hot | met |
| Phase / gain margin, five mismatch samples at 10 pF and 10 nF | 45 deg, 8 dB | 47.8 deg, 12.2 dB | fast_hot | met |
| Follower, 1 mA and 100 uA sourced and sunk | 45 deg, 8 dB | one crossing at every point; 37.0 deg, 10.1 dB; 6 of 96 points under 45 deg | slow_cold 100 nF 1 mA sourced; slow_cold 0 pF 100 uA sunk | phase margin open, gain margin met |
| Inner loops with load current | 45 deg, 8 dB | Cc_miller 42.7 deg and 14.6 dB, Cc_q 86.1 deg and 12.3 dB | slow_cold 100 pF 100 uA sunk | Cc_miller phase margin open, the rest met |
| Load step, error after 20 to 25 us / ripple | 2 mV / 1 mV | 4.1 to 6.8 mV and up to 2.04 mV with 1 mA either way; 100 uA met; no ringing | slow_hot 100 nF 1 mA sunk | open |
| Output impedance over the capacitor's, 10 and 100 pF | at most 1.41 | 1.34 (1.61 to 2.29 against the pin's whole capacitance, design run) | slow_cold 100 pF 100 uA sunk | met as written |
| Supply rejection at 10 kHz, 10 pF and 100 nF | at least 40 dB | 29.3 dB | slow_cold, 100 nF | open |
| Smallest vds - vdsat of the signal path | at least 50 mV | 111.3 mV | fast_hot | met |
| Peak output current into 100 nF, source / sink | at least 2 mA | 2.42 / 3.49 mA | slow_hot | met |
| Quiescent current at 0.8 and 1.2 V reference (typical, no mismatch) | at most 70 uA | 67.6 uA | 0.8 V | met |
| Supply current in power-down (no mismatch) | at most 1000 nA | 980 nA | fast_hot | met |
| Trimmed offset, 30 samples | at most 0.3 mV | 0.108 mV | fast_hot | met |
| Trim range each way, 30 samples | at least 4 mV | 4.66 mV | slow_cold | met |
| Load regulation, 100 uA sourced / sunk, 30 samples | at most 250 uV | 59 / 50 uV | fast_hot / slow_cold | met |
| Line regulation, 1.62 to 1.98 V, 30 samples | at most 100 uV | 73 uV | fast_hot | met |
| Temperature drift, -40 to 85 C, 30 samples | at most 250 uV | 255 uV (one sample) | fast_hot | open |
| Model against transistors, 10 pF gain margin | at most 2 dB | 1.53 dB | fast_hot | met |
| Model's phase margin at 500 pF | at least 45 deg | 79.0 deg | slow_cold | met |
| Model against transistors, 10 nF with 1 mA sourced | at most 5 deg | 2.3 deg | slow_cold | met |

The 30-sample figures moved again with the fourth circuit (offset sigma from 0.72 to 0.86 mV, temperature drift from 191 to 255 uV) although its DC path is unchanged: each added device shifts ngspice's sequence of random draws, so each sample is a different part. One drift sample now stands over its row (signoff/pending).

Every open item, with its reason and best figure, is in `signoff/pending`, which CI prints, and the design notes give the attempts behind each. The run ends SIGNOFF OPEN while that list is not empty; only a last line of SIGNOFF PASS is signed off. The three planted faults (swapped folding nodes, a halved Miller capacitor, a sequencer that releases the output first) are each caught. `.ci/run` on a clean clone of commit d2b37bd (the circuit of 639436e) with `../shared` beside it and an empty HOME ended with exit 0 in 1461 s (24 minutes), against the 30 minutes CI aims at; an earlier clean-clone run of df1c03f took 1686 s with `make crossings` sharing the machine. Its `signoff run` gave every figure of the sign-off run above to the last digit and ended SIGNOFF OPEN with only the rows of signoff/pending open; `signoff run signoff/kindly_load_drawn.toml` ended SIGNOFF PASS, and the three planted faults were caught. The commits after it change only the README, the datasheet and the design notes.

### Release run

`signoff run signoff/kindly_load.toml --release -j 5`, on the third circuit (commit 73825f1, 2026-12-25), ended SIGNOFF FAIL (exit 1) after 32 minutes, with other runs sharing the machine: a release allows no open item. It failed exactly the ten rows that signoff/pending then listed (the load-current rows, zout_peaking and psrr_10k) and passed the other 40 rows, the lock and all three planted faults. The earlier release run at ef51d56 had also failed the trim range at slow_cold, the logic bench and two planted faults, which were mended before this one. No release run has been made of the fourth circuit, and no release is cut while the rows in signoff/pending stand.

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
- The MIM capacitors lie over the rows. Cc_miller, the 60 pF output capacitor and CD are strips as wide as the rows with the netlist's area, and Cc_q, CL, Cv and Cs keep their netlist size. Cc_miller's terminals are ordered so that its bottom plate is on vout. The output capacitor, CD, CL and Cv have theirs on vss, Cs on vq_z (the node between it and Rz) and Cc_q on nq (the node between it and its resistor).

`signoff run signoff/kindly_load_drawn.toml` signs off the drawn core (run of commit 639436e, 2026-12-25):

| Check | Result |
|---|---|
| DRC, the kit's KLayout deck and Magic's full rules | no violation |
| LVS, Magic and netgen | 127 devices and 17 ports match |
| Extracted wiring capacitance | 9.9 pF in all |
| Quiescent current on the extracted core, typical, no mismatch | 66.8 uA (at most 70) |
| Planted fault, a missing gate via on diode fingers | caught by LVS |
| Core size | 196.5 x 637.8 um (0.125 mm2) |

The main configuration simulates this extracted netlist (capacitance only) for every row but offset and noise, which the specification gives on the schematic. Cc_miller (32.8 pF), the output capacitor (60 pF) and CD (52 pF) are strips as wide as the rows, so they run on below the transistor rows and set the core's height.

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
| `make follower-loop` | the vq follower's own loop, opened at the Ms gate, on the extracted core at 80 points of load, load current and corner, outside CI (build/follower_loop) |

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
