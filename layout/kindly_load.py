import argparse
import os
import struct
import sys
import zlib
from pathlib import Path

import klayout.db as db

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from kindly_load.netlist import NetlistError, read_subcircuits, split_instance  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
SPICE = ROOT / "spice"
OUT = ROOT / "build" / "layout"
CORE = "kindly_load_core"
TOP = "kindly_load"

# PLACEMENT
# Rows run from the top of the core down, and each row lists its groups from left to right.
# A MOS group names its devices and, after the colon, its fingers: one letter a finger, A for
# the first device named, B for the second and so on, and d for a dummy tied to the body.
# A device has as many fingers as its nf in the netlist, because the models depend on finger width.
# A resistor group gives the finger count of each of its devices after the colon.
# A device named in no group is appended to the last row of its block on its own.
PLACEMENT = {
    "bias_core": [
        ["XMp1 XMp2: dABd", "XMs1", "XMn1 XMn2a XMn2b XMn2c XMn2d: dBCADEd", "XMs2", "XMs3", "XMs4 XMoff_vn: AB", "XR: 10"],
    ],
    "cascode_bias": [
        ["XMpn XMpc: dABd", "XMpb", "XMpk XMpcs: dABd", "XMnb XMsp XMsc: dBACd", "XMnc",
         "XRnc: 18", "XRpb: 10", "XRpc: 28"],
    ],
    "input_stage": [
        ["XM2a XM2b: dABBAd", "XM3a XM3b: dAAABBBBBBAAAd", "XR2a XR2b: 6"],
        ["XM0a XM0b XM0c XM0d XM0e XM0f XM0g XM0h XM0i: dABCDEFGHId", "XM1a XM1b: dABBAd", "XM4ca XM4cb: dABd", "XM4a XM4b: dABBAd"],
    ],
    # The trim row sits right under the input stage, with the sign switches at its spine end, so
    # that the folding-node tracks and spines stay short. The follower sourcing 100 uA at slow_cold
    # with 1 nF is sensitive to a few fF there, and the trim row at the bottom raised its ripple
    # from 0.84 to 2.80 mV.
    "trim_dac": [
        ["XMso XMsm: dABd",
         "XMp0 XMd0 XMd1 XMp1 XMp2 XMd2 XMd3 XMp3 XMp4 XMd4 XMi0p XMi1p XMi2p XMi3p XMi4p XMi5p: "
         "dABCDEFGHIJKLMNOPd",
         "XMi0n XMi1n XMi2n XMi3n XMi4n XMi5n: dABCDEFd",
         "XMfoot XMb4b XMb4a XMr2 XMb3b XMb3a XMr3 XMb2b XMb2a XMr4 XMb1b XMb1a XMr5 XMb0b XMb0a XMtb XMta: "
         "dABCDEFGHIJKLMNOPQd"],
    ],
    "mirror_stage": [
        ["XMq XMqr: dBBABBABBABBABBABBABBABBAd", "XMd", "XMs", "XMia XMi2: dABd", "XMnd XM7: dBBABBd", "XMnr", "XMir1 XMir2: dABd", "XMcg", "XRz: 10"],
    ],
    "output_stage": [
        ["XMp", "XMn"],
    ],
    "power_down": [
        ["XMbias_inv_p XMout_nand_pa XMout_nand_pb XMout_inv_p XMoff_vbcore XMoff_vbp XMoff_vo2 XMoff_vq: ABCDEFGH",
         "XMbias_inv_n XMout_nand_na XMout_nand_nb XMout_inv_n XMoff_vbn XMoff_vo1: ABCDEF", "XMoff_vout"],
    ],
    "compensation": [
        ["XRd: 40", "XRl: 2", "XRq: 2"],
    ],
}

# Blocks with a substrate guard ring of their own around all their rows
GUARDED = ["bias_core"]

# The capacitors are stacked over the rows from the top of the core down. A strip is as wide as
# the rows and keeps the netlist's area, and a square keeps the netlist's w and l. A MIM's
# bottom plate (metal3) is its second terminal in the netlist.
CAPACITORS = [
    ("XCq", "square"),   # bottom plate on fold_mirror, whose junctions dwarf the plate's few fF; over the bias core
    ("XCm", "strip"),    # bottom plate on vout, which the output stage drives; over the bias rows
    ("XCo", "strip"),    # bottom plate on vss, so it shields the signal rows under it
    ("XCd", "strip"),    # bottom plate on vss, as XCo's
    ("XCl", "square"),   # bottom plate on vss
    ("XCv", "square"),   # bottom plate on vss
    ("XCs", "square"),   # bottom plate on vq_z, whose wiring Rz keeps well above the follower's crossing
]

