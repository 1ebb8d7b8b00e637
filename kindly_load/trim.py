import math
import re
from dataclasses import dataclass, field

BITS = 6
MAGNITUDE = 31  # largest code magnitude, trim4..trim0
VALUE_LINE = re.compile(r"^\s*(\S+)\s*=\s*(\S+)\s*$")

# Lines that void a simulation, whatever else it printed
FAILURE_WORDS = ("error", "aborted", "singular", "timestep too small", "no convergence", "failed")


class TrimError(ValueError):
    pass


# CODES

def code_bits(code):
    """trim0..trim5 of a sign-magnitude code: trim5 is the sign, trim4..trim0 the magnitude."""
    if not isinstance(code, int) or abs(code) > MAGNITUDE:
        raise TrimError(f"code {code!r} is not an integer from -{MAGNITUDE} to {MAGNITUDE}")
    magnitude = abs(code)
    return tuple((magnitude >> bit) & 1 for bit in range(BITS - 1)) + (int(code < 0),)


def bits_code(bits):
    if len(bits) != BITS or any(bit not in (0, 1) for bit in bits):
        raise TrimError(f"{bits!r} is not {BITS} bits")
    magnitude = sum(bit << k for k, bit in enumerate(bits[:BITS - 1]))
    return -magnitude if bits[BITS - 1] else magnitude


# SIMULATOR OUTPUT

def check_output(text):
    for line in text.splitlines():
        lowered = line.lower()
        if any(word in lowered for word in FAILURE_WORDS):
            raise TrimError(f"the simulator reported: {line.strip()}")


def read_value(text, name):
    """The one 'name = number' line of text, refused if missing, repeated, garbled or voided."""
    check_output(text)
    found = []
    for line in text.splitlines():
        match = VALUE_LINE.match(line)
        if match and match.group(1).lower() == name.lower():
            found.append(match.group(2))
    if not found:
        raise TrimError(f"no value of {name} in the simulator's output")
    if len(found) > 1:
        raise TrimError(f"{name} is given {len(found)} times")
    try:
        value = float(found[0])
    except ValueError:
        raise TrimError(f"{name} = {found[0]} is not a number") from None
    if not math.isfinite(value):
        raise TrimError(f"{name} is not finite")
    return value


# SEARCH

@dataclass
class TrimResult:
    code: int
    residual: float        # vout - vref at the chosen code, V
    untrimmed: float       # vout - vref at code 0, V
    measured: dict = field(default_factory=dict)  # code: vout - vref


def search(measure):
    """Successive approximation of the code that best nulls measure(code), which is vout - vref.

    A positive code raises vout - vref, so the sign is set against the untrimmed offset and the
    magnitude bits are tried from the MSB down, each kept while the residual keeps its sign.
    The code one step past the last kept is measured too, and the smaller residual is taken.
    """
    measured = {}

    def at(code):
        if code not in measured:
            value = measure(code)
            if not isinstance(value, float) or not math.isfinite(value):
                raise TrimError(f"code {code}: {value!r} is not a finite offset")
            measured[code] = value
        return measured[code]

    untrimmed = at(0)
    if untrimmed == 0:
        return TrimResult(0, 0.0, 0.0, measured)
    sign = -1 if untrimmed > 0 else 1

    magnitude = 0
    for bit in reversed(range(BITS - 1)):
        trial = magnitude | (1 << bit)
        residual = at(sign * trial)
        if residual == 0 or (residual > 0) == (untrimmed > 0):
            magnitude = trial
    if magnitude < MAGNITUDE:
        at(sign * (magnitude + 1))

    best = min(measured, key=lambda code: (abs(measured[code]), abs(code)))
    return TrimResult(best, measured[best], untrimmed, measured)

