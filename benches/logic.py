import os
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from kindly_load.command import CommandBench  # noqa: E402

RTL = ROOT / "rtl" / "kindly_load_ctrl.sv"
RESET_TEST = ROOT / "tests" / "logic" / "reset_test.sv"
MODEL = ROOT / "model" / "kindly_load.va"
WAVES = "logic.dat"
TIMEOUT = 600  # s, the mixed run takes well under a minute

# OPERATING POINT
VDD = 1.8  # V
VREF = 1.0  # V
CLOAD = 1e-9  # F
VOS = -1.5e-3  # V, model offset, so that the trim has something to correct
TRIM_STEP = 0.25e-3  # V per code
CLOCK = 100e-9  # s
BIAS_CYCLES = 40
EDGE = 2e-9  # s, rise and fall of every logic source and bridge

# LIMITS
TRIM_TOLERANCE = 0.5 * TRIM_STEP  # V, on the move of vout - vref against code * TRIM_STEP
EDGE_TOLERANCE = 10e-9  # s, on every sequencer delay; the bridges sample the clock at analog time points
WAKE_ERROR = 4e-3  # V
# The discharge switch takes vout down with a time constant near 10 us at 1 nF, so 40 us into the
# last reset vout is within 2% of vss.
DISCHARGED = 0.05  # V, vout at the end of the last reset

# STIMULUS
# Inputs move half a clock after the rising edge at k * CLOCK + 1 ns.
PINS_CODE = 6
SERIAL_CODE = -9
RELEASE_1 = 2.05e-6
UNTRIMMED = (140e-6, 150e-6)
SHIFT = 150.05e-6
SHIFTING = (SHIFT, SHIFT + 6.25 * CLOCK)  # the code reaches the DAC a clock after trim_shift falls
SERIAL = (240e-6, 250e-6)
RESET_2 = 250.05e-6
RELEASE_2 = 254.05e-6
PINS = (390e-6, 400e-6)
POWER_DOWN = 400.05e-6
WAKE = 420.05e-6
AWAKE = (470e-6, 480e-6)
RESET_3 = 480.05e-6
STOP = 520e-6
RESET_WINDOWS = ((0.5e-6, 2.0e-6), (251e-6, 254e-6), (481e-6, STOP))

OUTPUTS = ["en_bias", "en_out"] + [f"trim{bit}" for bit in range(5, -1, -1)]  # in the order of the RTL's ports
COLUMNS = ["time", "vout", "vref", "pd"] + OUTPUTS

BENCH = CommandBench("logic")
fail = BENCH.fail


class LogicError(Exception):
    pass


@dataclass
class Check:
    name: str
    passed: bool
    detail: str


# CODES

def code_bits(code):
    """Trim bits trim5..trim0 of a signed code: trim5 is the sign, trim4..trim0 the magnitude."""
    if not -31 <= code <= 31:
        raise LogicError(f"trim code {code} is out of range")
    magnitude = abs(code)
    return [1 if code < 0 else 0] + [(magnitude >> bit) & 1 for bit in range(4, -1, -1)]


def bits_code(bits):
    """Signed code of trim bits given as trim5..trim0."""
    if len(bits) != 6 or any(bit not in (0, 1) for bit in bits):
        raise LogicError(f"not six trim bits: {bits}")
    magnitude = sum(bit << (4 - index) for index, bit in enumerate(bits[1:]))
    return -magnitude if bits[0] else magnitude


# DECK

def pwl(initial, changes):
    points = [(0.0, initial)]
    level = initial
    for time, value in sorted(changes):
        points += [(time, level), (time + EDGE, value)]
        level = value
    return "pwl(" + " ".join(f"{time:.9g} {value:.6g}" for time, value in points) + ")"


def stimulus():
    """Each logic input as its initial level and its changes in time."""
    pins = [VDD * bit for bit in code_bits(PINS_CODE)]
    serial = [VDD * bit for bit in code_bits(SERIAL_CODE)]
    sources = {
        "rst_n": (0.0, [(RELEASE_1, VDD), (RESET_2, 0.0), (RELEASE_2, VDD), (RESET_3, 0.0)]),
        "pd": (0.0, [(POWER_DOWN, VDD), (WAKE, 0.0)]),
        "trim_shift": (0.0, [(SHIFT, VDD), (SHIFT + 6 * CLOCK, 0.0)]),
        "trim_sdi": (0.0, [(SHIFT + index * CLOCK, level) for index, level in enumerate(serial)]
                     + [(SHIFT + 6 * CLOCK, 0.0)]),
    }
    for index, level in enumerate(pins):
        sources[f"pin{5 - index}"] = (0.0, [(RESET_2, level)])
    return sources


