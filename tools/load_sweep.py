import argparse
import csv
import subprocess
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from kindly_load.loopgain import RunError, margins, read_run, tian_loop_gain  # noqa: E402

CONFIG = "signoff/kindly_load.toml"
LIMITS = ROOT / "signoff" / "kindly_load.limits.toml"
OUT = ROOT / "build" / "load_sweep"
LOADS = (0.0, 1e-11, 1e-10, 1e-9, 1e-8, 1e-7)
CURRENTS = (-1e-3, -3e-4, -1e-4, -3e-5, -1e-5, 0.0, 1e-5, 2e-5, 3e-5, 5e-5, 1e-4, 3e-4, 1e-3)  # A sourced
MIN_PM_DEG = 45.0
MIN_GM_DB = 8.0
TIMEOUT = 1800  # s for one corner


class SweepError(RuntimeError):
    pass


def corner_names(path=LIMITS):
    with open(path, "rb") as handle:
        return [corner["name"] for corner in tomllib.load(handle)["corner"]]


# RUNS

def run_corner(corner, jobs, out):
    # The mismatch rows would run every point five more times; the sweep reads the nominal circuit.
    command = ["signoff", "sim", CONFIG, "loop", "--corner", corner, "--out", str(out), "-j", str(jobs),
               "--samples", "0",
               "--at", "cload=" + ",".join(f"{load:g}" for load in LOADS),
               "--at", "iload=" + ",".join(f"{current:g}" for current in CURRENTS)]
    try:
        subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=TIMEOUT)
    except subprocess.TimeoutExpired:
        raise SweepError(f"{' '.join(command)} ran over {TIMEOUT} s") from None
    # signoff sim exits non-zero when a row misses, which is an expected result here. Each run
    # folder is read below, and a missing one fails the sweep.


def run_folder(out, corner, cload, iload):
    # signoff sim names a run by the Python form of each --at value (0.0, 1e-07, -0.0001).
    return out / "spec" / "loop" / f"{corner}_cload_{float(cload)!r}_iload_{float(iload)!r}"


def point(folder):
    """Margins of one loop run, or the reason why it has none."""
    if not folder.is_dir():
        raise SweepError(f"{folder} is missing")
    try:
        loop = tian_loop_gain(read_run(folder / "tian_v.dat"), read_run(folder / "tian_i.dat"))
    except RunError as error:
        log = folder / "run.log"
        reason = next((line.strip() for line in log.read_text().splitlines() if line.startswith("loop:")),
                      error.fault) if log.is_file() else error.fault
        return None, None, reason
    result = margins(loop.frequency, loop.loop_gain, "outer")
    if result.failures:
        return None, None, "; ".join(result.failures)
    return result.pm_deg, result.gm_db, ""


# HOLDING RANGE

def holds(row):
    return row["pm_deg"] is not None and row["pm_deg"] >= MIN_PM_DEG and row["gm_db"] >= MIN_GM_DB


def holding_range(rows):
    """The widest run of swept load currents around zero at which every load and corner holds.

    Returns (lowest, highest) in A sourced, or None when no load current holds, zero included.
    """
    currents = sorted({row["iload"] for row in rows})
    if 0.0 not in currents:
        raise SweepError("the sweep has no run at zero load current")
    held = {current: all(holds(row) for row in rows if row["iload"] == current) for current in currents}
    middle = currents.index(0.0)
    if not held[0.0]:
        return None
    low = high = middle
    while low > 0 and held[currents[low - 1]]:
        low -= 1
    while high < len(currents) - 1 and held[currents[high + 1]]:
        high += 1
    return currents[low], currents[high]


def worst(rows, current):
    points = [row for row in rows if row["iload"] == current]
    missing = [row for row in points if row["pm_deg"] is None]
    if missing:
        row = missing[0]
        return f"no figure at {len(missing)} of {len(points)} (first {row['corner']}, {row['cload']:g} F)"
    pm = min(points, key=lambda row: row["pm_deg"])
    gm = min(points, key=lambda row: row["gm_db"])
    return (f"{pm['pm_deg']:.1f} deg ({pm['corner']}, {pm['cload']:g} F), "
            f"{gm['gm_db']:.1f} dB ({gm['corner']}, {gm['cload']:g} F)")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="tools/load_sweep.py",
                                     description="Follower margins over DC load current at every load and corner.")
    parser.add_argument("--jobs", type=int, default=4)
    parser.add_argument("--corner", action="append", help="one corner (default every corner of the limits)")
    args = parser.parse_args(argv)

    rows = []
    try:
        for corner in args.corner or corner_names():
            out = OUT / corner
            run_corner(corner, args.jobs, out)
            for iload in CURRENTS:
                for cload in LOADS:
                    pm, gm, note = point(run_folder(out, corner, cload, iload))
                    rows.append({"corner": corner, "iload": iload, "cload": cload, "pm_deg": pm, "gm_db": gm,
                                 "note": note})
        found = holding_range(rows)
    except SweepError as error:
        print(f"load sweep: {error}", file=sys.stderr)
        return 2

    OUT.mkdir(parents=True, exist_ok=True)
    with open(OUT / "margins.csv", "w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=list(rows[0]))
        writer.writeheader()
        writer.writerows(rows)
    for current in CURRENTS:
        print(f"{current * 1e6:+7.0f} uA  {'holds' if all(holds(row) for row in rows if row['iload'] == current) else 'fails'}"
              f"  worst {worst(rows, current)}")
    if found is None:
        print("load sweep: no load current holds 45 deg and 8 dB at every load and corner")
        return 1
    print(f"load sweep: {found[0] * 1e6:+.0f} to {found[1] * 1e6:+.0f} uA (sourced positive) holds "
          f"{MIN_PM_DEG:.0f} deg and {MIN_GM_DB:.0f} dB at every load and corner; see {OUT / 'margins.csv'}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
