import math

import numpy as np
import pytest

from kindly_load.model_fit import NODES, FitError, admittance, fit, model_card, read_column
from kindly_load.sketch import Network

FREQUENCY = 10.0 ** np.arange(0.5, 8.01, 0.1)

KNOWN = dict(gm_pair=38e-6, cm_pair=0.25e-12, gmc_out=210e-6, gdsc_out=8e-6, g_fold_out=0.5e-6,
             c_fold_out=0.3e-12, gmc_mirror=200e-6, gdsc_mirror=7e-6, g_fold_mirror=0.6e-6,
             c_fold_mirror=0.4e-12, g_vbp_cas=4e-6, c_vbp_cas=1.5e-12, c_gs_out=0.2e-12, c_gd_out=0.05e-12,
             c_gs_mirror=0.2e-12, c_gd_mirror=0.05e-12, g_md=94e-6, c_md=2.9e-12, gm4=93e-6, cm4=0.4e-12,
             g_vbn_cas=3e-6, c_vbn_cas=1e-12, c_vbn_vo1=0.03e-12, c_vbn_md=0.03e-12, g_vo1=1e-8,
             c_vo1=1.6e-12, rd=240e3, cd=52e-12, g_nd=0.0, rl=14e3, cl=1.06e-12, g_nl=0.0, gmq=9.3e-6,
             gmq_source=10.9e-6, gdsq=0.4e-6, g_drive=10.3e-6, c_drive=0.045e-12, gm7=52e-6, g_vo2=35e-6,
             c_vo2=0.08e-12, c_gs_q=0.026e-12, c_gd_q=0.007e-12, c_gd7=0.011e-12, g_vq=30e-6, c_vq=3.9e-12,
             gms=22.6e-6, gm_fold=29e-6, cm_fold=0.057e-12, g_vq_gate=29e-9, c_vq_gate=0.54e-12,
             c_gd_s=0.015e-12, gm3=279e-6, gmf=394e-6, g_out=15e-6, c_out=63.3e-12, cc_miller=32.8e-12,
             cc_q=1.55e-12, rq=4.5e3, c_nq=0.1e-12, c_vo1_out=0.007e-12, c_vo2_out=0.0015e-12, cm3=0.057e-12,
             cmf=0.005e-12, cmq=0.01e-12, cm7=-0.004e-12)


def stamp(p):
    """The model's small-signal equations, as the Verilog-A module writes them, on its nodes."""
    net = Network(NODES)
    net.transconductance("fold_out", "fold_mirror", "vref", "vsense", p["gm_pair"])
    net.transcapacitance("fold_out", "fold_mirror", "vref", "vsense", -p["cm_pair"])
    for fold, drain, side in (("fold_out", "vo1", "out"), ("fold_mirror", "md", "mirror")):
        net.transconductance(fold, drain, fold, "vbp_cas", p[f"gmc_{side}"])
        net.conductance(fold, drain, p[f"gdsc_{side}"])
        net.conductance(fold, None, p[f"g_{fold}"])
        net.capacitance(fold, None, p[f"c_{fold}"])
        net.capacitance(fold, "vbp_cas", p[f"c_gs_{side}"])
        net.capacitance("vbp_cas", drain, p[f"c_gd_{side}"])
    net.conductance("vbp_cas", None, p["g_vbp_cas"])
    net.capacitance("vbp_cas", None, p["c_vbp_cas"])
    net.conductance("md", None, p["g_md"])
    net.capacitance("md", None, p["c_md"])
    net.transconductance("vo1", None, "md", None, p["gm4"])
    net.transcapacitance("vo1", None, "md", None, -p["cm4"])
    net.conductance("vbn_cas", None, p["g_vbn_cas"])
    net.capacitance("vbn_cas", None, p["c_vbn_cas"])
    net.capacitance("vbn_cas", "vo1", p["c_vbn_vo1"])
    net.capacitance("vbn_cas", "md", p["c_vbn_md"])
    net.conductance("vo1", None, p["g_vo1"])
    net.capacitance("vo1", None, p["c_vo1"])
    net.conductance("vo1", "nd", 1 / p["rd"])
    net.conductance("nd", None, p["g_nd"])
    net.capacitance("nd", None, p["cd"])
    net.conductance("vo1", "nl", 1 / p["rl"])
    net.capacitance("nl", None, p["cl"])
    net.transconductance("vq", "drive", "vq", None, p["gmq_source"])
    net.transconductance("vq", "drive", None, "vo1", p["gmq"])
    net.conductance("vq", "drive", p["gdsq"])
    net.conductance("drive", None, p["g_drive"])
    net.capacitance("drive", None, p["c_drive"])
    net.transconductance("vo2", None, "drive", None, p["gm7"])
    net.transcapacitance("vo2", None, "drive", None, -p["cm7"])
    net.transcapacitance("drive", None, "vo1", None, -p["cmq"])
    net.conductance("vo2", None, p["g_vo2"])
    net.capacitance("vo2", None, p["c_vo2"])
    net.capacitance("vo1", "vq", p["c_gs_q"])
    net.capacitance("vo1", "drive", p["c_gd_q"])
    net.capacitance("drive", "vo2", p["c_gd7"])
    net.conductance("vq", None, p["g_vq"])
    net.capacitance("vq", None, p["c_vq"])
    net.transconductance("vq", None, "vq_gate", None, p["gms"])
    net.transconductance("vq_gate", None, "vq", None, -p["gm_fold"])
    net.transcapacitance("vq_gate", None, "vq", None, p["cm_fold"])
    net.conductance("vq_gate", None, p["g_vq_gate"])
    net.capacitance("vq_gate", None, p["c_vq_gate"])
    net.capacitance("vq", "vq_gate", p["c_gd_s"])
    net.transconductance("vout", None, "vo2", None, p["gm3"])
    net.transconductance("vout", None, "vo1", None, p["gmf"])
    net.transcapacitance("vout", None, "vo2", None, -p["cm3"])
    net.transcapacitance("vout", None, "vo1", None, -p["cmf"])
    net.conductance("vout", None, p["g_out"])
    net.capacitance("vout", None, p["c_out"])
    net.capacitance("vout", "fold_out", p["cc_miller"])
    net.capacitance("vo2", "nq", p["cc_q"])
    net.conductance("nq", "fold_mirror", 1 / p["rq"])
    net.capacitance("nq", None, p["c_nq"])
    net.capacitance("vo1", "vout", p["c_vo1_out"])
    net.capacitance("vo2", "vout", p["c_vo2_out"])
    return net


