import argparse
import itertools
import os
import re
import shutil
import signal
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = Path("signoff/kindly_load.toml")
OUT = Path("build/crossings")
SCRATCH = OUT / "crossings.toml"
MAX_JOBS = 4
TIMEOUT = 3600  # s for one signoff sim, one bench at one corner
LOAD = "cload"  # figures are reduced to their worst over this condition

LOADS = [0, 1e-11, 1e-10, 1e-9, 1e-8, 1e-7]

# CROSSING CORNERS
CORNERS = [
    {"name": "ss_cold_nominal", "process": "ss", "vdd": 1.62, "temp": -40},
    {"name": "ff_hot_low_supply", "process": "ff", "vdd": 1.62, "temp": 85},
    {"name": "ss_passives_low", "process": "ss", "vdd": 1.62, "temp": -40, "res": "low", "cap": "low"},
    {"name": "ff_passives_high", "process": "ff", "vdd": 1.98, "temp": 85, "res": "high", "cap": "high"},
    {"name": "sf", "process": "sf", "vdd": 1.8, "temp": 27},
    {"name": "fs", "process": "fs", "vdd": 1.8, "temp": 27},
]

# BENCHES
# Each bench runs once a corner, over every combination of its conditions.
BENCHES = {
    "startup": {"tramp": [1e-6, 1e-3]},
    "gain": {},
    "iq": {},
    "loop": {"cload": LOADS},
    "loop_miller": {"cload": LOADS},
    "loop_q": {"cload": LOADS},
    "follow": {"cload": LOADS},
    "settle": {"cload": [1e-7]},
    "qcontrol": {"cload": [1e-11, 1e-10]},
    "zout": {"cload": [1e-11, 1e-10], "iload": [0]},
    "headroom": {},
    "iq_pd": {},
    "wakeup": {"cload": [1e-9]},
}

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
RUN_LINE = re.compile(r"(\w+) (\S+)((?: \w+=\S+)*): (.+)")
FIGURES = re.compile(rf"\w+={NUMBER}(?:, \w+={NUMBER})*")
ROW_LINE = re.compile(r"row (\S+), (met|missed|not measured|measured)(?: on the schematic)?: (.*)")
WHERE = re.compile(r".*\) at ([^\s;=]+)((?: \w+=[^\s;]+)*)(?:;.*)?")
LAST_LINE = "Not a sign-off. "


@dataclass(frozen=True)
class Row:
    name: str
    figure: str
    min: float | None = None
    max: float | None = None
    stretch: bool = False
    at: dict = field(default_factory=dict)

    def outside(self, value):
        return self.min is not None and value < self.min or self.max is not None and value > self.max


@dataclass
class Run:
    bench: str
    corner: str
    figures: dict = field(default_factory=dict)  # point -> {name: (value, text)}
    faults: dict = field(default_factory=dict)  # point, or None for the whole run -> reason
    missed: list = field(default_factory=list)  # (row name, point of its worst value)
    unmeasured: list = field(default_factory=list)  # (row name, reason)


# CONFIGURATION

def scratch_config():
    lines = [f'include = "{CONFIG}"']
    for corner in CORNERS:
        lines += ["", "[[corner]]"]
        lines += [f"{key} = {value!r}".replace("'", '"') for key, value in corner.items()]
    return "\n".join(lines) + "\n"


def load_rows(path):
    with open(path, "rb") as handle:
        settings = tomllib.load(handle)
    included = settings.get("include", [])
    rows = {}
    for other in [included] if isinstance(included, str) else included:
        rows |= load_rows(ROOT / other)
    for entry in settings.get("spec", []):
        at = {key: values if isinstance(values, list) else [values] for key, values in entry.get("at", {}).items()}
        rows[entry["name"]] = Row(entry["name"], entry["figure"], entry.get("min"), entry.get("max"),
                                  entry.get("stretch", False), at)
    return rows


def judged_here(row, conditions):
    # signoff sim replaces a row's own values of a condition with the ones given, so a row
    # written for other values (settling at 100 pF) is judged here at a load it is not about.
    return all(key not in row.at or {float(value) for value in values} <= {float(value) for value in row.at[key]}
               for key, values in conditions.items())


def covers(row, condition, conditions):
    own = {key: values for key, values in row.at.items() if key not in conditions}
    given = {key: value for key, value in condition if key not in conditions}
    return given.keys() == own.keys() and all(float(given[key]) in map(float, own[key]) for key in own)


# PARSING

def point_of(words):
    return tuple(re.findall(r"(\w+)=(\S+)", words))


def matches(point, combination):
    given = dict(point)
    return all(key in given and float(given[key]) == value for key, value in combination.items())


