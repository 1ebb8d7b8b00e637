import math
import re
from pathlib import Path

from kindly_load.netlist import NetlistError, read_subcircuits

ROOT = Path(__file__).resolve().parent.parent
LOOP_DECK = ROOT / "benches" / "loop.sp"
BUFFER_LINE = "xdut vdd 0 ref vout vsense kindly_load"
MODEL_LINE = "Nmodel vdd 0 ref vout vsense vdd vdd 0 0 0 0 0 0 kindly_load_fit"
LOAD_PARAMETER = re.compile(r"^\.param\s+iload\s*=.*$", re.MULTILINE | re.IGNORECASE)
MAX_LOAD_CURRENT = 10e-3  # A either way, past any drive the output stage has


class DeckError(ValueError):
    pass


def load_current(environment):
    """The DC current sourced into vout (A) from SIGNOFF_ILOAD, none where a row sets no iload."""
    text = environment.get("SIGNOFF_ILOAD")
    if text is None:
        return 0.0
    try:
        value = float(text)
    except ValueError:
        raise DeckError(f"SIGNOFF_ILOAD is '{text}', not a number of amperes") from None
    if not math.isfinite(value) or abs(value) > MAX_LOAD_CURRENT:
        raise DeckError(f"SIGNOFF_ILOAD is {text}, outside +-{MAX_LOAD_CURRENT:g} A")
    return value


def loop_deck(preamble, device, cload, iload=0.0):
    """The loop bench's deck with its buffer line replaced by device, for one load and load current."""
    lines = LOOP_DECK.read_text().splitlines()[1:]
    body = "\n".join(line for line in lines if not line.lower().startswith(".include"))
    if BUFFER_LINE not in body:
        raise DeckError(f"{LOOP_DECK} has no line '{BUFFER_LINE}' to replace")
    if len(LOAD_PARAMETER.findall(body)) != 1:
        raise DeckError(f"{LOOP_DECK} needs exactly one '.param iload=' line to set the load current")
    body = body.replace(BUFFER_LINE, device)
    body = LOAD_PARAMETER.sub(f".param iload={iload:.6g}", body)
    return f"* kindly_load loop gain, {device.split()[-1]}\n{preamble}\n.param cload={cload:.6g}\n{body}\n"


# CELL NETLIST

def _nodes_and_model(tokens):
    count = {"r": 2, "c": 2, "d": 2, "m": 4}.get(tokens[0][0])
    positional = [token for token in tokens[1:] if "=" not in token]
    if count is None:
        return positional[:-1], positional[-1] if positional else ""
    return positional[:count], positional[count] if len(positional) > count else ""


def flat_core(netlist, cell):
    """The netlist with cell's blocks expanded in place, net n of instance xmir named xmir_n as in the extraction.

    An extracted cell is flat already and comes back unchanged.
    """
    try:
        subcircuits = read_subcircuits(netlist, lower=True)
    except NetlistError as error:
        raise DeckError(str(error)) from None
    if cell not in subcircuits:
        raise DeckError(f"no .subckt {cell} in the cell netlist")
    ports, elements = subcircuits[cell]
    if not any(tokens[0][0] == "x" and _nodes_and_model(tokens)[1] in subcircuits for _, tokens in elements):
        return netlist

    lines = []

    def expand(name, path, nets, stack):
        for _, tokens in subcircuits[name][1]:
            nodes, model = _nodes_and_model(tokens)
            mapped = [nets.get(net, net if net == "0" or not path else f"{'_'.join(path)}_{net}") for net in nodes]
            if tokens[0][0] == "x" and model in subcircuits:
                if model in stack:
                    raise DeckError(f"{model} is instantiated inside itself")
                child_ports = subcircuits[model][0]
                if len(mapped) != len(child_ports):
                    raise DeckError(f"{tokens[0]} has {len(mapped)} nodes, {model} has {len(child_ports)} ports")
                expand(model, path + [tokens[0]], dict(zip(child_ports, mapped)), stack + [model])
            else:
                # The element keeps its kind letter, so a resistor in xcomp stays an R element.
                element = tokens[0][0] + "_".join(path + [tokens[0]]) if path else tokens[0]
                lines.append(" ".join([element] + mapped + tokens[1 + len(nodes):]))

    expand(cell, [], {}, [cell])
    flat = "\n".join([f".subckt {cell} {' '.join(ports)}"] + lines + [f".ends {cell}"])
    start = netlist.lower().index(f".subckt {cell}")
    end = re.compile(rf"^\.ends(\s+{cell})?\s*$", re.MULTILINE | re.IGNORECASE).search(netlist, start)
    if not end:
        raise DeckError(f"no .ends for {cell}")
    return netlist[:start] + flat + netlist[end.end():]


def model_preamble(osdi, card):
    return f".control\npre_osdi {osdi}\n.endc\n{card}"


# FIGURES

def compared(stem, unit, results, quantity, error=None):
    """Printed lines of one loop figure of the model and of the transistors, and of their difference.

    results holds the Margins of each side. error is "abs" for the difference in the figure's unit
    or "pct" for the model's relative error. A side whose loop gave no figure prints why in place
    of it, and no difference follows.
    """
    lines, values = [], {}
    for side, owner in (("model", "the model's"), ("transistors", "the transistors'")):
        name, result = f"{stem}_{side}_{unit}", results[side]
        if result.failures:
            lines.append(f"model: no {name} from {owner} loop ({'; '.join(result.failures)})")
        else:
            values[side] = getattr(result, quantity)
            lines.append(f"{name} = {values[side]:.6g}")
    if error is None:
        return lines

    name = f"{stem}_error_{'pct' if error == 'pct' else unit}"
    if len(values) < 2:
        lines.append(f"model: no {name}, as a loop above has no figure")
    elif error == "pct":
        lines.append(f"{name} = {abs(values['model'] / values['transistors'] - 1) * 100:.6g}")
    else:
        lines.append(f"{name} = {abs(values['model'] - values['transistors']):.6g}")
    return lines
