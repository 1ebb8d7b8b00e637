import os
import subprocess
import sys
from pathlib import Path

import pytest

from kindly_load.headroom import (
    TWIN_NETS, HeadroomError, MIN_CURRENT, Device, Margin, margins, read_devices, read_values, signal_devices, worst,
)

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "headroom"
PREFIX = "xdut.xbuf"

# The cases are cut from the second circuit, whose stage 2 was the M5-M6 mirror.
CASE_REQUIRED_NETS = frozenset({"fold_out", "fold_mirror", "vo1", "vo2", "vout", "xin_tail", "xin_md", "xin_m4a",
                                "xin_m4b", "xmir_m6", "xmir_s5"})
CASE_SIGNAL_NETS = CASE_REQUIRED_NETS | TWIN_NETS


def case(name):
    return (CASES / name).read_text()


def signal_margins(netlist, values):
    devices = signal_devices(read_devices(case(netlist)), CASE_SIGNAL_NETS, CASE_REQUIRED_NETS)
    return margins(devices, read_values(case(values)), PREFIX)


# NETLISTS

def test_extracted_devices_are_found_by_their_nets():
    devices = read_devices(case("extracted.spice"))
    assert len(devices) == 21
    signal = signal_devices(devices, CASE_SIGNAL_NETS, CASE_REQUIRED_NETS)
    assert len(signal) == 18
    assert {device.name for device in devices} - {device.name for device in signal} == {"x0", "x5", "x21"}
    swapped = next(device for device in devices if device.name == "x11")
    assert (swapped.drain, swapped.gate, swapped.source) == ("xin_tail", "vref", "fold_out")


def test_schematic_nets_are_flattened():
    devices = {device.name: device for device in read_devices(case("schematic.spice"))}
    assert len(devices) == 18
    assert devices["xin/xm4cb"] == Device(("xin", "xm4cb"), "sky130_fd_pr__nfet_01v8", "vo1", "vbn_cas", "xin_m4b", "vss")
    assert devices["xin/xm1b"].gate == "vref"
    assert devices["xin/xm1a"].gate == "vsense"
    assert devices["xmir/xm5"].source == "xmir_s5"
    assert devices["xmnb"].drain == "vbn"
    assert [device.name for device in signal_devices(devices.values(), CASE_SIGNAL_NETS, CASE_REQUIRED_NETS)] == [
        name for name in devices if name != "xmnb"]


def test_probe_names_follow_the_hierarchy():
    devices = {device.name: device for device in read_devices(case("schematic.spice"))}
    assert devices["xin/xm4b"].probe(PREFIX, "vdsat") == "@m.xdut.xbuf.xin.xm4b.msky130_fd_pr__nfet_01v8_lvt[vdsat]"
    extracted = read_devices(case("extracted.spice"))
    assert extracted[0].probe(PREFIX, "id") == "@m.xdut.xbuf.x0.msky130_fd_pr__pfet_01v8_lvt[id]"


def test_project_schematic_parses():
    text = "\n".join(path.read_text() for path in sorted((ROOT / "spice").glob("*.spice")))
    devices = read_devices(text)
    assert len(devices) == 110
    assert len(signal_devices(devices)) == 35  # the trim's sign switches and three power-down switches


# WORST DEVICE

def test_extracted_known_answer():
    chosen = worst(signal_margins("extracted.spice", "extracted_op.txt"))
    assert chosen.device.name == "x6"
    assert (chosen.device.drain, chosen.device.source) == ("xin_m4b", "vss")
    assert chosen.headroom == pytest.approx(0.0908, abs=1e-9)


def test_schematic_known_answer():
    chosen = worst(signal_margins("schematic.spice", "schematic_op.txt"))
    assert chosen.device.name == "xin/xm2b"
    assert chosen.headroom == pytest.approx(0.1100, abs=1e-9)


@pytest.mark.parametrize("netlist, values, name", [
    ("extracted.spice", "extracted_op.txt", "x20"),
    ("schematic.spice", "schematic_op.txt", "xmir/xm7"),
])
def test_device_that_does_not_conduct_is_skipped(netlist, values, name):
    candidates = signal_margins(netlist, values)
    lowest = min(candidates, key=lambda margin: margin.headroom)
    assert lowest.device.name == name
    assert not lowest.conducts
    assert worst(candidates).device.name != name


def test_devices_off_the_signal_path_are_left_out():
    every = margins(read_devices(case("extracted.spice")), read_values(case("extracted_op.txt")), PREFIX)
    assert worst(every).device.name == "x0"
    assert worst(signal_margins("extracted.spice", "extracted_op.txt")).device.name == "x6"


def margin(name, vds, vdsat, current=1e-6):
    return Margin(Device((name,), "sky130_fd_pr__nfet_01v8", "vo1", "vbn_cas", "xin_m4b", "vss"), vds, vdsat, current)


@pytest.mark.parametrize("order", [1, -1])
def test_unequal_margins_in_both_orders(order):
    candidates = [margin("x1", 0.30, 0.10), margin("x2", -0.25, -0.12), margin("x3", 0.40, 0.05)][::order]
    chosen = worst(candidates)
    assert chosen.device.name == "x2"
    assert chosen.headroom == pytest.approx(0.13, abs=1e-12)


