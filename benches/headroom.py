import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from kindly_load.command import CommandBench  # noqa: E402
from kindly_load.headroom import (  # noqa: E402
    QUANTITIES, HeadroomError, describe, margins, read_devices, read_values, signal_devices, worst,
)

TOP = ROOT / "spice" / "kindly_load.spice"
PREFIX = "xdut.xbuf"  # the core's instance path in the deck
VREF = 1.0  # V
STOP = 200e-6  # s, the supply ramps over the first 10 us
SETTLE_FROM = 180e-6  # s
MAX_ERROR = 5e-3  # V, vout against vref at the end
MAX_DRIFT = 1e-3  # V, vout peak-to-peak over the last 20 us
VALUES = "operating_point.txt"
TIMEOUT = 600  # s, one run takes a few seconds


BENCH = CommandBench("headroom")
fail = BENCH.fail
environment = BENCH.environment


# DECK

def deck(corner, header, netlist, devices):
    prints = "\n".join(
        "print " + " ".join(device.probe(PREFIX, quantity) for quantity in QUANTITIES) + f" >> {VALUES}"
        for device in devices
    )
    # The netlist goes in before the top level, because ngspice keeps the first definition of
    # kindly_load_core and the top level holds the schematic's own.
    return f"""* kindly_load signal-path headroom, {corner}
.include {header}
.include {netlist}
.include {TOP}

* SUPPLY AND REFERENCE
Vsupply supply 0 pwl(0 0 10u {{vdd}})
Rsupply supply vdd 1
Vref ref 0 {VREF}

* BUFFER
xdut vdd 0 ref vout vout kindly_load

.control
set num_threads=1
save v(vout) v(ref)

* The operating point is taken from the end of a transient from the supply ramp, because a
* failed .op falls back to a transient one without a word.
tran 50n {STOP}

* END STATE
* A failed measure keeps its preset of -1, which the script refuses.
let vout_drift = -1
meas tran vout_drift pp v(vout) from={SETTLE_FROM} to={STOP} > /dev/null
let end_time = time[length(time) - 1]
let vout_end = v(vout)[length(time) - 1]
let vref_end = v(ref)[length(time) - 1]
print end_time vout_end vref_end vout_drift > {VALUES}

* DEVICES
* Instance values asked for after tran are those of its last time point.
{prints}
.endc
.end
"""


def check_end_state(values):
    for name in ("end_time", "vout_end", "vref_end", "vout_drift"):
        if name not in values:
            fail(f"no {name} in {VALUES}, see run.log")
    if values["end_time"] < STOP * (1 - 1e-6):
        fail(f"the run stopped at {values['end_time'] * 1e6:.4g} us of {STOP * 1e6:.4g} us, see run.log")
    error = values["vout_end"] - values["vref_end"]
    if abs(error) > MAX_ERROR:
        fail(f"vout is {error * 1e3:.4g} mV from vref at the end, more than {MAX_ERROR * 1e3:.4g} mV")
    if not 0 <= values["vout_drift"] <= MAX_DRIFT:
        fail(f"vout moved {values['vout_drift'] * 1e3:.4g} mV over the last "
             f"{(STOP - SETTLE_FROM) * 1e6:.4g} us, it has not settled")


if __name__ == "__main__":
    folder = Path(environment("SIGNOFF_DIR"))
    corner = environment("SIGNOFF_CORNER")
    header = environment("SIGNOFF_HEADER")
    netlist = Path(environment("SIGNOFF_NETLIST"))

    try:
        devices = read_devices(netlist.read_text())
        signal = set(signal_devices(devices))
    except (HeadroomError, OSError) as error:
        fail(f"{netlist}: {error}")

    folder.mkdir(parents=True, exist_ok=True)
    (folder / VALUES).unlink(missing_ok=True)
    (folder / "run.sp").write_text(deck(corner, header, netlist.resolve(), devices))
    try:
        with open(folder / "run.log", "w") as log:
            result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, stdout=log,
                                    stderr=subprocess.STDOUT, timeout=TIMEOUT)
    except subprocess.TimeoutExpired:
        fail(f"ngspice ran past {TIMEOUT} s in {folder}, see run.log")
    if result.returncode != 0:
        fail(f"ngspice failed in {folder}, see run.log")

    try:
        values = read_values((folder / VALUES).read_text())
    except (HeadroomError, OSError) as error:
        fail(f"{folder / VALUES}: {error}")
    check_end_state(values)
    try:
        every = margins(devices, values, PREFIX)
        chosen = worst([margin for margin in every if margin.device in signal])
    except HeadroomError as error:
        fail(f"{folder / VALUES}: {error}")

    # RESULTS
    table = sorted((margin for margin in every if margin.device in signal), key=lambda margin: margin.headroom)
    lines = [f"{margin.headroom * 1e3:9.2f} mV  {'on ' if margin.conducts else 'off'}  {describe(margin)}"
             for margin in table]
    (folder / "signal_path.txt").write_text("\n".join(lines) + "\n")
    print(f"headroom: worst of {len(signal)} signal-path MOS (of {len(every)}) is {describe(chosen)}")
    print(f"headroom_mv = {chosen.headroom * 1e3:.6g}")
