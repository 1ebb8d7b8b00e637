import argparse
import math
import os
import re
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor, as_completed
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from kindly_load.netlist import NetlistError, logical_lines, read_subcircuits, split_instance  # noqa: E402
from kindly_load.loopgain import Margins  # noqa: E402
from kindly_load.sketch import (WINDOW_HZ, InnerLoop, Pole, Sketch, Window, figures, miller_loop,  # noqa: E402
                                second_order_q, window)
from load_sweep import CURRENTS  # noqa: E402

LIMITS = ROOT / "signoff" / "kindly_load.limits.toml"
SPICE = ROOT / "spice"
LOOP_BENCH = ROOT / "benches" / "loop.sp"
OUT = ROOT / "build" / "sketch"
CORNER_KEYS = ("name", "process", "vdd", "temp")
LOADS = (0.0, 1e-11, 1e-10, 1e-9, 1e-8, 1e-7)
# The currents of make load-sweep, in A sourced by the buffer. Iload runs from vout to 0 here as in the
# loop bench, so a positive current leaves vout through Iload and a negative one is sunk by the buffer.
LOAD_CURRENTS = CURRENTS
VREF = 1.0
MAX_OFFSET = 5e-3  # V, as in the loop bench
TIMEOUT = 120  # s for one .op
RUNS_AT_ONCE = 3  # ngspice runs of one thread each

MOS_VALUES = ("gm", "gmbs", "gds", "id", "cgg", "cgs", "cgd", "cgb", "cdg", "cgso", "cgdo", "cgbo", "capbd", "capbs")
MOS_MODEL = re.compile(r"sky130_fd_pr__[np]fet_\w+")
VALUE_LINE = re.compile(r"(\w+) = (\S+)")

# DEVICES
# Blocks are found by cell in kindly_load_core and devices by name in their own cell.
TRANSISTORS = {
    "input_stage": ["XM0a", "XM0b", "XM0c", "XM0d", "XM0e", "XM0f", "XM0g", "XM0h", "XM0i", "XM1a", "XM1b", "XM2a", "XM2b",
                    "XM3a", "XM3b", "XM4ca", "XM4cb", "XM4a", "XM4b"],
    "mirror_stage": ["XMq", "XMnd", "XM7", "XMd", "XMia", "XMnr", "XMqr", "XMir1", "XMir2", "XMcg", "XMi2",
                     "XMs"],
    "output_stage": ["XMp", "XMn"],
    "cascode_bias": ["XMpc", "XMnc", "XMsc", "XMpk", "XMpcs"],
}
CAPACITORS = {"mirror_stage": ["XCs", "XCv"], "compensation": ["XCm", "XCq", "XCd", "XCl", "XCo"]}
RESISTORS = {"input_stage": ["XR2b"], "mirror_stage": ["XRz"], "compensation": ["XRd", "XRl", "XRq"], "cascode_bias": ["XRnc", "XRpc"]}


class OperatingPointError(RuntimeError):
    pass


# KIT HEADER

def read_corners(path=LIMITS):
    """name -> corner table, in the order of the limits file."""
    try:
        with open(path, "rb") as handle:
            listed = tomllib.load(handle).get("corner", [])
    except OSError as error:
        raise OperatingPointError(f"{path}: cannot be read ({error.strerror})") from None
    except tomllib.TOMLDecodeError as error:
        raise OperatingPointError(f"{path}: {error}") from None
    if not listed:
        raise OperatingPointError(f"{path}: no [[corner]] tables")

    corners = {}
    for number, corner in enumerate(listed, 1):
        missing = [key for key in CORNER_KEYS if key not in corner]
        if missing:
            raise OperatingPointError(f"{path}: corner {number} has no {', '.join(missing)}")
        if corner["name"] in corners:
            raise OperatingPointError(f"{path}: corner {corner['name']} is listed twice")
        corners[corner["name"]] = corner
    return corners


