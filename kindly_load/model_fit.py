import math
import re
from pathlib import Path

import numpy as np

# Model nodes, each forced in turn by an AC source through a large capacitor while the others are
# held at AC ground, so that one run gives one column of the nodal admittance matrix.
NODES = ("vref", "vsense", "fold_out", "fold_mirror", "vbp_cas", "md", "vbn_cas", "vo1", "nd", "nl", "nq", "drive",
         "vq", "vq_gate", "vo2", "vout")

# Capacitances between model nodes that the model carries, by parameter name. A pair that is
# the gate and drain of a transconductance is written gate first.
COUPLINGS = {("vout", "fold_out"): "cc_miller", ("vo2", "nq"): "cc_q",
             ("vo1", "vout"): "c_vo1_out", ("vo2", "vout"): "c_vo2_out",
             ("fold_out", "vbp_cas"): "c_gs_out", ("vo1", "vbp_cas"): "c_gd_out",
             ("fold_mirror", "vbp_cas"): "c_gs_mirror", ("md", "vbp_cas"): "c_gd_mirror",
             ("vo1", "vbn_cas"): "c_vbn_vo1", ("md", "vbn_cas"): "c_vbn_md",
             ("vo1", "vq"): "c_gs_q", ("vo1", "drive"): "c_gd_q", ("drive", "vo2"): "c_gd7"}

# Transcapacitances of the large devices by (drain, gate), the lag of each drain current behind its gate
TRANSCAPACITANCES = {("vout", "vo2"): "cm3", ("vout", "vo1"): "cmf", ("drive", "vo1"): "cmq", ("vo2", "drive"): "cm7"}

CONDUCTANCE_HZ = 10.0  # G from the real part here
CAPACITANCE_HZ = 1e6  # C from the imaginary part here
MIN_POINTS = 5

# Parameters that must come out positive for the model to mean anything
POSITIVE = ("gm_pair", "gmc_out", "gmc_mirror", "g_vbp_cas", "g_vbn_cas", "g_md", "gm4", "rd", "rl", "gmq",
            "gmq_source", "g_drive", "gm7", "g_vo2", "gms", "gm_fold", "g_vq", "g_vq_gate", "c_vq", "gm3", "gmf", "g_out",
            "cc_miller", "cc_q", "rq", "cd", "cl")

# Parameters that no stage run gives, left at the model's defaults: the logic bench's trim step and
# the output's discharge in power-down
DEFAULTS = ("trim_step", "g_discharge")


class FitError(ValueError):
    pass


# RUN FILES

def read_column(path, nodes=NODES):
    """Frequency and the complex current that each forced node's source takes, from wrdata output.

    The file has a header of vector names and then, per line, the frequency and the real and
    imaginary parts of i(vforce_NODE) in the order of nodes.
    """
    path = Path(path)
    try:
        lines = [line.split() for line in path.read_text(encoding="ascii").splitlines() if line.strip()]
    except FileNotFoundError:
        raise FitError(f"{path}: no such file") from None
    except (OSError, UnicodeDecodeError) as error:
        raise FitError(f"{path}: cannot be read ({error})") from None

    columns = 1 + 2 * len(nodes)
    if not lines:
        raise FitError(f"{path}: file is empty")
    header, rows = lines[0], lines[1:]
    if len(header) != columns or header[0] != "frequency":
        raise FitError(f"{path}: header {' '.join(header[:3])} ... has {len(header)} columns, expected "
                       f"frequency and {columns - 1} more")
    for position, node in enumerate(nodes):
        name = header[1 + 2 * position].lower()
        if name != f"i(vforce_{node})":
            raise FitError(f"{path}: column {2 + 2 * position} is {name}, expected i(vforce_{node})")

    values = []
    for number, fields in enumerate(rows, 2):
        if len(fields) != columns:
            raise FitError(f"{path}: line {number} has {len(fields)} columns, expected {columns}")
        try:
            row = [float(field) for field in fields]
        except ValueError:
            raise FitError(f"{path}: line {number} is not a row of numbers") from None
        if not all(math.isfinite(value) for value in row):
            raise FitError(f"{path}: line {number} has a value that is not finite")
        values.append(row)
    if len(values) < MIN_POINTS:
        raise FitError(f"{path}: {len(values)} frequency points, need at least {MIN_POINTS}")

    data = np.array(values)
    if data[0, 0] <= 0 or np.any(np.diff(data[:, 0]) <= 0):
        raise FitError(f"{path}: frequencies must be positive and rising")
    return data[:, 0], data[:, 1::2] + 1j * data[:, 2::2]