# Spine order from the left, each folding node beside its compensation twin, the trim inputs
# beside vss and the enables beside vdd, to which the top level ties them
SPINE_ORDER = ["vss", "trim0", "trim1", "trim2", "trim3", "trim4", "trim5", "vdd", "en_bias", "en_out", "vout", "vsense", "vref", "fold_out", "fold_out_comp",
               "fold_mirror", "fold_mirror_comp", "vo1", "vo2"]
WIDE_NETS = {"vss": 1500, "vdd": 1500, "vout": 1500}   # track widths in nm
WIDE_SPINES = {"vss": 3000, "vdd": 3000, "vout": 3000}

MOS_MODELS = {
    "sky130_fd_pr__nfet_01v8": ("n", False),
    "sky130_fd_pr__nfet_01v8_lvt": ("n", True),
    "sky130_fd_pr__pfet_01v8": ("p", False),
    "sky130_fd_pr__pfet_01v8_lvt": ("p", True),
}
RESISTOR = "sky130_fd_pr__res_high_po"
CAPACITOR = "sky130_fd_pr__cap_mim_m3_1"

# LAYERS
LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon": (66, 44),
    "polyres": (66, 13), "li": (67, 20), "mcon": (67, 44), "met1": (68, 20), "via": (68, 44),
    "met2": (69, 20), "via2": (69, 44), "met3": (70, 20), "via3": (70, 44), "met4": (71, 20),
    "capm": (89, 44), "nsdm": (93, 44), "psdm": (94, 20), "lvtn": (125, 44), "npc": (95, 20),
    "rpm": (86, 20),
}
PIN = (70, 16)       # metal3 pin

# RULES (nm)
SD = 360             # source and drain strip between gates
BREAK = 420          # diffusion gap where two fingers share no net
POLY_END = 200       # poly past the diffusion at the free end
HEAD = 600           # gate head above the diffusion
RING_GAP = 450       # from diffusion and poly to the tap ring
RING = 410           # tap ring width
GROUP_GAP = 600
WELL_GAP = 1700      # between wells on different nets
RES_GAP = 1200
STUB = 260           # metal1 stub width
TRACK = 400
TRACK_SPACE = 300
SPINE = 600
SPINE_SPACE = 500
RES_HEAD = 2080      # poly past a resistor body at each end
RES_SPACE = 480
GUARD_GAP = 1000     # from a block's rows to its guard ring
CHANNEL_MARGIN = 500
ROW_GAP = 500
SPINE_MARGIN = 2500  # from the spine channel to the rows and capacitors
CAP_LEDGE = 3000     # bottom plate left of the capm, for its strap
CAP_SPACE = 1500
DUMMY_MAX_L = 2000   # dummies of longer devices are drawn at this length


def fail(message):
    sys.exit(f"layout: {message}")


def nm(microns):
    value = round(float(microns) * 1000)
    if value % 5:
        fail(f"{microns} um is off the 5 nm grid")
    return value


def snap(value):
    return int(value) // 5 * 5


# NETLIST READING

def read_subckts(paths):
    subckts = {}
    for path in paths:
        try:
            found = read_subcircuits(path.read_text())
        except NetlistError as error:
            fail(f"{path}: {error}")
        for name, (ports, elements) in found.items():
            if name in subckts:
                fail(f"{path}: {name} is defined in another file too")
            subckts[name] = {"ports": ports, "elements": [tokens for _, tokens in elements]}
    return subckts


class Device:
    def __init__(self, block, name, model, nets, params):
        self.block, self.name, self.model, self.nets, self.params = block, name, model, nets, params
        if model in MOS_MODELS:
            self.kind = "mos"
            self.polarity, self.lvt = MOS_MODELS[model]
            self.w, self.l = nm(params["w"]), nm(params["l"])
            self.nf = int(params.get("nf", 1))
        elif model == RESISTOR:
            self.kind = "res"
            self.w, self.l = nm(params["w"]), nm(params["l"])
        elif model == CAPACITOR:
            self.kind = "cap"
            self.w, self.l = nm(params["w"]), nm(params["l"])
        else:
            fail(f"{block} {name}: {model} is not a device this script draws")


