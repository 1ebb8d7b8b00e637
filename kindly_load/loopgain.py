import argparse
import math
import os
import sys
from dataclasses import dataclass

import numpy as np

COLUMNS = 1 + 3 * 2  # frequency, then re and im of v(x), v(y), i(vinj)
MIN_POINTS = 10
MIN_DC_GAIN_DB = 60.0
INJECTED_CURRENT = 1.0  # Iinj ac in the current run
MODES = ("outer", "inner")


class RunError(ValueError):
    def __init__(self, path, fault):
        super().__init__(f"{path}: {fault}")
        self.path = path
        self.fault = fault


@dataclass(frozen=True)
class Run:
    path: str
    frequency: np.ndarray
    vx: np.ndarray
    vy: np.ndarray
    probe_current: np.ndarray  # i(vinj), from y through the source to x


@dataclass(frozen=True)
class LoopGain:
    frequency: np.ndarray
    loop_gain: np.ndarray
    voltage_ratio: np.ndarray
    current_ratio: np.ndarray


@dataclass(frozen=True)
class Crossing:
    frequency: float
    margin: float  # phase margin in degrees or gain margin in dB


@dataclass(frozen=True)
class Margins:
    pm_deg: float | None  # None, as are gm_db and ugf_hz, where failures says why
    gm_db: float | None
    ugf_hz: float | None
    failures: tuple = ()
    notes: tuple = ()
    unity_crossings: tuple = ()
    phase_crossings: tuple = ()


# RUN FILES

def _numbers(fields):
    try:
        return [float(field) for field in fields]
    except ValueError:
        return None


def read_run(path):
    try:
        with open(path, encoding="ascii") as handle:
            lines = handle.read().splitlines()
    except FileNotFoundError:
        raise RunError(path, "no such file") from None
    except UnicodeDecodeError:
        raise RunError(path, "not a text file") from None
    except OSError as error:
        raise RunError(path, f"cannot be read ({error.strerror})") from None

    numbered = [(number, line.split()) for number, line in enumerate(lines, 1) if line.strip()]
    if not numbered:
        raise RunError(path, "file is empty")

    header_number, header = numbered[0]
    if _numbers(header) is not None:
        raise RunError(path, f"line {header_number}: no header of vector names, expected wr_vecnames output")
    if len(header) != COLUMNS:
        raise RunError(path, f"line {header_number}: header has {len(header)} columns, expected {COLUMNS}")
    if header[0] != "frequency":
        fault = f"scale is '{header[0]}', expected an ac sweep over frequency"
        raise RunError(path, f"line {header_number}: {fault}")

    rows = []
    for number, fields in numbered[1:]:
        if len(fields) != COLUMNS:
            raise RunError(path, f"line {number}: {len(fields)} columns, expected {COLUMNS}")
        values = _numbers(fields)
        if values is None:
            raise RunError(path, f"line {number}: not a row of numbers")
        if not all(math.isfinite(value) for value in values):
            raise RunError(path, f"line {number}: value is not finite")
        rows.append(values)

    if len(rows) < MIN_POINTS:
        raise RunError(path, f"{len(rows)} frequency points, need at least {MIN_POINTS}")

    data = np.array(rows)
    frequency = data[:, 0]
    if frequency[0] <= 0:
        raise RunError(path, "frequencies must be positive")
    falls = np.nonzero(np.diff(frequency) <= 0)[0]
    if falls.size:
        line = numbered[falls[0] + 2][0]
        raise RunError(path, f"line {line}: frequency does not rise")

    return Run(
        path=str(path),
        frequency=frequency,
        vx=data[:, 1] + 1j * data[:, 2],
        vy=data[:, 3] + 1j * data[:, 4],
        probe_current=data[:, 5] + 1j * data[:, 6],
    )


# TIAN COMBINATION

def voltage_ratio(run_v):
    with np.errstate(divide="ignore", invalid="ignore"):
        return -run_v.vx / run_v.vy


def current_ratio(run_i):
    current = run_i.probe_current
    with np.errstate(divide="ignore", invalid="ignore"):
        return -(INJECTED_CURRENT + current) / current


