import math
import re
import sys
import threading
import time
from dataclasses import fields, replace
from pathlib import Path

import numpy as np
import pytest

from kindly_load.loopgain import Crossing, Margins, margins
from kindly_load.netlist import logical_lines
from kindly_load.sketch import (InnerLoop, Network, Pole, Sketch, Window, closed_loop_poles, figures, inner_loop,
                                loop_gain, miller_loop, miller_loop_gain, second_order_q, stamp, vo1_load, window,
                                worst_pole)

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))

import load_sweep  # noqa: E402
import sketch_params  # noqa: E402

SWEEP = 10.0 ** (np.arange(-100, 901) / 100)


# KNOWN LOOPS

def integrator(gm=1e-4, capacitance=1e-12):
    # A common-source device from vsense into a capacitor, so T = gm / (s C).
    net = Network(("vout", "vsense"))
    net.mosfet("vout", "vsense", None, gm)
    net.capacitance("vout", None, capacitance)
    return net


def two_pole(pole_hz=1e6):
    # T = A / (s (1 + s / p2)) with A = sqrt(2) p2 crosses 0 dB at p2 with 45 deg of margin.
    p2 = 2 * math.pi * pole_hz
    net = Network(("a", "vout", "vsense"))
    net.transconductance(None, "a", "vsense", None, math.sqrt(2) * p2 * 1e-12)
    net.capacitance("a", None, 1e-12)
    net.mosfet("vout", "a", None, 1e-4, gds=1e-4)
    net.capacitance("vout", None, 1e-4 / p2)
    return net


def test_integrator_gain_is_gm_over_sc():
    gm, capacitance = 1e-4, 1e-12
    gain = loop_gain(integrator(gm, capacitance), [1e3, 1e6])
    expected = gm / (2j * math.pi * np.array([1e3, 1e6]) * capacitance)
    assert gain == pytest.approx(expected, rel=1e-9)


def test_bridged_loop_gain_is_tians():
    # A bridge across the break cancels out of Tian's T, which is gm / (Yl + Yin).
    gm, load, sense, bridge = 1e-3, 1e-4, 2e-5, 5e-5
    net = Network(("vout", "vsense"))
    net.transconductance("vout", None, "vsense", None, gm)
    net.conductance("vout", None, load)
    net.conductance("vsense", None, sense)
    net.conductance("vout", "vsense", bridge)
    assert loop_gain(net, [1.0])[0] == pytest.approx(gm / (load + sense), rel=1e-9)


def test_integrator_margins():
    result = margins(SWEEP, loop_gain(integrator(), SWEEP), "outer")
    assert not result.failures
    assert result.ugf_hz == pytest.approx(1e-4 / (2 * math.pi * 1e-12), rel=1e-3)
    assert result.pm_deg == pytest.approx(90.0, abs=0.05)


def test_two_pole_margins():
    result = margins(SWEEP, loop_gain(two_pole(), SWEEP), "outer")
    assert not result.failures
    assert result.ugf_hz == pytest.approx(1e6, rel=1e-3)
    assert result.pm_deg == pytest.approx(45.0, abs=0.05)


def test_two_pole_closed_loop_pair():
    # s^2 / p2 + s + A = 0 gives wn = p2 2^(1/4) and Q = 2^(1/4).
    pole = worst_pole(closed_loop_poles(two_pole()))
    assert pole.q == pytest.approx(2 ** 0.25, rel=1e-6)
    assert pole.frequency_hz == pytest.approx(1e6 * 2 ** 0.25, rel=1e-6)


def test_integrator_closed_loop_pole_is_real():
    poles = closed_loop_poles(integrator())
    assert poles.real == pytest.approx([-1e-4 / 1e-12], rel=1e-9)
    assert worst_pole(poles) is None


def test_inverted_stage_is_positive_feedback():
    net = Network(("vout", "vsense"))
    net.transconductance(None, "vout", "vsense", None, 1e-4)
    net.capacitance("vout", None, 1e-12)
    assert loop_gain(net, [1e6])[0].imag > 0
    assert worst_pole(closed_loop_poles(net)).q == math.inf


# STAMPS

def loaded_gain(net, load=1e-4, frequency=(1.0, 1e6, 1e8)):
    net.conductance("vout", None, load)
    return loop_gain(net, list(frequency)) * load


