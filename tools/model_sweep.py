import argparse
import csv
import math
import re
import shutil
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from kindly_load.loopgain import RunError, margins, read_run, tian_loop_gain  # noqa: E402
from kindly_load.model_deck import MODEL_LINE, loop_deck, model_preamble  # noqa: E402

CONFIG = "signoff/kindly_load.toml"
LIMITS = ROOT / "signoff" / "kindly_load.limits.toml"
OSDI = ROOT / "build" / "model" / "kindly_load.osdi"
OUT = ROOT / "build" / "sweep"
PLOT = ROOT / "doc" / "loop_margins.png"
LOADS = [0.0] + [float(load) for load in 10.0 ** np.linspace(-12, -7, 59)]
TRANSISTOR_LOADS = ("0", "1e-11", "1e-10", "1e-09", "1e-08", "1e-07")
LOAD_CURRENTS = (-1e-3, -1e-4, 0.0, 1e-4, 1e-3)  # A sourced by the buffer
TIMEOUT = 1200  # s for one signoff sim
LOOP_FOLDER = re.compile(r"_cload_([^_]+)_iload_([^_]+)$")


def corners():
    with open(LIMITS, "rb") as handle:
        return {corner["name"]: corner for corner in tomllib.load(handle)["corner"]}


def current_label(iload):
    if iload == 0:
        return "no load current"
    amount = f"{abs(iload) * 1e3:g} mA" if abs(iload) >= 1e-3 else f"{abs(iload) * 1e6:g} uA"
    return f"{amount} {'sourced' if iload > 0 else 'sunk'}"


def signoff_sim(bench, corner, out, *options):
    """Run one bench through signoff sim, its output in a log beside out. Rows left with no figure are expected."""
    command = ["signoff", "sim", CONFIG, bench, "--corner", corner, "--out", str(out), "-j", "2", *options]
    shutil.rmtree(out, ignore_errors=True)
    out.parent.mkdir(parents=True, exist_ok=True)
    with open(out.parent / f"{out.name}.log", "w") as log:
        subprocess.run(command, cwd=ROOT, stdout=log, stderr=subprocess.STDOUT, timeout=TIMEOUT)
    return out / "spec" / bench


def loop_figures(folder):
    loop = tian_loop_gain(read_run(folder / "tian_v.dat"), read_run(folder / "tian_i.dat"))
    return margins(loop.frequency, loop.loop_gain, "outer")


def model_point(folder, card, vdd, cload, iload):
    folder.mkdir(parents=True, exist_ok=True)
    deck = loop_deck(f".param vdd={vdd}\n{model_preamble(OSDI, card)}", MODEL_LINE, cload, iload)
    (folder / "run.sp").write_text(deck.replace(".control", ".control\nset num_threads=1", 1))
    with open(folder / "run.log", "w") as log:
        result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT,
                                timeout=TIMEOUT)
    if result.returncode != 0:
        raise RunError(folder / "run.log", "ngspice failed")
    return loop_figures(folder)


def row(corner, iload, source, cload, result=None, failure=""):
    figures = {"pm_deg": None, "gm_db": None, "ugf_hz": None, "note": failure}
    if result is not None:
        figures = {"pm_deg": result.pm_deg, "gm_db": result.gm_db, "ugf_hz": result.ugf_hz,
                   "note": "; ".join(result.failures)}
    return {"corner": corner, "iload": iload, "source": source, "cload": cload, **figures}


# RUNS

def model_rows(name, corner, iload, jobs, failures):
    runs = signoff_sim("model", name, OUT / name / f"model_iload_{iload:g}", "--at", f"iload={iload:g}")
    cards = sorted(runs.glob("*/kindly_load_fit.model"))
    if len(cards) != 1:
        failures.append(f"{name}, {current_label(iload)}: the model bench left {len(cards)} fitted cards, "
                        f"see {runs.parent.parent}.log")
        return [row(name, iload, "model", cload, failure="no fit") for cload in LOADS]
    card = cards[0].read_text().strip()

    def point(item):
        number, cload = item
        folder = OUT / name / f"iload_{iload:g}" / f"load_{number:02d}"
        try:
            return row(name, iload, "model", cload, model_point(folder, card, corner["vdd"], cload, iload))
        except RunError as error:
            failures.append(f"{name}, {current_label(iload)}, model at {cload:.3g} F: {error}")
            return row(name, iload, "model", cload, failure=error.fault)

    with ThreadPoolExecutor(max_workers=jobs) as pool:
        return list(pool.map(point, enumerate(LOADS)))


