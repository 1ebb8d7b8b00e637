import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest
from scipy.optimize import brentq

from kindly_load.loopgain import margins, read_run, tian_loop_gain

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "loopgain"

PM_TOLERANCE = 0.01  # deg
GM_TOLERANCE = 0.01  # dB
UGF_TOLERANCE = 1e-4  # relative


# LOOPS

def sweep(first_decade, last_decade, per_decade=100):
    return 10.0 ** (np.arange(first_decade * per_decade, last_decade * per_decade + 1) / per_decade)


def two_pole(frequency):
    s = 1j * np.asarray(frequency)
    return 1e4 / ((1 + s / 1e3) * (1 + s / 20e6))


def three_pole(frequency):
    s = 1j * np.asarray(frequency)
    return 1e4 / ((1 + s / 1e3) * (1 + 2 * 0.35 * s / 40e6 + (s / 40e6) ** 2))


def conditional(frequency):
    s = 1j * np.asarray(frequency)
    return 1e6 * (1 + s / 300) ** 2 / ((1 + s / 10) ** 3 * (1 + s / 1e6))


def band_pass(frequency):
    s = 1j * np.asarray(frequency)
    return 10 * (s / 1e3) / ((1 + s / 1e3) * (1 + s / 1e6) * (1 + s / 3e6) * (1 + s / 10e6))


def weak_band_pass(frequency):
    s = 1j * np.asarray(frequency)
    return 0.5 * (s / 1e3) / ((1 + s / 1e3) * (1 + s / 1e6))


def low_gain(frequency):
    s = 1j * np.asarray(frequency)
    return 300 / ((1 + s / 1e4) * (1 + s / 50e6))


def piecewise(frequency, gain_points, phase_points):
    decade = np.log10(frequency)
    gain_db = np.interp(decade, *zip(*gain_points))
    phase_deg = np.interp(decade, *zip(*phase_points))
    return 10 ** (gain_db / 20) * np.exp(1j * np.radians(phase_deg))


def three_crossings(frequency):
    return piecewise(frequency, [(0, 100), (4.5, -10), (5, 10), (6, -30), (8, -70)], [(0, 0), (8, -160)])


# HAND SOLUTIONS
# Frequencies are in Hz throughout, so s = j f and the 2 pi cancels in every ratio.

def degrees(*angles):
    return math.degrees(sum(angles))


def two_pole_hand():
    # |T| = 1 is a quadratic in f squared
    a = 1 / (1e3 * 20e6) ** 2
    b = 1 / 1e3 ** 2 + 1 / 20e6 ** 2
    c = 1 - 1e4 ** 2
    ugf = math.sqrt((-b + math.sqrt(b * b - 4 * a * c)) / (2 * a))
    pm = 180 - degrees(math.atan(ugf / 1e3), math.atan(ugf / 20e6))
    return pm, -20 * math.log10(abs(two_pole(1e9))), ugf


def three_pole_phase(f):
    pair = math.atan2(2 * 0.35 * f / 40e6, 1 - (f / 40e6) ** 2)
    return -degrees(math.atan(f / 1e3), pair)


def three_pole_hand():
    ugf = brentq(lambda f: abs(three_pole(f)) - 1, 1e5, 1e9, xtol=1e-6)
    f180 = brentq(lambda f: three_pole_phase(f) + 180, 1e5, 1e9, xtol=1e-6)
    return 180 + three_pole_phase(ugf), -20 * math.log10(abs(three_pole(f180))), ugf


def conditional_phase(f):
    return degrees(2 * math.atan(f / 300), -3 * math.atan(f / 10), -math.atan(f / 1e6))


def conditional_hand():
    dip = brentq(lambda f: conditional_phase(f) + 180, 10, 60, xtol=1e-9)
    rise = brentq(lambda f: conditional_phase(f) + 180, 60, 1e3, xtol=1e-9)
    ugf = brentq(lambda f: abs(conditional(f)) - 1, 1e3, 1e6, xtol=1e-6)
    gm = min(-20 * math.log10(abs(conditional(f))) for f in (dip, rise))
    return 180 + conditional_phase(ugf), gm, ugf


def band_pass_phase(f):
    return degrees(math.pi / 2, *(-math.atan(f / pole) for pole in (1e3, 1e6, 3e6, 10e6)))


