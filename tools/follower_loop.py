import argparse
import concurrent.futures
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from kindly_load import loopgain  # noqa: E402

CONFIG = "signoff/kindly_load.toml"
OUT = ROOT / "build" / "follower_loop"
CORNERS = "typical,slow_cold,slow_hot,fast_hot"
LOADS = "0,1e-11,1e-9,1e-7"
CURRENTS = "-1e-3,-1e-4,0,1e-4,1e-3"  # A sourced
MIN_PM_DEG = 45.0
TIMEOUT = 900  # s for one ngspice run
PROBE = ["Vfinj ms_g vq_gate dc 0 ac 0", "Ifinj 0 vq_gate dc 0 ac 0"]


class ProbeError(RuntimeError):
    pass


# PROBE AT THE MS GATE
# Ms is rewired to a new gate node ms_g, fed from vq_gate through a zero-volt source, so that the
# loop bench's deck can add Tian's two injections for the follower after its own two.

def open_at_ms(lines, subckt, is_ms, expected):
    """Move the gate of every line of subckt that is_ms picks to ms_g, and add the probe."""
    opened, inside, count = [], False, 0
    for line in lines:
        fields = line.split()
        if line.lower().startswith(f".subckt {subckt} "):
            inside = True
        elif inside and line.lower().startswith(".ends"):
            opened += PROBE
            inside = False
        elif inside and is_ms(fields):
            fields[2] = "ms_g"
            line = " ".join(fields)
            count += 1
        opened.append(line)
    if count != expected:
        raise ProbeError(f"found {count} Ms devices in {subckt}, expected {expected}")
    return opened


def extracted_finger(fields):
    # The flat extracted core names no device, so Ms is each pfet_01v8_lvt w=4 l=1 finger with its
    # gate on vq_gate between xmir_vq and vdd.
    return (len(fields) > 5 and fields[2] == "vq_gate" and "pfet_01v8_lvt" in fields[5]
            and {fields[1], fields[3]} == {"xmir_vq", "vdd"} and "w=4" in fields and "l=1" in fields)


def open_extracted(lines):
    return open_at_ms(lines, "kindly_load_core", extracted_finger, 2), "xdut.xbuf"


def schematic_ms(fields):
    return fields[:3] == ["XMs", "vq", "vq_gate"]


def open_schematic(lines):
    return open_at_ms(lines, "mirror_stage", schematic_ms, 1), "xdut.xbuf.xmir"


def probe_deck(run, prefix):
    deck = (run / "run.sp").read_text()
    saves = f"v(xdut.xbuf.vq_gate) v({prefix}.ms_g) i(v.{prefix}.vfinj)"
    deck, count = re.subn(r"^save (.*)$", lambda match: f"save {match.group(1)} {saves}", deck, flags=re.M)
    anchor = "wrdata tian_i.dat v(vout) v(vsense) i(vinj)\n"
    if count != 1 or anchor not in deck:
        raise ProbeError(f"{run}: run.sp is not the loop bench's deck")
    follower = (f"alter iinj acmag=0\nalter v.{prefix}.vfinj acmag=1\nac dec 40 0.1 1g\n"
                f"wrdata follower_v.dat {saves}\n"
                f"alter v.{prefix}.vfinj acmag=0\nalter i.{prefix}.ifinj acmag=1\nac dec 40 0.1 1g\n"
                f"wrdata follower_i.dat {saves}\n")
    return deck.replace(anchor, anchor + follower)


def follower_margins(run):
    out = run / "follower"
    out.mkdir(exist_ok=True)
    lines = (run / "cells.spice").read_text().splitlines()
    extracted = any(line.lower().startswith(".subckt kindly_load_core") for line in lines) and not any(
        line.lower().startswith(".subckt mirror_stage") for line in lines)
    opened, prefix = open_extracted(lines) if extracted else open_schematic(lines)
    (out / "cells.spice").write_text("\n".join(opened) + "\n")
    (out / "run.sp").write_text(probe_deck(run, prefix))
    # signoff sim writes the ngspice settings of its runs beside spec/
    shutil.copy(run.parents[2] / "spice" / ".spiceinit", out / ".spiceinit")
    with open(out / "run.log", "w") as log:
        result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=out, stdout=log, stderr=subprocess.STDOUT,
                                timeout=TIMEOUT)
    if result.returncode != 0:
        raise ProbeError(f"{out}: ngspice exited with {result.returncode}")
    run_v = loopgain.read_run(out / "follower_v.dat")
    run_i = loopgain.read_run(out / "follower_i.dat")
    gain = loopgain.tian_loop_gain(run_v, run_i)
    return loopgain.margins(gain.frequency, gain.loop_gain, mode="inner")


def describe(run):
    try:
        m = follower_margins(run)
    except (ProbeError, loopgain.RunError, OSError, subprocess.TimeoutExpired) as error:
        return None, f"{run.name}  FAILED  {error}"
    if m.pm_deg is None:
        return None, f"{run.name}  FAILED  {'; '.join(m.failures)}"
    unity = len(m.unity_crossings)
    below = [c for c in m.phase_crossings if c.margin < 0]
    note = f"  -180 deg with |T| above 0 dB at {', '.join(f'{c.frequency:.3g} Hz' for c in below)}" if below else ""
    line = f"{run.name}  {m.pm_deg:6.1f} deg  {unity} crossing(s) at {m.ugf_hz:.3g} Hz{note}"
    return (m.pm_deg if unity == 1 else None), line


def main(argv=None):
    parser = argparse.ArgumentParser(description="The vq follower's own loop, opened at the Ms gate, "
                                                 "at each point of the loop bench.")
    parser.add_argument("--corner", default=CORNERS)
    parser.add_argument("--cload", default=LOADS)
    parser.add_argument("--iload", default=CURRENTS)
    parser.add_argument("--schematic", action="store_true")
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--out", type=Path, default=OUT)
    args = parser.parse_args(argv)

    command = ["signoff", "sim", CONFIG, "loop", "--corner", args.corner, "--at", f"cload={args.cload}",
               "--at", f"iload={args.iload}", "-j", str(args.jobs), "--samples", "0", "--out", str(args.out)]
    if args.schematic:
        command.append("--schematic")
    # signoff sim exits 1 when a row of the loop bench misses, which the light loads do while
    # sourcing, so only a missing run folder counts against the sweep.
    subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    runs = sorted(path.parent for path in (args.out / "spec" / "loop").glob("*/run.sp"))
    expected = len(args.corner.split(",")) * len(args.cload.split(",")) * len(args.iload.split(","))
    if len(runs) != expected:
        print(f"follower loop: signoff sim made {len(runs)} loop runs in {args.out}, expected {expected}")
        return 1

    with concurrent.futures.ThreadPoolExecutor(args.jobs) as pool:
        results = list(pool.map(describe, runs))
    failed = 0
    for margin, line in results:
        print(line)
        failed += margin is None or margin < MIN_PM_DEG
    worst = min((margin for margin, _ in results if margin is not None), default=None)
    print(f"follower loop: {len(runs)} points, {failed} failed or under {MIN_PM_DEG:.0f} deg"
          + (f", worst {worst:.1f} deg" if worst is not None else ""))
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