def extracted_rows(name, failures):
    # The loop bench's mismatch rows are left out, so that each load has the nominal core's run alone.
    runs = signoff_sim("loop", name, OUT / name / "loop", "--at", f"cload={','.join(TRANSISTOR_LOADS)}",
                       "--at", f"iload={','.join(f'{iload:g}' for iload in LOAD_CURRENTS)}", "--samples", "0")
    rows = []
    for folder in sorted(runs.glob(f"{name}_cload_*")):
        cload, iload = map(float, LOOP_FOLDER.search(folder.name).groups())
        try:
            rows.append(row(name, iload, "extracted", cload, loop_figures(folder)))
        except RunError as error:
            failures.append(f"{name}, {current_label(iload)}, extracted at {cload:.3g} F: {error}")
            rows.append(row(name, iload, "extracted", cload, failure=error.fault))
    expected = len(TRANSISTOR_LOADS) * len(LOAD_CURRENTS)
    if len(rows) != expected:
        failures.append(f"{name}: {len(rows)} loop runs of the extracted core, expected {expected}")
    return rows


# PLOT

def plot(rows, target):
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    floor = 1e-13  # where no load is drawn on the log axis
    names = list(dict.fromkeys(row["corner"] for row in rows))
    figure, axes = plt.subplots(2, len(LOAD_CURRENTS), figsize=(12.8, 5.0), sharex=True, sharey="row")
    for column, iload in enumerate(LOAD_CURRENTS):
        phase, gain = axes[0, column], axes[1, column]
        for number, name in enumerate(names):
            for source, style in (("model", "-"), ("extracted", "o")):
                points = [row for row in rows if row["corner"] == name and row["source"] == source
                          and row["iload"] == iload]
                loads = [max(row["cload"], floor) for row in points]
                # A load with no figure leaves a gap in the line.
                pm = [math.nan if row["pm_deg"] is None else row["pm_deg"] for row in points]
                gm = [math.nan if row["gm_db"] is None else row["gm_db"] for row in points]
                label = f"{name}, {source}" if column == 0 else None
                phase.semilogx(loads, pm, style, color=f"C{number}", markersize=4, linewidth=1.2, label=label)
                gain.semilogx(loads, gm, style, color=f"C{number}", markersize=4, linewidth=1.2)
        phase.axhline(45, color="grey", linewidth=0.8)
        gain.axhline(8, color="grey", linewidth=0.8)
        phase.set_title(current_label(iload), fontsize=9)
        gain.set_xlabel("load (F)", fontsize=8)
        for axis in (phase, gain):
            axis.grid(True, which="major", linewidth=0.3)
            axis.tick_params(labelsize=7)
    axes[0, 0].set_ylabel("phase margin (deg)", fontsize=8)
    axes[1, 0].set_ylabel("gain margin (dB)", fontsize=8)
    figure.legend(loc="lower center", ncol=len(names) * 2, fontsize=7, frameon=False)
    figure.suptitle("Follower margins against load and load current, model sweep and extracted core "
                    "(no load drawn at 0.1 pF)", fontsize=9)
    figure.tight_layout(rect=(0, 0.05, 1, 1))
    figure.savefig(target, dpi=80)
    plt.close(figure)


# SUMMARY

def summary(rows):
    lines = []
    for name in dict.fromkeys(row["corner"] for row in rows):
        for iload in LOAD_CURRENTS:
            for source in ("model", "extracted"):
                points = [row for row in rows if row["corner"] == name and row["iload"] == iload
                          and row["source"] == source]
                measured = [row for row in points if row["pm_deg"] is not None]
                text = f"{name:10s} {current_label(iload):16s} {source:9s} loads {len(points):2d}"
                if measured:
                    worst_pm = min(measured, key=lambda row: row["pm_deg"])
                    worst_gm = min(measured, key=lambda row: row["gm_db"])
                    text += (f"  worst pm {worst_pm['pm_deg']:6.1f} deg at {worst_pm['cload']:.3g} F"
                             f"  worst gm {worst_gm['gm_db']:5.1f} dB at {worst_gm['cload']:.3g} F")
                lines.append(f"{text}  no figure at {len(points) - len(measured)} loads")
    return lines


if __name__ == "__main__":
    parser = argparse.ArgumentParser(description="Model margins over 60 loads at each corner and load current, "
                                                 "beside the extracted core's six.")
    parser.add_argument("--jobs", type=int, default=2)
    arguments = parser.parse_args()
    if not OSDI.is_file():
        raise SystemExit(f"sweep: {OSDI} is missing; run make model")

    rows, failures = [], []
    for name, corner in corners().items():
        for iload in LOAD_CURRENTS:
            rows += model_rows(name, corner, iload, arguments.jobs, failures)
        rows += extracted_rows(name, failures)

    OUT.mkdir(parents=True, exist_ok=True)
    with open(OUT / "margins.csv", "w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=list(rows[0]))
        writer.writeheader()
        writer.writerows(rows)
    plot(rows, PLOT)

    print("\n".join(summary(rows)))
    print(f"sweep: {OUT / 'margins.csv'} and {PLOT.relative_to(ROOT)}")
    if failures:
        print("\n".join(f"sweep: failed: {failure}" for failure in failures))
        raise SystemExit(1)
