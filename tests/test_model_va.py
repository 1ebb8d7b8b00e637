import re
import subprocess
from pathlib import Path

import pytest

from kindly_load.model_deck import MODEL_LINE, model_preamble
from kindly_load.model_fit import model_card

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
