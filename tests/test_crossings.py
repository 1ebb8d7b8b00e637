import sys
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))

import crossings  # noqa: E402

CASES = ROOT / "tests" / "cases" / "crossings"
ROWS = crossings.load_rows(ROOT / "signoff" / "kindly_load.toml")
CORNERS = [corner["name"] for corner in crossings.CORNERS]


# HELPERS

def sample(bench, corner, damage=None):
    text = (CASES / f"{bench}_{corner}.txt").read_text()
    return crossings.parse(damage(text) if damage else text, bench, corner, crossings.BENCHES[bench])


def render(*runs, corners=None):
    corners = corners or list(dict.fromkeys(run.corner for run in runs))
    text, failed = crossings.table(list(runs), ROWS, corners, crossings.BENCHES)
    return read_table(text, corners), text, failed


def read_table(text, corners):
    lines = text.splitlines()
    assert lines[:3] == [".. list-table:: Block benches at the crossing corners", "   :header-rows: 1", ""]
    items = []
    for line in lines[3:]:
        if not line.strip():
            break
        if line.startswith("   * -"):
            items.append([line[len("   * -"):].strip()])
        else:
            assert line.startswith("     -")
            items[-1].append(line[len("     -"):].strip())
    assert items[0] == ["Bench", "Condition", "Figure", *corners]
    assert all(len(item) == len(items[0]) for item in items)
    return {tuple(item[:3]): dict(zip(corners, item[3:])) for item in items[1:]}


# SCRATCH CONFIGURATION

def test_scratch_config_adds_the_crossing_corners():
    settings = tomllib.loads(crossings.scratch_config())
    assert settings["include"] == "signoff/kindly_load.toml"
    assert settings["corner"] == [
        {"name": "ss_cold_nominal", "process": "ss", "vdd": 1.62, "temp": -40},
        {"name": "ff_hot_low_supply", "process": "ff", "vdd": 1.62, "temp": 85},
        {"name": "ss_passives_low", "process": "ss", "vdd": 1.62, "temp": -40, "res": "low", "cap": "low"},
        {"name": "ff_passives_high", "process": "ff", "vdd": 1.98, "temp": 85, "res": "high", "cap": "high"},
        {"name": "sf", "process": "sf", "vdd": 1.8, "temp": 27},
        {"name": "fs", "process": "fs", "vdd": 1.8, "temp": 27},
    ]
    assert set(settings) == {"include", "corner"}


def test_rows_come_from_the_included_limits():
    assert ROWS["phase_margin"] == crossings.Row("phase_margin", "loop.pm_deg", 45, None, False,
                                                 {"cload": [0, 1e-11, 1e-10, 1e-9, 1e-8, 1e-7]})
    assert ROWS["iq_reference_range"].at == {"vref": [0.8, 1.2]}


# FIGURES AND VERDICTS

def test_worst_load_and_missed_row():
    cells, _, failed = render(sample("loop", "ss_cold_nominal"))
    assert not failed
    assert cells[("loop", "", "pm_deg")]["ss_cold_nominal"] == "43.25 at cload=1e-08, **missed phase_margin**"
    assert cells[("loop", "", "gm_db")]["ss_cold_nominal"] == "11.27 at cload=1e-10"
    assert cells[("loop", "", "ugf_hz")]["ss_cold_nominal"] == "28841 to 7.6102e+05"


def test_missed_row_marks_only_the_condition_outside():
    cells, _, failed = render(sample("startup", "fs"))
    assert not failed
    assert cells[("startup", "tramp=1e-06", "settle_us")]["fs"] == "23.417"
    assert cells[("startup", "tramp=0.001", "settle_us")]["fs"] == "61.03, **missed startup**"


def test_each_row_marks_its_own_reference():
    cells, _, _ = render(sample("iq", "ff_hot_low_supply"))
    assert cells[("iq", "", "iq_ua")]["ff_hot_low_supply"] == "71.075, **missed iq**"
    assert cells[("iq", "vref=0.8", "iq_ua")]["ff_hot_low_supply"] == "72.144, **missed iq_reference_range**"
    assert cells[("iq", "vref=1.2", "iq_ua")]["ff_hot_low_supply"] == "69.874"


