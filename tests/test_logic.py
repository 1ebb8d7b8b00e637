import importlib.util
import re
import subprocess
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
SPEC = importlib.util.spec_from_file_location("logic_bench", ROOT / "benches" / "logic.py")
logic = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(logic)

VDD = logic.VDD


def waves(stop=10e-6, points=10001, **signals):
    """Waveforms on a uniform grid, every output low unless given as a function of time."""
    time = np.linspace(0, stop, points)
    table = {"time": time, "vout": np.full(points, 1.0), "vref": np.full(points, 1.0), "pd": np.zeros(points)}
    for name in logic.OUTPUTS:
        table[name] = np.zeros(points)
    for name, shape in signals.items():
        table[name] = shape(time)
    return table


def step(at, rising=True):
    return lambda time: np.where(time >= at, VDD, 0.0) if rising else np.where(time >= at, 0.0, VDD)


def failed(checks):
    return [check.name for check in checks if not check.passed]


# CODES

def test_codes_have_the_sign_on_trim5_and_the_lsb_on_trim0():
    assert logic.code_bits(6) == [0, 0, 0, 1, 1, 0]
    assert logic.code_bits(-9) == [1, 0, 1, 0, 0, 1]
    assert logic.bits_code([0, 1, 1, 0, 0, 0]) == 24
    for code in (-31, -9, -1, 0, 1, 6, 31):
        assert logic.bits_code(logic.code_bits(code)) == code


def test_codes_out_of_range_are_refused():
    with pytest.raises(logic.LogicError):
        logic.code_bits(32)
    with pytest.raises(logic.LogicError):
        logic.bits_code([0, 1, 0])


def test_pwl_holds_each_level_until_its_edge():
    assert logic.pwl(0.0, [(1e-6, 1.8)]) == f"pwl(0 0 1e-06 0 {1e-6 + logic.EDGE:.9g} 1.8)"


def test_stimulus_shifts_the_serial_code_msb_first():
    initial, changes = logic.stimulus()["trim_sdi"]
    levels = [level for time, level in sorted(changes)][:6]
    assert levels == [VDD * bit for bit in logic.code_bits(logic.SERIAL_CODE)]


# WAVEFORMS

def test_crossing_is_interpolated_in_the_asked_direction():
    time = np.array([0.0, 1.0, 2.0, 3.0])
    values = np.array([0.0, 1.0, 0.0, 1.0])
    assert logic.crossing(time, values, 0.25, True, 0.0) == pytest.approx(0.25)
    assert logic.crossing(time, values, 0.25, False, 0.0) == pytest.approx(1.75)
    assert logic.crossing(time, values, 0.25, True, 1.0) == pytest.approx(2.25)
    assert logic.crossing(time, values, 2.0, True, 0.0) is None


def test_waves_are_read_by_their_header():
    header = " ".join(["time"] + [f"v({name})" for name in logic.COLUMNS[1:]])
    rows = "\n".join(" ".join(f"{index * 1e-9 + column}" for column in range(len(logic.COLUMNS))) for index in range(3))
    table = logic.read_waves(header + "\n" + rows + "\n")
    assert table["time"][2] == pytest.approx(2e-9)
    assert table["vout"][0] == pytest.approx(1.0)
    assert table[logic.OUTPUTS[-1]][1] == pytest.approx(len(logic.COLUMNS) - 1 + 1e-9)


@pytest.mark.parametrize("text", [
    "",
    "time v(vout)\n0 1\n1e-9 1\n",
    " ".join(["time"] + [f"v({name})" for name in logic.COLUMNS[1:]]) + "\n0 1 2\n",
    " ".join(["time"] + [f"v({name})" for name in logic.COLUMNS[1:]]) + "\n"
    + " ".join(["0"] * len(logic.COLUMNS)) + "\n" + " ".join(["nan"] * len(logic.COLUMNS)) + "\n",
    " ".join(["time"] + [f"v({name})" for name in logic.COLUMNS[1:]]) + "\n"
    + " ".join(["0"] * len(logic.COLUMNS)) + "\n" + " ".join(["x"] * len(logic.COLUMNS)) + "\n",
])
def test_garbled_waves_are_refused(text):
    with pytest.raises(logic.LogicError):
        logic.read_waves(text)


# CHECKS

def test_power_down_passes_with_en_out_one_clock_ahead():
    table = waves(pd=step(1e-6), en_out=step(1.05e-6, False), en_bias=step(1.15e-6, False))
    assert failed(logic.check_power_down(table, 0.5e-6)) == []


def test_power_down_fails_when_en_bias_drops_first():
    table = waves(pd=step(1e-6), en_bias=step(1.05e-6, False), en_out=step(1.15e-6, False))
    assert "power-down, en_out cleared first" in failed(logic.check_power_down(table, 0.5e-6))


