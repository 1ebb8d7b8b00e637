import json
import math
import os
import re
import shutil
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from kindly_load.command import CommandBench  # noqa: E402

CONFIG = ROOT / "flow" / "config.mk"
SDC = ROOT / "flow" / "kindly_load_ctrl.sdc"
TIMING = ROOT / "flow" / "timing.tcl"
LIBERTY = "sky130A/libs.ref/sky130_fd_sc_hd/lib"
CORNERS = {  # the libraries that config.mk gives the flow as SLOW_LIB_FILES and FAST_LIB_FILES
    "slow": "sky130_fd_sc_hd__ss_n40C_1v60.lib",
    "fast": "sky130_fd_sc_hd__ff_n40C_1v95.lib",
}
DESIGN = "sky130hd/kindly_load_ctrl/base"
FLOW_TIMEOUT = 1200  # s, the whole flow takes under two minutes on two cores
STA_TIMEOUT = 300  # s
FIGURE = re.compile(r"^(\w+) = (\S+)\s*$")

BENCH = CommandBench("flow")
fail = BENCH.fail


class FlowError(Exception):
    pass


# REPORTS

def read_figures(text, names):
    """Figures printed as 'name = number', each exactly once."""
    figures = {}
    for line in text.splitlines():
        match = FIGURE.match(line.strip())
        if not match or match.group(1) not in names:
            continue
        if match.group(1) in figures:
            raise FlowError(f"{match.group(1)} is printed twice")
        try:
            value = float(match.group(2))
        except ValueError:
            raise FlowError(f"{match.group(1)} is not a number: {match.group(2)}") from None
        # OpenSTA gives an infinite slack (1e30) where no path is timed, which must not pass.
        if not math.isfinite(value) or abs(value) >= 1e6:
            raise FlowError(f"{match.group(1)} is {match.group(2)}, so nothing was timed")
        figures[match.group(1)] = value
    missing = [name for name in names if name not in figures]
    if missing:
        raise FlowError("no " + ", ".join(missing))
    return figures


def count_drc_markers(text):
    """Violations in detailed_route's -output_drc report, which is empty when the route is clean."""
    return sum(1 for line in text.splitlines() if line.strip().startswith("violation type:"))


def route_violations(metrics, drc_report):
    """Routing DRC and antenna violations from the route step's metrics and its DRC report."""
    names = ("detailedroute__route__drc_errors", "detailedroute__antenna__violating__nets",
             "detailedroute__antenna__violating__pins")
    missing = [name for name in names if name not in metrics]
    if missing:
        raise FlowError("the route metrics have no " + ", ".join(missing))
    values = {}
    for name in names:
        value = metrics[name]
        if not isinstance(value, int) or isinstance(value, bool) or value < 0:
            raise FlowError(f"{name} is not a count: {value!r}")
        values[name] = value
    drc = max(values[names[0]], count_drc_markers(drc_report))
    return {"drc": drc, "antenna_nets": values[names[1]], "antenna_pins": values[names[2]]}


def worst(values):
    if not values:
        raise FlowError("no corner was timed")
    return min(values)


# FLOW

def run(command, log, timeout, cwd=ROOT, env=None):
    return BENCH.run(command, log, timeout, cwd, env)


def run_flow(work, flow_home):
    # The flow skips steps whose results it finds, so every run starts empty.
    for name in ("logs", "objects", "reports", "results"):
        shutil.rmtree(work / name, ignore_errors=True)
    run(["make", "-C", flow_home, f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={work}", "finish"],
        work / "flow.log", FLOW_TIMEOUT)


def time_corner(work, pdk_root, corner):
    results = work / "results" / DESIGN
    env = dict(os.environ, FINAL_ODB=str(results / "6_final.odb"), FINAL_SPEF=str(results / "6_final.spef"),
               KINDLY_LOAD_SDC=str(SDC), LIBERTY=str(Path(pdk_root) / LIBERTY / CORNERS[corner]))
    for name in ("FINAL_ODB", "FINAL_SPEF", "LIBERTY"):
        if not Path(env[name]).is_file():
            fail(f"{env[name]} is missing")
    log = work / f"timing_{corner}.log"
    run(["openroad", "-exit", "-no_init", "-threads", "1", str(TIMING)], log, STA_TIMEOUT, env=env)
    try:
        return read_figures(log.read_text(), ("setup_slack_ns", "hold_slack_ns", "unrouted_nets"))
    except FlowError as error:
        fail(f"{log}: {error}")


if __name__ == "__main__":
    flow_home = BENCH.environment("FLOW_HOME")
    pdk_root = BENCH.environment("PDK_ROOT")
    work = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "flow").resolve()
    work.mkdir(parents=True, exist_ok=True)

    run_flow(work, flow_home)

    reports = work / "reports" / DESIGN
    metrics_file = work / "logs" / DESIGN / "5_2_route.json"
    try:
        metrics = json.loads(metrics_file.read_text())
        route = route_violations(metrics, (reports / "5_route_drc.rpt").read_text())
    except (OSError, ValueError, FlowError) as error:
        fail(f"route reports: {error}")

    timing = {corner: time_corner(work, pdk_root, corner) for corner in CORNERS}
    unrouted = max(int(figures["unrouted_nets"]) for figures in timing.values())

    # RESULTS
    for corner, figures in timing.items():
        print(f"flow: {corner} ({CORNERS[corner]}), setup slack {figures['setup_slack_ns']:.3f} ns, "
              f"hold slack {figures['hold_slack_ns']:.3f} ns")
    print(f"flow: {route['drc']} routing DRC, {route['antenna_nets']} antenna nets, "
          f"{route['antenna_pins']} antenna pins, {unrouted} unrouted nets")
    print(f"violations = {route['drc'] + route['antenna_nets'] + route['antenna_pins'] + unrouted}")
    print(f"setup_slack_ns = {worst([figures['setup_slack_ns'] for figures in timing.values()]):.4f}")
    print(f"hold_slack_ns = {worst([figures['hold_slack_ns'] for figures in timing.values()]):.4f}")
