import pytest

from kindly_load import model_deck
from kindly_load.loopgain import Margins
from kindly_load.model_deck import BUFFER_LINE, MODEL_LINE, DeckError, compared, flat_core, load_current, loop_deck

STABLE_MODEL = Margins(pm_deg=17.2, gm_db=2.3, ugf_hz=4.37e5)
STABLE_TRANSISTORS = Margins(pm_deg=25.6, gm_db=3.4, ugf_hz=4.40e5)
RINGING = Margins(None, None, None, failures=("3 0 dB crossings, at 4.49e+05 Hz, 1.062e+07 Hz, 1.709e+07 Hz",))


def figures(lines):
    values = {}
    for line in lines:
        if not line.startswith("model: "):
            name, equals, number = line.split(" ")
            assert equals == "="
            values[name] = float(number)
    return values


# LOAD CURRENT

def test_load_current_comes_from_the_row():
    assert load_current({"SIGNOFF_ILOAD": "1e-3"}) == 1e-3
    assert load_current({"SIGNOFF_ILOAD": "-0.0001"}) == -1e-4


def test_no_load_current_without_a_row_value():
    assert load_current({}) == 0.0


@pytest.mark.parametrize("text", ["1mA", "", "nan", "0.5"])
def test_a_garbled_load_current_fails(text):
    with pytest.raises(DeckError, match="SIGNOFF_ILOAD"):
        load_current({"SIGNOFF_ILOAD": text})


# LOOP DECK

def test_loop_deck_sets_the_load_current():
    deck = loop_deck("* preamble", MODEL_LINE, 1e-8, 1e-3)
    assert ".param iload=0.001" in deck
    assert ".param iload=0\n" not in deck
    assert ".param cload=1e-08" in deck
    assert MODEL_LINE in deck and BUFFER_LINE not in deck


def test_loop_deck_without_a_load_current_parameter_fails(tmp_path, monkeypatch):
    deck = tmp_path / "loop.sp"
    text = model_deck.LOOP_DECK.read_text()
    deck.write_text("\n".join(line for line in text.splitlines() if not line.startswith(".param iload")))
    monkeypatch.setattr(model_deck, "LOOP_DECK", deck)
    with pytest.raises(DeckError, match="iload"):
        loop_deck("* preamble", MODEL_LINE, 1e-8, 1e-3)


# CELL NETLIST

BLOCKS = """.subckt mirror vdd vss vo1 vo2
XMq drive vo1 vq vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=0.5
XMnd drive drive vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5
XCv vq vss sky130_fd_pr__cap_mim_m3_1 w=44 l=44
.ends mirror
.subckt damping vss vo1
R1 vo1 nd 240k
XCd nd vss sky130_fd_pr__cap_mim_m3_1 w=161 l=161
.ends damping
"""


def test_leaf_blocks_are_expanded_with_the_extracted_net_names():
    text = BLOCKS + ".subckt core vdd vss vo1 vo2\nXmir vdd vss vo1 vo2 mirror\nXcomp 0 vo1 damping\n.ends core\n"
    core = flat_core(text, "core").split(".subckt core")[1].splitlines()
    assert core == [" vdd vss vo1 vo2",
                    "xxmir_xmq xmir_drive vo1 xmir_vq vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=0.5",
                    "xxmir_xmnd xmir_drive xmir_drive vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5",
                    "xxmir_xcv xmir_vq vss sky130_fd_pr__cap_mim_m3_1 w=44 l=44",
                    "rxcomp_r1 vo1 xcomp_nd 240k",
                    "xxcomp_xcd xcomp_nd 0 sky130_fd_pr__cap_mim_m3_1 w=161 l=161",
                    ".ends core"]


def test_a_net_of_the_core_keeps_its_name_inside_a_block():
    branch = """.subckt branch vss vo2 fold_mirror
XCq vo2 nq sky130_fd_pr__cap_mim_m3_1 w=27 l=27
XRq nq fold_mirror vss sky130_fd_pr__res_high_po w=0.35 l=3.6
.ends branch
"""
    text = branch + ".subckt core vdd vss vo2 fold_mirror\nXcomp vss vo2 fold_mirror branch\n.ends core\n"
    core = flat_core(text, "core").split(".subckt core")[1].splitlines()
    assert core == [" vdd vss vo2 fold_mirror",
                    "xxcomp_xcq vo2 xcomp_nq sky130_fd_pr__cap_mim_m3_1 w=27 l=27",
                    "xxcomp_xrq xcomp_nq fold_mirror vss sky130_fd_pr__res_high_po w=0.35 l=3.6",
                    ".ends core"]


def test_a_flat_cell_comes_back_unchanged():
    text = ".subckt core vdd vss vo1\nXMn vo1 vo1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=1\nC1 vo1 vss 1f\n.ends core\n"
    assert flat_core(text, "core") == text


def test_a_block_with_a_missing_port_fails():
    text = BLOCKS + ".subckt core vdd vss vo1 vo2\nXmir vdd vss vo1 mirror\n.ends core\n"
    with pytest.raises(DeckError, match="xmir has 3 nodes, mirror has 4 ports"):
        flat_core(text, "core")


def test_a_netlist_without_the_cell_fails():
    with pytest.raises(DeckError, match="no .subckt core"):
        flat_core(BLOCKS, "core")


# FIGURES

def test_absolute_difference():
    values = figures(compared("pm_10n", "deg", {"model": STABLE_MODEL, "transistors": STABLE_TRANSISTORS},
                              "pm_deg", "abs"))
    assert values == pytest.approx({"pm_10n_model_deg": 17.2, "pm_10n_transistors_deg": 25.6,
                                    "pm_10n_error_deg": 8.4})


def test_relative_difference():
    values = figures(compared("ugf", "hz", {"model": STABLE_MODEL, "transistors": STABLE_TRANSISTORS}, "ugf_hz", "pct"))
    assert values["ugf_error_pct"] == pytest.approx(100 * (1 - 4.37 / 4.40))


def test_figures_without_a_difference():
    lines = compared("pm_500p", "deg", {"model": STABLE_MODEL, "transistors": STABLE_TRANSISTORS}, "pm_deg")
    assert list(figures(lines)) == ["pm_500p_model_deg", "pm_500p_transistors_deg"]


@pytest.mark.parametrize("side", ["model", "transistors"])
def test_a_loop_with_several_crossings_prints_why_and_no_figure(side):
    results = {"model": STABLE_MODEL, "transistors": STABLE_TRANSISTORS, side: RINGING}
    lines = compared("pm_10n", "deg", results, "pm_deg", "abs")
    assert "pm_10n_error_deg" not in figures(lines)
    assert f"pm_10n_{side}_deg" not in figures(lines)
    reasons = [line for line in lines if line.startswith("model: ")]
    assert any(f"no pm_10n_{side}_deg" in line and "3 0 dB crossings" in line for line in reasons)
    assert any("no pm_10n_error_deg" in line for line in reasons)
    assert all("=" not in line for line in reasons)
