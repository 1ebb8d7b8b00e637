import math
from dataclasses import dataclass, replace

import numpy as np
from scipy.linalg import eig

from kindly_load.loopgain import Margins, margins

NODES = ("vsense", "vref", "tail", "fold_out", "fold_out_comp", "fold_mirror", "vbp_cas", "md", "m4a", "m4b",
         "vbn_cas", "vo1", "nd", "nl", "nq", "drive", "vq", "ref_n", "fold", "vq_gate", "vq_z", "vo2", "vout")

# Nodes without capacitance give eigenvalues near infinity rather than at it.
POLE_CEILING_HZ = 1e13

SWEEP_HZ = 10.0 ** (np.arange(-100, 901) / 100)  # 0.1 Hz to 1 GHz

# G and C1eff are read here, inside the heavy-load window at 10 to 100 nF and below the drive,
# vo2 and mirror poles, so both are nearly real and flat.
WINDOW_HZ = 1e5


@dataclass(frozen=True)
class Sketch:
    # INPUT PAIR, each device
    gm1: float
    gmb1: float
    gds1: float
    Cm1: float  # transcapacitance cdg - cgd
    Cgs1: float
    Cgd1: float
    Cgb1: float
    g_tail: float
    C_tail: float
    g_ref: float  # source behind vref

    # FOLDING NODES
    g2: float  # M2 with its degeneration
    gmC: float  # M3 cascode
    gmbC: float
    gdsC: float
    CmC: float
    CgsC: float
    CgdC: float
    C_fold_out: float
    C_fold_mirror: float

    # M4 MIRROR
    gm4: float
    gds4: float
    Cm4: float
    gm4c: float  # M4 cascode
    gmb4c: float
    gds4c: float
    Cm4c: float
    Cgs4c: float
    Cgd4c: float
    C_md: float
    C_m4: float  # each cascode source

    # CASCODE BIAS NETS
    g_vbp_cas: float
    C_vbp_cas: float
    g_vbn_cas: float
    C_vbn_cas: float

    # VO1 AND ITS BRANCHES
    C_vo1: float
    RL: float
    CL: float

    # HEAVY-LOAD DAMPING
    RD: float  # vo1 to nd
    CD: float  # nd to vss

    # STAGE 2
    gmq: float  # Mq
    gmbq: float
    gdsq: float
    Cmq: float
    Cgsq: float
    Cgdq: float
    gm_nd: float  # Mnd diode
    gds_nd: float
    Cm_nd: float
    C_drive: float
    gm7: float
    gds7: float
    Cm7: float
    Cgd7: float
    gmd: float  # Md diode
    gdsd: float
    Cmd: float
    C_vo2: float

    # VQ FOLLOWER
    gmqr: float  # Mqr
    gmbqr: float
    gdsqr: float
    Cmqr: float
    Cgsqr: float
    Cgdqr: float
    g_ref_n: float  # Mnr diode and Mia
    C_ref_n: float
    g_fold: float  # Mir1 and Mir2
    C_fold: float
    gmcg: float  # Mcg
    gmbcg: float
    gdscg: float
    Cmcg: float
    Cgscg: float
    Cgdcg: float
    g_vq_gate: float  # Mi2
    C_vq_gate: float
    Cs: float  # Miller capacitor across Ms, vq_gate to vq_z
    Rz: float  # its nulling resistor, vq_z to vq
    C_vq_z: float
    gms: float  # Ms
    gdss: float
    Cms: float
    Cgds: float
    C_vq: float

    # OUTPUT STAGE
    gm3: float  # Mp
    gds3: float
    Cm3: float
    gmf: float  # Mn
    gdsf: float
    Cmf: float
    Cgd3: float
    Cgdf: float
    C_vout: float

    # COMPENSATION
    Cc_miller: float
    Cc_q: float  # vo2 to nq
    Rq: float  # nq to fold_mirror
    C_nq: float