def band_pass_hand():
    low = brentq(lambda f: abs(band_pass(f)) - 1, 1, 1e3, xtol=1e-9)
    high = brentq(lambda f: abs(band_pass(f)) - 1, 1e6, 1e8, xtol=1e-6)
    f180 = brentq(lambda f: band_pass_phase(f) + 180, 1e6, 1e9, xtol=1e-6)
    pm = min(180 - abs(band_pass_phase(f)) for f in (low, high))
    return pm, -20 * math.log10(abs(band_pass(f180))), high


def weak_band_pass_hand():
    # the peak is at the geometric mean of the poles, 0.5 r / (1 + r) with r = 1000
    return 180.0, -20 * math.log10(0.5 * 1000 / 1001), 0.0


TWO_POLE = (65.536495, 73.981137, 9.1017972e6)
THREE_POLE = (78.792620, 8.9433126, 10.541178e6)
CONDITIONAL = (86.426413, -99.955966, 11118.500)
BAND_PASS = (18.972536, 5.6083232, 4.7337915e6)
WEAK_BAND_PASS = (180.0, 6.0292815, 0.0)

# Unmeasurable loops. 20 log 300 is 49.5 dB, the two-pole loop falls from 80 dB to 20 dB by 1 MHz,
# and the piecewise gain crosses 0 dB at 10^(4.5 * 10/11), 10^4.75 and 10^5.25 Hz.
NO_CROSSING = "no 0 dB crossing between 10 Hz and 1e+06 Hz, where |T| runs from 80.0 dB to 20.0 dB"
THREE_CROSSINGS = "3 0 dB crossings, at 1.233e+04 Hz, 5.623e+04 Hz, 1.778e+05 Hz"
LOW_GAIN = "|T| is 49.5 dB at 10 Hz, under 60 dB"

KNOWN = {
    "two_pole": (two_pole, sweep(1, 9), "outer", two_pole_hand, TWO_POLE),
    "three_pole": (three_pole, sweep(1, 9), "outer", three_pole_hand, THREE_POLE),
    "conditional": (conditional, sweep(0, 9), "outer", conditional_hand, CONDITIONAL),
    "band_pass": (band_pass, sweep(0, 9), "inner", band_pass_hand, BAND_PASS),
    "weak_band_pass": (weak_band_pass, sweep(0, 9), "inner", weak_band_pass_hand, WEAK_BAND_PASS),
}


def assert_figures(result, expected):
    pm, gm, ugf = expected
    assert result.pm_deg == pytest.approx(pm, abs=PM_TOLERANCE)
    assert result.gm_db == pytest.approx(gm, abs=GM_TOLERANCE)
    assert result.ugf_hz == pytest.approx(ugf, rel=UGF_TOLERANCE)


@pytest.mark.parametrize("name", KNOWN)
def test_hand_solution_matches_typed_figures(name):
    *_, hand, expected = KNOWN[name]
    assert hand() == pytest.approx(expected, rel=1e-6)


@pytest.mark.parametrize("name", KNOWN)
def test_margins_of_synthetic_loop(name):
    loop, frequency, mode, _, expected = KNOWN[name]
    result = margins(frequency, loop(frequency), mode)
    assert not result.failures
    assert_figures(result, expected)


# NODAL ANALYSIS
# Node y feeds the sensing gate n through rs, n has rin and cin to ground, a
# transconductance sinks gm V(n) from x, x has rl and cl to ground, and rf with
# cf bridges the break. Unknowns are V(x), V(y), V(n) and i(vinj).

NETWORK = dict(rs=2e3, rin=50e3, cin=1e-12, rl=5e3, cl=2e-12, rf=200e3, cf=0.2e-12)


def solve_network(frequency, gm, vinj=0.0, iinj=0.0, source_broken=False):
    s = 2j * np.pi * np.asarray(frequency)
    ys = np.full_like(s, 1 / NETWORK["rs"])
    yin = 1 / NETWORK["rin"] + s * NETWORK["cin"]
    yl = 1 / NETWORK["rl"] + s * NETWORK["cl"]
    yf = 1 / NETWORK["rf"] + s * NETWORK["cf"]
    gm = np.broadcast_to(np.asarray(gm, dtype=complex), s.shape)
    zero = np.zeros_like(s)
    one = zero + 1

    # A broken source is driven by a unit control voltage instead of V(n).
    sensed = zero if source_broken else gm
    driven = gm if source_broken else zero
    matrix = np.stack([
        np.stack([yl + yf, -yf, sensed, -one], -1),
        np.stack([-yf, yf + ys, -ys, one], -1),
        np.stack([zero, -ys, ys + yin, zero], -1),
        np.stack([-one, one, zero, zero], -1),
    ], -2)
    rhs = np.stack([iinj - driven, zero, zero, vinj + zero], -1)
    return np.linalg.solve(matrix, rhs[..., None])[..., 0].T