def write_columns(folder, net, frequency=FREQUENCY, nodes=NODES):
    """Column files as the stage runs write them: i(vforce_NODE) is minus the driven current."""
    header = ["frequency"] + [name for node in nodes for name in (f"i(vforce_{node})",) * 2]
    for column, node in enumerate(nodes):
        rows = [" ".join(header)]
        for hertz in frequency:
            currents = -(net.G[:, column] + 2j * math.pi * hertz * net.C[:, column])
            fields = [f"{hertz:.10e}"] + [f"{part:.10e}" for value in currents for part in (value.real, value.imag)]
            rows.append(" ".join(fields))
        (folder / f"column_{node}.dat").write_text("\n".join(rows) + "\n")


# KNOWN NETWORK

def test_known_stage_values_come_back(tmp_path):
    write_columns(tmp_path, stamp(KNOWN))
    frequency, matrix = admittance(tmp_path)
    fitted = fit(frequency, matrix)
    for name, value in KNOWN.items():
        assert fitted[name] == pytest.approx(value, rel=0.02, abs=1e-15), name


def test_a_doubled_miller_capacitor_shows(tmp_path):
    write_columns(tmp_path, stamp(dict(KNOWN, cc_miller=2 * KNOWN["cc_miller"])))
    fitted = fit(*admittance(tmp_path))
    assert fitted["cc_miller"] == pytest.approx(2 * KNOWN["cc_miller"], rel=0.02)
    assert fitted["c_fold_out"] == pytest.approx(KNOWN["c_fold_out"], rel=0.02)


def test_a_reversed_pair_fails(tmp_path):
    write_columns(tmp_path, stamp(dict(KNOWN, gm_pair=-KNOWN["gm_pair"])))
    with pytest.raises(FitError, match="gm_pair"):
        fit(*admittance(tmp_path))


def test_a_doubled_follower_capacitor_stays_on_vq(tmp_path):
    write_columns(tmp_path, stamp(dict(KNOWN, c_vq=2 * KNOWN["c_vq"])))
    fitted = fit(*admittance(tmp_path))
    assert fitted["c_vq"] == pytest.approx(2 * KNOWN["c_vq"], rel=0.02)
    assert fitted["c_vq_gate"] == pytest.approx(KNOWN["c_vq_gate"], rel=0.02)
    assert fitted["gmq_source"] == pytest.approx(KNOWN["gmq_source"], rel=0.02)


def test_the_output_transcapacitance_is_kept_apart_from_the_gate_drain_capacitance(tmp_path):
    write_columns(tmp_path, stamp(dict(KNOWN, cm3=-KNOWN["cm3"])))
    fitted = fit(*admittance(tmp_path))
    assert fitted["cm3"] == pytest.approx(-KNOWN["cm3"], rel=0.02)
    assert fitted["c_vo2_out"] == pytest.approx(KNOWN["c_vo2_out"], rel=0.02)


