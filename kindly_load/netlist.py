import re


class NetlistError(ValueError):
    pass


def logical_lines(text, lower=False):
    """Return [(line number, tokens)] with comments dropped and continuations joined."""
    lines = []
    for number, raw in enumerate(text.splitlines(), 1):
        line = re.sub(r"\s[$;].*", "", raw).strip()
        if lower:
            line = line.lower()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise NetlistError(f"line {number}: continuation with no line before it")
            lines[-1] = (lines[-1][0], f"{lines[-1][1]} {line[1:].strip()}")
        else:
            lines.append((number, line))
    return [(number, re.sub(r"\s*=\s*", "=", line).split()) for number, line in lines]


def read_subcircuits(text, lower=False):
    """Return {name: (ports, [(line number, tokens)])} for every .subckt in a SPICE netlist."""
    subcircuits = {}
    current = None
    for number, tokens in logical_lines(text, lower):
        keyword = tokens[0].lower()
        if keyword == ".subckt":
            if current is not None:
                raise NetlistError(f"line {number}: .subckt inside {current}")
            if len(tokens) < 2:
                raise NetlistError(f"line {number}: .subckt with no name")
            current = tokens[1]
            if current in subcircuits:
                raise NetlistError(f"line {number}: {current} is defined twice")
            ports = [token for token in tokens[2:] if "=" not in token]
            subcircuits[current] = (ports, [])
        elif keyword == ".ends":
            if current is None:
                raise NetlistError(f"line {number}: .ends outside a subcircuit")
            current = None
        elif current is not None and not keyword.startswith("."):
            subcircuits[current][1].append((number, tokens))
    if current is not None:
        raise NetlistError(f"{current} has no .ends")
    return subcircuits


def split_instance(tokens):
    """Return (nodes, model, parameters) of an X instance's tokens."""
    positional = [token for token in tokens[1:] if "=" not in token]
    if not positional:
        raise NetlistError(f"{tokens[0]} has no model")
    parameters = dict(token.lower().split("=", 1) for token in tokens[1:] if "=" in token)
    return positional[:-1], positional[-1], parameters
