import re
from pathlib import Path

import pytest

SPICE = Path(__file__).resolve().parent.parent / "spice"
LEAF_CELLS = ["bias_core", "cascode_bias", "input_stage", "mirror_stage", "output_stage", "compensation",
              "power_down", "trim_dac"]
TOP_CELL = "kindly_load"
CORE_CELL = "kindly_load_core"

MOS_MODELS = {
    "sky130_fd_pr__nfet_01v8",
    "sky130_fd_pr__nfet_01v8_lvt",
    "sky130_fd_pr__pfet_01v8",
    "sky130_fd_pr__pfet_01v8_lvt",
}
PASSIVE_MODELS = {
    "sky130_fd_pr__res_high_po": 3,
    "sky130_fd_pr__cap_mim_m3_1": 2,
}
JUNCTION_KEYS = {"ad", "as", "pd", "ps"}


# NETLIST READING

def element_lines(path):
    """Yield (line number, tokens) of every element line, continuations joined, comments dropped."""
    joined = []
    for number, raw in enumerate(path.read_text().splitlines(), start=1):
        line = raw.split("$", 1)[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.lstrip().startswith("+") and joined:
            joined[-1] = (joined[-1][0], joined[-1][1] + " " + line.lstrip()[1:])
        else:
            joined.append((number, line.strip()))
    for number, line in joined:
        if not line.startswith("."):
            yield number, line.split()


def split_instance(tokens):
    nodes = [token for token in tokens[1:] if "=" not in token]
    params = dict(token.lower().split("=", 1) for token in tokens[1:] if "=" in token)
    return nodes[:-1], nodes[-1], params


def subckt_header(path):
    for line in path.read_text().splitlines():
        if line.lower().startswith(".subckt"):
            return line.split()[1], line.split()[2:]
    raise AssertionError(f"{path.name}: no .subckt line")


# LEAF BLOCKS

@pytest.mark.parametrize("cell", LEAF_CELLS)
def test_leaf_holds_only_kit_devices(cell):
    path = SPICE / f"{cell}.spice"
    name, _ = subckt_header(path)
    assert name == cell
    count = 0
    for number, tokens in element_lines(path):
        where = f"{path.name}:{number}"
        assert tokens[0][0] in "Xx", f"{where}: {tokens[0]} is not a kit device instance"
        nodes, model, params = split_instance(tokens)
        assert "m" not in params, f"{where}: m= shares one mismatch draw"
        if model in MOS_MODELS:
            assert len(nodes) == 4, f"{where}: a MOS needs d g s b"
            missing = JUNCTION_KEYS - params.keys()
            assert not missing, f"{where}: no {' '.join(sorted(missing))}"
            assert all(float(params[key]) > 0 for key in JUNCTION_KEYS), f"{where}: zero junction"
        elif model in PASSIVE_MODELS:
            assert len(nodes) == PASSIVE_MODELS[model], f"{where}: wrong terminal count"
            assert {"w", "l"} <= params.keys(), f"{where}: w and l must be given"
        else:
            raise AssertionError(f"{where}: {model} is not one of the kit devices used here")
        count += 1
    assert count > 0


def test_sizes_have_no_unit_suffix():
    # The kit scales instance sizes by 1 um, so a suffix such as 2u would give 2 pm.
    for cell in LEAF_CELLS:
        for number, tokens in element_lines(SPICE / f"{cell}.spice"):
            _, _, params = split_instance(tokens)
            for key in ("w", "l", "ad", "as", "pd", "ps"):
                if key in params:
                    assert re.fullmatch(r"[0-9.]+", params[key]), f"{cell}:{number}: {key}={params[key]}"


# TOP LEVEL

def subckt_headers(path):
    return {line.split()[1]: line.split()[2:] for line in path.read_text().splitlines()
            if line.lower().startswith(".subckt")}


def test_top_level_ports():
    name, ports = subckt_header(SPICE / f"{TOP_CELL}.spice")
    assert name == TOP_CELL
    assert ports == ["vdd", "vss", "vref", "vout", "vsense"]


def test_top_level_is_wires():
    # The core is drawn, so its extraction gives the wiring and LVS refuses ideal elements.
    instances = []
    for number, tokens in element_lines(SPICE / f"{TOP_CELL}.spice"):
        where = f"{TOP_CELL}.spice:{number}"
        assert tokens[0][0] in "Xx", f"{where}: {tokens[0]} is an ideal element"
        instances.append(split_instance(tokens)[1])
    assert sorted(instances) == sorted(LEAF_CELLS + [CORE_CELL])


def core_nets():
    """The top level's net on each port of the core."""
    ports = subckt_headers(SPICE / f"{TOP_CELL}.spice")[CORE_CELL]
    for _, tokens in element_lines(SPICE / f"{TOP_CELL}.spice"):
        nodes, cell, _ = split_instance(tokens)
        if cell == CORE_CELL:
            return dict(zip(ports, nodes))
    raise AssertionError(f"{TOP_CELL} does not instantiate {CORE_CELL}")


def test_top_level_closes_both_folding_nodes():
    net = core_nets()
    assert net["fold_out_comp"] == net["fold_out"]
    assert net["fold_mirror_comp"] == net["fold_mirror"]


def test_top_level_keeps_the_core_powered():
    net = core_nets()
    assert net["en_bias"] == net["vdd"]
    assert net["en_out"] == net["vdd"]


def test_leaf_ports_match_top_level_use():
    ports = {cell: subckt_header(SPICE / f"{cell}.spice")[1] for cell in LEAF_CELLS}
    ports.update(subckt_headers(SPICE / f"{TOP_CELL}.spice"))
    for number, tokens in element_lines(SPICE / f"{TOP_CELL}.spice"):
        if tokens[0][0] in "Xx":
            nodes, cell, _ = split_instance(tokens)
            assert len(nodes) == len(ports[cell]), f"{TOP_CELL}.spice:{number}: {cell} port count"


# MATCHED DEVICES

MATCHED = {
    "input_stage": [("XM1a", "XM1b"), ("XR2a", "XR2b"), ("XM2a", "XM2b"), ("XM3a", "XM3b"), ("XM4a", "XM4b"), ("XM4ca", "XM4cb")],
}


@pytest.mark.parametrize("cell", sorted(MATCHED))
def test_matched_devices_are_equal(cell):
    devices = {}
    for _, tokens in element_lines(SPICE / f"{cell}.spice"):
        _, model, params = split_instance(tokens)
        devices[tokens[0]] = (model, params)
    for left, right in MATCHED[cell]:
        assert left in devices and right in devices, f"{cell}: {left} or {right} is missing"
        assert devices[left] == devices[right], f"{cell}: {left} and {right} differ"