def test_degenerated_transconductance():
    gm, rs, cs = 4e-5, 50e3, 1e-12
    net = Network(("s", "vout", "vsense"))
    net.mosfet("vout", "vsense", "s", gm)
    net.conductance("s", None, 1 / rs)
    net.capacitance("s", None, cs)
    frequency = np.array([1.0, 1e6, 1e8])
    zs = 1 / (1 / rs + 2j * math.pi * frequency * cs)
    assert loaded_gain(net) == pytest.approx(gm / (1 + gm * zs), rel=1e-9)


def test_transcapacitance_adds_to_gm():
    gm, cm = 8e-5, -5e-13
    net = Network(("vout", "vsense"))
    net.mosfet("vout", "vsense", None, gm, cm=cm)
    frequency = np.array([1.0, 1e6, 1e8])
    assert loaded_gain(net) == pytest.approx(gm + 2j * math.pi * frequency * cm, rel=1e-9)


def test_body_transconductance_opposes_source():
    gm, gmb, rs = 1e-4, 2e-5, 10e3
    net = Network(("s", "vout", "vsense"))
    net.mosfet("vout", "vsense", "s", gm, gmb)
    net.conductance("s", None, 1 / rs)
    assert loaded_gain(net, frequency=[1.0])[0].real == pytest.approx(gm / (1 + (gm + gmb) * rs), rel=1e-9)


# STAGE 2 AND VQ FOLLOWER STAMPS
# Every field gets its own value, so an entry that picks up the wrong field, a doubled term or a
# swapped sign shows.

def distinct_sketch():
    return Sketch(**{field.name: (number + 2) * 1e-6 for number, field in enumerate(fields(Sketch))})


@pytest.fixture
def entries():
    p = distinct_sketch()
    net = stamp(p, 0.0)

    def entry(matrix, row, column):
        return getattr(net, matrix)[net.index[row], net.index[column]]
    return p, entry


def test_mq_drives_mnd(entries):
    p, entry = entries
    assert entry("G", "drive", "vo1") == pytest.approx(p.gmq)
    assert entry("G", "drive", "vq") == pytest.approx(-(p.gmq + p.gmbq + p.gdsq))
    assert entry("G", "drive", "drive") == pytest.approx(p.gdsq + p.gm_nd + p.gds_nd)
    assert entry("C", "drive", "drive") == pytest.approx(p.C_drive + p.Cgdq + p.Cgd7 + p.Cm_nd)
    assert entry("C", "drive", "vo1") == pytest.approx(p.Cmq - p.Cgdq)


def test_m7_drives_md_and_mp(entries):
    p, entry = entries
    assert entry("G", "vo2", "drive") == pytest.approx(p.gm7)
    assert entry("G", "vo2", "vo2") == pytest.approx(p.gds7 + p.gmd + p.gdsd)
    assert entry("C", "vo2", "drive") == pytest.approx(p.Cm7 - p.Cgd7)
    assert entry("C", "vo2", "nq") == pytest.approx(-p.Cc_q)
    assert entry("G", "vout", "vo2") == pytest.approx(p.gm3)
    assert entry("G", "vout", "vo1") == pytest.approx(p.gmf)


def test_cc_q_reaches_fold_mirror_through_rq(entries):
    p, entry = entries
    assert entry("C", "vo2", "fold_mirror") == 0
    assert entry("G", "nq", "fold_mirror") == pytest.approx(-1 / p.Rq)
    assert entry("C", "nq", "nq") == pytest.approx(p.Cc_q + p.C_nq)


def test_vq_node(entries):
    p, entry = entries
    assert entry("G", "vq", "vq") == pytest.approx(p.gmq + p.gmbq + p.gdsq + p.gmqr + p.gmbqr + p.gdsqr + p.gdss + 1 / p.Rz)
    assert entry("G", "vq", "vo1") == pytest.approx(-p.gmq)
    assert entry("G", "vq", "vq_gate") == pytest.approx(p.gms)
    assert entry("G", "vq", "ref_n") == pytest.approx(-p.gmqr)
    assert entry("C", "vq", "vq") == pytest.approx(p.C_vq + p.Cgsq + p.Cgsqr + p.Cgds + p.Cmq + p.Cmqr)


