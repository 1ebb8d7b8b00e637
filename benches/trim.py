import os
import select
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from kindly_load.command import CommandBench  # noqa: E402
from kindly_load.trim import MAGNITUDE, TrimError, check_output, code_bits, read_value, search  # noqa: E402

VREF = 1.0          # V
STOP = 200e-6       # s, the supply ramps over the first 10 us
AVERAGE_FROM = 190e-6
MAX_OFFSET = 30e-3  # V, vout - vref at any code; more means the loop is not in its operating state
MAX_OP_SHIFT = 20e-6    # V, operating point against the transient at one code
MAX_SUPPLY_SHIFT = 0.05  # of the transient's supply current
TIMEOUT = 600       # s, for any one command
MARK = "trim_command_done"


BENCH = CommandBench("trim")
fail = BENCH.fail
environment = BENCH.environment


# DECK

def deck(corner, header, netlist):
    sources = "\n".join(f"Vtrim{bit} trim{bit}_drive 0 dc 0\nRtrim{bit} trim{bit}_drive trim{bit} 1k"
                        for bit in range(6))
    return f"""* kindly_load offset trim search, {corner}
.include {header}
.include {netlist}

* SUPPLY AND REFERENCE
* The supply's dc value is for the operating points, its ramp for the transients.
Vsupply supply 0 dc {{vdd}} pwl(0 0 10u {{vdd}})
Rsupply supply vdd 1
Vref refsrc 0 {VREF}
Rref refsrc ref 5k

* TRIM INPUTS
{sources}

* CORE
xdut vdd 0 ref vout vout fold_out fold_out fold_mirror fold_mirror vdd vdd trim0 trim1 trim2 trim3 trim4 trim5 kindly_load_core
.end
"""


# SESSION

class Session:
    """One interactive ngspice, so that every code is simulated on the same mismatch sample."""

    def __init__(self, folder, log):
        self.log = log
        self.count = 0
        self.pending = b""
        self.process = subprocess.Popen(
            ["ngspice", "-p"], cwd=folder, stdin=subprocess.PIPE, stdout=subprocess.PIPE,
            stderr=subprocess.STDOUT)
        # The thread count is set before the deck is read, because the circuit takes it on loading.
        self.run("set num_threads=1")
        check_output(self.run("source run.sp"))

    def run(self, *commands):
        """Send commands and return what ngspice printed for them."""
        self.count += 1
        mark = f"{MARK}_{self.count}".encode()
        self.process.stdin.write(("\n".join(commands) + f"\necho {mark.decode()}\n").encode())
        self.process.stdin.flush()
        deadline = time.monotonic() + TIMEOUT
        stream = self.process.stdout.fileno()
        while True:
            lines = self.pending.replace(b"\r", b"\n").split(b"\n")
            ends = [k for k, line in enumerate(lines[:-1]) if line.strip() == mark]
            if ends:
                break
            left = deadline - time.monotonic()
            ready, _, _ = select.select([stream], [], [], max(left, 0))
            if not ready:
                self.log.write(self.pending.decode(errors="replace"))
                fail(f"ngspice ran past {TIMEOUT} s on '{commands[0]}', see run.log")
            chunk = os.read(stream, 65536)
            if not chunk:
                self.log.write(self.pending.decode(errors="replace"))
                fail(f"ngspice stopped during '{commands[0]}', see run.log")
            self.pending += chunk
        text = b"\n".join(lines[:ends[0]]).decode(errors="replace") + "\n"
        self.pending = b"\n".join(lines[ends[0] + 1:])
        self.log.write(text)
        self.log.flush()
        # the prompt echoes each command, and an echoed command is not output
        return "\n".join(line for line in text.splitlines() if " -> " not in line)

    def close(self):
        try:
            self.process.stdin.write(b"quit\n")
            self.process.stdin.flush()
            self.process.wait(timeout=30)
        except (OSError, subprocess.TimeoutExpired):
            self.process.kill()
            self.process.wait()


def set_code(session, code, vdd):
    levels = [f"alter vtrim{bit} dc={vdd if value else 0}" for bit, value in enumerate(code_bits(code))]
    try:
        check_output(session.run(*levels))
    except TrimError as error:
        fail(f"setting code {code}: {error}")