def deck(vvp):
    sources = "\n".join(
        f"V{name} {name}_source 0 {pwl(initial, changes)}\nR{name} {name}_source {name} 1k\nC{name} {name} 0 20f"
        for name, (initial, changes) in stimulus().items())
    outputs = "\n".join(f"R{name} {name}_digital_analog {name} 1k\nC{name} {name} 0 50f" for name in OUTPUTS)
    digital_outputs = " ".join(f"{name}_d" for name in OUTPUTS)
    bridged = " ".join(f"{name}_digital_analog" for name in OUTPUTS)
    trims = " ".join(f"trim{bit}" for bit in range(6))
    saved = " ".join(f"v({name})" for name in COLUMNS[1:])
    inputs = ["clk", "rst_n", "pd"] + [f"pin{bit}" for bit in range(5, -1, -1)] + ["trim_shift", "trim_sdi"]
    digital_inputs = " ".join(f"{name}_d" for name in inputs)
    return f"""* kindly_load trim and power-down logic around the buffer model
.model buffer kindly_load_model vos={VOS} trim_step={TRIM_STEP}

* SUPPLY AND REFERENCE
Vsupply supply 0 {VDD}
Rsupply supply vdd 1
Vref ref 0 {VREF}
Rref ref vref 5k

* CLOCK AND LOGIC INPUTS
Vclk clk_source 0 pulse(0 {VDD} 0 {EDGE} {EDGE} {CLOCK / 2 - EDGE:.6g} {CLOCK})
Rclk clk_source clk 1k
Cclk clk 0 20f
{sources}

* LOGIC
* One threshold for both levels, because an unknown between two thresholds reads as a second clock edge.
.model to_logic adc_bridge in_low={VDD / 2} in_high={VDD / 2} rise_delay=100p fall_delay=100p
.model logic d_cosim simulation="ivlng" sim_args=["{vvp}"] delay=1n
.model from_logic dac_bridge out_low=0 out_high={VDD} out_undef={VDD / 2} input_load=1f t_rise={EDGE} t_fall={EDGE}
Ainputs [{" ".join(inputs)}] [{digital_inputs}] to_logic
Alogic [{digital_inputs}] [{digital_outputs}] logic
Aoutputs [{digital_outputs}] [{bridged}] from_logic
{outputs}

* BUFFER MODEL
Nbuffer vdd 0 vref vout vout en_bias en_out {trims} buffer
Cload vout 0 {CLOAD}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
* The model's vq follower is a stiff loop that bias_on switches, and trapezoidal steps ring on
* it until the time step collapses near the first power-down, so this run integrates with Gear.
option method=gear
tran 10n {STOP}
wrdata {WAVES} {saved}
.endc
.end
"""


# WAVEFORMS

def read_waves(text):
    lines = [line.split() for line in text.splitlines() if line.strip()]
    if not lines:
        raise LogicError("no waveform data")
    header = lines[0]
    expected = ["time"] + [f"v({name})" for name in COLUMNS[1:]]
    if header != expected:
        raise LogicError(f"columns {header}, expected {expected}")
    try:
        data = np.array([[float(value) for value in line] for line in lines[1:]])
    except ValueError as error:
        raise LogicError(f"unreadable value: {error}") from None
    if data.ndim != 2 or data.shape[0] < 2 or data.shape[1] != len(COLUMNS):
        raise LogicError("the waveform table is short or ragged")
    if not np.all(np.isfinite(data)):
        raise LogicError("the waveforms hold a value that is not finite")
    if np.any(np.diff(data[:, 0]) < 0):
        raise LogicError("time runs backwards")
    return {name: data[:, index] for index, name in enumerate(COLUMNS)}


def crossing(time, values, level, rising, after):
    """First time after `after` at which values cross level in the given direction, or None."""
    above = values > level
    for index in range(1, len(time)):
        if time[index] <= after or above[index] == above[index - 1] or above[index] != rising:
            continue
        fraction = (level - values[index - 1]) / (values[index] - values[index - 1])
        crossed = time[index - 1] + fraction * (time[index] - time[index - 1])
        if crossed > after:
            return crossed
    return None