def test_follower_loop(entries):
    p, entry = entries
    assert entry("G", "fold", "ref_n") == pytest.approx(p.gmqr)
    assert entry("G", "fold", "fold") == pytest.approx(p.gdsqr + p.g_fold + p.gmcg + p.gmbcg + p.gdscg)
    assert entry("G", "vq_gate", "vbn_cas") == pytest.approx(p.gmcg)
    assert entry("G", "vq_gate", "vq_gate") == pytest.approx(p.gdscg + p.g_vq_gate)
    assert entry("G", "ref_n", "ref_n") == pytest.approx(p.g_ref_n)
    assert entry("C", "vq_gate", "vq_gate") == pytest.approx(p.C_vq_gate + p.Cgdcg + p.Cgds + p.Cs)
    assert entry("C", "vq_gate", "vq_z") == pytest.approx(-p.Cs)
    assert entry("G", "vq_z", "vq") == pytest.approx(-1 / p.Rz)
    assert entry("C", "vq_z", "vq_z") == pytest.approx(p.Cs + p.C_vq_z)


def test_reference_node(entries):
    p, entry = entries
    assert entry("G", "vref", "vref") == pytest.approx(p.g_ref)
    assert entry("G", "fold_out", "vref") == pytest.approx(p.gm1)
    assert entry("C", "vref", "tail") == pytest.approx(-p.Cgs1)
    assert entry("C", "vref", "vref") == pytest.approx(p.Cgs1 + p.Cgd1 + p.Cgb1)


def test_damping_branch(entries):
    p, entry = entries
    assert entry("G", "vo1", "nd") == pytest.approx(-1 / p.RD)
    assert entry("C", "vo1", "nd") == 0.0
    assert entry("G", "nd", "nd") == pytest.approx(1 / p.RD)
    assert entry("C", "nd", "nd") == pytest.approx(p.CD)


def test_miller_plate_is_tied_to_fold_out():
    p = distinct_sketch()
    broken, joined = stamp(p, 1e-9, break_miller=True), stamp(p, 1e-9)
    assert "fold_out_comp" not in joined.index
    assert broken.C[broken.index["vout"], broken.index["fold_out_comp"]] == pytest.approx(-p.Cc_miller)
    assert broken.C[broken.index["fold_out"], broken.index["vout"]] == 0.0
    tied = broken.tied("fold_out", "fold_out_comp")
    assert list(tied.index) == list(joined.index)
    assert np.array_equal(tied.G, joined.G) and np.array_equal(tied.C, joined.C)


def test_every_field_is_stamped():
    # Doubling any one value must move some matrix entry.
    base = stamp(distinct_sketch(), 0.0)
    for field in fields(Sketch):
        changed = stamp(replace(distinct_sketch(), **{field.name: 2 * getattr(distinct_sketch(), field.name)}), 0.0)
        assert not (np.array_equal(changed.G, base.G) and np.array_equal(changed.C, base.C)), field.name


# WORST POLE

PAIRS = [complex(-1e6, 4e6), complex(-1e6, -4e6), complex(-3e6, 4e6), complex(-3e6, -4e6), complex(-2e6, 0)]


@pytest.mark.parametrize("order", [1, -1])
def test_worst_pole_takes_highest_q_in_either_order(order):
    pole = worst_pole(np.array(PAIRS[::order]))
    assert pole.q == pytest.approx(abs(PAIRS[0]) / 2e6)
    assert pole.frequency_hz == pytest.approx(abs(PAIRS[0]) / (2 * math.pi))


@pytest.mark.parametrize("order", [1, -1])
def test_unstable_pole_is_worst_in_either_order(order):
    poles = np.array([complex(-1e3, 1e7), complex(-1e3, -1e7), complex(5e5, 0)][::order])
    assert worst_pole(poles) == Pole(math.inf, 5e5 / (2 * math.pi))


def test_all_real_poles_give_none():
    assert worst_pole(np.array([-1e3 + 0j, -1e6 + 0j])) is None


# LOWEST MARGINS

WINDOW = Window(2.4e5, 1e-3, 5e-12, 1.3e4, None, 1.3e5)


def inner(pm_deg, falling_crossings=1):
    # A band pass that rises through 0 dB at 3 Hz and falls through it at 1 MHz
    return InnerLoop(Margins(pm_deg, 20.0, 1e6, unity_crossings=(Crossing(3.0, 92.0), Crossing(1e6, pm_deg))),
                     falling_crossings)


INNER = inner(70.0)


def point(pm_deg, gm_db, cload=0.0, failures=(), inner=INNER):
    if failures:
        result = Margins(None, None, None, failures=failures)
    else:
        result = Margins(pm_deg, gm_db, 1e5)
    return sketch_params.Point("typical", 1e-4, cload, result, None, WINDOW, inner)