@dataclass(frozen=True)
class Pole:
    q: float  # inf on or right of the imaginary axis
    frequency_hz: float


@dataclass(frozen=True)
class InnerLoop:
    margins: Margins  # by the loop_miller bench's rules
    falling_crossings: int  # where |T| falls through 0 dB


@dataclass(frozen=True)
class Window:
    resistance: float  # RD
    transconductance: float  # G
    capacitance: float  # C1eff
    doublet_hz: float
    crossing_hz: float | None  # None without a load capacitor
    vo1_pole_hz: float


# NETWORK
# None is AC ground.

class Network:
    def __init__(self, nodes=NODES):
        self.index = {name: number for number, name in enumerate(nodes)}
        self.G = np.zeros((len(nodes), len(nodes)))
        self.C = np.zeros((len(nodes), len(nodes)))

    def _add(self, matrix, row, column, value):
        if row is not None and column is not None:
            matrix[self.index[row], self.index[column]] += value

    def _branch(self, matrix, a, b, value):
        for row, column, sign in ((a, a, 1.0), (b, b, 1.0), (a, b, -1.0), (b, a, -1.0)):
            self._add(matrix, row, column, sign * value)

    def _controlled(self, matrix, out, into, plus, minus, value):
        for row, sign in ((out, 1.0), (into, -1.0)):
            self._add(matrix, row, plus, sign * value)
            self._add(matrix, row, minus, -sign * value)

    def conductance(self, a, b, value):
        self._branch(self.G, a, b, value)

    def capacitance(self, a, b, value):
        self._branch(self.C, a, b, value)

    def transconductance(self, out, into, plus, minus, value):
        """Current value (v(plus) - v(minus)) leaves node out and enters node into."""
        self._controlled(self.G, out, into, plus, minus, value)

    def transcapacitance(self, out, into, plus, minus, value):
        """Current s value (v(plus) - v(minus)) leaves node out and enters node into."""
        self._controlled(self.C, out, into, plus, minus, value)

    def mosfet(self, drain, gate, source, gm, gmb=0.0, gds=0.0, cm=0.0):
        # Drain current (gm + s cm) vgs + gmb vbs + gds vds for either polarity, body on AC ground
        self.transconductance(drain, source, gate, source, gm)
        self.transconductance(drain, source, None, source, gmb)
        self.conductance(drain, source, gds)
        self.transcapacitance(drain, source, gate, source, cm)

    def _kept(self, nodes):
        net = Network(nodes)
        rows = [self.index[name] for name in nodes]
        net.G, net.C = self.G[np.ix_(rows, rows)], self.C[np.ix_(rows, rows)]
        return net

    def tied(self, kept, merged):
        """A copy in which node merged and node kept are one node, named kept."""
        net = Network(tuple(self.index))
        for matrix, joined in ((self.G, net.G), (self.C, net.C)):
            joined[:] = matrix
            joined[self.index[kept], :] += joined[self.index[merged], :]
            joined[:, self.index[kept]] += joined[:, self.index[merged]]
        return net._kept([name for name in self.index if name != merged])

    def grounded(self, node):
        """A copy with node on AC ground."""
        return self._kept([name for name in self.index if name != node])

    def driven(self, frequency, node, held=()):
        """Currents that sources holding node at 1 V and each held node at 0 V put into them, by name."""
        admittance = self.G + 2j * np.pi * frequency * self.C
        fixed = [self.index[name] for name in (node, *held)]
        free = [number for number in range(len(self.index)) if number not in fixed]
        voltage = np.zeros(len(self.index), dtype=complex)
        voltage[self.index[node]] = 1.0
        voltage[free] = np.linalg.solve(admittance[np.ix_(free, free)], -admittance[free, self.index[node]])
        current = admittance @ voltage
        return {name: complex(current[self.index[name]]) for name in (node, *held)}