def header(corner, library=None):
    """The kit's section for the corner's process, with the corner's resistor and capacitor files."""
    kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/combined/sky130.lib.spice"
    library = Path(library or kit)
    process = corner["process"]
    try:
        text = library.read_text()
    except OSError as error:
        raise OperatingPointError(f"{library}: cannot be read ({error.strerror})") from None
    section = re.search(rf"^\.lib {process}\n(.*?)^\.endl {process}$", text, re.DOTALL | re.MULTILINE)
    if not section:
        raise OperatingPointError(f"{library}: no section .lib {process}")
    text = section.group(1)

    res, cap = corner.get("res"), corner.get("cap")
    swaps = {"parameters_res_nom": f"parameters_res_{res or 'nom'}",
             "parameters_cap_nom": f"parameters_cap_{cap or 'nom'}",
             "res_typical__cap_typical.": f"res_{res or 'typical'}__cap_{cap or 'typical'}.",
             "res_typical__cap_typical__lin": f"res_{res or 'typical'}__cap_{cap or 'typical'}__lin"}
    for old, new in swaps.items():
        count = text.count(old)
        if count != 1:
            raise OperatingPointError(f"{library}: section {process} holds {old} {count} times, expected once")
        text = text.replace(old, new)

    text = re.sub(r"^\.include (\S+)", lambda match: f".include {library.parent / match.group(1)}", text,
                  flags=re.MULTILINE)
    return f"{text}.temp {corner['temp']}\n"


# NETLIST

def read_netlist(folder=SPICE):
    """cell -> {instance: (model, parameters)} of every X instance in the spice/ files."""
    cells = {}
    for path in sorted(folder.glob("*.spice")):
        try:
            found = read_subcircuits(path.read_text())
        except NetlistError as error:
            raise OperatingPointError(f"{path}: {error}") from None
        for cell, (_, elements) in found.items():
            cells[cell] = {}
            for _, tokens in elements:
                if tokens[0][0] in "Xx":
                    _, model, parameters = split_instance(tokens)
                    cells[cell][tokens[0]] = (model, parameters)
    return cells


def instance(cells, cell, name):
    try:
        return cells[cell][name]
    except KeyError:
        raise OperatingPointError(f"no {name} in cell {cell} of {SPICE}") from None


def reference_source(path=LOOP_BENCH):
    """The loop bench's Rref line, which the operating point copies so that vref sees the same source."""
    try:
        text = path.read_text()
    except OSError as error:
        raise OperatingPointError(f"{path}: cannot be read ({error.strerror})") from None
    found = [tokens for _, tokens in logical_lines(text) if tokens[0].lower() == "rref"]
    if len(found) != 1:
        raise OperatingPointError(f"{path}: {len(found)} Rref lines, expected one")
    tokens = found[0]
    if len(tokens) < 4 or [node.lower() for node in tokens[1:3]] != ["refsrc", "ref"]:
        raise OperatingPointError(f"{path}: Rref is not a resistor from refsrc to ref")
    return " ".join(tokens)


def block_paths(cells):
    if "kindly_load_core" not in cells:
        raise OperatingPointError(f"no cell kindly_load_core in {SPICE}")
    return {model: f"xdut.xbuf.{name.lower()}" for name, (model, _) in cells["kindly_load_core"].items()}


# DECK

def block(blocks, cell):
    if cell not in blocks:
        raise OperatingPointError(f"kindly_load_core has no instance of {cell}")
    return blocks[cell]


