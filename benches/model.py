"""The Verilog-A model against the transistors, fitted from stage runs at this corner and load current."""

import os
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from kindly_load.command import CommandBench  # noqa: E402
from kindly_load.loopgain import RunError, margins, read_run, tian_loop_gain  # noqa: E402
from kindly_load.model_deck import (BUFFER_LINE, MODEL_LINE, DeckError, compared, flat_core, load_current,  # noqa: E402
                                     loop_deck, model_preamble)
from kindly_load.model_fit import NODES, FitError, admittance, check_card, fit, model_card  # noqa: E402

SOURCE = ROOT / "model" / "kindly_load.va"
OSDI = ROOT / "build" / "model" / "kindly_load.osdi"
TOP = ROOT / "spice" / "kindly_load.spice"
CELL = "kindly_load_core"
VREF = 1.0
UGF_LOAD = 500e-12
MARGIN_LOAD = 10e-12
HEAVY_LOAD = 10e-9
LIMIT_SWING = 0.2  # V that vout is forced away from vref for the output current limits

# Circuit nets of the model's nodes in the extracted core
NETS = {"vref": "vref", "vsense": "vsense", "fold_out": "fold_out", "fold_mirror": "fold_mirror",
        "vbp_cas": "vbp_cas", "md": "xin_md", "vbn_cas": "vbn_cas", "vo1": "vo1", "nd": "xcomp_nd", "nl": "xcomp_nl",
        "nq": "xcomp_nq", "drive": "xmir_drive", "vq": "xmir_vq", "vq_gate": "vq_gate", "vo2": "vo2", "vout": "vout"}

# Core ports in the runs: powered, untrimmed, both folding-node pairs joined
PORTS = {"vdd": "vdd", "vss": "0", "vref": "vref", "vout": "vout", "vsense": "vsense",
         "fold_out": "fold_out", "fold_out_comp": "fold_out", "fold_mirror": "fold_mirror",
         "fold_mirror_comp": "fold_mirror", "en_bias": "vdd", "en_out": "vdd"}
TRIM_PORT = re.compile(r"trim\d$")

BENCH = CommandBench("model")
fail = BENCH.fail
environment = BENCH.environment


# CELL NETLIST

def core_ports(netlist):
    match = re.search(rf"^\.subckt\s+{CELL}\s+(.*)$", netlist, re.MULTILINE | re.IGNORECASE)
    if not match:
        fail(f"no .subckt {CELL} in the cell netlist")
    return match.group(1).split()


def probed_netlist(netlist):
    """The core with its model nodes brought out as ports, and the input pair's tail current through a 0 V source."""
    try:
        netlist = flat_core(netlist, CELL)
    except DeckError as error:
        fail(str(error))
    ports = core_ports(netlist)
    extra = [net for net in NETS.values() if net not in ports]
    body = netlist
    for net in extra:
        if not re.search(rf"\s{re.escape(net)}(\s|$)", body, re.MULTILINE):
            fail(f"net {net} is not in the cell netlist")

    # The pair's sources move to their own net, so that Vtail measures the tail current.
    pair = 0
    lines = []
    for line in body.splitlines():
        fields = line.split()
        if (len(fields) > 5 and fields[0][0] in "xXmM" and fields[3] == "xin_tail"
                and fields[1] in ("fold_out", "fold_mirror") and fields[2] in ("vref", "vsense")):
            fields[3] = "tail_pair"
            line = " ".join(fields)
            pair += 1
        lines.append(line)
    if pair != 2:
        fail(f"found {pair} input pair devices on xin_tail, expected 2")

    text = "\n".join(lines)
    header = rf"(^\.subckt\s+{CELL}\s+.*$)"
    text = re.sub(header, lambda m: m.group(1) + " " + " ".join(extra + ["tail_probe"]), text, count=1,
                  flags=re.MULTILINE | re.IGNORECASE)
    end = re.compile(rf"^\.ends(\s+{CELL})?\s*$", re.MULTILINE | re.IGNORECASE)
    start = text.lower().index(f".subckt {CELL}")
    match = end.search(text, start)
    if not match:
        fail(f"no .ends for {CELL}")
    text = text[:match.start()] + "Vtail tail_pair xin_tail dc 0\nHprobe tail_probe 0 Vtail 1\n" \
        + text[match.start():]
    return text, ports + extra + ["tail_probe"]


def instance(ports, extra_map=None):
    nets = []
    for port in ports:
        if port in PORTS:
            nets.append(PORTS[port])
        elif TRIM_PORT.match(port):
            nets.append("0")
        elif extra_map and port in extra_map:
            nets.append(extra_map[port])
        else:
            fail(f"no connection for core port {port}")
    return f"Xdut {' '.join(nets)} {CELL}"


# RUNS

def run(folder, deck):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "run.sp").write_text(deck)
    text = BENCH.run(["ngspice", "-b", "run.sp"], folder / "run.log", None, folder)
    if re.search(r"^\s*error", text, re.MULTILINE | re.IGNORECASE):
        fail(f"ngspice reported an error in {folder}, see run.log")
    return text


def printed(text, name, folder):
    values = re.findall(rf"^{name}\s*=\s*(\S+)", text, re.MULTILINE)
    if not values:
        fail(f"{name} is missing from {folder}/run.log")
    try:
        return float(values[-1])
    except ValueError:
        fail(f"{name} = {values[-1]} in {folder}/run.log is not a number")