def read_core():
    subckts = read_subckts(sorted(SPICE.glob("*.spice")))
    if CORE not in subckts:
        fail(f"no subcircuit {CORE} in {SPICE}")
    devices = {}
    for tokens in subckts[CORE]["elements"]:
        if tokens[0][0] not in "Xx":
            fail(f"{CORE} holds {tokens[0]}, an ideal element that the drawn core can't have")
        nodes, block, _ = split_instance(tokens)
        if block not in subckts:
            fail(f"{CORE}: no subcircuit {block}")
        if block in devices:
            fail(f"{block} is placed twice in {CORE}")
        ports = dict(zip(subckts[block]["ports"], nodes))
        devices[block] = {}
        for element in subckts[block]["elements"]:
            inner, model, params = split_instance(element)
            nets = [ports.get(net, f"{tokens[0]}.{net}") for net in inner]
            devices[block][element[0]] = Device(block, element[0], model, nets, params)

    # core ports that the top level ties to one net
    if TOP not in subckts:
        fail(f"no subcircuit {TOP} in {SPICE}")
    joined = {}
    for tokens in subckts[TOP]["elements"]:
        nodes, cell, _ = split_instance(tokens)
        if cell == CORE:
            for port, net in zip(subckts[CORE]["ports"], nodes):
                joined.setdefault(net, []).append(port)
    if not joined:
        fail(f"{TOP} does not place {CORE}")
    top = {net: ports for net, ports in joined.items() if net in subckts[TOP]["ports"]}
    twins = [ports for ports in joined.values() if len(ports) > 1]
    return subckts[CORE]["ports"], devices, top, twins


# SHAPES

class Fragment:
    """Boxes on named layers, with the metal1 stubs that must reach a track above."""

    def __init__(self):
        self.boxes = []
        self.stubs = []
        self.well = None     # (body net, box) of a group in an n-well
        self.kind = None

    def add(self, layer, x1, y1, x2, y2):
        self.boxes.append((layer, min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))

    def stub(self, x, y, net, width=STUB):
        self.stubs.append((x, y, net, width))

    def extent(self, layers=None):
        chosen = [b for b in self.boxes if layers is None or b[0] in layers]
        return (min(b[1] for b in chosen), min(b[2] for b in chosen),
                max(b[3] for b in chosen), max(b[4] for b in chosen))

    def move(self, dx, dy):
        self.boxes = [(layer, x1 + dx, y1 + dy, x2 + dx, y2 + dy) for layer, x1, y1, x2, y2 in self.boxes]
        self.stubs = [(x + dx, y + dy, net, width) for x, y, net, width in self.stubs]
        if self.well:
            net, (x1, y1, x2, y2) = self.well
            self.well = (net, (x1 + dx, y1 + dy, x2 + dx, y2 + dy))

    def merge(self, other):
        self.boxes += other.boxes
        self.stubs += other.stubs