def deck(corner, load_current, cells, reference=None):
    blocks = block_paths(cells)
    lines = [f"* kindly_load operating point, {corner['name']}, {load_current:g} A sourced",
             header(corner)]
    lines += [f".include {path}" for path in sorted(SPICE.glob("*.spice"))]
    lines += [f"Vsupply supply 0 {corner['vdd']}", "Rsupply supply vdd 1", f"Vref refsrc 0 {VREF}",
              reference or reference_source(), "xdut vdd 0 ref vout vout kindly_load",
              f"Iload vout 0 dc {load_current}"]

    # ngspice reports a resistor's value before its temperature coefficients, so a copy of each is
    # measured alone at the corner's temperature.
    for cell, names in RESISTORS.items():
        for name in names:
            model, parameters = instance(cells, cell, name)
            lines.append(f"{name}_probe probe_{name} 0 0 {model} w={parameters['w']} l={parameters['l']}")
            lines.append(f"Vprobe_{name} probe_{name} 0 1")

    values = {"op_vout": "v(vout)", "op_vref": "v(ref)", "rref_r": "@rref[resistance]"}
    for cell, names in TRANSISTORS.items():
        for name in names:
            model = instance(cells, cell, name)[0]
            if not MOS_MODEL.fullmatch(model):
                raise OperatingPointError(f"{cell} {name} is a {model}, not a kit MOS")
            device = f"@m.{block(blocks, cell)}.{name}.m{model}".lower()
            values |= {f"{name}_{value}".lower(): f"{device}[{value}]" for value in MOS_VALUES}
    for cell, names in CAPACITORS.items():
        for name in names:
            instance(cells, cell, name)
            values[f"{name}_c".lower()] = f"@c.{block(blocks, cell)}.{name}.c1[capacitance]".lower()
    for cell, names in RESISTORS.items():
        for name in names:
            values[f"{name}_r".lower()] = f"-1/i(vprobe_{name})".lower()
            for end in ("c0", "c1"):
                parasitic = f"@c.{block(blocks, cell)}.{name}.x{end}.c0[capacitance]"
                values[f"{name}_{end}".lower()] = parasitic.lower()

    lines += [".control", "op"]
    lines += [f"let {name} = {expression}" for name, expression in values.items()]
    lines += [f"print {name}" for name in values]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n", list(values)


# RUN AND READ

def run(text, folder):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text("set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n")
    (folder / "op.sp").write_text(text)
    try:
        result = subprocess.run(["ngspice", "-b", "op.sp"], cwd=folder, capture_output=True, text=True,
                                timeout=TIMEOUT)
    except FileNotFoundError:
        raise OperatingPointError("ngspice is not installed") from None
    except subprocess.TimeoutExpired:
        raise OperatingPointError(f"ngspice ran over {TIMEOUT} s in {folder}") from None
    log = result.stdout + result.stderr
    (folder / "op.log").write_text(log)
    if result.returncode != 0:
        raise OperatingPointError(f"ngspice exited with {result.returncode}, see {folder / 'op.log'}")
    return log


def read_values(log, names, source="the .op output"):
    values = {}
    for number, line in enumerate(log.splitlines(), 1):
        if "error" in line.lower():
            raise OperatingPointError(f"{source}, line {number}: {line.strip()}")
        found = VALUE_LINE.fullmatch(line.strip())
        if not found or found.group(1) not in names:
            continue
        try:
            value = float(found.group(2))
        except ValueError:
            raise OperatingPointError(f"{source}, line {number}: {found.group(1)} is {found.group(2)!r}, "
                                      "not a number") from None
        if not math.isfinite(value):
            raise OperatingPointError(f"{source}, line {number}: {found.group(1)} is not finite")
        if found.group(1) in values:
            raise OperatingPointError(f"{source}, line {number}: {found.group(1)} printed twice")
        values[found.group(1)] = value

    missing = [name for name in names if name not in values]
    if missing:
        listed = ", ".join(missing[:5]) + (f" and {len(missing) - 5} more" if len(missing) > 5 else "")
        raise OperatingPointError(f"{source}: no value for {listed}")
    return values


def check_follower(values, source):
    if abs(values["op_vout"] - values["op_vref"]) > MAX_OFFSET:
        raise OperatingPointError(f"{source}: the follower is off its operating point, vout is "
                                  f"{values['op_vout']:.4f} V against {values['op_vref']:.4f} V")
    return values