def test_wake_up_passes_with_en_out_bias_cycles_later():
    delay = logic.BIAS_CYCLES * logic.CLOCK
    table = waves(pd=step(1e-6, False), en_bias=step(1.05e-6), en_out=step(1.05e-6 + delay))
    assert failed(logic.check_wake_up(table, 0.5e-6)) == []


def test_wake_up_fails_when_the_output_stage_comes_first():
    delay = logic.BIAS_CYCLES * logic.CLOCK
    table = waves(pd=step(1e-6, False), en_out=step(1.05e-6), en_bias=step(1.05e-6 + delay))
    assert {"wake-up, en_bias set first", "wake-up, en_out BIAS_CYCLES later"} <= set(
        failed(logic.check_wake_up(table, 0.5e-6)))


def test_wake_up_fails_a_delay_one_clock_short():
    delay = (logic.BIAS_CYCLES - 1) * logic.CLOCK
    table = waves(pd=step(1e-6, False), en_bias=step(1.05e-6), en_out=step(1.05e-6 + delay))
    assert failed(logic.check_wake_up(table, 0.5e-6)) == ["wake-up, en_out BIAS_CYCLES later"]


def trimmed(code, move):
    bits = logic.code_bits(code)
    signals = {f"trim{5 - index}": (lambda time, bit=bit: np.full(len(time), VDD * bit)) for index, bit in enumerate(bits)}
    signals["en_bias"] = signals["en_out"] = lambda time: np.full(len(time), VDD)
    signals["vout"] = lambda time: np.full(len(time), 1.0 + move)
    return waves(**signals)


def test_trim_passes_the_expected_move():
    table = trimmed(6, 6 * logic.TRIM_STEP)
    assert failed(logic.check_trim(table, "pins", (1e-6, 2e-6), 6, 0.0)) == []


def test_trim_fails_reversed_bits_and_a_move_one_step_off():
    reversed_bits = trimmed(24, 24 * logic.TRIM_STEP)
    assert failed(logic.check_trim(reversed_bits, "pins", (1e-6, 2e-6), 6, 0.0)) == [
        "pins, trim pins", "pins, vout - vref"]
    short = trimmed(6, 5 * logic.TRIM_STEP)
    assert failed(logic.check_trim(short, "pins", (1e-6, 2e-6), 6, 0.0)) == ["pins, vout - vref"]


def test_trim_fails_a_negative_code_read_as_positive():
    table = trimmed(9, -9 * logic.TRIM_STEP)
    assert "serial, trim pins" in failed(logic.check_trim(table, "serial", (1e-6, 2e-6), -9, 0.0))


def test_reset_fails_on_any_output_left_high():
    assert failed(logic.check_reset(waves(), (1e-6, 2e-6))) == []
    assert len(failed(logic.check_reset(waves(trim3=step(0.0)), (1e-6, 2e-6)))) == 1


def test_settled_uses_the_4_mv_band_both_ways():
    above = waves(vout=lambda time: np.full(len(time), 1.0039))
    below = waves(vout=lambda time: np.full(len(time), 0.9959))
    assert failed(logic.check_settled(above, (1e-6, 2e-6))) == []
    assert len(failed(logic.check_settled(below, (1e-6, 2e-6)))) == 1


def test_a_run_that_stopped_early_is_refused():
    with pytest.raises(logic.LogicError):
        logic.run_checks(waves(stop=logic.STOP / 2))


# RESET TEST

def test_reset_unknowns_is_read_once():
    assert logic.read_unknowns("reset_test: 10 output samples\nreset_unknowns = 3\n") == 3
    with pytest.raises(logic.LogicError):
        logic.read_unknowns("reset_test: 10 output samples\n")
    with pytest.raises(logic.LogicError):
        logic.read_unknowns("reset_unknowns = 0\nreset_unknowns = 0\n")


def reset_unknowns(rtl, folder):
    subprocess.run(["iverilog", "-g2012", "-o", str(folder / "reset.vvp"), str(logic.RESET_TEST), str(rtl)],
                   check=True)
    output = subprocess.run(["vvp", "-n", str(folder / "reset.vvp")], check=True, capture_output=True,
                            text=True).stdout
    return logic.read_unknowns(output)


def test_reset_test_passes_the_rtl_and_counts_a_synchronous_reset(tmp_path):
    assert reset_unknowns(logic.RTL, tmp_path) == 0
    source = logic.RTL.read_text()
    synchronous = re.sub(r"always_ff @\(posedge clk or negedge reset_sync_n\)", "always_ff @(posedge clk)", source)
    assert synchronous != source
    (tmp_path / "synchronous.sv").write_text(synchronous)
    assert reset_unknowns(tmp_path / "synchronous.sv", tmp_path) > 0
