import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))

import load_sweep  # noqa: E402


def rows(figures):
    """figures: {iload: [(pm, gm), ...]}, one pair a load at one corner."""
    return [{"corner": "typical", "iload": iload, "cload": number * 1e-9, "pm_deg": pm, "gm_db": gm, "note": ""}
            for iload, pairs in figures.items() for number, (pm, gm) in enumerate(pairs)]


GOOD = [(60.0, 15.0), (50.0, 12.0)]


def test_range_stops_at_first_failing_current_each_way():
    sweep = rows({-1e-3: [(40.0, 15.0)] * 2, -1e-4: GOOD, 0.0: GOOD, 1e-5: GOOD, 3e-5: [(60.0, 7.9), (50.0, 12.0)],
                  1e-4: GOOD})
    assert load_sweep.holding_range(sweep) == (-1e-4, 1e-5)


def test_range_order_of_rows_does_not_matter():
    sweep = rows({1e-4: [(44.9, 20.0)], 0.0: GOOD, -1e-4: [(46.0, 8.0)], 1e-5: GOOD})
    assert load_sweep.holding_range(sweep) == load_sweep.holding_range(list(reversed(sweep))) == (-1e-4, 1e-5)


def test_a_run_without_figure_fails_its_current():
    sweep = rows({-1e-4: GOOD, 0.0: GOOD, 1e-4: [(None, None), (80.0, 20.0)]})
    assert load_sweep.holding_range(sweep) == (-1e-4, 0.0)


def test_no_range_when_zero_fails():
    assert load_sweep.holding_range(rows({-1e-4: GOOD, 0.0: [(44.0, 20.0)], 1e-4: GOOD})) is None


def test_sweep_without_zero_current_is_refused():
    with pytest.raises(load_sweep.SweepError, match="no run at zero"):
        load_sweep.holding_range(rows({-1e-4: GOOD, 1e-4: GOOD}))


def test_missing_run_folder_fails(tmp_path):
    with pytest.raises(load_sweep.SweepError, match="is missing"):
        load_sweep.point(tmp_path / "typical_cload_0_iload_0")


def test_garbled_run_gives_no_figure(tmp_path):
    (tmp_path / "tian_v.dat").write_text("frequency v\n1 2 3\n")
    (tmp_path / "tian_i.dat").write_text("")
    (tmp_path / "run.log").write_text("loop: no run files because the operating point is off with vout at -0.5 V\n")
    pm, gm, note = load_sweep.point(tmp_path)
    assert pm is None and gm is None
    assert "operating point is off" in note


def test_run_folder_follows_the_names_of_signoff_sim(tmp_path):
    assert load_sweep.run_folder(tmp_path, "slow_hot", 0.0, -1e-4).name == "slow_hot_cload_0.0_iload_-0.0001"
    assert load_sweep.run_folder(tmp_path, "typical", 1e-7, 3e-5).name == "typical_cload_1e-07_iload_3e-05"