@pytest.mark.parametrize("order", [1, -1])
def test_lowest_margins_in_either_order(order):
    points = [point(62.0, 9.0, 1e-9), point(48.0, 20.0, 1e-8, inner=inner(55.0)),
              point(None, None, 1e-11, ("3 0 dB crossings",))]
    assert sketch_params.lowest(points[::order]) == [
        "lowest phase margin: 48.0 deg at typical, +100 uA, 10n",
        "lowest gain margin: 9.0 dB at typical, +100 uA, 1n",
        "no figure at 1 of 3 points: typical, +100 uA, 10p",
        "lowest Cc_miller loop phase margin: 55.0 deg at typical, +100 uA, 10n",
        "highest Cc_miller loop Q: 0.92 at typical, +100 uA, 10n",
    ]


def test_lowest_with_no_figures():
    failed = point(None, None, failures=("no 0 dB crossing",), inner=inner(70.0, 0))
    assert sketch_params.lowest([failed]) == ["no figure at 1 of 1 points: typical, +100 uA, 0"]


def test_failed_point_keeps_its_reason():
    row = sketch_params.table_rows([point(None, None, 1e-10, ("3 0 dB crossings, at 1 Hz",))])[0]
    assert row == ["typical", "+100", "100p", "-", "-", "-", "real", "-", "1.3e+04", "-", "1.3e+05", "1e+06", "70.0",
                   "0.62", "no figure: 3 0 dB crossings, at 1 Hz"]


def test_inner_loop_under_0_db_has_no_figures():
    below = InnerLoop(Margins(180.0, 2.6, 0.0, notes=("no 0 dB crossing, |T| peaks at -2.6 dB at 1514 Hz",)), 0)
    row = sketch_params.table_rows([point(60.0, 30.0, 1e-7, inner=below)])[0]
    assert row[11:] == ["-", "-", "-", "inner: no 0 dB crossing, |T| peaks at -2.6 dB at 1514 Hz"]
    assert sketch_params.lowest([point(60.0, 30.0, 1e-7, inner=below)])[2:] == []


def test_inner_loop_that_falls_twice_is_several():
    crossings = (Crossing(3.0, 92.0), Crossing(2e6, 40.0), Crossing(5e6, 80.0), Crossing(8e6, 35.0))
    several = InnerLoop(Margins(35.0, 6.0, 8e6, unity_crossings=crossings), 2)
    points = [point(60.0, 12.0, 0.0, inner=several), point(60.0, 12.0, 1e-11)]
    row = sketch_params.table_rows(points)[0]
    assert row[11:] == ["several", "35.0", "several", "inner: 0 dB at 3, 2e+06, 5e+06, 8e+06 Hz"]
    assert sketch_params.lowest(points)[2:] == [
        "lowest Cc_miller loop phase margin: 35.0 deg at typical, +100 uA, 0",
        "highest Cc_miller loop Q: 0.62 at typical, +100 uA, 10p",
        "Cc_miller loop crosses 0 dB more than once at 1 of 2 points: typical, +100 uA, 0",
    ]


# CORNERS AND REFERENCE SOURCE

CORNER = '[[corner]]\nname = "{name}"\nprocess = "tt"\nvdd = 1.8\ntemp = 27\n'


def test_corners_follow_the_limits_file():
    assert list(sketch_params.read_corners()) == ["typical", "slow_cold", "slow_hot", "fast_hot"]


@pytest.mark.parametrize("text, message", [
    ("", "no [[corner]] tables"),
    (CORNER.format(name="a").replace("temp = 27\n", ""), "corner 1 has no temp"),
    (CORNER.format(name="a") + CORNER.format(name="a"), "corner a is listed twice"),
    (CORNER.format(name="a").replace("vdd = 1.8", "vdd = "), "Invalid value"),
])
def test_bad_corner_list_fails(tmp_path, text, message):
    path = tmp_path / "limits.toml"
    path.write_text(text)
    with pytest.raises(sketch_params.OperatingPointError, match=re.escape(message)):
        sketch_params.read_corners(path)


def test_missing_limits_file_fails(tmp_path):
    with pytest.raises(sketch_params.OperatingPointError, match="cannot be read"):
        sketch_params.read_corners(tmp_path / "none.toml")


def test_reference_source_is_the_loop_bench_rref():
    assert sketch_params.reference_source() == "Rref refsrc ref 5k"


