import math
import re
import sys
from dataclasses import fields, replace
from pathlib import Path

import numpy as np
import pytest

from kindly_load.loopgain import Margins, margins
from kindly_load.sketch import Network, Pole, Sketch, closed_loop_poles, figures, loop_gain, stamp, worst_pole

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))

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
    assert entry("C", "vo2", "fold_mirror") == pytest.approx(-p.Cc_q)
    assert entry("G", "vout", "vo2") == pytest.approx(p.gm3)
    assert entry("G", "vout", "vo1") == pytest.approx(p.gmf)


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

def point(pm_deg, gm_db, cload=0.0, failures=()):
    if failures:
        result = Margins(None, None, None, failures=failures)
    else:
        result = Margins(pm_deg, gm_db, 1e5)
    return sketch_params.Point("typical", 1e-4, cload, result, None)


@pytest.mark.parametrize("order", [1, -1])
def test_lowest_margins_in_either_order(order):
    points = [point(62.0, 9.0, 1e-9), point(48.0, 20.0, 1e-8), point(None, None, 1e-11, ("3 0 dB crossings",))]
    assert sketch_params.lowest(points[::order]) == [
        "lowest phase margin: 48.0 deg at typical, +100 uA, 10n",
        "lowest gain margin: 9.0 dB at typical, +100 uA, 1n",
        "no figure at 1 of 3 points: typical, +100 uA, 10p",
    ]


def test_lowest_with_no_figures():
    assert sketch_params.lowest([point(None, None, failures=("no 0 dB crossing",))]) == [
        "no figure at 1 of 1 points: typical, +100 uA, 0"]


def test_failed_point_keeps_its_reason():
    row = sketch_params.table_rows([point(None, None, 1e-10, ("3 0 dB crossings, at 1 Hz",))])[0]
    assert row == ["typical", "+100", "100p", "-", "-", "-", "real", "-", "no figure: 3 0 dB crossings, at 1 Hz"]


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
                                        ("mirror_stage", "XCv")])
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
        assert math.isfinite(value) and (value < 0 if field.name.startswith("Cm") else value > 0), field.name
    assert parameters.g_ref == pytest.approx(1 / 5e3, rel=1e-6)
    assert parameters.Cc_miller == pytest.approx(32.8e-12, rel=0.05)
    result, pole = figures(parameters, 1e-7)
    assert not result.failures and pole.q < math.inf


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