def return_ratio(frequency, gm):
    _, _, vn, _ = solve_network(frequency, gm, source_broken=True)
    return -vn


def write_run(path, frequency, vx, vy, current):
    names = ["frequency"] + [name for name in ("v(vout)", "v(vsense)", "i(vinj)") for _ in range(2)]
    columns = [frequency, vx.real, vx.imag, vy.real, vy.imag, current.real, current.imag]
    lines = [" " + "".join(f"{name:<16}" for name in names)]
    lines += ["".join(f"{value: .8e} " for value in row) for row in zip(*columns)]
    path.write_text("\n".join(lines) + "\n")


def synthesise_runs(folder, loop, frequency, voltage_name="tian_v.dat", current_name="tian_i.dat"):
    # Scale gm per frequency so that its Bode return ratio is the wanted loop.
    gm = loop(frequency) / return_ratio(frequency, 1.0)
    vx, vy, _, current = solve_network(frequency, gm, vinj=1.0)
    write_run(folder / voltage_name, frequency, vx, vy, current)
    vx, vy, _, current = solve_network(frequency, gm, iinj=1.0)
    write_run(folder / current_name, frequency, vx, vy, current)
    return folder / voltage_name, folder / current_name


def tian_from_files(folder, loop, frequency):
    voltage_path, current_path = synthesise_runs(folder, loop, frequency)
    return tian_loop_gain(read_run(voltage_path), read_run(current_path))


def test_tian_returns_bode_return_ratio(tmp_path):
    frequency = sweep(1, 9)
    gain = tian_from_files(tmp_path, three_pole, frequency)
    target = three_pole(frequency)
    assert np.allclose(gain.loop_gain, target, rtol=1e-5, atol=0)

    # each run alone is loaded by the far side of the break
    for ratio in (gain.voltage_ratio, gain.current_ratio):
        assert np.max(np.abs(ratio / target - 1)) > 0.3


def test_constant_gm_return_ratio_matches_tian(tmp_path):
    frequency = sweep(3, 9)
    gm = 0.02
    gain = tian_from_files(tmp_path, lambda f: return_ratio(f, gm), frequency)
    assert gain.loop_gain.real[0] > 0
    assert np.allclose(gain.loop_gain, return_ratio(frequency, gm), rtol=1e-5, atol=0)


@pytest.mark.parametrize("name", KNOWN)
def test_margins_through_tian(tmp_path, name):
    loop, frequency, mode, _, expected = KNOWN[name]
    gain = tian_from_files(tmp_path, loop, frequency)
    assert_figures(margins(gain.frequency, gain.loop_gain, mode), expected)


MISTAKES = {
    "voltage ratio alone": lambda tv, ti: tv,
    "current ratio alone": lambda tv, ti: ti,
    "voltage ratio sign flipped": lambda tv, ti: (-tv * ti - 1) / (-tv + ti + 2),
    "probe current reversed": lambda tv, ti: (tv * (-ti - 2) - 1) / (tv - ti),
    "return ratio negated": lambda tv, ti: -(tv * ti - 1) / (tv + ti + 2),
    "one in place of two": lambda tv, ti: (tv * ti - 1) / (tv + ti + 1),
    "denominator doubled": lambda tv, ti: (tv * ti - 1) / (2 * (tv + ti + 2)),
}


@pytest.mark.parametrize("mistake", MISTAKES)
def test_wrong_combination_misses(tmp_path, mistake):
    frequency = sweep(1, 9)
    gain = tian_from_files(tmp_path, three_pole, frequency)
    result = margins(frequency, MISTAKES[mistake](gain.voltage_ratio, gain.current_ratio))
    pm, gm, ugf = THREE_POLE
    missed = (
        bool(result.failures)
        or abs(result.pm_deg - pm) > 20 * PM_TOLERANCE
        or abs(result.gm_db - gm) > 20 * GM_TOLERANCE
        or abs(result.ugf_hz / ugf - 1) > 20 * UGF_TOLERANCE
    )
    assert missed


# NGSPICE RUNS
# linear_follower.cir holds the probe in the orientation of the real deck, and
# its two runs were written by ngspice.