# MAPPING

class Device:
    def __init__(self, values, name):
        self.__dict__.update({key: values[f"{name.lower()}_{key}"] for key in MOS_VALUES})

    # BSIM4 reports dQ/dV of each terminal's intrinsic charge and leaves the overlap capacitances out.
    @property
    def Cgd(self):
        return self.cgdo - self.cgd

    @property
    def Cgs(self):
        return self.cgso - self.cgs

    @property
    def Cm(self):
        return self.cdg - self.cgd

    @property
    def Cgb(self):
        return self.cgbo - self.cgb

    @property
    def gate(self):
        return self.cgg + self.cgdo + self.cgso + self.cgbo

    @property
    def drain(self):
        return self.capbd + self.Cgd


def degenerated(device, rs):
    """Output conductance of a device with rs in its source."""
    return 1.0 / (rs + (1.0 + (device.gm + device.gmbs) * rs) / device.gds)


def degenerated_diode(device, rs):
    return (device.gm + device.gds) / (1.0 + (device.gm + device.gmbs + device.gds) * rs)


def diode(device):
    return device.gate - device.Cgd + device.capbd


def sketch_parameters(values):
    m = {name: Device(values, name) for names in TRANSISTORS.values() for name in names}
    tail = [m[f"XM0{letter}"] for letter in "abcdefghi"]

    def near(name):
        return values[f"{name.lower()}_c0"]

    # Estimated rather than read: vdd, vss, vbp, vbn and vbcore are AC ground, a diode's gate-drain
    # part is dropped, the power-down switches are left out, and the bias devices outside the vq
    # follower count only as conductances. Wells and wiring are left out because the schematic that the
    # loop bench runs has neither.
    return Sketch(
        gm1=m["XM1b"].gm, gmb1=m["XM1b"].gmbs, gds1=m["XM1b"].gds, Cm1=m["XM1b"].Cm,
        Cgs1=m["XM1a"].Cgs, Cgd1=m["XM1a"].Cgd, Cgb1=m["XM1a"].Cgb,
        g_tail=sum(device.gds for device in tail),
        C_tail=sum(device.drain for device in tail) + m["XM1a"].capbs + m["XM1b"].capbs,
        g_ref=1.0 / values["rref_r"],

        gmC=m["XM3b"].gm, gmbC=m["XM3b"].gmbs, gdsC=m["XM3b"].gds, CmC=m["XM3b"].Cm,
        CgsC=m["XM3b"].Cgs, CgdC=m["XM3b"].Cgd,
        g2=degenerated(m["XM2b"], values["xr2b_r"]),
        C_fold_out=m["XM1b"].capbd + m["XM2b"].drain + m["XM3b"].capbs,
        C_fold_mirror=m["XM1a"].capbd + m["XM2a"].drain + m["XM3a"].capbs + values["xrq_c1"],

        gm4=m["XM4b"].gm, gds4=m["XM4b"].gds, Cm4=m["XM4b"].Cm,
        gm4c=m["XM4cb"].gm, gmb4c=m["XM4cb"].gmbs, gds4c=m["XM4cb"].gds, Cm4c=m["XM4cb"].Cm,
        Cgs4c=m["XM4cb"].Cgs, Cgd4c=m["XM4cb"].Cgd,
        C_md=m["XM3a"].capbd + m["XM4ca"].capbd + m["XM4a"].gate + m["XM4b"].gate,
        C_m4=m["XM4b"].capbd + m["XM4cb"].capbs,

        g_vbp_cas=degenerated_diode(m["XMpcs"], values["xrpc_r"]) + m["XMsc"].gds,
        C_vbp_cas=(m["XM3a"].Cgb + m["XM3b"].Cgb + m["XMpk"].gate + m["XMpcs"].gate + m["XMpcs"].capbd
                   + m["XMsc"].drain),
        g_vbn_cas=degenerated_diode(m["XMnc"], values["xrnc_r"]) + m["XMpc"].gds,
        C_vbn_cas=(m["XM4ca"].Cgb + m["XM4cb"].Cgb + m["XMcg"].Cgb + m["XMnc"].gate + m["XMnc"].capbd
                   + m["XMpc"].drain),

        C_vo1=(m["XM3b"].capbd + m["XM4cb"].capbd + m["XMq"].Cgb + m["XMn"].gate - m["XMn"].Cgd
               + near("XRd") + near("XRl")),
        RL=values["xrl_r"], CL=values["xcl_c"] + values["xrl_c1"],

        RD=values["xrd_r"], CD=values["xcd_c"] + values["xrd_c1"],
        gmq=m["XMq"].gm, gmbq=m["XMq"].gmbs, gdsq=m["XMq"].gds, Cmq=m["XMq"].Cm,
        Cgsq=m["XMq"].Cgs, Cgdq=m["XMq"].Cgd,
        gm_nd=m["XMnd"].gm, gds_nd=m["XMnd"].gds, Cm_nd=m["XMnd"].Cm,
        C_drive=m["XMq"].capbd + diode(m["XMnd"]) + m["XM7"].gate - m["XM7"].Cgd,
        gm7=m["XM7"].gm, gds7=m["XM7"].gds, Cm7=m["XM7"].Cm, Cgd7=m["XM7"].Cgd,
        gmd=m["XMd"].gm, gdsd=m["XMd"].gds, Cmd=m["XMd"].Cm,
        C_vo2=m["XM7"].capbd + diode(m["XMd"]) + m["XMp"].gate - m["XMp"].Cgd,

        gmqr=m["XMqr"].gm, gmbqr=m["XMqr"].gmbs, gdsqr=m["XMqr"].gds, Cmqr=m["XMqr"].Cm,
        Cgsqr=m["XMqr"].Cgs, Cgdqr=m["XMqr"].Cgd,
        g_ref_n=m["XMnr"].gm + m["XMnr"].gds + m["XMia"].gds,
        C_ref_n=diode(m["XMnr"]) + m["XMia"].drain + m["XMqr"].Cgb,
        g_fold=m["XMir1"].gds + m["XMir2"].gds,
        C_fold=m["XMqr"].capbd + m["XMir1"].drain + m["XMir2"].drain + m["XMcg"].capbs,
        gmcg=m["XMcg"].gm, gmbcg=m["XMcg"].gmbs, gdscg=m["XMcg"].gds, Cmcg=m["XMcg"].Cm,
        Cgscg=m["XMcg"].Cgs, Cgdcg=m["XMcg"].Cgd,
        g_vq_gate=m["XMi2"].gds,
        C_vq_gate=m["XMcg"].capbd + m["XMi2"].drain + m["XMs"].Cgs + m["XMs"].Cgb,
        Cs=values["xcs_c"], Rz=values["xrz_r"], C_vq_z=values["xrz_c0"],
        gms=m["XMs"].gm, gdss=m["XMs"].gds, Cms=m["XMs"].Cm, Cgds=m["XMs"].Cgd,
        C_vq=values["xcv_c"] + values["xrz_c1"] + m["XMq"].capbs + m["XMqr"].capbs + m["XMs"].capbd,

        gm3=m["XMp"].gm, gds3=m["XMp"].gds, Cm3=m["XMp"].Cm, gmf=m["XMn"].gm, gdsf=m["XMn"].gds, Cmf=m["XMn"].Cm,
        Cgd3=m["XMp"].Cgd, Cgdf=m["XMn"].Cgd,
        C_vout=m["XMp"].capbd + m["XMn"].capbd + values["xco_c"],

        Cc_miller=values["xcm_c"], Cc_q=values["xcq_c"], Rq=values["xrq_r"], C_nq=near("XRq"),
    )