@pytest.mark.parametrize("text, message", [
    ("* bench\nVref refsrc 0 1.0\n", "0 Rref lines, expected one"),
    ("Rref refsrc ref 5k\nRref refsrc ref 5k\n", "2 Rref lines, expected one"),
    ("Rref ref refsrc 5k\n", "Rref is not a resistor from refsrc to ref"),
    ("Rref refsrc ref\n", "Rref is not a resistor from refsrc to ref"),
])
def test_bad_reference_source_fails(tmp_path, text, message):
    path = tmp_path / "loop.sp"
    path.write_text(text)
    with pytest.raises(sketch_params.OperatingPointError, match=re.escape(message)):
        sketch_params.reference_source(path)


# OPERATING POINT OUTPUT

NAMES = ["op_vout", "op_vref", "xm1b_gm"]
GOOD = "op_vout = 1.000100e+00\nop_vref = 1.000000e+00\nxm1b_gm = 7.675e-05\n"


def read(text):
    return sketch_params.read_values(text, NAMES, source="op.log")


def test_reads_values():
    assert read(GOOD) == {"op_vout": 1.0001, "op_vref": 1.0, "xm1b_gm": 7.675e-05}


@pytest.mark.parametrize("text, message", [
    ("", "op.log: no value for op_vout, op_vref, xm1b_gm"),
    (GOOD.replace("xm1b_gm = 7.675e-05\n", ""), "op.log: no value for xm1b_gm"),
    (GOOD.replace("xm1b_gm = 7.675e-05", "xm1b_gm = "), "op.log: no value for xm1b_gm"),
    (GOOD.replace("7.675e-05", "7.6.75e-05"), "op.log, line 3: xm1b_gm is '7.6.75e-05', not a number"),
    (GOOD.replace("7.675e-05", "nan"), "op.log, line 3: xm1b_gm is not finite"),
    (GOOD + "xm1b_gm = 1e-5\n", "op.log, line 4: xm1b_gm printed twice"),
    ("Error: no such device or model name m.xdut.xbuf.xin.xm1b\n" + GOOD, "op.log, line 1: Error: no such device"),
])
def test_bad_output_fails_clearly(text, message):
    with pytest.raises(sketch_params.OperatingPointError, match=re.escape(message)):
        read(text)


def test_follower_off_its_operating_point_fails():
    message = "op.log: the follower is off its operating point, vout is 0.5000 V against 1.0000 V"
    with pytest.raises(sketch_params.OperatingPointError, match=re.escape(message)):
        sketch_params.check_follower(read(GOOD.replace("1.000100e+00", "5.0e-01")), "op.log")


def test_missing_ngspice_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(sketch_params.OperatingPointError, match="ngspice is not installed"):
        sketch_params.run("* empty\n.end\n", tmp_path / "run")


@pytest.mark.parametrize("cell, name", [("input_stage", "XM3b"), ("mirror_stage", "XMqr"),
                                        ("mirror_stage", "XCv"), ("compensation", "XRq"),
                                        ("compensation", "XCo")])
def test_missing_device_fails(cell, name):
    cells = sketch_params.read_netlist()
    del cells[cell][name]
    with pytest.raises(sketch_params.OperatingPointError, match=f"no {name} in cell {cell}"):
        sketch_params.deck(sketch_params.read_corners()["typical"], 0.0, cells)


def test_resistor_in_place_of_mos_fails():
    cells = sketch_params.read_netlist()
    cells["mirror_stage"]["XMs"] = ("sky130_fd_pr__res_high_po", {"w": "0.35", "l": "10"})
    with pytest.raises(sketch_params.OperatingPointError, match="mirror_stage XMs is a sky130_fd_pr__res_high_po"):
        sketch_params.deck(sketch_params.read_corners()["typical"], 0.0, cells)


# KIT HEADER

def test_header_takes_corner_passives():
    corner = sketch_params.read_corners()["slow_cold"]
    text = sketch_params.header(corner)
    assert "parameters_fet_ss.spice" in text and "parameters_res_high.spice" in text
    assert "res_high__cap_high.spice" in text and "res_high__cap_high__lin.spice" in text
    assert "_nom" not in text and "typical" not in text
    assert text.endswith(".temp -40\n")


def test_header_of_unknown_process_fails(tmp_path):
    library = tmp_path / "sky130.lib.spice"
    library.write_text(".lib tt\n.include a.spice\n.endl tt\n")
    with pytest.raises(sketch_params.OperatingPointError, match="no section .lib nokit"):
        sketch_params.header({"process": "nokit", "temp": 27}, library)