# SMALL-SIGNAL SKETCH
# vdd, vss, vbp, vbn and vbcore are AC ground.

def stamp(p, cload, break_miller=False):
    """The sketch with cload on vout.

    Cc_miller's plate is node fold_out_comp, tied to fold_out unless break_miller keeps the two apart.
    """
    net = Network()

    # INPUT PAIR
    # The long pair's drain current lags its gate by about -Cm1 / gm1, 7 ns at typical.
    net.mosfet("fold_mirror", "vsense", "tail", p.gm1, p.gmb1, p.gds1, p.Cm1)  # M1a
    net.mosfet("fold_out", "vref", "tail", p.gm1, p.gmb1, p.gds1, p.Cm1)  # M1b
    for gate, drain in (("vsense", "fold_mirror"), ("vref", "fold_out")):
        net.capacitance(gate, "tail", p.Cgs1)
        net.capacitance(gate, drain, p.Cgd1)
        net.capacitance(gate, None, p.Cgb1)
    net.conductance("tail", None, p.g_tail)
    net.capacitance("tail", None, p.C_tail)

    # The loop bench feeds vref through a few kOhm, so above some 20 MHz M1b's gate follows the tail.
    net.conductance("vref", None, p.g_ref)

    # FOLDING NODES
    for source, drain in (("fold_out", "vo1"), ("fold_mirror", "md")):  # M3b, M3a
        net.conductance(source, None, p.g2)
        net.mosfet(drain, "vbp_cas", source, p.gmC, p.gmbC, p.gdsC, p.CmC)
        net.capacitance("vbp_cas", source, p.CgsC)
        net.capacitance("vbp_cas", drain, p.CgdC)
    net.capacitance("fold_out", None, p.C_fold_out)
    net.capacitance("fold_mirror", None, p.C_fold_mirror)

    # M4 MIRROR
    for drain, source in (("md", "m4a"), ("vo1", "m4b")):
        net.mosfet(source, "md", None, p.gm4, gds=p.gds4, cm=p.Cm4)
        net.mosfet(drain, "vbn_cas", source, p.gm4c, p.gmb4c, p.gds4c, p.Cm4c)
        net.capacitance("vbn_cas", source, p.Cgs4c)
        net.capacitance("vbn_cas", drain, p.Cgd4c)
        net.capacitance(source, None, p.C_m4)
    net.capacitance("md", None, p.C_md)

    # CASCODE BIAS NETS
    # Each net hangs on a degenerated diode of a few uS, so above a few MHz the cascode gates follow
    # their sources.
    net.conductance("vbp_cas", None, p.g_vbp_cas)
    net.capacitance("vbp_cas", None, p.C_vbp_cas)
    net.conductance("vbn_cas", None, p.g_vbn_cas)
    net.capacitance("vbn_cas", None, p.C_vbn_cas)

    # VO1 AND ITS BRANCHES
    net.capacitance("vo1", None, p.C_vo1)
    net.conductance("vo1", "nl", 1.0 / p.RL)
    net.capacitance("nl", None, p.CL)

    # HEAVY-LOAD DAMPING
    net.conductance("vo1", "nd", 1.0 / p.RD)
    net.capacitance("nd", None, p.CD)

    # STAGE 2
    net.mosfet("drive", "vo1", "vq", p.gmq, p.gmbq, p.gdsq, p.Cmq)  # Mq
    net.capacitance("vo1", "vq", p.Cgsq)
    net.capacitance("vo1", "drive", p.Cgdq)
    net.mosfet("drive", "drive", None, p.gm_nd, gds=p.gds_nd, cm=p.Cm_nd)  # Mnd
    net.capacitance("drive", None, p.C_drive)
    net.mosfet("vo2", "drive", None, p.gm7, gds=p.gds7, cm=p.Cm7)
    net.capacitance("drive", "vo2", p.Cgd7)
    net.mosfet("vo2", "vo2", None, p.gmd, gds=p.gdsd, cm=p.Cmd)  # Md
    net.capacitance("vo2", None, p.C_vo2)

    # VQ FOLLOWER
    # Mqr's current reaches vq_gate through Mcg, and Ms closes the loop onto vq. Cs with Rz splits
    # the vq_gate and vq poles, and Rz puts a zero under the split vq pole.
    net.mosfet("fold", "ref_n", "vq", p.gmqr, p.gmbqr, p.gdsqr, p.Cmqr)  # Mqr
    net.capacitance("ref_n", "vq", p.Cgsqr)
    net.capacitance("ref_n", "fold", p.Cgdqr)
    net.conductance("ref_n", None, p.g_ref_n)
    net.capacitance("ref_n", None, p.C_ref_n)
    net.conductance("fold", None, p.g_fold)
    net.capacitance("fold", None, p.C_fold)
    net.mosfet("vq_gate", "vbn_cas", "fold", p.gmcg, p.gmbcg, p.gdscg, p.Cmcg)  # Mcg
    net.capacitance("vbn_cas", "fold", p.Cgscg)
    net.capacitance("vbn_cas", "vq_gate", p.Cgdcg)
    net.conductance("vq_gate", None, p.g_vq_gate)
    net.capacitance("vq_gate", None, p.C_vq_gate)
    net.mosfet("vq", "vq_gate", None, p.gms, gds=p.gdss, cm=p.Cms)  # Ms
    net.capacitance("vq_gate", "vq", p.Cgds)
    net.capacitance("vq_gate", "vq_z", p.Cs)
    net.conductance("vq_z", "vq", 1.0 / p.Rz)
    net.capacitance("vq_z", None, p.C_vq_z)
    net.capacitance("vq", None, p.C_vq)

    # OUTPUT STAGE
    net.mosfet("vout", "vo2", None, p.gm3, gds=p.gds3, cm=p.Cm3)  # Mp
    net.mosfet("vout", "vo1", None, p.gmf, gds=p.gdsf, cm=p.Cmf)  # Mn
    net.capacitance("vo2", "vout", p.Cgd3)
    net.capacitance("vo1", "vout", p.Cgdf)
    net.capacitance("vout", None, p.C_vout + cload)

    # COMPENSATION
    net.capacitance("vout", "fold_out_comp", p.Cc_miller)
    net.capacitance("vo2", "nq", p.Cc_q)
    net.conductance("nq", "fold_mirror", 1.0 / p.Rq)
    net.capacitance("nq", None, p.C_nq)
    return net if break_miller else net.tied("fold_out", "fold_out_comp")