def parse(text, bench, corner, conditions):
    run = Run(bench, corner)
    lines = text.splitlines()
    if not lines or not lines[-1].startswith(LAST_LINE):
        run.faults[None] = f"the output stops without its last line, at {lines[-1] if lines else 'nothing'!r}"
    for line in lines[:-1]:
        if row := ROW_LINE.fullmatch(line):
            name, status, detail = row.groups()
            where = WHERE.fullmatch(detail)
            if status == "not measured":
                run.unmeasured.append((name, detail))
            elif not where or where[1] != corner:
                run.faults.setdefault(None, f"unread line {line!r}")
            elif status == "missed":
                run.missed.append((name, point_of(where[2])))
        elif (found := RUN_LINE.fullmatch(line)) and found[1] == bench and found[2] == corner:
            point = point_of(found[3])
            if point in run.figures or point in run.faults:
                run.faults[point] = "printed twice"
            elif FIGURES.fullmatch(found[4]):
                pairs = (pair.split("=") for pair in found[4].split(", "))
                run.figures[point] = {name: (float(text), text) for name, text in pairs}
            else:
                run.faults[point] = found[4]
        else:
            run.faults.setdefault(None, f"unread line {line!r}")

    for combination in combinations(conditions):
        if not any(matches(point, combination) for point in [*run.figures, *run.faults] if point is not None):
            point = tuple((key, str(value)) for key, value in combination.items())
            run.faults[point] = "no line printed"
    return run


def combinations(conditions):
    keys = list(conditions)
    grid = itertools.product(*(map(float, conditions[key]) for key in keys))
    return [dict(zip(keys, values)) for values in grid]


# TABLE

def group_of(bench, point):
    return bench, tuple((key, value) for key, value in point if key != LOAD)


def load_of(point):
    return dict(point).get(LOAD)


def cell_text(values, limits):
    if len(values) == 1:
        return values[0][1]
    lowest = min(values, key=lambda value: value[0])
    highest = max(values, key=lambda value: value[0])
    if limits and all(row.max is None for row in limits):
        worst = lowest
    elif limits and all(row.min is None for row in limits):
        worst = highest
    else:
        return f"{lowest[1]} to {highest[1]}"
    return f"{worst[1]} at {LOAD}={worst[2]}" if worst[2] is not None else worst[1]


def table(runs, rows, corners, benches):
    groups = {}  # (bench, condition) -> figure names
    values = {}  # (group, figure, corner) -> [(value, text, load)]
    failures = {}  # (group, figure or None for all, corner) -> (load, reason)
    marks = {}  # (group, figure, corner) -> [row verdicts]

    for run in runs:
        for combination in combinations(benches[run.bench]):
            groups.setdefault(group_of(run.bench, [(key, str(value)) for key, value in combination.items()]), [])
        for point, figures in run.figures.items():
            group = group_of(run.bench, point)
            for name, (value, text) in figures.items():
                groups.setdefault(group, [])
                if name not in groups[group]:
                    groups[group].append(name)
                values.setdefault((group, name, run.corner), []).append((value, text, load_of(point)))
        for point in run.faults:
            if point is not None:
                groups.setdefault(group_of(run.bench, point), [])

    def fail_run(run, reason):
        for group in groups:
            if group[0] == run.bench:
                failures.setdefault((group, None, run.corner), (None, reason))

    for run in runs:
        for point, reason in run.faults.items():
            if point is None:
                fail_run(run, reason)
            else:
                failures.setdefault((group_of(run.bench, point), None, run.corner), (load_of(point), reason))
        verdicts = [(name, "missed", point) for name, point in run.missed]
        verdicts += [(name, "not measured", reason) for name, reason in run.unmeasured]
        for name, status, detail in verdicts:
            row = rows.get(name)
            if row is None:
                fail_run(run, f"row {name} is not in the configuration")
                continue
            if not judged_here(row, benches[run.bench]):
                continue
            bench, figure = row.figure.split(".", 1)
            for group in groups:
                if group[0] != bench or not covers(row, group[1], benches[bench]):
                    continue
                key = (group, figure, run.corner)
                outside = any(row.outside(value) for value, *_ in values.get(key, ()))
                if status == "not measured":
                    failures.setdefault(key, (None, f"row {name} not measured, {detail}"))
                elif outside or group == group_of(bench, detail):
                    marks.setdefault(key, []).append(f"missed {name}" + " (stretch)" * row.stretch)

    # RESTRUCTURED TEXT
    lines = [".. list-table:: Block benches at the crossing corners", "   :header-rows: 1", ""]
    lines += ["   * - Bench", "     - Condition", "     - Figure"] + [f"     - {corner}" for corner in corners]
    notes = []
    for group in sorted(groups, key=lambda group: list(benches).index(group[0])):
        bench, condition = group[0], " ".join(f"{key}={value}" for key, value in group[1])
        limits = {figure: [row for row in rows.values() if row.figure == f"{bench}.{figure}"
                           and judged_here(row, benches[bench])] for figure in groups[group]}
        for figure in groups[group] or ["none"]:
            lines += [f"   * - {bench}", f"     - {condition}".rstrip(), f"     - {figure}"]
            for corner in corners:
                key = (group, figure, corner)
                cell = values.get(key)
                failure = failures.get((group, None, corner)) or failures.get(key)
                if failure is None and not cell:
                    failure = (None, f"no {figure} printed" if figure != "none" else "no figure printed")
                if failure:
                    load, reason = failure
                    place = f"{corner}, {LOAD}={load}" if load is not None else corner
                    note = " ".join(filter(None, [bench, condition, "at", place])) + f": {reason}"
                    if note not in notes:
                        notes.append(note)
                    text = f"**failed** ({notes.index(note) + 1})"
                else:
                    marked = [f"**{mark}**" for mark in marks.get(key, [])]
                    text = ", ".join([cell_text(cell, limits[figure]), *marked])
                lines.append(f"     - {text}")

    lines += ["", f"Where a bench runs at several loads, its figure is the worst over {LOAD}, or the range where "
              "no row limits it. A row that signoff sim reports missed is marked at the figures outside its "
              "limit and at its worst."]
    if notes:
        lines += ["", "Failures:", ""] + [f"{number}. {note}" for number, note in enumerate(notes, 1)]
    return "\n".join(lines) + "\n", bool(notes)