# TRANSISTORS

def test_typical_operating_point_maps(tmp_path):
    corner = sketch_params.read_corners()["typical"]
    values = sketch_params.operating_point(corner, 0.0, tmp_path)
    parameters = sketch_params.sketch_parameters(values)

    for field in fields(Sketch):
        value = getattr(parameters, field.name)
        assert math.isfinite(value), field.name
        assert value < 0 if field.name.startswith("Cm") else value > 0, field.name
    assert parameters.g_ref == pytest.approx(1 / 5e3, rel=1e-6)
    assert parameters.Cc_miller == pytest.approx(32.8e-12, rel=0.05)
    assert parameters.C_vout > values["xco_c"] > 0
    result, pole = figures(parameters, 1e-7)
    assert not result.failures and pole.q < math.inf

    found = window(parameters, 1e-8)
    assert found.doublet_hz < found.vo1_pole_hz
    assert found.capacitance > parameters.C_vo1 and found.transconductance > parameters.gmf
    assert miller_loop(parameters, 1e-11).falling_crossings == 1


@pytest.mark.parametrize("load_current", [1e-3, -1e-3])
def test_load_current_is_drawn_from_vout(tmp_path, load_current):
    # A positive load current is sourced by Mp, so Mp carries that much more than Mn.
    values = sketch_params.operating_point(sketch_params.read_corners()["typical"], load_current, tmp_path)
    assert abs(values["xmp_id"]) - abs(values["xmn_id"]) == pytest.approx(load_current, rel=0.01)


def test_device_capacitances_match_ac(tmp_path):
    # X1's gate and X2's drain carry 1 V at 1 MHz, so the source currents give the drain current's
    # capacitive part and the gate-drain capacitance.
    device = "sky130_fd_pr__nfet_01v8_lvt w=40 l=8 nf=2 ad=11.6 as=5.8 pd=81.16 ps=40.58"
    names = [f"{name}_{value}" for name in ("x1", "x2") for value in sketch_params.MOS_VALUES]
    lines = ["* capacitance check", sketch_params.header(sketch_params.read_corners()["typical"]),
             "Vg1 g1 0 dc 0.5 ac 1", "Vd1 d1 0 dc 1.0", f"X1 d1 g1 0 0 {device}",
             "Vg2 g2 0 dc 0.5", "Vd2 d2 0 dc 1.0 ac 1", f"X2 d2 g2 0 0 {device}",
             ".control", "op"]
    lines += [f"let {name} = @m.{name.split('_', 1)[0]}.msky130_fd_pr__nfet_01v8_lvt[{name.split('_', 1)[1]}]"
              for name in names]
    lines += [f"print {name}" for name in names]
    lines += ["ac lin 1 1e6 1e6", "let drain_ac = imag(i(vd1)) / (2 * pi * 1e6)",
              "let gate_ac = imag(i(vg2)) / (2 * pi * 1e6)", "print drain_ac", "print gate_ac", ".endc", ".end"]
    log = sketch_params.run("\n".join(lines) + "\n", tmp_path)
    values = sketch_params.read_values(log, names + ["drain_ac", "gate_ac"], source="check")

    driven_gate, driven_drain = sketch_params.Device(values, "X1"), sketch_params.Device(values, "X2")
    assert values["gate_ac"] == pytest.approx(driven_drain.Cgd, rel=0.01, abs=0)
    assert values["drain_ac"] == pytest.approx(driven_gate.Cgd - driven_gate.Cm, rel=0.01, abs=0)
    assert driven_gate.Cm < -10 * driven_gate.Cgd


# HEAVY-LOAD WINDOW

def miller_stage(gmf, gmq, g2, gm3, C1, Cq, Cx):
    # vo1 drives vout through gmf and, inverted, through vo2 and gm3, with Cq from vo2 back to vo1.
    # vsense hangs on vo1 by Cx and would feed vout if it were not held.
    net = Network(("vo1", "vo2", "vout", "vsense"))
    net.capacitance("vo1", None, C1)
    net.mosfet("vout", "vo1", None, gmf)
    net.mosfet("vo2", "vo1", None, gmq, gds=g2)
    net.capacitance("vo1", "vo2", Cq)
    net.mosfet("vout", "vo2", None, -gm3)
    net.capacitance("vo1", "vsense", Cx)
    net.mosfet("vout", "vsense", None, 1e-3)
    net.capacitance("vout", None, 1e-9)
    return net