def transient(session, code, vdd):
    set_code(session, code, vdd)
    output = session.run(
        f"tran 50n {STOP}",
        "let trim_offset = v(vout) - v(ref)",
        "let trim_supply = -i(vsupply)",
        f"meas tran tran_offset avg trim_offset from={AVERAGE_FROM} to={STOP} > /dev/null",
        f"meas tran tran_supply avg trim_supply from={AVERAGE_FROM} to={STOP} > /dev/null",
        "let tran_end = time[length(time) - 1]",
        "print tran_end",
        "print tran_offset",
        "print tran_supply",
    )
    try:
        end = read_value(output, "tran_end")
        offset = read_value(output, "tran_offset")
        supply = read_value(output, "tran_supply")
    except TrimError as error:
        fail(f"transient at code {code}: {error}")
    if end < STOP * (1 - 1e-6):
        fail(f"the transient at code {code} stopped at {end * 1e6:.4g} us")
    return offset, supply


def operating_point(session, code, vdd):
    set_code(session, code, vdd)
    output = session.run(
        "op",
        "let op_offset = v(vout) - v(ref)",
        "let op_supply = -i(vsupply)",
        "print op_offset",
        "print op_supply",
    )
    try:
        return read_value(output, "op_offset"), read_value(output, "op_supply")
    except TrimError as error:
        fail(f"operating point at code {code}: {error}")


if __name__ == "__main__":
    folder = Path(environment("SIGNOFF_DIR"))
    corner = environment("SIGNOFF_CORNER")
    header = environment("SIGNOFF_HEADER")
    netlist = Path(environment("SIGNOFF_NETLIST")).resolve()
    vdd = float(environment("SIGNOFF_VDD"))

    folder.mkdir(parents=True, exist_ok=True)
    (folder / "run.sp").write_text(deck(corner, header, netlist))
    with open(folder / "run.log", "w") as log:
        session = Session(folder, log)
        session.run("save v(vout) v(ref) i(vsupply)")

        # UNTRIMMED STATE
        # An operating point can fall into the bias core's zero-current state, so every one is
        # held against the transient from the supply ramp at code 0.
        tran_offset, tran_supply = transient(session, 0, vdd)
        op_offset, op_supply = operating_point(session, 0, vdd)
        if abs(op_offset - tran_offset) > MAX_OP_SHIFT:
            fail(f"the operating point at code 0 is {(op_offset - tran_offset) * 1e6:.4g} uV from the transient")

        def measure(code):
            offset, supply = operating_point(session, code, vdd)
            if abs(offset) > MAX_OFFSET:
                fail(f"vout - vref is {offset * 1e3:.4g} mV at code {code}, the loop has left its operating state")
            if abs(supply - tran_supply) > MAX_SUPPLY_SHIFT * tran_supply:
                fail(f"the supply current at code {code} is {supply * 1e6:.4g} uA, "
                     f"{tran_supply * 1e6:.4g} uA after the ramp")
            return offset

        # SEARCH
        try:
            result = search(measure)
        except TrimError as error:
            fail(str(error))
        if abs(result.code) == MAGNITUDE and (result.residual > 0) == (result.untrimmed > 0):
            fail(f"no code nulls {result.untrimmed * 1e3:.4g} mV: code {result.code} leaves "
                 f"{result.residual * 1e3:.4g} mV")

        # FULL SCALE AND THE TRIM4 STEP
        # The step from 15 to 16 hands the whole current from the lower bits to trim4, so the
        # ladder's mismatch shows there most.
        top = measure(MAGNITUDE)
        bottom = measure(-MAGNITUDE)
        msb_step = measure(16) - measure(15)

        # TRIMMED STATE
        # The figure is the end of a transient at the chosen code, and the operating point
        # the search used must agree with it.
        trimmed, _ = transient(session, result.code, vdd)
        if abs(trimmed - result.residual) > MAX_OP_SHIFT:
            fail(f"the transient at code {result.code} is {(trimmed - result.residual) * 1e6:.4g} uV "
                 f"from the operating point")
        session.close()

    codes = " ".join(f"{code}:{offset * 1e3:.4f}" for code, offset in sorted(result.measured.items()))
    print(f"trim: mV at each code measured {codes}")
    print(f"trimmed_offset_mv = {abs(trimmed) * 1e3:.6g}")
    print(f"code = {result.code}")
    print(f"untrimmed_offset_mv = {tran_offset * 1e3:.6g}")
    print(f"range_up_mv = {(top - op_offset) * 1e3:.6g}")
    print(f"range_down_mv = {(op_offset - bottom) * 1e3:.6g}")
    print(f"step_mv = {(top - bottom) / (2 * MAGNITUDE) * 1e3:.6g}")
    print(f"msb_step_mv = {msb_step * 1e3:.6g}")