def test_rows_for_another_load_are_left_out():
    cells, _, failed = render(sample("settle", "ff_hot_low_supply"))
    assert not failed
    figures = ("rise_us", "fall_us", "source_ma", "sink_ma")
    assert [cells[("settle", "", figure)]["ff_hot_low_supply"] for figure in figures] \
        == ["17.57", "34.318", "6.7238", "3.5032"]


def test_corners_without_a_run_fail():
    cells, text, failed = render(sample("startup", "fs"), corners=CORNERS)
    assert failed
    assert cells[("startup", "tramp=1e-06", "settle_us")]["ss_cold_nominal"] == "**failed** (1)"
    assert cells[("startup", "tramp=1e-06", "settle_us")]["fs"] == "23.417"
    assert "1. startup tramp=1e-06 at ss_cold_nominal: no settle_us printed" in text


# FAILURES

def test_failed_load_fails_every_figure():
    cells, text, failed = render(sample("loop", "sf"), sample("loop", "ss_cold_nominal"))
    assert failed
    number = cells[("loop", "", "pm_deg")]["sf"]
    assert number.startswith("**failed** (")
    assert [cells[("loop", "", figure)]["sf"] for figure in ("pm_deg", "gm_db", "ugf_hz")] == [number] * 3
    note = f"{number[len('**failed** ('):-1]}. loop at sf, cload=1e-08: the post of bench loop exited with 1"
    assert f"{note}: loop: no figure for the outer loop, 3 0 dB crossings" in text


def test_timed_out_run_without_figures_fails():
    run = crossings.Run("startup", "fs", faults={None: "timed out after 3600 s"})
    cells, text, failed = render(run)
    assert failed
    assert cells == {
        ("startup", "tramp=1e-06", "none"): {"fs": "**failed** (1)"},
        ("startup", "tramp=0.001", "none"): {"fs": "**failed** (2)"},
    }
    assert "2. startup tramp=0.001 at fs: timed out after 3600 s" in text


def replace(old, new):
    return lambda text: text.replace(old, new, 1)


def drop_line(number):
    return lambda text: "\n".join(line for index, line in enumerate(text.splitlines()) if index != number)


DAMAGE = {
    "garbled figure": (replace("gm_db=12.991", "gm_db=12.9.91"),
                       ", cload=1e-09: pm_deg=52.48, gm_db=12.9.91, ugf_hz=5.5208e+05"),
    "figure of none": (replace("pm_deg=52.48", "pm_deg=none"),
                       ", cload=1e-09: pm_deg=none, gm_db=12.991, ugf_hz=5.5208e+05"),
    "load line missing": (drop_line(4), ", cload=1e-08: no line printed"),
    "load printed twice": (replace("cload=1e-07:", "cload=1e-08:"), ", cload=1e-08: printed twice"),
    "stray line": (replace("row gain_margin", "Traceback (most recent call last):\nrow gain_margin"),
                   ": unread line 'Traceback (most recent call last):'"),
    "row without its place": (replace("at ss_cold_nominal cload=1e-08; 6 values", "; 6 values"),
                              ": unread line 'row phase_margin"),
    "last line missing": (drop_line(8), ": the output stops without its last line, at 'row gain_margin, met"),
    "empty output": (lambda text: "", ": the output stops without its last line, at 'nothing'"),
}


@pytest.mark.parametrize("damage", DAMAGE)
def test_damaged_output_fails(damage):
    change, reason = DAMAGE[damage]
    cells, text, failed = render(sample("loop", "ss_cold_nominal", change))
    assert failed
    assert [cell["ss_cold_nominal"] for cell in cells.values()] == ["**failed** (1)"] * len(cells)
    assert f"1. loop at ss_cold_nominal{reason}" in text


def test_missed_row_rounded_onto_its_limit_is_still_marked():
    def rounded(text):
        text = text.replace("pm_deg=43.25", "pm_deg=45").replace("pm_deg=44.9", "pm_deg=45.1")
        text = text.replace("43.25 deg (at least 45)", "44.99996 deg (at least 45)")
        return text.replace("2 outside", "1 outside")

    cells, _, failed = render(sample("loop", "ss_cold_nominal", rounded))
    assert not failed
    assert cells[("loop", "", "pm_deg")]["ss_cold_nominal"] == "45 at cload=1e-08, **missed phase_margin**"