def operating_point(corner, load_current, folder, cells=None):
    text, names = deck(corner, load_current, cells or read_netlist())
    source = str(folder / "op.log")
    return check_follower(read_values(run(text, folder), names, source), source)


def run_folder(corner_name, load_current, out=OUT):
    return out / "op" / f"{corner_name}_{load_current * 1e6:+g}ua"


def operating_points(runs, cells, out=OUT, workers=RUNS_AT_ONCE):
    """The values of each (corner, load current) of runs, in that order, with at most workers runs at once.

    The first failure cancels the runs not yet started and is raised when the running ones have ended.
    """
    pool = ThreadPoolExecutor(max_workers=workers)
    try:
        futures = [pool.submit(operating_point, corner, load_current, run_folder(corner["name"], load_current, out),
                               cells)
                   for corner, load_current in runs]
        for future in as_completed(futures):
            future.result()
    finally:
        pool.shutdown(cancel_futures=True)
    return [future.result() for future in futures]


# TABLE

def _format(value, digits=3):
    return f"{value:.{digits}g}"


def farads(value):
    for scale, prefix in ((1e-9, "n"), (1e-12, "p")):
        if value >= scale:
            return f"{value / scale:g}{prefix}"
    return f"{value:g}"


@dataclass(frozen=True)
class Point:
    corner: str
    load_current: float
    cload: float
    result: Margins
    pole: Pole | None
    window: Window
    inner: InnerLoop  # Cc_miller loop

    @property
    def label(self):
        return f"{self.corner}, {self.load_current * 1e6:+.0f} uA, {farads(self.cload)}"