def follower_return_ratio(frequency):
    s = 2j * np.pi * np.asarray(frequency)
    gate = 1 / (1 / 1e6 + s * 2e-12)
    middle = 1 / (1 / 1e6 + s * 159e-12)
    input_side = 1 / (1e3 + gate)
    output_side = 1 / 2e3 + s * 8e-12
    return 1e-3 * 5e-3 * middle * gate / ((1e3 + gate) * (output_side + input_side))


def follower_phase(f):
    factors = (
        1 + 2j * math.pi * f * 1e6 * 159e-12,
        1 + 1e3 * (1 / 1e6 + 2j * math.pi * f * 2e-12),
        1 / 2e3 + 2j * math.pi * f * 8e-12 + 1 / (1e3 + 1 / (1 / 1e6 + 2j * math.pi * f * 2e-12)),
    )
    return -math.degrees(sum(np.angle(factor) for factor in factors))


def follower_hand():
    ugf = brentq(lambda f: abs(follower_return_ratio(f)) - 1, 1e5, 1e9, xtol=1e-6)
    f180 = brentq(lambda f: follower_phase(f) + 180, 1e6, 1e9, xtol=1e-6)
    return 180 + follower_phase(ugf), -20 * math.log10(abs(follower_return_ratio(f180))), ugf


FOLLOWER = (42.914047, 20.806929, 7.2802646e6)


def test_follower_hand_solution():
    assert follower_hand() == pytest.approx(FOLLOWER, rel=1e-6)


def test_ngspice_runs_give_return_ratio():
    gain = tian_loop_gain(read_run(CASES / "tian_v.dat"), read_run(CASES / "tian_i.dat"))
    target = follower_return_ratio(gain.frequency)
    assert np.allclose(gain.loop_gain, target, rtol=1e-4, atol=0)
    assert np.max(np.abs(gain.voltage_ratio / target - 1)) > 0.1


# COMMAND LINE

def run_cli(*args, cwd=ROOT, env=None):
    environment = dict(os.environ, PYTHONPATH=str(ROOT))
    environment.pop("SIGNOFF_DIR", None)
    environment.update(env or {})
    return subprocess.run([sys.executable, "-m", "kindly_load.loopgain", *args], cwd=cwd, env=environment,
                          capture_output=True, text=True)


def figures(stdout):
    values = {}
    for line in stdout.splitlines():
        if line.startswith("loop: "):
            assert "=" not in line
            continue
        name, equals, number = line.split(" ")
        assert equals == "="
        values[name] = float(number)
    assert list(values) == ["pm_deg", "gm_db", "ugf_hz"]
    return values


def test_cli_on_ngspice_runs():
    completed = run_cli("--dir", str(CASES))
    assert completed.returncode == 0, completed.stderr
    values = figures(completed.stdout)
    assert values["pm_deg"] == pytest.approx(FOLLOWER[0], abs=0.02)
    assert values["gm_db"] == pytest.approx(FOLLOWER[1], abs=0.02)
    assert values["ugf_hz"] == pytest.approx(FOLLOWER[2], rel=1e-3)


def test_cli_reads_signoff_dir(tmp_path):
    completed = run_cli(cwd=tmp_path, env={"SIGNOFF_DIR": str(CASES)})
    assert completed.returncode == 0, completed.stderr
    assert completed.stdout == run_cli("--dir", str(CASES)).stdout


def test_cli_inner_mode_with_named_runs(tmp_path):
    synthesise_runs(tmp_path, band_pass, sweep(0, 9), "inner_v.dat", "inner_i.dat")
    completed = run_cli("--dir", str(tmp_path), "--voltage-run", "inner_v.dat",
                        "--current-run", "inner_i.dat", "--mode", "inner")
    assert completed.returncode == 0, completed.stderr
    values = figures(completed.stdout)
    assert values["pm_deg"] == pytest.approx(BAND_PASS[0], abs=PM_TOLERANCE)
    assert values["gm_db"] == pytest.approx(BAND_PASS[1], abs=GM_TOLERANCE)
    assert values["ugf_hz"] == pytest.approx(BAND_PASS[2], rel=UGF_TOLERANCE)


UNMEASURABLE = {
    "no crossing": (two_pole, sweep(1, 6), [NO_CROSSING]),
    "three crossings": (three_crossings, sweep(0, 8), [THREE_CROSSINGS]),
    "low gain": (low_gain, sweep(1, 9), [LOW_GAIN]),
    "low gain and no crossing": (low_gain, sweep(7, 9), [
        "|T| is -10.6 dB at 1e+07 Hz, under 60 dB",
        "no 0 dB crossing between 1e+07 Hz and 1e+09 Hz, where |T| runs from -10.6 dB to -76.5 dB",
    ]),
}


