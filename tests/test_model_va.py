import math
import re
import subprocess
from pathlib import Path

import numpy as np
import pytest
from test_model_fit import KNOWN, stamp, write_columns

from kindly_load.model_deck import MODEL_LINE, model_preamble
from kindly_load.model_fit import DEFAULTS, NODES, FitError, admittance, check_card, declared, fit, model_card

ROOT = Path(__file__).resolve().parents[1]
SOURCE = ROOT / "model" / "kindly_load.va"
CARD = dict(vout_op=1.0, vos=0.0, g_out=1e-9, i_source=3e-3, i_sink=2e-3)


@pytest.fixture(scope="module")
def osdi(tmp_path_factory):
    target = tmp_path_factory.mktemp("model") / "kindly_load.osdi"
    subprocess.run(["openvaf", str(SOURCE), "-o", str(target)], check=True, capture_output=True)
    return target


def sourced(osdi, folder, i_load, vout):
    """Current that the model sources into vout held at each voltage, vsense tied to vout and vref at 1 V."""
    lines = []
    for number, volts in enumerate(vout):
        lines += [f"alter vforce dc={volts}", "op", f"let sourced_{number} = i(vforce)", f"print sourced_{number}"]
    device = MODEL_LINE.replace(" ref vout vsense ", " vref vout vout ")
    deck = f"""* kindly_load model at a load current
{model_preamble(osdi, model_card(dict(CARD, i_load=i_load)))}
Vsupply vdd 0 1.8
Vref vref 0 1.0
Vforce vout 0 dc 1.0
{device}
.control
set num_threads=1
{chr(10).join(lines)}
.endc
.end
"""
    (folder / "run.sp").write_text(deck)
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    values = dict(re.findall(r"^sourced_(\d+)\s*=\s*(\S+)", result.stdout, re.MULTILINE))
    assert len(values) == len(vout), result.stdout
    return [float(values[str(number)]) for number in range(len(vout))]


def test_the_model_sources_its_load_current_at_the_fit_point(osdi, tmp_path):
    assert sourced(osdi, tmp_path, 1e-3, [1.0]) == pytest.approx([1e-3], rel=1e-6)


def test_the_limits_hold_whatever_the_load_current(osdi, tmp_path):
    for i_load in (0.0, 1e-3, -1e-3):
        source, sink = sourced(osdi, tmp_path, i_load, [0.8, 1.2])
        assert source == pytest.approx(CARD["i_source"], rel=1e-3), i_load
        assert -sink == pytest.approx(CARD["i_sink"], rel=1e-3), i_load


# SMALL-SIGNAL EQUATIONS

def open_loop(osdi, folder, card):
    """Frequency and vout per volt of vref, 1 kHz to 100 MHz, vsense held at 1 V and vout loaded by the model alone."""
    device = MODEL_LINE.replace(" ref vout vsense ", " vref vout vsense ")
    deck = f"""* kindly_load model, open loop
{model_preamble(osdi, model_card(card))}
Vsupply vdd 0 1.8
Vref vref 0 dc 1.0 ac 1
Vsense vsense 0 dc 1.0
{device}
.control
set num_threads=1
set wr_vecnames
set wr_singlescale
ac dec 2 1k 100meg
wrdata gain.dat v(vout)
.endc
.end
"""
    (folder / "run.sp").write_text(deck)
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True)
    if result.returncode != 0 or not (folder / "gain.dat").is_file():
        raise RuntimeError(result.stdout + result.stderr)
    rows = [line.split() for line in (folder / "gain.dat").read_text().splitlines()[1:] if line.strip()]
    data = np.array([[float(field) for field in row] for row in rows])
    return data[:, 0], data[:, 1] + 1j * data[:, 2]


def expected(card, frequency):
    net = stamp(card)
    driven = [net.index["vref"], net.index["vsense"]]
    free = [number for number in range(len(NODES)) if number not in driven]
    gains = []
    for hertz in frequency:
        admittance = net.G + 2j * math.pi * hertz * net.C
        voltages = np.linalg.solve(admittance[np.ix_(free, free)], -admittance[free, net.index["vref"]])
        gains.append(voltages[free.index(net.index["vout"])])
    return np.array(gains)


# The Miller and Q capacitors are left out, so that the gain follows stage 2 and the vq follower.
OPEN = dict(KNOWN, cc_miller=0.0, cc_q=0.0, i_tail=5e-6, i_source=3e-3, i_sink=2e-3, vout_op=1.0)


def test_the_model_solves_the_equations_that_the_fit_assumes(osdi, tmp_path):
    card = OPEN
    frequency, measured = open_loop(osdi, tmp_path, card)
    assert len(frequency) >= 9
    assert measured == pytest.approx(expected(card, frequency), rel=1e-3)


@pytest.mark.parametrize("name", ["gmq", "gmq_source", "gm7", "g_vo2", "gms", "gm_fold", "c_vq", "g_drive"])
def test_a_doubled_stage_2_element_shows_in_the_gain(osdi, tmp_path, name):
    frequency, measured = open_loop(osdi, tmp_path, dict(OPEN, **{name: 2 * OPEN[name]}))
    assert np.max(np.abs(measured / expected(OPEN, frequency) - 1)) > 0.05


# With Cc_q in, its branch through rq closes the M4 loop from vo2 back to vo1.
WITH_CC_Q = dict(OPEN, cc_q=KNOWN["cc_q"])


def test_the_model_solves_the_equations_with_the_cc_q_branch(osdi, tmp_path):
    frequency, measured = open_loop(osdi, tmp_path, WITH_CC_Q)
    assert measured == pytest.approx(expected(WITH_CC_Q, frequency), rel=1e-3)


@pytest.mark.parametrize("name", ["rd", "cd", "rq", "cc_q"])
def test_a_doubled_damping_or_cc_q_element_shows_in_the_gain(osdi, tmp_path, name):
    frequency, measured = open_loop(osdi, tmp_path, dict(WITH_CC_Q, **{name: 2 * WITH_CC_Q[name]}))
    assert np.max(np.abs(measured / expected(WITH_CC_Q, frequency) - 1)) > 0.05


# CARD AGAINST THE SOURCE

BENCH_SET = dict(vout_op=1.0, vos=0.0, i_tail=5e-6, i_source=3e-3, i_sink=2e-3, i_load=0.0)


def test_the_fit_and_the_bench_set_every_parameter_but_the_defaults(tmp_path):
    write_columns(tmp_path, stamp(KNOWN))
    check_card(dict(fit(*admittance(tmp_path)), **BENCH_SET), SOURCE)
    assert set(DEFAULTS) <= set(declared(SOURCE))


@pytest.mark.parametrize("name", ["rd", "rq", "c_nq", "i_load"])
def test_an_unfitted_parameter_fails(name):
    card = dict(KNOWN, **BENCH_SET)
    del card[name]
    with pytest.raises(FitError, match=f"^kindly_load.va has {name}, which neither"):
        check_card(card, SOURCE)


def test_a_parameter_that_the_model_lacks_fails():
    with pytest.raises(FitError, match="^kindly_load.va has no parameter c_nd$"):
        check_card(dict(KNOWN, **BENCH_SET, c_nd=0.4e-12), SOURCE)