def evaluate(corner_name, load_current, parameters, loads=LOADS):
    return [Point(corner_name, load_current, cload, *figures(parameters, cload), window(parameters, cload),
                  miller_loop(parameters, cload))
            for cload in loads]


def window_cells(found):
    crossing = "-" if found.crossing_hz is None else _format(found.crossing_hz)
    return [_format(found.doublet_hz), crossing, _format(found.vo1_pole_hz)]


def inner_cells(loop):
    """Unity-gain frequency, phase margin and equivalent Q of the Cc_miller loop, and a note."""
    result = loop.margins
    if not result.unity_crossings:
        return ["-", "-", "-"], "inner: " + "; ".join(result.notes)
    if not loop.falling_crossings:
        return ["-", "-", "-"], "inner: |T| does not fall back through 0 dB"
    if loop.falling_crossings > 1:
        places = ", ".join(_format(crossing.frequency) for crossing in result.unity_crossings)
        return ["several", f"{result.pm_deg:.1f}", "several"], f"inner: 0 dB at {places} Hz"
    q = second_order_q(result.pm_deg)
    return [_format(result.ugf_hz), f"{result.pm_deg:.1f}", "-" if q is None else f"{q:.2f}"], ""


def table_rows(points):
    rows = []
    for point in points:
        result, pole = point.result, point.pole
        if result.failures:
            loop = ["-", "-", "-", "no figure: " + "; ".join(result.failures)]
        else:
            loop = [f"{result.pm_deg:.1f}", f"{result.gm_db:.1f}", _format(result.ugf_hz), ""]
        if pole is None:
            q = ["real", "-"]
        elif math.isinf(pole.q):
            q = ["unstable", _format(pole.frequency_hz)]
        else:
            q = [f"{pole.q:.2f}", _format(pole.frequency_hz)]
        inner, inner_note = inner_cells(point.inner)
        note = "; ".join(part for part in (loop[3], inner_note) if part)
        rows.append([point.corner, f"{point.load_current * 1e6:+.0f}", farads(point.cload), *loop[:3], *q,
                     *window_cells(point.window), *inner, note])
    return rows


