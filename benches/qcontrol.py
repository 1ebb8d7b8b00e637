"""Cc_q's hold on the light-load pair: the Cc_miller inner loop with Cc_q as drawn and with Cc_q cut to 1 fF.

A command bench for signoff. It builds two decks from benches/loop_miller.sp, one on the cell
netlist as given and one with the Cc_q capacitor shrunk, and prints the inner-loop phase margin of
each and their difference.
"""

import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from kindly_load.command import CommandBench  # noqa: E402
from kindly_load.loopgain import RunError, margins, read_run, tian_loop_gain  # noqa: E402

DECK = ROOT / "benches" / "loop_miller.sp"
TOP = ROOT / "spice" / "kindly_load.spice"
CQ_LINE = re.compile(r"^(X\S+\s+vo2\s+(?:xcomp_)?nq\s+sky130_fd_pr__cap_mim_m3_1)\s+(.*)$", re.MULTILINE | re.IGNORECASE)
CQ_CUT = "w=0.7 l=0.7"  # 1 fF, the smallest square the kit's model takes


BENCH = CommandBench("qcontrol")
fail = BENCH.fail
environment = BENCH.environment


# DECKS

def deck_body():
    lines = DECK.read_text().splitlines()[1:]
    body = [line for line in lines if not line.lower().startswith(".include")]
    return "\n".join(body).replace(".control", ".control\nset num_threads=1", 1)


def cut_cq(netlist):
    # The schematic names it XCq; the extracted netlist numbers it, so it is found by its nets, vo2 and
    # the node it shares with Rq.
    cut, count = CQ_LINE.subn(lambda match: f"{match.group(1)} {CQ_CUT}", netlist)
    if count != 1:
        fail(f"found {count} Cc_q lines in the cell netlist, expected exactly 1")
    return cut


def inner_phase_margin(folder, header, netlist, body):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "cells.spice").write_text(netlist)
    deck = f"* Cc_miller inner loop, {folder.name}\n.include {header}\n.include cells.spice\n.include {TOP}\n{body}\n"
    (folder / "run.sp").write_text(deck)
    with open(folder / "run.log", "w") as log:
        result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        fail(f"ngspice failed in {folder}, see run.log")
    try:
        loop = tian_loop_gain(read_run(folder / "tian_v.dat"), read_run(folder / "tian_i.dat"))
    except RunError as error:
        fail(str(error))
    result = margins(loop.frequency, loop.loop_gain, mode="inner")
    if result.failures:
        fail(f"no inner-loop phase margin in {folder}, {'; '.join(result.failures)}")
    return result.pm_deg


if __name__ == "__main__":
    run_folder = Path(environment("SIGNOFF_DIR"))
    header = environment("SIGNOFF_HEADER")
    netlist = Path(environment("SIGNOFF_NETLIST")).read_text()
    body = deck_body()

    with_cq = inner_phase_margin(run_folder / "with_cq", header, netlist, body)
    without_cq = inner_phase_margin(run_folder / "without_cq", header, cut_cq(netlist), body)

    print(f"pm_with_deg = {with_cq:.6g}")
    print(f"pm_without_deg = {without_cq:.6g}")
    print(f"pm_gain_deg = {with_cq - without_cq:.6g}")
