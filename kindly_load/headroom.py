import math
import re
from dataclasses import dataclass

from kindly_load.netlist import NetlistError, read_subcircuits

CORE = "kindly_load_core"
MOS_MODELS = frozenset({
    "sky130_fd_pr__nfet_01v8",
    "sky130_fd_pr__nfet_01v8_lvt",
    "sky130_fd_pr__pfet_01v8",
    "sky130_fd_pr__pfet_01v8_lvt",
})
PASSIVE_PREFIXES = ("sky130_fd_pr__res_", "sky130_fd_pr__cap_")
QUANTITIES = ("vds", "vdsat", "id")
MIN_CURRENT = 10e-9  # A, below this a device does not conduct

# SIGNAL NETS
# Flat names at the core's level, as Magic writes them: a leaf block's own net n in instance
# xin is xin_n. The compensation twins carry only capacitors today, so no device is required
# on them, but a MOS placed there later is still counted.
TWIN_NETS = frozenset({"fold_out_comp", "fold_mirror_comp"})
REQUIRED_NETS = frozenset({
    "fold_out", "fold_mirror", "vo1", "vo2", "vout",
    "xin_tail",                        # input pair tail
    "xin_md", "xin_m4a", "xin_m4b",    # M4 mirror
    "xmir_drive",                      # Mq drain, M7 mirror
    "xmir_vq",                         # Mq source, vq follower
    "xmir_fold",                       # vq follower's folding node
})
SIGNAL_NETS = REQUIRED_NETS | TWIN_NETS

VALUE_LINE = re.compile(r"(\S+)\s*=\s*(\S+)")


class HeadroomError(ValueError):
    pass


@dataclass(frozen=True)
class Device:
    path: tuple  # instance names from the core down, lower case
    model: str
    drain: str
    gate: str
    source: str
    bulk: str

    @property
    def name(self):
        return "/".join(self.path)

    def probe(self, prefix, quantity):
        # The kit's MOS models sit inside subcircuits, as an M element named after the model.
        return f"@m.{prefix}.{'.'.join(self.path)}.m{self.model}[{quantity}]"


@dataclass(frozen=True)
class Margin:
    device: Device
    vds: float
    vdsat: float
    current: float

    @property
    def headroom(self):
        return abs(self.vds) - abs(self.vdsat)

    @property
    def conducts(self):
        return abs(self.current) > MIN_CURRENT


# NETLIST

def _flatten(subcircuits, cell, path, nets, stack, devices):
    elements = subcircuits[cell][1]

    def flat(net):
        if net in nets:
            return nets[net]
        if net == "0" or not path:
            return net
        return f"{'_'.join(path)}_{net}"

    for number, tokens in elements:
        kind = tokens[0][0]
        if kind in "cr":
            continue  # parasitics and ideal passives
        if kind != "x":
            raise HeadroomError(f"{cell}, line {number}: {tokens[0]} is not a kit device or subcircuit instance")
        where = f"{cell}, line {number}: {tokens[0]}"
        nodes = [token for token in tokens[1:] if "=" not in token]
        if len(nodes) < 2:
            raise HeadroomError(f"{where} has no model")
        connections, model = nodes[:-1], nodes[-1]

        if model in MOS_MODELS:
            if len(connections) != 4:
                raise HeadroomError(f"{where} has {len(connections)} nodes, a MOS needs d g s b")
            devices.append(Device(path + (tokens[0],), model, *(flat(net) for net in connections)))
        elif model in subcircuits:
            if model in stack:
                raise HeadroomError(f"{where} instantiates {model} inside itself")
            child_ports = subcircuits[model][0]
            if len(connections) != len(child_ports):
                raise HeadroomError(f"{where} has {len(connections)} nodes, {model} has {len(child_ports)} ports")
            child_nets = {port: flat(net) for port, net in zip(child_ports, connections)}
            _flatten(subcircuits, model, path + (tokens[0],), child_nets, stack + (model,), devices)
        elif not model.startswith(PASSIVE_PREFIXES):
            raise HeadroomError(f"{where}: {model} is not a subcircuit here, nor a kit MOS, resistor or capacitor")


def read_devices(text, top=CORE):
    """Every MOS under the subcircuit top, with its nets in flat names at top's level."""
    try:
        subcircuits = read_subcircuits(text, lower=True)
    except NetlistError as error:
        raise HeadroomError(str(error)) from None
    if top not in subcircuits:
        raise HeadroomError(f"no subcircuit {top} in the netlist")
    devices = []
    _flatten(subcircuits, top, (), {}, (top,), devices)
    if not devices:
        raise HeadroomError(f"no MOS under {top}")
    return devices


def signal_devices(devices, nets=SIGNAL_NETS, required=REQUIRED_NETS):
    chosen = [device for device in devices if device.drain in nets or device.source in nets]
    if not chosen:
        raise HeadroomError("no MOS has its drain or source on a signal net")
    touched = {net for device in chosen for net in (device.drain, device.source)}
    missing = sorted(required - touched)
    if missing:
        raise HeadroomError(f"no MOS has its drain or source on {', '.join(missing)}")
    return chosen


# OPERATING POINT

def read_values(text):
    """Return {name: value} from ngspice print lines of the form 'name = value'."""
    values = {}
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip():
            continue
        match = VALUE_LINE.fullmatch(line.strip())
        if not match:
            raise HeadroomError(f"line {number}: not a 'name = value' line")
        name = match.group(1).lower()
        try:
            value = float(match.group(2))
        except ValueError:
            raise HeadroomError(f"line {number}: {match.group(2)} is not a number") from None
        if not math.isfinite(value):
            raise HeadroomError(f"line {number}: {name} is not finite")
        if name in values:
            raise HeadroomError(f"line {number}: {name} is given twice")
        values[name] = value
    if not values:
        raise HeadroomError("no values")
    return values


def margins(devices, values, prefix):
    result = []
    for device in devices:
        found = []
        for quantity in QUANTITIES:
            probe = device.probe(prefix, quantity)
            if probe not in values:
                raise HeadroomError(f"no {quantity} for {device.name} ({probe})")
            found.append(values[probe])
        result.append(Margin(device, *found))
    return result


def worst(candidates):
    conducting = [margin for margin in candidates if margin.conducts]
    if not conducting:
        raise HeadroomError("no signal-path MOS conducts")
    return min(conducting, key=lambda margin: margin.headroom)


def describe(margin):
    device = margin.device
    return (f"{device.name} ({device.model.removeprefix('sky130_fd_pr__')}), drain {device.drain}, "
            f"source {device.source}, vds {abs(margin.vds):.4f} V, vdsat {abs(margin.vdsat):.4f} V, "
            f"id {abs(margin.current) * 1e6:.3g} uA")