def test_vo1_load_of_a_miller_stage():
    gmf, gmq, g2, gm3, C1, Cq, Cx = 1e-3, 2e-4, 5e-5, 4e-4, 1e-12, 2e-12, 3e-13
    frequency = 1e5
    s = 2j * math.pi * frequency
    vo2 = (s * Cq - gmq) / (g2 + s * Cq)
    admittance = s * (C1 + Cx) + s * Cq * (1 - vo2)
    transconductance, capacitance = vo1_load(miller_stage(gmf, gmq, g2, gm3, C1, Cq, Cx), frequency)
    assert transconductance == pytest.approx(abs(gmf - gm3 * vo2), rel=1e-9)
    assert capacitance == pytest.approx(admittance.imag / (2 * math.pi * frequency), rel=1e-9)

    # Well below g2 / Cq this is Miller's C1 + Cx + Cq (1 + gmq / g2).
    assert capacitance == pytest.approx(C1 + Cx + Cq * (1 + gmq / g2), rel=1e-3)


def test_window_figures():
    p = replace(distinct_sketch(), RD=2e5, CD=5e-11, gm1=8e-5)
    resistance = 2e5
    net = stamp(p, 1e-8)
    net.capacitance("nd", None, -p.CD)
    transconductance, capacitance = vo1_load(net)
    found = window(p, 1e-8)
    assert found.resistance == pytest.approx(resistance, rel=1e-12)
    assert found.doublet_hz == pytest.approx(1 / (2 * math.pi * resistance * 5e-11), rel=1e-12)
    assert found.transconductance == pytest.approx(transconductance, rel=1e-12)
    assert found.crossing_hz == pytest.approx(8e-5 * resistance * transconductance / (2 * math.pi * 1e-8), rel=1e-12)
    assert found.vo1_pole_hz == pytest.approx(1 / (2 * math.pi * resistance * capacitance), rel=1e-12)


def test_window_leaves_cd_and_the_load_out():
    p = distinct_sketch()
    found = window(p, 1e-8)
    other = window(replace(p, CD=10 * p.CD), 1e-7)
    assert other.transconductance == pytest.approx(found.transconductance, rel=1e-9)
    assert other.capacitance == pytest.approx(found.capacitance, rel=1e-9)
    assert other.crossing_hz == pytest.approx(found.crossing_hz / 10, rel=1e-9)
    assert window(p, 0.0).crossing_hz is None


# CC_MILLER INNER LOOP

def inner_test_loop(gm_a, ga, Ca, gm_b, go, Cc, gf, Cf):
    # fold_out drives vo1 without inversion and vo1 drives vout inverted; Cc runs from vout to the plate.
    # vsense follows vout through a transconductance and feeds fold_out, which the break must hold still.
    net = Network(("fold_out", "fold_out_comp", "vo1", "vout", "vsense"))
    net.transconductance(None, "vo1", "fold_out", None, gm_a)
    net.conductance("vo1", None, ga)
    net.capacitance("vo1", None, Ca)
    net.mosfet("vout", "vo1", None, gm_b, gds=go)
    net.capacitance("vout", "fold_out_comp", Cc)
    net.conductance("fold_out", None, gf)
    net.capacitance("fold_out", None, Cf)
    net.transconductance(None, "vsense", "vout", None, 1e-4)
    net.conductance("vsense", None, 1e-4)
    net.transconductance(None, "fold_out", "vsense", None, 1e-4)
    return net


def test_miller_break_gives_the_band_pass_loop():
    gm_a, ga, Ca, gm_b, go, Cc, gf, Cf = 1e-4, 1e-6, 1e-12, 1e-3, 1e-5, 1e-11, 1e-5, 1e-12
    s = 2j * math.pi * SWEEP
    expected = s * Cc * gm_a * gm_b / ((ga + s * Ca) * (s * Cc * go + (gf + s * Cf) * (go + s * Cc)))
    net = inner_test_loop(gm_a, ga, Ca, gm_b, go, Cc, gf, Cf)
    assert miller_loop_gain(net, SWEEP) == pytest.approx(expected, rel=1e-9)
    loop = inner_loop(net)
    assert len(loop.margins.unity_crossings) == 2 and loop.falling_crossings == 1


