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
             c_vo1=1.6e-12, rd=300e3, cd=47e-12, g_nd=0.0, rl=14e3, cl=1.06e-12, g_nl=0.0, gm5=42e-6,
             gm5_source=49e-6, g_s5=18e-6, c_s5=1.1e-12, g_m6=23e-6, c_m6=0.08e-12, gm6=43e-6, g_vo2=31e-6,
             c_vo2=0.24e-12, gm3=279e-6, gmf=394e-6, g_out=15e-6, c_out=0.44e-12, cc_miller=20.8e-12,
             cc_q=2.9e-12, c_vo1_out=0.13e-12, c_vo2_out=0.02e-12)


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
    net.capacitance("nd", None, p["cd"])
    net.conductance("vo1", "nl", 1 / p["rl"])
    net.capacitance("nl", None, p["cl"])
    net.transconductance("m6", "s5", "vo1", None, p["gm5"])
    net.transconductance("m6", "s5", "s5", None, -p["gm5_source"])
    net.conductance("s5", None, p["g_s5"])
    net.capacitance("s5", None, p["c_s5"])
    net.conductance("m6", None, p["g_m6"])
    net.capacitance("m6", None, p["c_m6"])
    net.transconductance("vo2", None, "m6", None, p["gm6"])
    net.conductance("vo2", None, p["g_vo2"])
    net.capacitance("vo2", None, p["c_vo2"])
    net.transconductance("vout", None, "vo2", None, p["gm3"])
    net.transconductance("vout", None, "vo1", None, p["gmf"])
    net.conductance("vout", None, p["g_out"])
    net.capacitance("vout", None, p["c_out"])
    net.capacitance("vout", "fold_out", p["cc_miller"])
    net.capacitance("vo2", "fold_mirror", p["cc_q"])
    net.capacitance("vo1", "vout", p["c_vo1_out"])
    net.capacitance("vo2", "vout", p["c_vo2_out"])
    return net


def write_columns(folder, net, frequency=FREQUENCY):
    """Column files as the stage runs write them: i(vforce_NODE) is minus the driven current."""
    header = ["frequency"] + [name for node in NODES for name in (f"i(vforce_{node})",) * 2]
    for column, node in enumerate(NODES):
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


def test_model_card_names_every_parameter():
    card = model_card({"gm3": 2.5e-4, "cc_q": 2.9e-12})
    assert card == ".model kindly_load_fit kindly_load_model gm3=2.500000e-04 cc_q=2.900000e-12"


# BROKEN RUN FILES

def test_a_missing_column_fails(tmp_path):
    write_columns(tmp_path, stamp(KNOWN))
    (tmp_path / "column_vo2.dat").unlink()
    with pytest.raises(FitError, match="column_vo2.dat: no such file"):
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