def check_runs(run_v, run_i):
    if run_v.frequency.shape != run_i.frequency.shape:
        fault = f"{run_i.frequency.size} frequency points, {run_v.path} has {run_v.frequency.size}"
        raise RunError(run_i.path, fault)
    if not np.allclose(run_i.frequency, run_v.frequency, rtol=1e-7, atol=0):
        index = np.nonzero(~np.isclose(run_i.frequency, run_v.frequency, rtol=1e-7, atol=0))[0][0]
        raise RunError(run_i.path, f"frequency grid differs from {run_v.path} at point {index + 1}")

    # Check each injection in its own data, because swapped runs still parse.
    scale = np.maximum.reduce([np.abs(run_v.vx), np.abs(run_v.vy), np.ones(run_v.vx.size)])
    if np.any(np.abs(run_v.vy - run_v.vx - 1) > 1e-6 * scale):
        raise RunError(run_v.path, "not a voltage-injection run, v(y) - v(x) is not 1")
    scale = np.maximum(np.abs(run_i.vx), np.abs(run_i.vy))
    if np.any(np.abs(run_i.vy - run_i.vx) > 1e-6 * scale + 1e-12):
        raise RunError(run_i.path, "not a current-injection run, v(y) differs from v(x)")


def tian_loop_gain(run_v, run_i):
    """Return ratio T of the loop broken between x and y.

    The two runs follow Tian, Visvanathan, Hantgan and Kundert, "Striving for
    small-signal stability", IEEE Circuits and Devices Magazine, 2001.

    Let the circuit outside the probe draw I_x from node x and I_y from node y,
    with admittances I_x = Y11 V_x + Y12 V_y and I_y = Y21 V_x + Y22 V_y.

    Voltage run. Iinj is open, so I_x + I_y = 0. With y unloaded and x stiff
    the amplifier would give V(x) = -T V(y), hence
    Tv = -V(x)/V(y) = (Y12 + Y22)/(Y11 + Y21).

    Current run. Vinj is a short, so V(x) = V(y). The source takes i(vinj) out
    of y and hands it to x, which also gets the injected current, so
    I_y = -i(vinj) and I_x = 1 + i(vinj), hence
    Ti = I_x/I_y = -(1 + i(vinj))/i(vinj) = (Y11 + Y12)/(Y21 + Y22).

    Middlebrook's 1/(1 + T) = 1/(1 + Tv) + 1/(1 + Ti), which is
    T = (Tv Ti - 1)/(Tv + Ti + 2), reduces to T = (Y12 - Y21)/(Y11 + Y22 + 2 Y21).
    For a stage that sinks gm V(y) from x into a load Yl, with Yin at y, this
    is gm/(Yl + Yin), positive and large at DC for negative feedback.

    The combination is evaluated multiplied through by V(y) i(vinj), because
    i(vinj) all but vanishes when y is a bare gate and Ti then overflows.
    """
    check_runs(run_v, run_i)
    vx, vy = run_v.vx, run_v.vy
    current = run_i.probe_current
    injected = INJECTED_CURRENT
    loop_gain = (vx * (injected + current) - vy * current) / (current * (vy - vx) - vy * injected)
    return LoopGain(
        frequency=run_v.frequency,
        loop_gain=loop_gain,
        voltage_ratio=voltage_ratio(run_v),
        current_ratio=current_ratio(run_i),
    )


# MARGINS

def _interpolate(values, index, fraction):
    return values[index] + fraction * (values[index + 1] - values[index])


def _unity_crossings(gain_db):
    above = gain_db > 0
    for i in np.nonzero(above[:-1] != above[1:])[0]:
        yield i, gain_db[i] / (gain_db[i] - gain_db[i + 1])


def _phase_crossings(phase_deg):
    turns = (phase_deg + 180.0) / 360.0
    bands = np.floor(turns)
    for i in np.nonzero(bands[:-1] != bands[1:])[0]:
        low, high = sorted((bands[i], bands[i + 1]))
        for level in np.arange(low + 1, high + 1):
            yield i, (level - turns[i]) / (turns[i + 1] - turns[i])


def _hz(value):
    return f"{value:.4g} Hz"