def test_miller_break_gives_a_two_pole_loop():
    # With go and gf zero, T = gm_a gm_b / (s Cf (ga + s Ca)), which crosses at p2 = ga / Ca with 45 deg
    # when gm_a gm_b / (Cf ga) is sqrt(2) p2.
    p2, Ca, Cf, gm_a = 2 * math.pi * 1e6, 1e-12, 1e-12, 1e-4
    ga = p2 * Ca
    gm_b = math.sqrt(2) * p2 * Cf * ga / gm_a
    loop = inner_loop(inner_test_loop(gm_a, ga, Ca, gm_b, go=0.0, Cc=1e-11, gf=0.0, Cf=Cf))
    assert loop.falling_crossings == 1
    assert loop.margins.ugf_hz == pytest.approx(1e6, rel=1e-3)
    assert loop.margins.pm_deg == pytest.approx(45.0, abs=0.05)
    assert second_order_q(loop.margins.pm_deg) == pytest.approx(2 ** 0.25, rel=1e-3)


@pytest.mark.parametrize("q", [0.5, 0.8, 2 ** 0.25, 3.0])
def test_second_order_q_of_its_own_loop(q):
    omega = 2 * math.pi * 1e6
    s = 2j * math.pi * SWEEP
    result = margins(SWEEP, omega ** 2 / (s * (s + omega / q)), "outer")
    assert second_order_q(result.pm_deg) == pytest.approx(q, rel=1e-3)


def test_second_order_q_ends():
    assert second_order_q(90.0) is None and second_order_q(120.0) is None
    assert second_order_q(0.0) == math.inf


# LOAD CURRENTS

def test_load_currents_are_the_load_sweeps():
    assert sketch_params.LOAD_CURRENTS is load_sweep.CURRENTS
    assert len(sketch_params.LOAD_CURRENTS) == 13
    assert min(sketch_params.LOAD_CURRENTS) == -1e-3 and max(sketch_params.LOAD_CURRENTS) == 1e-3


@pytest.mark.parametrize("load_current", [1e-3, -1e-4])
def test_load_current_runs_as_in_the_loop_bench(load_current):
    # The loop bench, which make load-sweep drives, sources a positive iload from vout to 0.
    bench = [tokens for _, tokens in logical_lines((ROOT / "benches" / "loop.sp").read_text())
             if tokens[0].lower() == "iload"]
    corner = sketch_params.read_corners()["typical"]
    text, _ = sketch_params.deck(corner, load_current, sketch_params.read_netlist())
    found = [tokens for _, tokens in logical_lines(text) if tokens[0].lower() == "iload"]
    assert len(bench) == 1 and len(found) == 1
    assert found[0][:4] == bench[0][:4] == ["Iload", "vout", "0", "dc"]
    assert float(found[0][4]) == load_current


# RUNS

def test_runs_go_three_at_a_time_into_their_own_folders(tmp_path, monkeypatch):
    lock, running, peak, folders = threading.Lock(), [0], [0], []

    def measured(corner, load_current, folder, cells):
        with lock:
            running[0] += 1
            peak[0] = max(peak[0], running[0])
            folders.append(folder)
        time.sleep(0.02)
        with lock:
            running[0] -= 1
        return {"corner": corner["name"], "current": load_current}

    monkeypatch.setattr(sketch_params, "operating_point", measured)
    corners = sketch_params.read_corners()
    runs = [(corners[name], current) for name in corners for current in sketch_params.LOAD_CURRENTS]
    found = sketch_params.operating_points(runs, {}, tmp_path)
    assert found == [{"corner": corner["name"], "current": current} for corner, current in runs]
    assert 1 < peak[0] <= sketch_params.RUNS_AT_ONCE == 3
    assert len(set(folders)) == len(runs) == 52
    assert tmp_path / "op" / "slow_hot_-1000ua" in folders and tmp_path / "op" / "typical_+30ua" in folders


def test_a_failed_run_fails_the_tool(tmp_path, monkeypatch, capsys):
    started = []

    def failing(corner, load_current, folder, cells):
        started.append(load_current)
        if load_current == -3e-4:
            raise sketch_params.OperatingPointError(f"{folder / 'op.log'}: no value for xmds_gds")
        time.sleep(0.05)
        return {}

    monkeypatch.setattr(sketch_params, "operating_point", failing)
    monkeypatch.setattr(sketch_params, "OUT", tmp_path)
    assert sketch_params.main(["--corner", "fast_hot"]) == 2
    assert f"sketch: {tmp_path}/op/fast_hot_-300ua/op.log: no value for xmds_gds" in capsys.readouterr().err
    assert not (tmp_path / "table.txt").exists()
    assert len(started) < len(sketch_params.LOAD_CURRENTS)
