import argparse
import csv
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
LOADS = [0.0] + list(10.0 ** np.linspace(-12, -7, 59))
TRANSISTOR_LOADS = ("0", "1e-11", "1e-10", "1e-09", "1e-08", "1e-07")
TIMEOUT = 600  # s for one signoff sim


def corners():
    with open(LIMITS, "rb") as handle:
        return {corner["name"]: corner for corner in tomllib.load(handle)["corner"]}


def signoff_sim(bench, corner, out, *options):
    command = ["signoff", "sim", CONFIG, bench, "--corner", corner, "--out", str(out), "-j", "2", *options]
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=TIMEOUT)
    if result.returncode != 0:
        raise SystemExit(f"sweep: {' '.join(command)} failed:\n{result.stdout}{result.stderr}")


def loop_figures(folder):
    loop = tian_loop_gain(read_run(folder / "tian_v.dat"), read_run(folder / "tian_i.dat"))
    return margins(loop.frequency, loop.loop_gain, "outer")


def model_point(folder, card, vdd, cload):
    folder.mkdir(parents=True, exist_ok=True)
    deck = loop_deck(f".param vdd={vdd}\n{model_preamble(OSDI, card)}", MODEL_LINE, cload)
    (folder / "run.sp").write_text(deck.replace(".control", ".control\nset num_threads=1", 1))
    with open(folder / "run.log", "w") as log:
        result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT,
                                timeout=TIMEOUT)
    if result.returncode != 0:
        raise SystemExit(f"sweep: ngspice failed in {folder}")
    return loop_figures(folder)


def sweep_corner(name, corner, jobs):
    signoff_sim("model", name, OUT / f"model_{name}")
    signoff_sim("loop", name, OUT / f"loop_{name}", "--at", f"cload={','.join(TRANSISTOR_LOADS)}", "--at", "iload=0")
    card = (OUT / f"model_{name}" / "spec" / "model" / name / "kindly_load_fit.model").read_text().strip()

    rows = []
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        results = pool.map(lambda item: model_point(OUT / name / f"load_{item[0]:02d}", card, corner["vdd"], item[1]),
                           enumerate(LOADS))
        for cload, result in zip(LOADS, results):
            rows.append({"corner": name, "source": "model", "cload": cload, "pm_deg": result.pm_deg,
                         "gm_db": result.gm_db, "ugf_hz": result.ugf_hz, "note": "; ".join(result.failures)})
    folders = sorted((OUT / f"loop_{name}" / "spec" / "loop").glob(f"{name}_cload_*"))
    if len(folders) != len(TRANSISTOR_LOADS):
        raise SystemExit(f"sweep: {len(folders)} loop runs at {name}, expected {len(TRANSISTOR_LOADS)}")
    for folder in folders:
        cload = folder.name.split("_cload_")[1].split("_")[0]
        try:
            result = loop_figures(folder)
        except RunError as error:
            raise SystemExit(f"sweep: {error}") from None
        rows.append({"corner": name, "source": "extracted", "cload": float(cload), "pm_deg": result.pm_deg,
                     "gm_db": result.gm_db, "ugf_hz": result.ugf_hz, "note": "; ".join(result.failures)})
    return rows


# PLOT

def plot(rows, target):
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    floor = 1e-13  # where no load is drawn on the log axis
    figure, (phase, gain) = plt.subplots(2, 1, figsize=(6.4, 5.2), sharex=True)
    for number, name in enumerate(sorted({row["corner"] for row in rows})):
        color = f"C{number}"
        for source, style in (("model", "-"), ("extracted", "o")):
            points = [row for row in rows if row["corner"] == name and row["source"] == source
                      and row["pm_deg"] is not None]
            loads = [max(row["cload"], floor) for row in points]
            label = f"{name}, {'model' if source == 'model' else 'extracted'}"
            phase.semilogx(loads, [row["pm_deg"] for row in points], style, color=color, label=label)
            gain.semilogx(loads, [row["gm_db"] for row in points], style, color=color)
    phase.axhline(45, color="grey", linewidth=0.8)
    gain.axhline(8, color="grey", linewidth=0.8)
    phase.set_ylabel("phase margin (deg)")
    gain.set_ylabel("gain margin (dB)")
    gain.set_xlabel("load capacitance (F), no load drawn at 0.1 pF")
    phase.legend(fontsize=7, ncol=2)
    phase.set_title("Follower margins against load, model sweep and extracted core")
    for axis in (phase, gain):
        axis.grid(True, which="both", linewidth=0.3)
    figure.tight_layout()
    figure.savefig(target, dpi=80)
    plt.close(figure)


if __name__ == "__main__":
    parser = argparse.ArgumentParser(description="Model margins over 60 loads at each corner, beside the extracted core's six.")
    parser.add_argument("--jobs", type=int, default=2)
    arguments = parser.parse_args()
    if not OSDI.is_file():
        raise SystemExit(f"sweep: {OSDI} is missing; run make model")

    rows = []
    for name, corner in corners().items():
        rows += sweep_corner(name, corner, arguments.jobs)

    OUT.mkdir(parents=True, exist_ok=True)
    with open(OUT / "margins.csv", "w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=list(rows[0]))
        writer.writeheader()
        writer.writerows(rows)
    plot(rows, PLOT)

    for name in corners():
        for source in ("model", "extracted"):
            points = [row for row in rows if row["corner"] == name and row["source"] == source]
            missing = [row for row in points if row["pm_deg"] is None]
            measured = [row for row in points if row["pm_deg"] is not None]
            worst_pm = min(measured, key=lambda row: row["pm_deg"])
            worst_gm = min(measured, key=lambda row: row["gm_db"])
            print(f"{name:10s} {source:9s} loads {len(points):2d}  worst pm {worst_pm['pm_deg']:.1f} deg at "
                  f"{worst_pm['cload']:.3g} F  worst gm {worst_gm['gm_db']:.1f} dB at {worst_gm['cload']:.3g} F  "
                  f"no figure at {len(missing)} loads")
    print(f"sweep: {OUT / 'margins.csv'} and {PLOT.relative_to(ROOT)}")