@pytest.mark.parametrize("order", [1, -1])
def test_unequal_margins_from_the_files_in_both_orders(order):
    # x6, x7 and x18 lie within 0.5 mV of each other
    candidates = signal_margins("extracted.spice", "extracted_op.txt")[::order]
    assert worst(candidates).device.name == "x6"


def test_conduction_threshold():
    assert margin("x1", 0.3, 0.1, current=-2 * MIN_CURRENT).conducts
    assert not margin("x1", 0.3, 0.1, current=MIN_CURRENT).conducts
    with pytest.raises(HeadroomError, match="no signal-path MOS conducts"):
        worst([margin("x1", 0.3, 0.1, current=1e-9)])


# FAULTY INPUT

def drop_device(text, name):
    return "\n".join(line for line in text.splitlines() if not line.lower().startswith(f"{name.lower()} "))


BAD_NETLISTS = {
    "empty": (lambda text: "", "no subcircuit kindly_load_core"),
    "no ends": (lambda text: text.replace(".ends kindly_load_core", ""), "kindly_load_core has no .ends"),
    "three-terminal MOS": (lambda text: text.replace("X6 xin_m4b xin_md vss vss", "X6 xin_m4b xin_md vss"),
                           "line 9: x6 has 3 nodes, a MOS needs d g s b"),
    "unknown device": (lambda text: text.replace("sky130_fd_pr__nfet_01v8_lvt ad=1.8 pd=10.36 as=3.6", "nfet_x ad=1.8 pd=10.36 as=3.6", 1),
                       "line 9: x6: nfet_x is not a subcircuit here, nor a kit MOS"),
    "bare MOS": (lambda text: text.replace("X8 vout", "M8 vout"),
                 "line 11: m8 is not a kit device or subcircuit instance"),
    "garbled": (lambda text: text.replace("\nX", "\n#X"), "#x0 is not a kit device"),
    "no M4 output branch": (lambda text: drop_device(drop_device(text, "X6"), "X15"), "no MOS has its drain or source on xin_m4b"),
    "only bias": (lambda text: "\n".join(line for line in text.splitlines()
                                         if not line.startswith("X") or line.startswith(("X0 ", "X5 "))),
                  "no MOS has its drain or source on a signal net"),
}


@pytest.mark.parametrize("fault", BAD_NETLISTS)
def test_bad_netlist_is_refused(fault):
    damage, message = BAD_NETLISTS[fault]
    with pytest.raises(HeadroomError, match=message):
        signal_devices(read_devices(damage(case("extracted.spice"))), CASE_SIGNAL_NETS, CASE_REQUIRED_NETS)


def test_schematic_port_count_mismatch_is_refused():
    text = case("schematic.spice").replace("Xmir vdd vss vo1 vo2 vbn mirror_stage", "Xmir vdd vss vo1 vo2 mirror_stage")
    with pytest.raises(HeadroomError, match="xmir has 4 nodes, mirror_stage has 5 ports"):
        read_devices(text)


def test_subcircuit_inside_itself_is_refused():
    text = case("schematic.spice").replace("XMp vout vo2 vdd vdd", "Xloop vdd vss vo1 vo2 vout output_stage\nXMp vout vo2 vdd vdd")
    with pytest.raises(HeadroomError, match="instantiates output_stage inside itself"):
        read_devices(text)


BAD_VALUES = {
    "empty": ("", "no values"),
    "blank lines only": ("\n  \n", "no values"),
    "garbled line": ("end_time = 2e-4\nvds 0.3\n", "line 2: not a 'name = value' line"),
    "not a number": ("end_time = 2e-4\nvds = 0.3V\n", "line 2: 0.3V is not a number"),
    "not finite": ("vds = nan\n", "line 1: vds is not finite"),
    "given twice": ("vds = 0.3\nVDS = 0.4\n", "line 2: vds is given twice"),
}


@pytest.mark.parametrize("fault", BAD_VALUES)
def test_bad_values_are_refused(fault):
    text, message = BAD_VALUES[fault]
    with pytest.raises(HeadroomError, match=message):
        read_values(text)


def test_missing_value_is_refused():
    text = "\n".join(line for line in case("extracted_op.txt").splitlines() if "x7." not in line or "[vdsat]" not in line)
    devices = signal_devices(read_devices(case("extracted.spice")), CASE_SIGNAL_NETS, CASE_REQUIRED_NETS)
    with pytest.raises(HeadroomError, match=r"no vdsat for x7 \(@m\.xdut\.xbuf\.x7\."):
        margins(devices, read_values(text), PREFIX)


# BENCH

def test_bench_fails_on_a_bad_netlist(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(case("extracted.spice").replace("xin_tail", "xin_foot"))
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path), SIGNOFF_CORNER="typical",
                       SIGNOFF_HEADER=str(tmp_path / "header.spice"), SIGNOFF_NETLIST=str(netlist))
    completed = subprocess.run([sys.executable, str(ROOT / "benches" / "headroom.py")], env=environment,
                               capture_output=True, text=True, timeout=60)
    assert completed.returncode == 1
    assert "headroom_mv" not in completed.stdout
    assert "no MOS has its drain or source on xin_tail" in completed.stderr
    assert not (tmp_path / "run.sp").exists()