# RUNS

def simulate(bench, corner):
    command = ["signoff", "sim", "-j", "1", str(SCRATCH), bench, "--corner", corner, "--samples", "0",
               "--out", str(OUT / "runs" / bench / corner)]
    for key, values in BENCHES[bench].items():
        command += ["--at", f"{key}=" + ",".join(str(float(value)) for value in values)]
    try:
        process = subprocess.Popen(command, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True,
                                   start_new_session=True)
    except OSError as error:
        return Run(bench, corner, faults={None: f"signoff did not start ({error.strerror})"})
    try:
        output, _ = process.communicate(timeout=TIMEOUT)
    except subprocess.TimeoutExpired:
        # signoff stops its own simulator process groups on SIGTERM.
        os.killpg(process.pid, signal.SIGTERM)
        try:
            output, _ = process.communicate(timeout=60)
        except subprocess.TimeoutExpired:
            os.killpg(process.pid, signal.SIGKILL)
            output, _ = process.communicate()
        (OUT / "logs" / f"{bench}.{corner}.txt").write_text(output)
        return Run(bench, corner, faults={None: f"timed out after {TIMEOUT} s"})
    (OUT / "logs" / f"{bench}.{corner}.txt").write_text(output)
    if process.returncode not in (0, 1):
        last = output.strip().splitlines()[-1:] or ["no output"]
        return Run(bench, corner, faults={None: f"signoff sim exited with {process.returncode}, {last[0]}"})
    print(f"crossings: {bench} at {corner} done", file=sys.stderr)
    return parse(output, bench, corner, BENCHES[bench])


def main(argv=None):
    parser = argparse.ArgumentParser(prog="tools/crossings.py",
                                     description="Block benches at the crossings of the specification's ranges.")
    parser.add_argument("--jobs", type=int, default=MAX_JOBS, choices=range(1, MAX_JOBS + 1),
                        help=f"signoff sim processes at a time (default {MAX_JOBS})")
    args = parser.parse_args(argv)
    os.chdir(ROOT)

    shutil.rmtree(OUT, ignore_errors=True)
    (OUT / "logs").mkdir(parents=True)
    SCRATCH.write_text(scratch_config())
    checked = subprocess.run(["signoff", "validate", str(SCRATCH)], capture_output=True, text=True)
    if checked.returncode != 0:
        print(f"crossings: {SCRATCH} is not valid: {checked.stdout.strip()} {checked.stderr.strip()}",
              file=sys.stderr)
        return 2

    # Every run gets its own --out, because signoff sim empties one folder for each bench
    # whatever the corner, so two corners of one bench would clear each other's runs.
    jobs = [(bench, corner["name"]) for bench in BENCHES for corner in CORNERS]
    with ThreadPoolExecutor(args.jobs) as pool:
        runs = list(pool.map(lambda job: simulate(*job), jobs))

    text, failed = table(runs, load_rows(SCRATCH), [corner["name"] for corner in CORNERS], BENCHES)
    (OUT / "table.rst").write_text(text)
    print(text, end="")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