def window(waves, name, span):
    start, stop = span
    mask = (waves["time"] >= start) & (waves["time"] <= stop)
    if mask.sum() < 2:
        raise LogicError(f"fewer than two points of {name} from {start * 1e6:.4g} to {stop * 1e6:.4g} us")
    return waves[name][mask]


def level(waves, name, span):
    """1 or 0 when the signal stays above or below half the supply throughout span, else None."""
    values = window(waves, name, span)
    if np.all(values > VDD / 2):
        return 1
    if np.all(values < VDD / 2):
        return 0
    return None


def error(waves, span):
    return float(np.mean(window(waves, "vout", span) - window(waves, "vref", span)))


# CHECKS

def trim_code(waves, span):
    """The code at the model's trim pins, or None when a pin moves in span."""
    bits = [level(waves, f"trim{bit}", span) for bit in range(5, -1, -1)]
    return None if None in bits else bits_code(bits)


def check_trim(waves, name, span, expected, reference):
    """The code at the model's pins, and the move of vout - vref from reference that it makes."""
    code = trim_code(waves, span)
    enabled = [level(waves, "en_bias", span), level(waves, "en_out", span)]
    checks = []
    if code is None:
        checks.append(Check(f"{name}, trim pins", False, "a trim pin moves in the window"))
        return checks
    checks.append(Check(f"{name}, trim pins", code == expected, f"code {code:+d}, expected {expected:+d}"))
    checks.append(Check(f"{name}, buffer on", enabled == [1, 1], f"en_bias, en_out {enabled}"))
    move = error(waves, span) - reference
    target = expected * TRIM_STEP
    checks.append(Check(f"{name}, vout - vref", abs(move - target) <= TRIM_TOLERANCE,
                        f"moved {move * 1e3:+.4f} mV, expected {target * 1e3:+.4f} mV "
                        f"within {TRIM_TOLERANCE * 1e3:.4f} mV"))
    return checks


def check_trim_held(waves, name, span, expected):
    """The DAC keeps its code while a serial load shifts through the shadow register."""
    code = trim_code(waves, span)
    if code is None:
        return [Check(f"{name}, code held", False, "a trim pin moves while the load shifts")]
    return [Check(f"{name}, code held", code == expected, f"code {code:+d} while shifting, expected {expected:+d}")]


def check_power_down(waves, start):
    time = waves["time"]
    pd = crossing(time, waves["pd"], VDD / 2, True, start)
    if pd is None:
        return [Check("power-down", False, "pd never rises")]
    out = crossing(time, waves["en_out"], VDD / 2, False, pd)
    bias = crossing(time, waves["en_bias"], VDD / 2, False, pd)
    if out is None or bias is None:
        return [Check("power-down", False, f"en_out falls at {out}, en_bias at {bias}")]
    return [
        Check("power-down, en_out cleared first", out < bias,
              f"en_out falls {out * 1e6:.4f} us, en_bias {bias * 1e6:.4f} us"),
        Check("power-down, en_out at the next clock", 0 < out - pd <= CLOCK + EDGE_TOLERANCE,
              f"{(out - pd) * 1e9:.1f} ns after pd"),
        Check("power-down, en_bias one clock later", abs(bias - out - CLOCK) <= EDGE_TOLERANCE,
              f"{(bias - out) * 1e9:.1f} ns after en_out"),
    ]


def check_wake_up(waves, start):
    time = waves["time"]
    pd = crossing(time, waves["pd"], VDD / 2, False, start)
    if pd is None:
        return [Check("wake-up", False, "pd never falls")]
    bias = crossing(time, waves["en_bias"], VDD / 2, True, pd)
    out = crossing(time, waves["en_out"], VDD / 2, True, pd)
    if out is None or bias is None:
        return [Check("wake-up", False, f"en_bias rises at {bias}, en_out at {out}")]
    delay = BIAS_CYCLES * CLOCK
    return [
        Check("wake-up, en_bias set first", bias < out,
              f"en_bias rises {bias * 1e6:.4f} us, en_out {out * 1e6:.4f} us"),
        Check("wake-up, en_bias at the next clock", 0 < bias - pd <= CLOCK + EDGE_TOLERANCE,
              f"{(bias - pd) * 1e9:.1f} ns after pd"),
        Check("wake-up, en_out BIAS_CYCLES later", abs(out - bias - delay) <= EDGE_TOLERANCE,
              f"{(out - bias) * 1e6:.4f} us after en_bias, expected {delay * 1e6:.4f} us"),
    ]