@pytest.mark.parametrize("name", UNMEASURABLE)
def test_cli_gives_no_figure_for_unmeasurable_loop(tmp_path, name):
    loop, frequency, reasons = UNMEASURABLE[name]
    synthesise_runs(tmp_path, loop, frequency)
    completed = run_cli("--dir", str(tmp_path))
    assert completed.returncode == 1
    assert completed.stdout == ""
    for figure in ("pm_deg =", "gm_db =", "ugf_hz ="):
        assert figure not in completed.stderr
    assert completed.stderr.splitlines() == [f"loop: no figure for the outer loop, {reason}" for reason in reasons]


def test_cli_states_lower_bound(tmp_path):
    synthesise_runs(tmp_path, two_pole, sweep(1, 9))
    completed = run_cli("--dir", str(tmp_path))
    assert "loop: no -180 degree crossing below 1e+09 Hz; gain margin is a lower bound" in completed.stdout
    assert figures(completed.stdout)["gm_db"] == pytest.approx(TWO_POLE[1], abs=GM_TOLERANCE)


def garble(text):
    lines = text.splitlines()
    lines[5] = lines[5].replace("e", "x", 2)
    return "\n".join(lines)


def drop_column(text):
    return "\n".join(line.rsplit(None, 1)[0] for line in text.splitlines())


def drop_header(text):
    return text.split("\n", 1)[1]


def shorten(text):
    return "\n".join(text.splitlines()[:9])


def reverse_two_rows(text):
    lines = text.splitlines()
    lines[3], lines[4] = lines[4], lines[3]
    return "\n".join(lines)


BAD_FILES = {
    "missing": ("tian_v.dat", None, "no such file"),
    "without header": ("tian_v.dat", drop_header, "line 1: no header of vector names"),
    "empty": ("tian_i.dat", lambda text: "", "file is empty"),
    "garbled": ("tian_v.dat", garble, "line 6: not a row of numbers"),
    "short of a column": ("tian_i.dat", drop_column, "header has 6 columns, expected 7"),
    "too few points": ("tian_v.dat", shorten, "8 frequency points, need at least 10"),
    "falling frequency": ("tian_i.dat", reverse_two_rows, "line 5: frequency does not rise"),
}


@pytest.mark.parametrize("fault", BAD_FILES)
def test_cli_rejects_bad_file(tmp_path, fault):
    name, damage, message = BAD_FILES[fault]
    synthesise_runs(tmp_path, two_pole, sweep(1, 9))
    path = tmp_path / name
    if damage is None:
        path.unlink()
    else:
        path.write_text(damage(path.read_text()))
    completed = run_cli("--dir", str(tmp_path))
    assert completed.returncode == 2
    assert completed.stdout == ""
    assert completed.stderr.count("\n") == 1
    assert str(path) in completed.stderr
    assert message in completed.stderr


def test_cli_rejects_grid_mismatch(tmp_path):
    synthesise_runs(tmp_path, two_pole, sweep(1, 9), current_name="unused.dat")
    synthesise_runs(tmp_path, two_pole, sweep(1, 9, 50), voltage_name="unused.dat")
    completed = run_cli("--dir", str(tmp_path))
    assert completed.returncode == 2
    assert completed.stdout == ""
    expected = f"{tmp_path / 'tian_i.dat'}: 401 frequency points, {tmp_path / 'tian_v.dat'} has 801"
    assert expected in completed.stderr


def test_cli_rejects_shifted_grid(tmp_path):
    synthesise_runs(tmp_path, two_pole, sweep(1, 9), current_name="unused.dat")
    synthesise_runs(tmp_path, two_pole, sweep(1, 9) * 1.01, voltage_name="unused.dat")
    completed = run_cli("--dir", str(tmp_path))
    assert completed.returncode == 2
    assert "tian_i.dat: frequency grid differs from" in completed.stderr


def test_cli_rejects_swapped_runs(tmp_path):
    synthesise_runs(tmp_path, two_pole, sweep(1, 9))
    completed = run_cli("--dir", str(tmp_path), "--voltage-run", "tian_i.dat", "--current-run", "tian_v.dat")
    assert completed.returncode == 2
    assert "tian_i.dat: not a voltage-injection run" in completed.stderr


# FAILING FIGURES