def lowest(points):
    """Summary lines: the lowest phase and gain margins, and the points with no single crossing."""
    measured = [point for point in points if not point.result.failures]
    lines = []
    if measured:
        worst = min(measured, key=lambda point: point.result.pm_deg)
        lines.append(f"lowest phase margin: {worst.result.pm_deg:.1f} deg at {worst.label}")
        worst = min(measured, key=lambda point: point.result.gm_db)
        lines.append(f"lowest gain margin: {worst.result.gm_db:.1f} dB at {worst.label}")
    failed = [point.label for point in points if point.result.failures]
    if failed:
        lines.append(f"no figure at {len(failed)} of {len(points)} points: {'; '.join(failed)}")

    # CC_MILLER LOOP
    crossed = [point for point in points if point.inner.falling_crossings]
    if crossed:
        worst = min(crossed, key=lambda point: point.inner.margins.pm_deg)
        lines.append(f"lowest Cc_miller loop phase margin: {worst.inner.margins.pm_deg:.1f} deg at {worst.label}")
    single = [point for point in crossed
              if point.inner.falling_crossings == 1 and second_order_q(point.inner.margins.pm_deg) is not None]
    if single:
        worst = max(single, key=lambda point: second_order_q(point.inner.margins.pm_deg))
        lines.append(f"highest Cc_miller loop Q: {second_order_q(worst.inner.margins.pm_deg):.2f} at {worst.label}")
    several = [point.label for point in crossed if point.inner.falling_crossings > 1]
    if several:
        lines.append(f"Cc_miller loop crosses 0 dB more than once at {len(several)} of {len(points)} points: "
                     f"{'; '.join(several)}")
    return lines


def render(rows):
    head = ["corner", "iload_ua", "cload", "pm_deg", "gm_db", "ugf_hz", "worst_q", "q_freq_hz", "doublet_hz",
            "crossing_hz", "vo1_pole_hz", "inner_ugf_hz", "inner_pm_deg", "inner_q", "note"]
    widths = [max(len(str(row[column])) for row in [head, *rows]) for column in range(len(head) - 1)]
    lines = []
    for row in [head, *rows]:
        cells = [str(cell).ljust(width) for cell, width in zip(row, widths)]
        lines.append("  ".join(cells + [row[-1]]).rstrip())
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="tools/sketch_params.py",
                                     description="The nodal sketch's margins from transistor operating points.")
    try:
        corners = read_corners()
    except OperatingPointError as error:
        print(f"sketch: {error}", file=sys.stderr)
        return 2
    parser.add_argument("--corner", action="append", choices=list(corners),
                        help="one corner (default every corner of the limits file)")
    args = parser.parse_args(argv)

    runs = [(corners[name], load_current) for name in dict.fromkeys(args.corner or corners)
            for load_current in LOAD_CURRENTS]
    points, parameters = [], []
    try:
        for (corner, load_current), values in zip(runs, operating_points(runs, read_netlist(), OUT)):
            sketch = sketch_parameters(values)
            found = evaluate(corner["name"], load_current, sketch)
            branch = found[0].window
            parameters.append(f"{corner['name']} {load_current * 1e6:+.0f} uA: {sketch}")
            parameters.append(f"{corner['name']} {load_current * 1e6:+.0f} uA window at {WINDOW_HZ:g} Hz: "
                              f"R {branch.resistance:.4g} Ohm, G {branch.transconductance:.4g} S, "
                              f"C1eff {branch.capacitance:.4g} F")
            points += found
    except OperatingPointError as error:
        print(f"sketch: {error}", file=sys.stderr)
        return 2

    text = render(table_rows(points)) + "\n" + "\n".join(lowest(points)) + "\n"
    OUT.mkdir(parents=True, exist_ok=True)
    (OUT / "table.txt").write_text(text)
    (OUT / "parameters.txt").write_text("\n".join(parameters) + "\n")
    print(text, end="")
    return 0


if __name__ == "__main__":
    sys.exit(main())