def spread(length, size, space, margin):
    """Start offsets of as many cuts as fit in length, centred."""
    count = max(1, (length - 2 * margin + space) // (size + space))
    span = count * size + (count - 1) * space
    start = snap((length - span) // 2)
    return [start + k * (size + space) for k in range(count)]


def contact_column(frag, x, y1, y2, net):
    """Diffusion contacts, local interconnect and mcons on a strip from y1 to y2, centred on x."""
    cuts = spread(y2 - y1, 170, 170, 60)
    for y in cuts:
        frag.add("licon", x - 85, y1 + y, x + 85, y1 + y + 170)
    bottom, top = y1 + cuts[0] - 80, y1 + cuts[-1] + 250
    frag.add("li", x - 85, bottom, x + 85, top)
    mcons = spread(top - bottom, 170, 190, 0)
    for y in mcons:
        frag.add("mcon", x - 85, bottom + y, x + 85, bottom + y + 170)
    frag.stub(x, bottom + mcons[0] - 60, net)


def tap_ring(frag, x1, y1, x2, y2, polarity, net):
    """A tap ring whose inner edge is the box given; returns the outer box."""
    ox1, oy1, ox2, oy2 = x1 - RING, y1 - RING, x2 + RING, y2 + RING
    sides = [(ox1, oy1, ox2, y1), (ox1, y2, ox2, oy2), (ox1, y1, x1, y2), (x2, y1, ox2, y2)]
    for sx1, sy1, sx2, sy2 in sides:
        frag.add("tap", sx1, sy1, sx2, sy2)
        frag.add("li", sx1, sy1, sx2, sy2)
    for sx1, sy1, sx2, sy2 in sides[:2]:
        for x in spread(sx2 - sx1, 170, 330, 120):
            frag.add("licon", sx1 + x, sy1 + 120, sx1 + x + 170, sy1 + 290)
    for sx1, sy1, sx2, sy2 in sides[2:]:
        for y in spread(sy2 - sy1 - 240, 170, 330, 0):
            frag.add("licon", sx1 + 120, sy1 + 120 + y, sx1 + 290, sy1 + 290 + y)
    # the ring's implant meets the devices' halfway across the gap
    implant = "psdm" if polarity == "n" else "nsdm"
    half = RING_GAP // 2
    frag.add(implant, ox1 - 125, oy1 - 125, ox2 + 125, y1 + half)
    frag.add(implant, ox1 - 125, y2 - half, ox2 + 125, oy2 + 125)
    frag.add(implant, ox1 - 125, y1, x1 + half, y2)
    frag.add(implant, x2 - half, y1, ox2 + 125, y2)
    # a stub at each top corner carries the ring to its rail
    for cx in (ox1 + RING // 2, ox2 - RING // 2):
        frag.add("mcon", cx - 85, y2 + 120, cx + 85, y2 + 290)
        frag.stub(cx, y2 + 60, net)
    return ox1, oy1, ox2, oy2


# DEVICES

def orient(fingers):
    """Pick each finger's left terminal so that neighbours share the most strips."""
    options = [[(s, d), (d, s)] if s != d else [(s, d)] for d, _, s in fingers]
    best = [(0, [pair]) for pair in options[0]]
    for choices in options[1:]:
        step = []
        for pair in choices:
            cost, path = min(((c + (p[-1][1] != pair[0]), p) for c, p in best), key=lambda item: item[0])
            step.append((cost, path + [pair]))
        best = step
    return min(best, key=lambda item: item[0])[1]


def mos_group(devices, pattern):
    first = devices[0]
    polarity, lvt = first.polarity, first.lvt
    letters = {chr(ord("A") + k): device for k, device in enumerate(devices)}
    for letter in pattern:
        if letter != "d" and letter not in letters:
            fail(f"{first.block}: pattern {pattern} has {letter} but only {len(devices)} devices")
    width = None
    for letter, device in letters.items():
        count = pattern.count(letter)
        if count == 0:
            fail(f"{first.block} {device.name}: no finger in pattern {pattern}")
        if count != device.nf:
            fail(f"{first.block} {device.name}: pattern {pattern} gives {count} fingers, the netlist nf={device.nf}")
        if device.w % count or (device.w // count) % 5:
            fail(f"{first.block} {device.name}: w={device.w / 1000} does not split into {count} fingers")
        finger = device.w // count
        if width is not None and finger != width:
            fail(f"{first.block}: fingers of {device.name} are {finger} nm wide, the group's {width} nm")
        if (device.model, device.l, device.nets[3]) != (first.model, first.l, first.nets[3]):
            fail(f"{first.block}: {device.name} differs from {first.name} in model, length or body")
        width = finger
    body = first.nets[3]
    length = first.l
    if length < 270:
        fail(f"{first.block} {first.name}: gate heads need l of 0.27 um or more")

    fingers, lengths = [], []
    for letter in pattern:
        if letter == "d":
            fingers.append((body, body, body))
            lengths.append(min(length, DUMMY_MAX_L))
        else:
            d, g, s, _ = letters[letter].nets
            fingers.append((d, g, s))
            lengths.append(length)
    sides = orient(fingers)

    # short gates get wider strips, so that the stubs of a gate and its strips keep metal1 spacing
    strip = max(SD, -(-(800 - length) // 10) * 10)
    frag = Fragment()
    x = 0
    islands = []
    start = 0
    for k, ((left, right), (_, gate, _), gate_length) in enumerate(zip(sides, fingers, lengths)):
        if k == 0:
            contact_column(frag, x + strip // 2, 0, width, left)
            x += strip
        elif sides[k - 1][1] != left:
            islands.append((start, x + strip))
            contact_column(frag, x + strip // 2, 0, width, sides[k - 1][1])
            x += strip + BREAK
            start = x
            contact_column(frag, x + strip // 2, 0, width, left)
            x += strip
        else:
            contact_column(frag, x + strip // 2, 0, width, left)
            x += strip
        centre = x + snap(gate_length // 2)
        frag.add("poly", x, -POLY_END, x + gate_length, width + HEAD)
        frag.add("licon", centre - 85, width + 350, centre + 85, width + 520)
        frag.add("li", centre - 165, width + 270, centre + 165, width + 600)
        frag.add("mcon", centre - 85, width + 350, centre + 85, width + 520)
        frag.stub(centre, width + 290, gate)
        x += gate_length
    contact_column(frag, x + strip // 2, 0, width, sides[-1][1])
    x += strip
    islands.append((start, x))
    for x1, x2 in islands:
        frag.add("diff", x1, 0, x2, width)
    frag.add("npc", 0, width + 250, x, width + 620)

    cx1, cy1, cx2, cy2 = 0, -POLY_END, x, width + HEAD
    frag.add("nsdm" if polarity == "n" else "psdm", cx1 - RING_GAP // 2, cy1 - RING_GAP // 2,
             cx2 + RING_GAP // 2, cy2 + RING_GAP // 2)
    if lvt:
        frag.add("lvtn", cx1 - 180, cy1 - 180, cx2 + 180, cy2 + 180)
    outer = tap_ring(frag, cx1 - RING_GAP, cy1 - RING_GAP, cx2 + RING_GAP, cy2 + RING_GAP, polarity, body)
    frag.kind = "mos"
    if polarity == "p":
        frag.well = (body, (outer[0] - 180, outer[1] - 180, outer[2] + 180, outer[3] + 180))
    return frag


def resistor_group(devices, fingers):
    """Each resistor is one poly snake of even finger count, so both of its heads are on top."""
    frag = Fragment()
    x = 0
    for device in devices:
        if fingers % 2:
            fail(f"{device.block} {device.name}: an odd finger count leaves a head at the bottom")
        if device.nets[2] != "vss":
            fail(f"{device.block} {device.name}: the resistor body must sit on vss")
        w, pitch = device.w, device.w + RES_SPACE
        # The extracted length counts half a width for each corner square of a bend, so each
        # finger is as long as the body length minus the bends' share, with any remainder on the ends.
        fold = (fingers - 1) * (RES_SPACE - w)
        height = snap((device.l - fold) // fingers)
        rest = device.l - fold - fingers * height
        if height < 2 * w + 1000:
            fail(f"{device.block} {device.name}: {fingers} fingers leave each only {height} nm")
        tops = [height] * fingers
        tops[0] += snap(rest // 2)
        tops[-1] += rest - snap(rest // 2)
        for k in range(fingers):
            left = x + k * pitch
            frag.add("poly", left, 0, left + w, tops[k])
            frag.add("polyres", left, 0, left + w, tops[k])
            if k < fingers - 1:
                y1 = 0 if k % 2 == 0 else height - w
                frag.add("poly", left, y1, left + pitch + w, y1 + w)
                frag.add("polyres", left, y1, left + pitch + w, y1 + w)
        for k, net in ((0, device.nets[0]), (fingers - 1, device.nets[1])):
            left, top = x + k * pitch, tops[k]
            frag.add("poly", left, top, left + w, top + RES_HEAD)
            for slot in (spread(w, 190, 520, 265) if w > 350 else [80]):
                frag.add("licon", left + slot, top, left + slot + 190, top + 2000)
            frag.add("li", left, top - 80, left + w, top + RES_HEAD)
            centre = snap(left + w // 2)
            cuts = spread(2000, 170, 190, 60)
            for y in cuts:
                frag.add("mcon", centre - 85, top + y, centre + 85, top + y + 170)
            frag.stub(centre, top + cuts[0] - 60, net)
        x += fingers * pitch
    x1, y1, x2, y2 = frag.extent(["poly"])
    frag.add("rpm", x1 - 460, y1 - 200, x2 + 460, y2 + 200)
    frag.add("psdm", x1 - 110, y1 - 110, x2 + 110, y2 + 110)
    frag.add("npc", x1 - 95, y1 - 95, x2 + 95, y2 + 95)
    frag.kind = "res"
    return frag


def capacitor(device, w, l):
    """A MIM with its bottom plate widened on the left for the via3s of its strap; origin at the capm's top-left."""
    frag = Fragment()
    frag.top_net, frag.bottom_net = device.nets
    frag.add("capm", 0, -l, w, 0)
    frag.add("met3", -CAP_LEDGE, -l - 1000, w + 1000, 1000)
    frag.add("met4", 200, -l + 200, w - 200, -200)
    for cx in range(400, w - 1400 + 1, 8000):
        for cy in range(-l + 400, -1400 + 1, 8000):
            for i in range(3):
                for j in range(3):
                    frag.add("via3", cx + 400 * i, cy + 400 * j, cx + 400 * i + 200, cy + 400 * j + 200)

    # straps: the top plate's in the upper half, the bottom plate's in the lower half
    band = snap(min(2000, l // 2 - 700))
    if band < 600 or w < 1800:
        fail(f"{device.name}: a {w / 1000} x {l / 1000} um MIM is too small for its straps and via3s")
    middle = snap(-l // 2)
    frag.top_band = (middle + 350, middle + 350 + band)
    frag.bottom_band = (middle - 350 - band, middle - 350)
    y1, y2 = frag.bottom_band
    frag.add("met4", -CAP_LEDGE + 300, y1, -900, y2)
    for vx in range(-CAP_LEDGE + 400, -1000 - 200 + 1, 400):
        for vy in range(y1 + 100, y2 - 300 + 1, 400):
            frag.add("via3", vx, vy, vx + 200, vy + 200)
    return frag


# ASSEMBLY

def default_fingers(device):
    return max(2, 2 * -(-device.l // 20000))


def build_rows(block, devices):
    placed = set()
    rows = []
    for entries in PLACEMENT.get(block, [[]]):
        row = []
        for entry in entries:
            names, _, arrangement = entry.partition(":")
            members = []
            for name in names.split():
                if name not in devices:
                    fail(f"{block}: the placement names {name}, which the netlist does not have")
                if name in placed:
                    fail(f"{block}: {name} is placed twice")
                placed.add(name)
                members.append(devices[name])
            kinds = {device.kind for device in members}
            if kinds == {"mos"}:
                pattern = arrangement.strip() or "A" * members[0].nf
                row.append(mos_group(members, pattern))
            elif kinds == {"res"}:
                count = int(arrangement) if arrangement.strip() else default_fingers(members[0])
                row.append(resistor_group(members, count))
            else:
                fail(f"{block}: group {names.strip()} mixes device kinds or holds a capacitor")
        rows.append(row)
    for name, device in devices.items():
        if name in placed or device.kind == "cap":
            continue
        if device.kind == "mos":
            rows[-1].append(mos_group([device], "A" * device.nf))
        else:
            rows[-1].append(resistor_group([device], default_fingers(device)))
    return [row for row in rows if row]


def group_box(frag):
    return frag.well[1] if frag.well else frag.extent()


def gap_between(left, right):
    if left.well and right.well and left.well[0] != right.well[0]:
        return WELL_GAP
    if "res" in (left.kind, right.kind):
        return RES_GAP
    return GROUP_GAP


def place_row(row, x0, y0):
    """Places the groups left to right with their bottoms on y0; returns the row's box."""
    x = x0
    previous = None
    for frag in row:
        bx1, by1, bx2, by2 = group_box(frag)
        if previous is not None:
            x += gap_between(previous, frag)
        frag.move(x - bx1, y0 - by1)
        x += bx2 - bx1
        previous = frag
    # wells on one net that sit side by side become one well
    runs = []
    for frag in row:
        if frag.well and runs and runs[-1][-1].well and runs[-1][-1].well[0] == frag.well[0]:
            runs[-1].append(frag)
        else:
            runs.append([frag])
    wells = Fragment()
    for run in runs:
        if run[0].well:
            boxes = [group_box(frag) for frag in run]
            wells.add("nwell", min(b[0] for b in boxes), min(b[1] for b in boxes),
                      max(b[2] for b in boxes), max(b[3] for b in boxes))
    boxes = [group_box(frag) for frag in row]
    return wells, (x0, y0, max(b[2] for b in boxes), max(b[3] for b in boxes))


class Channel:
    def __init__(self, y, nets):
        self.tracks = {}
        y += CHANNEL_MARGIN
        for net in nets:
            width = WIDE_NETS.get(net, TRACK)
            self.tracks[net] = (y, y + width)
            y += width + TRACK_SPACE
        self.top = y - TRACK_SPACE + CHANNEL_MARGIN


def order_nets(nets):
    rails = [net for net in ("vss", "vdd") if net in nets]
    return rails + sorted(net for net in nets if net not in rails)


def assemble(devices):
    """Stacks the blocks' rows from the bottom up, each with its channel of tracks above it."""
    core = Fragment()
    channels = []
    blocks = list(PLACEMENT) + [block for block in devices if block not in PLACEMENT]
    y = 0
    for block in reversed(blocks):
        rows = build_rows(block, devices[block])
        guarded = block in GUARDED
        indent = RING + GUARD_GAP if guarded else 0
        if guarded:
            y += RING + GUARD_GAP
        bottom, right = y, 0
        for number, row in enumerate(reversed(rows)):
            wells, box = place_row(row, indent, y)
            core.merge(wells)
            stubs = []
            for frag in row:
                core.boxes += frag.boxes
                stubs += frag.stubs
            top = box[3]
            right = max(right, box[2])
            if guarded and number == len(rows) - 1:
                ring = Fragment()
                tap_ring(ring, RING, bottom - GUARD_GAP, right + GUARD_GAP, top + GUARD_GAP, "n", "vss")
                core.boxes += ring.boxes
                stubs += ring.stubs
                top += GUARD_GAP + RING
            channel = Channel(top, order_nets({stub[2] for stub in stubs}))
            channels.append((channel, stubs))
            y = channel.top + ROW_GAP
    return core, channels, y - ROW_GAP


# WIRING

def cut_array(frag, layer, x1, y1, x2, y2, size, space, inset):
    for x in spread(x2 - x1, size, space, inset):
        for y in spread(y2 - y1, size, space, inset):
            frag.add(layer, x1 + x, y1 + y, x1 + x + size, y1 + y + size)


def wire(ports, devices):
    core, channels, rows_top = assemble(devices)

    everything = {name: device for block in devices.values() for name, device in block.items()
                  if device.kind == "cap"}
    shapes = dict(CAPACITORS)
    for name in shapes:
        if name not in everything:
            fail(f"the capacitor list names {name}, which the netlist does not have")
    caps = [(everything[name], shapes.get(name, "square")) for name in
            list(shapes) + sorted(set(everything) - set(shapes))]
    cap_nets = {net for device, _ in caps for net in device.nets}

    # SPINES
    where = {}
    for index, (channel, _) in enumerate(channels):
        for net in channel.tracks:
            where.setdefault(net, []).append(index)
    for net in ports:
        if net not in where and net not in cap_nets:
            fail(f"port {net} reaches no device")
    needed = {net for net, found in where.items() if len(found) > 1} | set(ports) | cap_nets
    order = [net for net in SPINE_ORDER if net in needed]
    order += sorted(needed - set(order), key=lambda net: (min(where.get(net, [0])), net))
    spines, x = {}, 0
    for net in order:
        width = WIDE_SPINES.get(net, SPINE)
        spines[net] = [x, x + width, None, None]
        x += width + SPINE_SPACE
    x0 = x - SPINE_SPACE + SPINE_MARGIN
    core.move(x0, 0)

    def reach(net, y1, y2):
        spine = spines[net]
        spine[2] = y1 if spine[2] is None else min(spine[2], y1)
        spine[3] = y2 if spine[3] is None else max(spine[3], y2)

    # TRACKS AND STUBS
    for channel, stubs in channels:
        stubs = [(x + x0, y, net, width) for x, y, net, width in stubs]
        for net, (y1, y2) in channel.tracks.items():
            xs = [stub[0] for stub in stubs if stub[2] == net]
            left, right = min(xs) - STUB // 2 - 100, max(xs) + STUB // 2 + 100
            if net in spines:
                left = spines[net][0]
                sx1, sx2 = spines[net][:2]
                cut_array(core, "via2", sx1, y1, sx2, y2, 200, 200, 100)
                reach(net, y1, y2)
            core.add("met2", left, y1, right, y2)
        for x, y, net, width in stubs:
            y1, y2 = channel.tracks[net]
            core.add("met1", x - width // 2, y, x + width // 2, y2)
            for vy in spread(y2 - y1, 150, 170, 85):
                core.add("via", x - 75, y1 + vy, x + 75, y1 + vy + 150)

    # CAPACITORS
    capm_left = x0 + CAP_LEDGE
    strip = core.extent()[2] - capm_left
    y = rows_top
    for device, shape in caps:
        w, l = device.w, device.l
        if shape == "strip":
            w, l = strip, snap(w * l // strip)
        elif shape != "square":
            fail(f"{device.name}: a capacitor is a strip or a square, not {shape}")
        frag = capacitor(device, w, l)
        frag.move(capm_left, y - 1000)
        core.boxes += frag.boxes
        for net, (y1, y2), reach_x in ((frag.top_net, frag.top_band, capm_left + 400),
                                        (frag.bottom_net, frag.bottom_band, capm_left - CAP_LEDGE + 600)):
            y1, y2 = y1 + y - 1000, y2 + y - 1000
            sx1, sx2 = spines[net][:2]
            core.add("met4", sx1, y1, reach_x, y2)
            cut_array(core, "via3", sx1, y1, sx2, y2, 200, 200, 100)
            reach(net, y1, y2)
        y = frag.extent(["met3"])[1] - CAP_SPACE

    # PORTS
    extent = core.extent()
    y_top = max(extent[3], max(spine[3] for spine in spines.values() if spine[3] is not None)) + 2000
    labels = []
    for net in ports:
        reach(net, y_top - 2000, y_top)
        sx1, sx2 = spines[net][:2]
        labels.append((net, sx1, y_top - 2000, sx2, y_top))
    for net, (sx1, sx2, y1, y2) in spines.items():
        core.add("met3", sx1, y1, sx2, y2)
    return core, labels, spines, y_top


# OUTPUT

def write_cells(core, labels, spines, y_top, top_ports, twins):
    layout = db.Layout()
    layout.dbu = 0.001
    index = {name: layout.layer(*number) for name, number in LAYERS.items()}
    pin = layout.layer(*PIN)
    cell = layout.create_cell(CORE)
    for layer, x1, y1, x2, y2 in core.boxes:
        for value in (x1, y1, x2, y2):
            if value % 5:
                fail(f"a {layer} box at ({x1} {y1} {x2} {y2}) nm is off the 5 nm grid")
        cell.shapes(index[layer]).insert(db.Box(x1, y1, x2, y2))
    for net, x1, y1, x2, y2 in labels:
        cell.shapes(pin).insert(db.Box(x1, y1, x2, y2))
        cell.shapes(pin).insert(db.Text(net, db.Trans(db.Vector((x1 + x2) // 2, (y1 + y2) // 2))))
    OUT.mkdir(parents=True, exist_ok=True)
    layout.write(str(OUT / f"{CORE}.gds"))

    # the top level joins each folding node to its compensation twin with a strap over their pins
    top = layout.create_cell(TOP)
    top.insert(db.CellInstArray(cell.cell_index(), db.Trans()))
    order = sorted(spines, key=lambda net: spines[net][0])
    for group in twins:
        places = sorted(order.index(net) for net in group)
        if places[-1] - places[0] != len(group) - 1:
            fail(f"the pins of {' '.join(group)} must sit side by side for the top level's strap")
        x1 = min(spines[net][0] for net in group)
        x2 = max(spines[net][1] for net in group)
        top.shapes(index["met3"]).insert(db.Box(x1, y_top - 1000, x2, y_top))
    boxes = {net: (x1, y1, x2, y2) for net, x1, y1, x2, y2 in labels}
    for net, ports in top_ports.items():
        x1, y1, x2, y2 = boxes[ports[0]]
        top.shapes(pin).insert(db.Box(x1, y1, x2, y2))
        top.shapes(pin).insert(db.Text(net, db.Trans(db.Vector((x1 + x2) // 2, (y1 + y2) // 2))))
    layout.write(str(OUT / f"{TOP}.gds"))
    return layout


def render(gds, png):
    import klayout.lay as lay

    view = lay.LayoutView()
    view.load_layout(str(gds), 0)
    view.max_hier()
    properties = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/klayout/tech/sky130A.lyp"
    if not properties.exists():
        fail(f"no layer properties at {properties}")
    view.load_layer_props(str(properties))
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.zoom_fit()
    view.save_image(str(png), 1200, 1200)

    # a text chunk after the header names the generator
    data = png.read_bytes()
    text = b"Comment\0Rendered from build/layout/kindly_load_core.gds by layout/kindly_load.py --png"
    chunk = struct.pack(">I", len(text)) + b"tEXt" + text + struct.pack(">I", zlib.crc32(b"tEXt" + text))
    png.write_bytes(data[:33] + chunk + data[33:])


def main():
    parser = argparse.ArgumentParser(description="Draws kindly_load_core and kindly_load into build/layout.")
    parser.add_argument("--png", type=Path, help="also render the core to this PNG file")
    args = parser.parse_args()
    ports, devices, top_ports, twins = read_core()
    core, labels, spines, y_top = wire(ports, devices)
    layout = write_cells(core, labels, spines, y_top, top_ports, twins)
    box = layout.cell(CORE).dbbox()
    print(f"layout: {CORE} is {box.width():.1f} x {box.height():.1f} um, written to {OUT}")
    if args.png:
        render(OUT / f"{CORE}.gds", args.png)


if __name__ == "__main__":
    main()