def margins(frequency, loop_gain, mode="outer"):
    if mode not in MODES:
        raise ValueError(f"mode must be one of {', '.join(MODES)}, not {mode!r}")

    frequency = np.asarray(frequency, dtype=float)
    loop_gain = np.asarray(loop_gain, dtype=complex)
    log_frequency = np.log10(frequency)
    magnitude = np.maximum(np.abs(loop_gain), np.finfo(float).tiny)
    gain_db = 20.0 * np.log10(magnitude)
    phase_deg = np.degrees(np.unwrap(np.angle(loop_gain)))

    def at(index, fraction):
        return 10.0 ** _interpolate(log_frequency, index, fraction)

    unity = []
    for i, fraction in _unity_crossings(gain_db):
        phase = _interpolate(phase_deg, i, fraction)
        if mode == "outer":
            margin = 180.0 - (-phase) % 360.0
        else:
            margin = 180.0 - abs(180.0 - (180.0 - phase) % 360.0)
        unity.append(Crossing(float(at(i, fraction)), float(margin)))

    phase_crossings = [
        Crossing(float(at(i, fraction)), float(-_interpolate(gain_db, i, fraction)))
        for i, fraction in _phase_crossings(phase_deg)
    ]
    crossings = dict(unity_crossings=tuple(unity), phase_crossings=tuple(phase_crossings))

    # OUTER LOOP RULES
    failures = []
    if mode == "outer":
        if gain_db[0] < MIN_DC_GAIN_DB:
            failures.append(f"|T| is {gain_db[0]:.1f} dB at {_hz(frequency[0])}, "
                            f"under {MIN_DC_GAIN_DB:.0f} dB")
        if not unity:
            failures.append(f"no 0 dB crossing between {_hz(frequency[0])} and {_hz(frequency[-1])}, "
                            f"where |T| runs from {gain_db[0]:.1f} dB to {gain_db[-1]:.1f} dB")
        elif len(unity) > 1:
            places = ", ".join(_hz(crossing.frequency) for crossing in unity)
            failures.append(f"{len(unity)} 0 dB crossings, at {places}")
    if failures:
        return Margins(None, None, None, failures=tuple(failures), **crossings)

    # FIGURES
    notes = []
    if unity:
        pm_deg = min(crossing.margin for crossing in unity)
        ugf_hz = max(crossing.frequency for crossing in unity)
    else:
        peak = int(np.argmax(gain_db))
        pm_deg, ugf_hz = 180.0, 0.0
        notes.append(f"no 0 dB crossing, |T| peaks at {gain_db[peak]:.1f} dB at {_hz(frequency[peak])}")

    if phase_crossings:
        worst = min(phase_crossings, key=lambda crossing: crossing.margin)
        gm_db = worst.margin
        if gm_db < 0:
            notes.append(f"phase crosses -180 degrees at {_hz(worst.frequency)} with |T| above 0 dB, "
                         "the loop is conditionally stable")
    elif mode == "outer":
        gm_db = -gain_db[-1]
        notes.append(f"no -180 degree crossing below {frequency[-1]:.6g} Hz; gain margin is a lower bound")
    else:
        # Take the worse sweep end, since a band-pass loop may reach -180 degrees past either end.
        gm_db = -np.max(gain_db) if not unity else -max(gain_db[0], gain_db[-1])
        notes.append(f"no -180 degree crossing between {_hz(frequency[0])} and {_hz(frequency[-1])}; "
                     "gain margin is a lower bound")

    return Margins(float(pm_deg), float(gm_db), float(ugf_hz), notes=tuple(notes), **crossings)


# COMMAND LINE

def _number(value):
    return f"{value + 0.0:.6g}"


def report(result):
    lines = [f"loop: {note}" for note in result.notes]
    lines.append(f"pm_deg = {_number(result.pm_deg)}")
    lines.append(f"gm_db = {_number(result.gm_db)}")
    lines.append(f"ugf_hz = {_number(result.ugf_hz)}")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m kindly_load.loopgain",
                                     description="Loop margins from the two Tian injection runs.")
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR", "."),
                        help="folder holding the run files (default $SIGNOFF_DIR, else the current folder)")
    parser.add_argument("--voltage-run", default="tian_v.dat", help="file of the voltage-injection run")
    parser.add_argument("--current-run", default="tian_i.dat", help="file of the current-injection run")
    parser.add_argument("--mode", choices=MODES, default="outer",
                        help="outer loop rules, or inner band-pass loop rules")
    args = parser.parse_args(argv)

    try:
        run_v = read_run(os.path.join(args.dir, args.voltage_run))
        run_i = read_run(os.path.join(args.dir, args.current_run))
        gain = tian_loop_gain(run_v, run_i)
    except RunError as error:
        print(f"loopgain: {error}", file=sys.stderr)
        return 2

    result = margins(gain.frequency, gain.loop_gain, args.mode)
    if result.failures:
        for reason in result.failures:
            print(f"loop: no figure for the {args.mode} loop, {reason}", file=sys.stderr)
        return 1

    for line in report(result):
        print(line)
    return 0


if __name__ == "__main__":
    sys.exit(main())