def test_the_output_capacitor_counts_in_c_out(tmp_path):
    net = stamp(dict(KNOWN, c_out=0.44e-12))
    net.capacitance("vout", None, 60e-12)
    write_columns(tmp_path, net)
    fitted = fit(*admittance(tmp_path))
    assert fitted["c_out"] == pytest.approx(60.44e-12, rel=0.02)
    assert fitted["cc_miller"] == pytest.approx(KNOWN["cc_miller"], rel=0.02)
    assert fitted["c_vo1_out"] == pytest.approx(KNOWN["c_vo1_out"], rel=0.02)


@pytest.mark.parametrize("name", ["gmq", "gm7", "gms", "gm_fold"])
def test_a_reversed_stage_2_device_fails(tmp_path, name):
    write_columns(tmp_path, stamp(dict(KNOWN, **{name: -KNOWN[name]})))
    with pytest.raises(FitError, match=f"^{name} = "):
        fit(*admittance(tmp_path))


def test_model_card_names_every_parameter():
    card = model_card({"gm3": 2.5e-4, "cc_q": 1.5e-12})
    assert card == ".model kindly_load_fit kindly_load_model gm3=2.500000e-04 cc_q=1.500000e-12"


# HEAVY-LOAD AND CC_Q BRANCHES

def test_a_doubled_damping_capacitor_stays_on_nd(tmp_path):
    write_columns(tmp_path, stamp(dict(KNOWN, cd=2 * KNOWN["cd"])))
    fitted = fit(*admittance(tmp_path))
    assert fitted["cd"] == pytest.approx(2 * KNOWN["cd"], rel=0.02)
    for name in ("rd", "c_vo1", "g_vo1"):
        assert fitted[name] == pytest.approx(KNOWN[name], rel=0.02), name


def test_nd_without_its_resistor_fails(tmp_path):
    write_columns(tmp_path, stamp(dict(KNOWN, rd=math.inf)))
    with pytest.raises(FitError, match="^rd: "):
        fit(*admittance(tmp_path))


def test_a_doubled_q_resistor_stays_between_nq_and_fold_mirror(tmp_path):
    write_columns(tmp_path, stamp(dict(KNOWN, rq=2 * KNOWN["rq"])))
    fitted = fit(*admittance(tmp_path))
    assert fitted["rq"] == pytest.approx(2 * KNOWN["rq"], rel=0.02)
    for name in ("g_fold_mirror", "gmc_mirror", "cc_q", "c_nq", "c_fold_mirror"):
        assert fitted[name] == pytest.approx(KNOWN[name], rel=0.02), name


def test_nq_without_its_resistor_fails(tmp_path):
    write_columns(tmp_path, stamp(dict(KNOWN, rq=math.inf)))
    with pytest.raises(FitError, match="^rq: "):
        fit(*admittance(tmp_path))


# BROKEN RUN FILES

@pytest.mark.parametrize("node", ["vo2", "drive", "vq_gate", "nq"])
def test_a_missing_column_fails(tmp_path, node):
    write_columns(tmp_path, stamp(KNOWN))
    (tmp_path / f"column_{node}.dat").unlink()
    with pytest.raises(FitError, match=f"column_{node}.dat: no such file"):
        admittance(tmp_path)


def test_columns_from_the_old_stage_2_fail(tmp_path):
    old = tuple("s5" if node == "drive" else node for node in NODES)
    write_columns(tmp_path, stamp(KNOWN), nodes=old)
    with pytest.raises(FitError, match="is i\\(vforce_s5\\), expected i\\(vforce_drive\\)"):
        admittance(tmp_path)


def test_a_garbled_line_fails(tmp_path):
    write_columns(tmp_path, stamp(KNOWN))
    path = tmp_path / "column_vo1.dat"
    lines = path.read_text().splitlines()
    lines[5] = lines[5].replace("e", "x", 3)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(FitError, match="line 6 is not a row of numbers"):
        read_column(path)


def test_a_wrong_vector_order_fails(tmp_path):
    write_columns(tmp_path, stamp(KNOWN))
    path = tmp_path / "column_vout.dat"
    text = path.read_text().replace("i(vforce_vo1)", "i(vforce_tmp)").replace("i(vforce_vo2)", "i(vforce_vo1)")
    path.write_text(text.replace("i(vforce_tmp)", "i(vforce_vo2)"))
    with pytest.raises(FitError, match="expected i\\(vforce_vo1\\)"):
        read_column(path)


def test_a_short_run_fails(tmp_path):
    write_columns(tmp_path, stamp(KNOWN), frequency=FREQUENCY[:3])
    with pytest.raises(FitError, match="3 frequency points"):
        read_column(tmp_path / "column_vref.dat")


def test_no_point_near_the_fit_frequency_fails(tmp_path):
    write_columns(tmp_path, stamp(KNOWN), frequency=10.0 ** np.arange(3, 4.01, 0.1))
    with pytest.raises(FitError, match="within a factor of 2"):
        fit(*admittance(tmp_path))