def check_settled(waves, span):
    deviation = np.max(np.abs(window(waves, "vout", span) - window(waves, "vref", span)))
    return [Check("wake-up, vout within 4 mV of vref", deviation <= WAKE_ERROR,
                  f"{deviation * 1e3:.4f} mV at most from {span[0] * 1e6:.4g} to {span[1] * 1e6:.4g} us")]


def check_reset(waves, span):
    levels = {name: level(waves, name, span) for name in OUTPUTS}
    wrong = [name for name, value in levels.items() if value != 0]
    return [Check(f"reset from {span[0] * 1e6:.4g} us", not wrong,
                  "every output low" if not wrong else "not low: " + ", ".join(wrong))]


def check_discharged(waves):
    final = float(waves["vout"][-1])
    return [Check("reset, vout discharged", final <= DISCHARGED, f"vout {final * 1e3:.2f} mV at the end")]


def run_checks(waves):
    if waves["time"][-1] < STOP * (1 - 1e-6):
        raise LogicError(f"the run stopped at {waves['time'][-1] * 1e6:.4g} us of {STOP * 1e6:.4g} us")
    untrimmed = error(waves, UNTRIMMED)
    checks = []
    for span in RESET_WINDOWS:
        checks += check_reset(waves, span)
    checks += check_trim(waves, "untrimmed", UNTRIMMED, 0, VOS)
    checks += check_trim_held(waves, "serial shift", SHIFTING, 0)
    checks += check_trim(waves, "serial shift", SERIAL, SERIAL_CODE, untrimmed)
    checks += check_trim(waves, "pins at reset release", PINS, PINS_CODE, untrimmed)
    checks += check_power_down(waves, POWER_DOWN - CLOCK)
    checks += check_wake_up(waves, WAKE - CLOCK)
    checks += check_settled(waves, AWAKE)
    checks += check_discharged(waves)
    return checks


# RESET TEST

def read_unknowns(text):
    found = re.findall(r"^reset_unknowns = (\d+)\s*$", text, re.MULTILINE)
    if len(found) != 1:
        raise LogicError("the reset test printed no single reset_unknowns")
    return int(found[0])


def run(command, folder, log):
    return BENCH.run(command, folder / log, TIMEOUT, folder)


if __name__ == "__main__":
    folder = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "logic").resolve()
    folder.mkdir(parents=True, exist_ok=True)
    for name in (WAVES, "reset_test.vvp", "kindly_load_ctrl.vvp", "kindly_load.osdi"):
        (folder / name).unlink(missing_ok=True)
    if not MODEL.is_file():
        fail(f"{MODEL} is missing")

    # RESET TEST IN ICARUS
    run(["iverilog", "-g2012", "-o", "reset_test.vvp", str(RESET_TEST), str(RTL)], folder, "reset_compile.log")
    try:
        unknowns = read_unknowns(run(["vvp", "-n", "reset_test.vvp"], folder, "reset_test.log"))
    except LogicError as problem:
        fail(f"{folder / 'reset_test.log'}: {problem}")

    # MIXED RUN
    run(["iverilog", "-g2012", "-o", "kindly_load_ctrl.vvp", str(RTL)], folder, "cosim_compile.log")
    run(["openvaf", str(MODEL), "-o", "kindly_load.osdi"], folder, "model_compile.log")
    (folder / ".spiceinit").write_text("set num_threads=1\nosdi kindly_load.osdi\n")
    (folder / "run.sp").write_text(deck("kindly_load_ctrl.vvp"))
    log = run(["ngspice", "-b", "run.sp"], folder, "run.log")
    if re.search(r"^\s*error\b", log, re.IGNORECASE | re.MULTILINE):
        fail(f"ngspice reported an error, see {folder / 'run.log'}")
    try:
        checks = run_checks(read_waves((folder / WAVES).read_text()))
    except (LogicError, OSError) as problem:
        fail(f"{folder / WAVES}: {problem}")

    # RESULTS
    lines = [f"{'pass' if check.passed else 'FAIL'}  {check.name}: {check.detail}" for check in checks]
    (folder / "checks.txt").write_text("\n".join(lines) + "\n")
    print("\n".join(f"logic: {line}" for line in lines))
    print(f"failures = {sum(not check.passed for check in checks)}")
    print(f"reset_unknowns = {unknowns}")