def assert_failing(result, *reasons):
    assert (result.pm_deg, result.gm_db, result.ugf_hz) == (None, None, None)
    assert result.failures == reasons
    assert result.notes == ()


def test_three_crossings_fail():
    frequency = sweep(0, 8)
    result = margins(frequency, three_crossings(frequency))
    decades = [round(math.log10(crossing.frequency), 4) for crossing in result.unity_crossings]
    assert decades == [4.0909, 4.75, 5.25]
    assert_failing(result, THREE_CROSSINGS)


def test_no_crossing_fails():
    assert_failing(margins(sweep(1, 6), two_pole(sweep(1, 6))), NO_CROSSING)


def test_low_gain_fails():
    assert_failing(margins(sweep(1, 9), low_gain(sweep(1, 9))), LOW_GAIN)


def test_low_gain_without_crossing_gives_both_reasons():
    _, frequency, reasons = UNMEASURABLE["low gain and no crossing"]
    assert_failing(margins(frequency, low_gain(frequency)), *reasons)


def test_conditionally_stable_gain_margin_fails():
    frequency = sweep(0, 9)
    result = margins(frequency, conditional(frequency))
    assert result.gm_db < 0
    assert [round(crossing.frequency, 2) for crossing in result.phase_crossings] == [19.16, 268.28]
    assert any("conditionally stable" in note for note in result.notes)


def test_crossing_below_minus_180_gives_negative_phase_margin():
    frequency = sweep(0, 8)
    loop = piecewise(frequency, [(0, 100), (5, 0), (8, -60)], [(0, 0), (5, -200), (8, -250)])
    result = margins(frequency, loop)
    assert result.pm_deg == pytest.approx(-20, abs=1e-6)
    assert result.gm_db == pytest.approx(-10, abs=1e-6)
    assert result.ugf_hz == pytest.approx(1e5, rel=1e-9)


# WORST CROSSING

GAIN_FALLING = [(0, 100), (5, 0), (8, -60)]
GAIN_RISING_AFTER_DIP = [(0, 100), (5, 0), (6, -20), (7, -10), (8, -40)]
PHASE_TWICE_BELOW = [(0, 0), (4, -90), (5, -120), (6, -200), (6.5, -160), (7, -200), (8, -250)]


@pytest.mark.parametrize("gain_points, expected", [
    (GAIN_FALLING, [15, 25, 35]),
    (GAIN_RISING_AFTER_DIP, [15, 17.5, 12.5]),
])
def test_gain_margin_is_worst_crossing(gain_points, expected):
    frequency = sweep(0, 8)
    result = margins(frequency, piecewise(frequency, gain_points, PHASE_TWICE_BELOW))
    assert [crossing.margin for crossing in result.phase_crossings] == pytest.approx(expected, abs=1e-6)
    assert result.gm_db == pytest.approx(min(expected), abs=1e-6)
    assert result.pm_deg == pytest.approx(60, abs=1e-6)


INNER_GAIN = [(0, -40), (3, 20), (6, 20), (8, -20)]


@pytest.mark.parametrize("phase_points, expected", [
    ([(0, 170), (2, 160), (7, -100), (8, -120)], [20, 80]),
    ([(0, 150), (2, 120), (7, -150), (8, -170)], [60, 30]),
])
def test_inner_phase_margin_is_worst_crossing(phase_points, expected):
    frequency = sweep(0, 8)
    result = margins(frequency, piecewise(frequency, INNER_GAIN, phase_points), "inner")
    assert [crossing.margin for crossing in result.unity_crossings] == pytest.approx(expected, abs=1e-6)
    assert result.pm_deg == pytest.approx(min(expected), abs=1e-6)
    assert result.ugf_hz == pytest.approx(1e7, rel=1e-9)
    assert result.gm_db == pytest.approx(20, abs=1e-6)
    assert any("lower bound" in note for note in result.notes)


def test_inner_mode_without_crossing_is_lower_bound():
    result = margins(sweep(0, 9), weak_band_pass(sweep(0, 9)), "inner")
    assert not result.failures
    assert result.notes == (
        "no 0 dB crossing, |T| peaks at -6.0 dB at 3.162e+04 Hz",
        "no -180 degree crossing between 1 Hz and 1e+09 Hz; gain margin is a lower bound",
    )


def test_unknown_mode_is_refused():
    with pytest.raises(ValueError):
        margins(sweep(1, 9), two_pole(sweep(1, 9)), "middle")