# LOOP GAIN AND POLES

def loop_gain(net, frequency, x="vout", y="vsense"):
    """Tian's T of the loop broken between x and y, as the loop bench measures it.

    With I_x = Y11 V_x + Y12 V_y and I_y = Y21 V_x + Y22 V_y drawn by the rest of the network,
    T = (Y12 - Y21) / (Y11 + Y22 + 2 Y21), positive at DC for negative feedback.
    """
    ports = [net.index[x], net.index[y]]
    inner = [number for number in range(len(net.index)) if number not in ports]
    s = 2j * np.pi * np.asarray(frequency, dtype=float)[:, None, None]
    admittance = net.G + s * net.C
    port_rows = admittance[:, ports]
    inner_rows = admittance[:, inner]
    reduced = port_rows[:, :, ports] - port_rows[:, :, inner] @ np.linalg.solve(inner_rows[:, :, inner],
                                                                               inner_rows[:, :, ports])
    y11, y12, y21, y22 = reduced[:, 0, 0], reduced[:, 0, 1], reduced[:, 1, 0], reduced[:, 1, 1]
    return (y12 - y21) / (y11 + y22 + 2 * y21)


def closed_loop_poles(net, x="vout", y="vsense"):
    """Poles in rad/s with y tied to x, from det(G + s C) = 0."""
    tied = net.tied(x, y)
    poles = eig(-tied.G, tied.C, right=False)
    return poles[np.isfinite(poles) & (np.abs(poles) < 2 * np.pi * POLE_CEILING_HZ)]