def stage_runs(folder, header, netlist, iload):
    """Operating point, output and pair limits, and one AC column for each forced model node, all under iload."""
    cells, ports = probed_netlist(netlist)
    (folder).mkdir(parents=True, exist_ok=True)
    (folder / "cells.spice").write_text(cells)
    extra = {net: net for net in NETS.values()}
    extra["tail_probe"] = "tail_probe"

    fixtures = []
    for node, net in NETS.items():
        fixtures.append(f"Cforce_{node} {net} force_{node} 1")
        fixtures.append(f"Vforce_{node} force_{node} 0 dc 0 ac 0")

    columns = []
    vectors = " ".join(f"i(vforce_{node})" for node in NODES)
    for node in NODES:
        columns += [f"alter vforce_{node} acmag=1", "ac dec 10 5 100meg", f"wrdata column_{node}.dat {vectors}",
                    f"alter vforce_{node} acmag=0"]

    deck = f"""* kindly_load stage runs for the model
.include {header}
.include cells.spice

Vsupply supply 0 {{vdd}}
Rsupply supply vdd 1
Vref refsrc 0 {VREF}
Rref refsrc vref 5k
{instance(ports, extra)}
Iload vout 0 dc {iload:.6g}

* The loop stays closed at DC through Lsense and is open at every frequency of the AC runs.
Lsense vsense vout 1e9
Rprobe tail_probe 0 1meg
{chr(10).join(fixtures)}

* OUTPUT LIMITS
Vlimit vlimit 0 dc {VREF}
Slimit vout vlimit switch_control 0 limit_switch off
Vswitch switch_control 0 dc 0
.model limit_switch sw vt=0.5 vh=0 ron=1e-3 roff=1e15

.control
set wr_vecnames
set wr_singlescale
op
let vout_op = v(vout)
let offset_op = v(vout) - v(vref)
let tail_current = v(tail_probe)
print vout_op offset_op tail_current
{chr(10).join(columns)}
alter vswitch dc=1
alter vlimit dc={VREF - LIMIT_SWING}
op
let source_current = i(vlimit)
print source_current
alter vlimit dc={VREF + LIMIT_SWING}
op
let sink_current = -i(vlimit)
print sink_current
.endc
.end
"""
    return run(folder, deck)


def loop_margins(folder, deck):
    run(folder, deck)
    try:
        loop = tian_loop_gain(read_run(folder / "tian_v.dat"), read_run(folder / "tian_i.dat"))
    except RunError as error:
        fail(str(error))
    return margins(loop.frequency, loop.loop_gain, "outer")


if __name__ == "__main__":
    run_folder = Path(environment("SIGNOFF_DIR"))
    header = environment("SIGNOFF_HEADER")
    netlist = Path(environment("SIGNOFF_NETLIST")).read_text()
    try:
        iload = load_current(os.environ)
    except DeckError as error:
        fail(str(error))
    if not OSDI.is_file():
        fail(f"{OSDI} is missing; make model compiles it")

    # STAGE RUNS AND FIT
    stages = run_folder / "stages"
    log = stage_runs(stages, header, netlist, iload)
    try:
        frequency, matrix = admittance(stages)
        parameters = fit(frequency, matrix)
    except FitError as error:
        fail(str(error))
    vout_op = printed(log, "vout_op", stages)
    offset = printed(log, "offset_op", stages)
    tail = printed(log, "tail_current", stages)

    # The switch takes what Iload leaves, so the buffer's own limits add Iload back.
    source = printed(log, "source_current", stages) + iload
    sink = printed(log, "sink_current", stages) - iload
    if abs(offset) > 5e-3 or tail <= 0 or source <= max(iload, 0) or sink <= max(-iload, 0):
        fail(f"operating point off with {iload:.4g} A sourced: offset {offset:.4g} V, tail {tail:.4g} A, "
             f"limits {source:.4g} {sink:.4g} A")
    parameters.update(vout_op=vout_op, vos=offset, i_tail=tail / 2, i_source=source, i_sink=sink, i_load=iload)
    try:
        check_card(parameters, SOURCE)
    except FitError as error:
        fail(str(error))
    card = model_card(parameters)
    (run_folder / "kindly_load_fit.model").write_text(card + "\n")

    # MODEL AND TRANSISTORS
    devices = {"model": (f".include {header}\n{model_preamble(OSDI, card)}", MODEL_LINE),
               "transistors": (f".include {header}\n.include {environment('SIGNOFF_NETLIST')}\n.include {TOP}",
                               BUFFER_LINE)}
    figures = {}
    for label, cload in (("500p", UGF_LOAD), ("10p", MARGIN_LOAD), ("10n", HEAVY_LOAD)):
        figures[label] = {}
        for name, (preamble, device) in devices.items():
            try:
                deck = loop_deck(preamble, device, cload, iload)
            except DeckError as error:
                fail(str(error))
            figures[label][name] = loop_margins(run_folder / f"{name}_{label}", deck)

    # FIGURES
    lines = (compared("ugf", "hz", figures["500p"], "ugf_hz", "pct")
             + compared("pm_500p", "deg", figures["500p"], "pm_deg")
             + compared("gm_10p", "db", figures["10p"], "gm_db", "abs")
             + compared("pm_10n", "deg", figures["10n"], "pm_deg", "abs"))
    print("\n".join(lines))