def admittance(folder, nodes=NODES):
    """Y[f, i, j], the current driven into node i per volt on node j, from one file per driven node."""
    frequency, matrix = None, []
    for node in nodes:
        column_frequency, currents = read_column(Path(folder) / f"column_{node}.dat", nodes)
        if frequency is None:
            frequency = column_frequency
        elif column_frequency.shape != frequency.shape or np.any(column_frequency != frequency):
            raise FitError(f"{folder}: column_{node}.dat has other frequencies than column_{nodes[0]}.dat")
        # The forcing source takes what the circuit gives back, so the driven current is its negative.
        matrix.append(-currents)
    return frequency, np.stack(matrix, axis=2)


# FIT

def _at(frequency, matrix, hertz):
    index = int(np.argmin(np.abs(np.log(frequency / hertz))))
    if abs(math.log(frequency[index] / hertz)) > math.log(2.0):
        raise FitError(f"no frequency point within a factor of 2 of {hertz:g} Hz")
    return frequency[index], matrix[index]


def fit(frequency, matrix, nodes=NODES):
    """The model's parameters from the nodal admittance matrix over its nodes."""
    index = {node: number for number, node in enumerate(nodes)}
    _, low = _at(frequency, matrix, CONDUCTANCE_HZ)
    mid_hz, mid = _at(frequency, matrix, CAPACITANCE_HZ)
    G = low.real
    C = mid.imag / (2 * math.pi * mid_hz)

    def g(row, column):
        return float(G[index[row], index[column]])

    def cm(row, column):
        return float(-C[index[row], index[column]])

    def resistance(name, a, b):
        if not g(a, b) < 0:
            raise FitError(f"{name}: {g(a, b):.4g} S into {a} per volt of {b} from the stage runs, expected the "
                           f"negative value of a resistor between them")
        return -1.0 / g(a, b)

    def coupling(a, b):
        # The gate row holds the plain gate-drain capacitance, as the drain row adds the transcapacitance.
        if (b, a) in TRANSCAPACITANCES:
            return float(-C[index[a], index[b]])
        return float(-(C[index[a], index[b]] + C[index[b], index[a]]) / 2)

    p = {}

    # INPUT PAIR
    p["gm_pair"] = (g("fold_out", "vref") - g("fold_out", "vsense") + g("fold_mirror", "vsense")
                    - g("fold_mirror", "vref")) / 4
    # Long channels: the drain current lags the gate as gm - s cm.
    p["cm_pair"] = (cm("fold_out", "vref") - cm("fold_out", "vsense") + cm("fold_mirror", "vsense")
                    - cm("fold_mirror", "vref")) / 4

    # FOLDING NODES AND CASCODES
    for fold, drain, side in (("fold_out", "vo1", "out"), ("fold_mirror", "md", "mirror")):
        p[f"gdsc_{side}"] = max(-g(fold, drain), 0.0)
        p[f"gmc_{side}"] = -g(drain, fold) - p[f"gdsc_{side}"]
        p[f"g_{fold}"] = g(fold, fold) - p[f"gmc_{side}"] - p[f"gdsc_{side}"]
    p["g_vbp_cas"] = g("vbp_cas", "vbp_cas")
    p["g_vbn_cas"] = g("vbn_cas", "vbn_cas")

    # M4 MIRROR
    p["g_md"] = g("md", "md") - p["gdsc_mirror"]
    p["gm4"] = g("vo1", "md")
    p["cm4"] = cm("vo1", "md")

    # VO1 AND ITS DAMPING BRANCHES
    p["rd"] = resistance("rd", "vo1", "nd")
    p["g_nd"] = g("nd", "nd") - 1.0 / p["rd"]
    p["rl"] = resistance("rl", "vo1", "nl")
    p["g_nl"] = g("nl", "nl") - 1.0 / p["rl"]
    p["g_vo1"] = g("vo1", "vo1") - p["gdsc_out"] - 1.0 / p["rd"] - 1.0 / p["rl"]

    # CC_Q BRANCH
    p["rq"] = resistance("rq", "nq", "fold_mirror")
    p["g_fold_mirror"] -= 1.0 / p["rq"]

    # STAGE 2
    p["gdsq"] = max(-g("vq", "drive"), 0.0)
    p["gmq"] = g("drive", "vo1")
    p["gmq_source"] = -g("drive", "vq") - p["gdsq"]
    p["g_drive"] = g("drive", "drive") - p["gdsq"]
    p["gm7"] = g("vo2", "drive")
    p["g_vo2"] = g("vo2", "vo2")

    # VQ FOLLOWER
    p["g_vq"] = g("vq", "vq") - p["gmq_source"] - p["gdsq"]
    p["gms"] = g("vq", "vq_gate")
    p["gm_fold"] = -g("vq_gate", "vq")
    p["g_vq_gate"] = g("vq_gate", "vq_gate")
    # Cs through Rz and Ms give the vq_gate to vq coupling, and the rest of the reverse term is the
    # fold node's lag.
    p["c_gd_s"] = -float(C[index["vq"], index["vq_gate"]])
    p["cm_fold"] = float(C[index["vq_gate"], index["vq"]]) + p["c_gd_s"]

    # OUTPUT STAGE
    p["gm3"] = g("vout", "vo2")
    p["gmf"] = g("vout", "vo1")
    p["g_out"] = g("vout", "vout")

    # COUPLING CAPACITORS
    couplings = COUPLINGS
    for (a, b), name in couplings.items():
        p[name] = coupling(a, b)
    for (drain, gate), name in TRANSCAPACITANCES.items():
        p[name] = float(C[index[gate], index[drain]] - C[index[drain], index[gate]])

    # NODE CAPACITANCES
    # Couplings the model leaves out count as capacitance to ground.
    modelled = {node: 0.0 for node in nodes}
    for (a, b), name in list(couplings.items()) + [(("vq", "vq_gate"), "c_gd_s")]:
        modelled[a] += p[name]
        modelled[b] += p[name]
    ground = {node: float(C[index[node], index[node]]) - modelled[node] for node in nodes}
    p["cd"] = ground["nd"]
    p["cl"] = ground["nl"]
    for node in ("fold_out", "fold_mirror", "vbp_cas", "md", "vbn_cas", "vo1", "nq", "drive", "vq", "vq_gate", "vo2"):
        p[f"c_{node}"] = ground[node]
    p["c_out"] = ground["vout"]

    for name in POSITIVE:
        if not p[name] > 0:
            raise FitError(f"{name} = {p[name]:.4g} from the stage runs, expected a positive value")
    for name, value in p.items():
        if name not in POSITIVE and name not in TRANSCAPACITANCES.values():
            # Small negative leftovers of a subtraction are rounding; keep the model's ranges.
            p[name] = max(value, 0.0)
    p["g_vo1"] = max(p["g_vo1"], 1e-12)
    return p


def declared(source):
    """Names of the parameters that a Verilog-A source declares, in its order."""
    return re.findall(r"^\s*parameter\s+real\s+(\w+)", Path(source).read_text(encoding="utf-8"), re.MULTILINE)


def check_card(parameters, source):
    """Fail unless parameters sets every parameter of the model in source but DEFAULTS, and no other."""
    names = declared(source)
    unfitted = [name for name in names if name not in parameters and name not in DEFAULTS]
    if unfitted:
        raise FitError(f"{Path(source).name} has {', '.join(unfitted)}, which neither the fit nor the bench sets")
    unknown = [name for name in parameters if name not in names]
    if unknown:
        raise FitError(f"{Path(source).name} has no parameter {', '.join(unknown)}")


def model_card(parameters, name="kindly_load_fit"):
    fields = " ".join(f"{key}={value:.6e}" for key, value in parameters.items())
    return f".model {name} kindly_load_model {fields}"
