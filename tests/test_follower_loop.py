import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))

import follower_loop  # noqa: E402

EXTRACTED = """.subckt kindly_load_core vdd vss vref vout
X10 xmir_vq vq_gate vdd vdd sky130_fd_pr__pfet_01v8_lvt ad=1.44 pd=8.72 as=0.72 ps=4.36 w=4 l=1
X11 vdd vq_gate xmir_vq vdd sky130_fd_pr__pfet_01v8_lvt ad=0.72 pd=4.36 as=1.44 ps=8.72 w=4 l=1
X12 vdd vbcore vq_gate vdd sky130_fd_pr__pfet_01v8 ad=0.72 pd=4.36 as=1.44 ps=8.72 w=4 l=4
X13 vq_gate xmir_vq_z sky130_fd_pr__cap_mim_m3_1 l=32 w=32
.ends""".splitlines()

SCHEMATIC = """.subckt mirror_stage vdd vss vbcore vbn vbn_cas vo1 vo2 vq_gate
XMi2 vq_gate vbcore vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=4
XMs vq vq_gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 nf=2
.ends mirror_stage""".splitlines()

DECK = """save v(vout) v(vsense) v(ref) i(vinj)
ac dec 40 0.1 1g
wrdata tian_i.dat v(vout) v(vsense) i(vinj)
end
"""


# NETLIST REWIRING

def test_extracted_fingers_move_to_the_probe_gate():
    opened, prefix = follower_loop.open_extracted(EXTRACTED)
    assert prefix == "xdut.xbuf"
    assert [line.split()[2] for line in opened[1:3]] == ["ms_g", "ms_g"]
    assert opened[3].split()[3] == "vq_gate"  # Mi2's drain stays
    assert opened[-3:-1] == follower_loop.PROBE and opened[-1] == ".ends"


def test_extracted_core_without_both_fingers_is_refused():
    with pytest.raises(follower_loop.ProbeError, match="found 1 Ms devices in kindly_load_core"):
        follower_loop.open_extracted(EXTRACTED[:2] + EXTRACTED[3:])


def test_schematic_ms_moves_to_the_probe_gate():
    opened, prefix = follower_loop.open_schematic(SCHEMATIC)
    assert prefix == "xdut.xbuf.xmir"
    assert opened[2].startswith("XMs vq ms_g vdd vdd")
    assert opened[1] == SCHEMATIC[1]
    assert opened[-3:-1] == follower_loop.PROBE


def test_schematic_without_ms_is_refused():
    with pytest.raises(follower_loop.ProbeError, match="found 0 Ms devices in mirror_stage"):
        follower_loop.open_schematic([SCHEMATIC[0], SCHEMATIC[1], SCHEMATIC[3]])


# DECK

def test_deck_adds_both_follower_injections_after_the_main_loop(tmp_path):
    (tmp_path / "run.sp").write_text(DECK)
    deck = follower_loop.probe_deck(tmp_path, "xdut.xbuf")
    assert deck.splitlines()[0].endswith("v(xdut.xbuf.vq_gate) v(xdut.xbuf.ms_g) i(v.xdut.xbuf.vfinj)")
    after = deck.split("wrdata tian_i.dat")[1]
    assert after.index("alter v.xdut.xbuf.vfinj acmag=1") < after.index("wrdata follower_v.dat")
    assert after.index("alter i.xdut.xbuf.ifinj acmag=1") < after.index("wrdata follower_i.dat")


def test_deck_that_is_not_the_loop_bench_is_refused(tmp_path):
    (tmp_path / "run.sp").write_text("tran 1n 1u\n")
    with pytest.raises(follower_loop.ProbeError, match="not the loop bench"):
        follower_loop.probe_deck(tmp_path, "xdut.xbuf")


# FAILURES

def test_run_without_ms_is_a_failed_point(tmp_path):
    run = tmp_path / "spec" / "loop" / "typical_cload_1e-11_iload_0.001"
    run.mkdir(parents=True)
    (run / "cells.spice").write_text("\n".join(SCHEMATIC[:2] + SCHEMATIC[3:]) + "\n")
    (run / "run.sp").write_text(DECK)
    margin, line = follower_loop.describe(run)
    assert margin is None
    assert "FAILED" in line and "found 0 Ms devices" in line


def test_missing_run_folder_fails_the_sweep(tmp_path, monkeypatch):
    monkeypatch.setattr(follower_loop.subprocess, "run", lambda *args, **kwargs: None)
    assert follower_loop.main(["--out", str(tmp_path)]) == 1