def worst_pole(poles):
    """The complex pair of highest Q, or a pole on or right of the imaginary axis; None if all are real."""
    worst = None
    for pole in poles:
        if pole.real >= 0:
            q = np.inf
        elif pole.imag > 0:
            q = abs(pole) / (-2.0 * pole.real)
        else:
            continue
        candidate = Pole(float(q), float(abs(pole) / (2 * np.pi)))
        if worst is None or candidate.q > worst.q:
            worst = candidate
    return worst


# FIGURES

def figures(p, cload, frequency=SWEEP_HZ):
    """Outer-loop margins by the loop bench's rules, and the worst closed-loop pole."""
    net = stamp(p, cload)
    return margins(frequency, loop_gain(net, frequency), "outer"), worst_pole(closed_loop_poles(net))


# CC_MILLER INNER LOOP

def miller_loop_gain(net, frequency):
    """Tian's T of the Cc_miller loop, broken between Cc_miller's plate and fold_out.

    As in benches/loop_miller.sp, vsense is held on AC ground, so the outer loop is open.
    """
    return loop_gain(net.grounded("vsense"), frequency, x="fold_out_comp", y="fold_out")


def inner_loop(net, frequency=SWEEP_HZ):
    """The Cc_miller loop's margins on net with the plate apart, and how often its |T| falls through 0 dB.

    The loop is a band pass, so it also rises through 0 dB once, a few Hz to a few hundred Hz up; only
    a second fall marks a loop that crosses more than once.
    """
    gain = miller_loop_gain(net, frequency)
    above = np.abs(gain) > 1.0
    return InnerLoop(margins(frequency, gain, "inner"), int(np.count_nonzero(above[:-1] & ~above[1:])))


def miller_loop(p, cload, frequency=SWEEP_HZ):
    return inner_loop(stamp(p, cload, break_miller=True), frequency)


def second_order_q(pm_deg):
    """Q of the loop w0^2 / (s (s + w0 / Q)) that has the phase margin pm_deg, sqrt(cos pm) / sin pm.

    None from 90 deg up, which no such loop reaches.
    """
    if pm_deg >= 90.0:
        return None
    if pm_deg <= 0.0:
        return math.inf
    pm = math.radians(pm_deg)
    return math.sqrt(math.cos(pm)) / math.sin(pm)


# HEAVY-LOAD WINDOW

def vo1_load(net, frequency=WINDOW_HZ):
    """G and C1eff of net at frequency, with vout and vsense held on AC ground.

    vo1 is driven with 1 V. G is the magnitude of the current then drawn from vout, and C1eff the
    imaginary part of vo1's driving-point admittance over omega, so Cc_q's Miller load through the M4
    mirror and every other path back to vo1 count as the network has them.
    """
    current = net.driven(frequency, "vo1", held=("vout", "vsense"))
    return abs(current["vout"]), current["vo1"].imag / (2 * np.pi * frequency)


def window(p, cload, frequency=WINDOW_HZ):
    """The heavy-load branch's window: the RD-CD doublet, the estimated crossing and the vo1 pole.

    R is RD. G and C1eff come from vo1_load on the sketch without CD, at frequency. The crossing
    gm1 R G / (2 pi CL) takes CL as the load alone and is None without one.
    """
    transconductance, capacitance = vo1_load(stamp(replace(p, CD=0.0), cload), frequency)
    crossing = p.gm1 * p.RD * transconductance / (2 * np.pi * cload) if cload > 0 else None
    return Window(p.RD, transconductance, capacitance, 1.0 / (2 * np.pi * p.RD * p.CD), crossing,
                  1.0 / (2 * np.pi * p.RD * capacitance))
