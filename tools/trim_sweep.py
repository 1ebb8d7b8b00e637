import argparse
import importlib.util
import re
import shutil
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from kindly_load.trim import MAGNITUDE  # noqa: E402

SPICEINIT = "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n"


def load_bench():
    spec = importlib.util.spec_from_file_location("trim_bench", ROOT / "benches" / "trim.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def main():
    parser = argparse.ArgumentParser(
        description="Every trim code on one sample of a trim bench run, with the bench's own session.")
    parser.add_argument("run", type=Path, help="a run folder of the trim bench, such as "
                        "build/signoff/kindly_load/spec/trim/typical_sample_7")
    parser.add_argument("--out", type=Path, default=ROOT / "build" / "trim_sweep")
    args = parser.parse_args()

    header = (args.run / "header.spice").read_text()
    supply = re.search(r"^\.param vdd=(\S+)", header, re.MULTILINE)
    if not supply:
        sys.exit(f"trim_sweep: no vdd in {args.run / 'header.spice'}")
    vdd = float(supply.group(1))

    # COPY OF THE RUN
    folder = args.out / args.run.name
    folder.mkdir(parents=True, exist_ok=True)
    for name in ("header.spice", "cells.spice"):
        shutil.copy(args.run / name, folder / name)
    deck = (args.run / "run.sp").read_text()
    deck = re.sub(r"^\.include .*/(header|cells)\.spice$", r".include \1.spice", deck, flags=re.MULTILINE)
    (folder / "run.sp").write_text(deck)
    (folder / ".spiceinit").write_text(SPICEINIT)

    # EVERY CODE
    bench = load_bench()
    with open(folder / "run.log", "w") as log:
        session = bench.Session(folder, log)
        session.run("save v(vout) v(ref) i(vsupply)")
        untrimmed, _ = bench.transient(session, 0, vdd)
        offsets = {code: bench.operating_point(session, code, vdd)[0] for code in range(-MAGNITUDE, MAGNITUDE + 1)}
        session.close()

    lines = [f"{code:4d} {offset * 1e3:9.4f}" for code, offset in offsets.items()]
    (folder / "codes.txt").write_text("code  vout - vref (mV)\n" + "\n".join(lines) + "\n")
    steps = {code: offsets[code + 1] - offsets[code] for code in range(-MAGNITUDE, MAGNITUDE)}
    best = min(offsets, key=lambda code: abs(offsets[code]))
    widest = max(steps, key=steps.get)
    print(f"untrimmed_offset_mv = {untrimmed * 1e3:.6g}")
    print(f"best code {best}, {offsets[best] * 1e3:.4f} mV")
    print(f"steps {min(steps.values()) * 1e3:.4f} to {steps[widest] * 1e3:.4f} mV, widest from {widest} to {widest + 1}")
    print(f"codes in {folder / 'codes.txt'}")


if __name__ == "__main__":
    main()
