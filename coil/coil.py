#!/usr/bin/env python3
"""Lumped SPICE model of the symmetric TopMetal2 coil, from its geometry file."""

import argparse
import math
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

import numpy as np

# Formulas follow "RFIC Inductor Introduction" (D. Regev, July 2008, slides),
# cited below by slide title.

MU0 = 4e-7 * math.pi
EPS0 = 8.854e-12
EPS_OXIDE = 4.1
EPS_SILICON = 11.9

# IHP SG13G2 Process Specification Rev. 1.2
TM2_SHEET = 11e-3            # ohm/sq, 2.13 Resistances (RSTM2)
TM1_SHEET = 18e-3            # ohm/sq, 2.13 Resistances (RSTM1)
SUBSTRATE_RHO = 0.50         # ohm m, 2.13 Resistances (RSBLK, 50 ohm cm)
TOPVIA2_RES = 1.1            # ohm per via, 2.14 Contact & Via Resistances (RTV2)
TM2_THICKNESS = 3.0e-6       # 2.16 Layer Thickness Values (TTM2)
TM1_THICKNESS = 2.0e-6       # 2.16 Layer Thickness Values (TTM1)
TM2_TM1_AREA_CAP = 13e-6     # F/m2, 2.17 Parasitic Capacitances (CATOPMET2, 13 aF/um2)

# The kit's ngspice model of aluminium wiring (Rparasitic in resistors_mod.lib)
ALUMINIUM_TC1 = 3.53e-3      # 1/K about 27 C
TNOM = 27.0
HOT = 85.0                   # top of the temperature range, for the printed Q

# Bottom of each top metal above the silicon under the trench, summed from the
# 2.16 layer thicknesses (TSTI up to TILTM2). The KLayout BEOL 2.5D viewer stack
# of the kit gives the same 6.43 um and 11.23 um.
TM1_HEIGHT = 6.43e-6
TM2_HEIGHT = 11.23e-6

# SG13G2 Layout Rules Rev. 0.4, 5.24 TopVia2 and 5.25 TopMetal2
TOPVIA2_WIDTH = 0.90e-6      # TV2.a
TOPVIA2_SPACE = 1.06e-6      # TV2.b
TOPVIA2_ENCLOSURE = 0.50e-6  # TV2.c and TV2.d
TM2_MIN_WIDTH = 2.0e-6       # TM2.a
TM2_MIN_SPACE = 2.0e-6       # TM2.b

# Magic extraction rules of the kit (ihp-sg13g2-extract.tech), typical corner,
# "topmetal2->subs" and "topmetal2->topmetal1" fringe per edge length
TM2_SUB_FRINGE = 31.175e-12  # F/m (31.175 aF/um)
TM2_OVER_TM1_FRINGE = 44.735e-12
TM1_UNDER_TM2_FRINGE = 33.071e-12

REQUIRED_KEYS = {
    "spiral": ["shape", "outer_diameter_um", "width_um", "spacing_um", "turns"],
    "fit": ["frequency_ghz", "q"],
}


class CoilError(Exception):
    pass


@dataclass(frozen=True)
class Segment:
    start: tuple
    end: tuple
    half: int
    turn: int

    @property
    def length(self):
        return math.dist(self.start, self.end)


# Inductance

def self_inductance(length, width, thickness):
    """Straight bar of rectangular section, in metres.

    "Self and Mutual Inductance of a Micro strip"
    """
    section = width + thickness
    return MU0 / (2 * math.pi) * length * (
        math.log(2 * length / section) + 0.5 + section / (3 * length))


def _neumann_term(u, distance):
    if distance == 0.0:
        return 0.0 if u == 0.0 else abs(u) * math.log(abs(u))
    return u * math.asinh(u / distance) - math.hypot(u, distance)


def filament_mutual(a1, a2, b1, b2, distance):
    """Parallel filaments spanning [a1, a2] and [b1, b2] along a common axis.

    For equal aligned spans this reduces to the formula of "Self and Mutual
    Inductance of a Micro strip". Collinear filaments (distance 0) must not
    overlap, which holds for every pair of a spiral's segments.
    """
    total = (_neumann_term(a2 - b1, distance) - _neumann_term(a1 - b1, distance)
             - _neumann_term(a2 - b2, distance) + _neumann_term(a1 - b2, distance))
    return MU0 / (4 * math.pi) * total


def segment_mutual(first, second):
    """Signed mutual inductance of two straight segments, zero unless parallel.

    The sign follows the current direction, start to end, in each segment.
    """
    axis = np.subtract(first.end, first.start) / first.length
    other = np.subtract(second.end, second.start) / second.length
    cosine = float(axis @ other)
    if abs(abs(cosine) - 1.0) > 1e-9:
        return 0.0

    offset_start = np.subtract(second.start, first.start)
    offset_end = np.subtract(second.end, first.start)
    along_start = float(offset_start @ axis)
    along_end = float(offset_end @ axis)
    across = offset_start - along_start * axis
    distance = float(np.hypot(*across))
    if distance < 1e-12:
        distance = 0.0

    spread = filament_mutual(0.0, first.length, min(along_start, along_end),
                             max(along_start, along_end), distance)
    return math.copysign(spread, cosine)


def spiral_segments(geometry):
    """Centre lines of a symmetric square spiral, every turn carrying current clockwise.

    Turns are counted from the outside. Each turn is split at the symmetry axis
    into a left and a right half-turn, and the path from P runs the left half of
    turn 0, the right half of turn 1 and so on to the centre tap, so half 0 is P
    to the centre and half 1 is the mirror image from the centre to N.
    """
    width = geometry["width"]
    pitch = width + geometry["spacing"]
    segments = []
    for turn in range(geometry["turns"]):
        a = geometry["outer_diameter"] / 2 - width / 2 - turn * pitch
        left = [((0.0, -a), (-a, -a)), ((-a, -a), (-a, a)), ((-a, a), (0.0, a))]
        right = [((0.0, a), (a, a)), ((a, a), (a, -a)), ((a, -a), (0.0, -a))]
        left_half = turn % 2
        for start, end in left:
            segments.append(Segment(start, end, left_half, turn))
        for start, end in right:
            segments.append(Segment(start, end, 1 - left_half, turn))
    return segments


def half_inductances(geometry):
    """Self inductance of each half and the mutual inductance between them."""
    segments = spiral_segments(geometry)
    sums = np.zeros((2, 2))
    for i, first in enumerate(segments):
        sums[first.half, first.half] += self_inductance(
            first.length, geometry["width"], TM2_THICKNESS)
        for second in segments[i + 1:]:
            mutual = segment_mutual(first, second)
            sums[first.half, second.half] += mutual
            sums[second.half, first.half] += mutual
    return sums[0, 0], sums[1, 1], sums[0, 1]


# Resistance and capacitance

def skin_depth(resistivity, frequency):
    return math.sqrt(resistivity / (math.pi * frequency * MU0))


def ac_resistance(sheet, thickness, length, width, frequency):
    """DC resistance times t / (delta (1 - exp(-t / delta))).

    "Micro strip Metal Resistance"
    """
    delta = skin_depth(sheet * thickness, frequency)
    ratio = thickness / delta
    return sheet * length / width * ratio / (1 - math.exp(-ratio))


def skin_tc1(sheet, thickness, frequency, tc1=ALUMINIUM_TC1):
    """Temperature coefficient of ac_resistance for a metal of coefficient tc1.

    The skin depth grows with the square root of the resistivity, so only part
    of a resistivity change reaches the AC resistance. With x = t / delta,
    d ln R / d ln rho = 1 - (1 - x e^-x / (1 - e^-x)) / 2, which is 1 for a
    thin strip and 1/2 deep in the skin effect.
    """
    ratio = thickness / skin_depth(sheet * thickness, frequency)
    share = 1 - 0.5 * (1 - ratio * math.exp(-ratio) / (1 - math.exp(-ratio)))
    return tc1 * share


def at_temperature(resistance, tc1, temperature):
    """Linear temperature law of an ngspice resistor about TNOM."""
    return resistance * (1 + tc1 * (temperature - TNOM))


def crossing_count(geometry):
    return geometry["turns"] - 1


def underpass_length(geometry):
    # 45 degree jog over one lane pitch, plus a landing at each end
    pitch = geometry["width"] + geometry["spacing"]
    return math.sqrt(2) * pitch + geometry["width"]


def underpass_parts(geometry, frequency):
    """TopMetal1 strip of one crossing, and the TopVia2 arrays at its ends."""
    width = geometry["width"]
    strip = ac_resistance(TM1_SHEET, TM1_THICKNESS, underpass_length(geometry),
                          width, frequency)
    per_side = int((width - 2 * TOPVIA2_ENCLOSURE + TOPVIA2_SPACE)
                   / (TOPVIA2_WIDTH + TOPVIA2_SPACE))
    return strip, 2 * TOPVIA2_RES / per_side**2


def underpass_resistance(geometry, frequency):
    return sum(underpass_parts(geometry, frequency))


def crossing_capacitance(geometry):
    """TopMetal2 over TopMetal1 where two traces cross at right angles.

    "Inductor's Serial Capacitance", metal underpass part
    """
    width = geometry["width"]
    return (TM2_TM1_AREA_CAP * width**2
            + 2 * width * (TM2_OVER_TM1_FRINGE + TM1_UNDER_TM2_FRINGE))


def drawn_substrate_capacitance(geometry):
    """Winding band and underpasses to substrate, as drawn.

    The gaps between turns are small beside the 11 um oxide, so the band is
    taken as one plate with fringe on its outer and inner edges only.
    """
    outer = geometry["outer_diameter"]
    band = (geometry["turns"] * geometry["width"]
            + (geometry["turns"] - 1) * geometry["spacing"])
    inner = outer - 2 * band
    area = outer**2 - inner**2
    plate = EPS0 * EPS_OXIDE / TM2_HEIGHT * area + TM2_SUB_FRINGE * 4 * (outer + inner)
    underpass = (EPS0 * EPS_OXIDE / TM1_HEIGHT * geometry["width"]
                 * underpass_length(geometry) * crossing_count(geometry))
    return plate + underpass


# Network

@dataclass
class Network:
    elements: list      # (name, node, node, value)
    couplings: list     # (name, inductor, inductor, k)


def build_network(values):
    """Two pi halves, P to CT and CT to N, each end tied to SUB through Cox and the substrate.

    "Spiral Inductor with Si Substrate - Simplified Pi Model"
    """
    elements = []
    for half, (start, end) in (("A", ("P", "CT")), ("B", ("CT", "N"))):
        elements += [
            (f"L{half}", start, f"M{half}", values["ls"]),
            (f"R{half}", f"M{half}", end, values["rs"]),
            (f"CS{half}", start, end, values["cs"]),
        ]
        for node in (start, end):
            inner = f"S{half}{node}"
            elements += [
                (f"COX{half}{node}", node, inner, values["cox"]),
                (f"RSUB{half}{node}", inner, "SUB", values["rsub"]),
                (f"CSUB{half}{node}", inner, "SUB", values["csub"]),
            ]
    return Network(elements, [("KAB", "LA", "LB", values["k"])])


def differential_impedance(network, frequency):
    """Impedance from P to N with SUB grounded and the centre tap open."""
    nodes = sorted({n for _, a, b, _ in network.elements for n in (a, b)} - {"SUB"})
    index = {name: i for i, name in enumerate(nodes)}
    inductors = [e for e in network.elements if e[0].startswith("L")]
    branch = {e[0]: len(nodes) + i for i, e in enumerate(inductors)}
    size = len(nodes) + len(inductors)
    omega = 2 * math.pi * frequency
    matrix = np.zeros((size, size), dtype=complex)

    def stamp(a, b, admittance):
        for p, q, sign in ((a, a, 1), (b, b, 1), (a, b, -1), (b, a, -1)):
            if p != "SUB" and q != "SUB":
                matrix[index[p], index[q]] += sign * admittance

    for name, a, b, value in network.elements:
        if name.startswith("R"):
            stamp(a, b, 1 / value)
        elif name.startswith("C"):
            stamp(a, b, 1j * omega * value)
        else:
            row = branch[name]
            for node, sign in ((a, 1), (b, -1)):
                if node != "SUB":
                    matrix[index[node], row] += sign
                    matrix[row, index[node]] += sign
            matrix[row, row] -= 1j * omega * value

    values = {e[0]: e[3] for e in inductors}
    for _, first, second, k in network.couplings:
        mutual = k * math.sqrt(values[first] * values[second])
        matrix[branch[first], branch[second]] -= 1j * omega * mutual
        matrix[branch[second], branch[first]] -= 1j * omega * mutual

    drive = np.zeros(size, dtype=complex)
    drive[index["P"]] = 1.0
    drive[index["N"]] = -1.0
    voltages = np.linalg.solve(matrix, drive)
    return complex(voltages[index["P"]] - voltages[index["N"]])


def quality(network, frequency):
    z = differential_impedance(network, frequency)
    return z.imag / z.real


def self_resonance(network, start, stop=200e9):
    """First frequency above start where the differential reactance turns capacitive."""
    grid = np.geomspace(start, stop, 400)
    reactance = [differential_impedance(network, f).imag for f in grid]
    for low, high, x_low, x_high in zip(grid, grid[1:], reactance, reactance[1:]):
        if x_low > 0 >= x_high:
            for _ in range(60):
                middle = math.sqrt(low * high)
                if differential_impedance(network, middle).imag > 0:
                    low = middle
                else:
                    high = middle
            return math.sqrt(low * high)
    raise CoilError(f"no self-resonance found below {stop / 1e9:.0f} GHz")


def _bisect(function, low, high, steps=200):
    """Root of a function that is positive at low and negative at high, on a log scale."""
    for _ in range(steps):
        middle = math.sqrt(low * high)
        if function(middle) > 0:
            low = middle
        else:
            high = middle
    return math.sqrt(low * high)


def fit_substrate(values, frequency, target_q, drawn_cox):
    """Set Cox and Rsub so that the differential Q meets the target.

    Csub = rho eps_Si / Rsub, the dielectric relaxation time of the substrate.
    A TopMetal2 spiral over 11 um of oxide loses less through its drawn oxide
    capacitance than the measured Q implies, so we raise Cox to the least value
    that reaches the target with Rsub at the loss peak. The peak makes Q
    insensitive to Rsub to first order. If the drawn Cox already has loss to
    spare, it is kept and Rsub is found above the peak instead, where Q always
    rises back to the metal Q.
    """
    omega = 2 * math.pi * frequency
    tau = SUBSTRATE_RHO * EPS0 * EPS_SILICON
    peak = math.sqrt(1 + (omega * tau)**2)

    def with_substrate(cox, rsub):
        return dict(values, cox=cox, rsub=rsub, csub=tau / rsub)

    def q_at_peak(cox):
        return quality(build_network(with_substrate(cox, peak / (omega * cox))),
                       frequency) - target_q

    metal_q = q_at_peak(1e-21) + target_q
    if metal_q <= target_q:
        raise CoilError(f"metal alone gives Q = {metal_q:.2f}, below the target "
                        f"{target_q:.2f}, so no substrate loss can fit")
    if q_at_peak(1e-10) > 0:
        raise CoilError("no Cox up to 100 pF brings Q down to the target")

    if q_at_peak(drawn_cox) < 0:
        def q_above_peak(rsub):
            return target_q - quality(build_network(with_substrate(drawn_cox, rsub)),
                                      frequency)
        rsub = _bisect(q_above_peak, peak / (omega * drawn_cox), 1e12)
        return with_substrate(drawn_cox, rsub), metal_q

    cox = _bisect(q_at_peak, 1e-21, 1e-10)
    return with_substrate(cox, peak / (omega * cox)), metal_q


# Geometry file

def load_geometry(path):
    path = Path(path)
    if not path.is_file():
        raise CoilError(f"geometry file {path} not found")
    try:
        data = tomllib.loads(path.read_text())
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as error:
        raise CoilError(f"geometry file {path} is not valid TOML: {error}") from None

    for table, keys in REQUIRED_KEYS.items():
        if not isinstance(data.get(table), dict):
            raise CoilError(f"geometry file {path} has no [{table}] table")
        for key in keys:
            if key not in data[table]:
                raise CoilError(f"geometry file {path} lacks {table}.{key}")
    spiral, fit = data["spiral"], data["fit"]

    for table, key in [("spiral", "outer_diameter_um"), ("spiral", "width_um"),
                       ("spiral", "spacing_um"), ("fit", "frequency_ghz"), ("fit", "q")]:
        value = data[table][key]
        if isinstance(value, bool) or not isinstance(value, (int, float)) or value <= 0:
            raise CoilError(f"geometry file {path}: {table}.{key} must be a positive number, "
                            f"not {value!r}")
    turns = spiral["turns"]
    if isinstance(turns, bool) or not isinstance(turns, int) or turns < 2:
        raise CoilError(f"geometry file {path}: spiral.turns must be an integer of 2 or more, "
                        f"not {turns!r}")
    if spiral["shape"] != "square":
        raise CoilError(f"geometry file {path}: spiral.shape {spiral['shape']!r} is not "
                        "supported, only \"square\" (an octagon needs the mutual "
                        "inductance of inclined segments)")

    geometry = {
        "outer_diameter": spiral["outer_diameter_um"] * 1e-6,
        "width": spiral["width_um"] * 1e-6,
        "spacing": spiral["spacing_um"] * 1e-6,
        "turns": turns,
        "frequency": fit["frequency_ghz"] * 1e9,
        "q": float(fit["q"]),
    }
    if geometry["width"] < TM2_MIN_WIDTH or geometry["spacing"] < TM2_MIN_SPACE:
        raise CoilError(f"geometry file {path}: width and spacing must be at least "
                        "2 um (TM2.a, TM2.b)")
    band = turns * geometry["width"] + (turns - 1) * geometry["spacing"]
    if geometry["outer_diameter"] - 2 * band <= 2 * geometry["width"]:
        raise CoilError(f"geometry file {path}: {turns} turns do not fit inside "
                        f"{spiral['outer_diameter_um']} um")
    return geometry


# Model

def coil_model(geometry):
    frequency = geometry["frequency"]
    ls_a, ls_b, mutual = half_inductances(geometry)
    half_length = sum(s.length for s in spiral_segments(geometry)) / 2

    # series resistance of a half and its temperature coefficient
    # The vias carry no skin effect and take the metal's whole coefficient.
    turns = ac_resistance(TM2_SHEET, TM2_THICKNESS, half_length, geometry["width"], frequency)
    strip, vias = (crossing_count(geometry) * part / 2 for part in underpass_parts(geometry, frequency))
    rs = turns + strip + vias
    rs_tc1 = (turns * skin_tc1(TM2_SHEET, TM2_THICKNESS, frequency)
              + strip * skin_tc1(TM1_SHEET, TM1_THICKNESS, frequency)
              + vias * ALUMINIUM_TC1) / rs
    cs_coil = crossing_count(geometry) * crossing_capacitance(geometry)
    values = {
        "ls": (ls_a + ls_b) / 2,
        "rs": rs,
        "rs_tc1": rs_tc1,
        # each half carries 2 Cs ("Differential Inductor Q vs. Single Ended Q")
        "cs": 2 * cs_coil,
        "k": mutual / math.sqrt(ls_a * ls_b),
    }
    # split over both ends of both halves
    drawn_cox = drawn_substrate_capacitance(geometry) / 4
    values, metal_q = fit_substrate(values, frequency, geometry["q"], drawn_cox)
    network = build_network(values)
    hot = build_network(dict(values, rs=at_temperature(rs, rs_tc1, HOT)))

    omega = 2 * math.pi * frequency
    z = differential_impedance(network, frequency)
    admittance = 1 / z
    branch = 1 / (1 / (1j * omega * values["cox"])
                  + 1 / (1 / values["rsub"] + 1j * omega * values["csub"]))
    figures = {
        "ldiff": ls_a + ls_b + 2 * mutual,
        "leff": -1 / (omega * admittance.imag),
        "q": z.imag / z.real,
        "q_hot": quality(hot, frequency),
        "rp": 1 / admittance.real,
        "metal_q": metal_q,
        "srf": self_resonance(network, frequency),
        "node_c": branch.imag / omega,
        "drawn_cox": drawn_cox,
        "cs_coil": cs_coil,
        "length": 2 * half_length,
    }
    return values, network, figures


def spice_text(geometry, source_name, values, network, figures):
    f = figures
    ghz = geometry["frequency"] / 1e9
    comments = {
        "LA": "half self inductance, segment sums",
        "RA": f"TopMetal2 with skin effect at {ghz:g} GHz, half the underpasses, aluminium tc1 less the skin share",
        "CSA": "2 Cs, underpass overlap",
        "KAB": "mutual inductance of the halves",
    }
    lines = [
        f"* Generated by coil/coil.py from {source_name}. Do not edit.",
        f"* Symmetric square spiral on TopMetal2, {geometry['turns']} turns, "
        f"{geometry['outer_diameter'] * 1e6:g} um outer, {geometry['width'] * 1e6:g} um wide, "
        f"{geometry['spacing'] * 1e6:g} um spacing, TopMetal1 underpasses, centre tap CT unused",
        f"* Ldiff = {f['ldiff'] * 1e9:.3f} nH, Q = {f['q']:.2f} and "
        f"R_p = {f['rp']:.1f} Ohm at {ghz:g} GHz (differential)",
        f"* Self-resonance {f['srf'] / 1e9:.1f} GHz, node capacitance to SUB "
        f"{f['node_c'] * 1e15:.1f} fF a side at {ghz:g} GHz",
        f"* Q = {f['q_hot']:.2f} at {HOT:g} C, from tc1 = {values['rs_tc1'] * 1e3:.3g}e-3/K on the series resistors",
        ".subckt coil P N SUB",
    ]
    groups = {"LA": "P half", "COXAP": "substrate, P half",
              "LB": "N half", "COXBCT": "substrate, N half"}
    for name, a, b, value in network.elements:
        if name in groups:
            lines.append(f"* {groups[name]}")
        note = f" $ {comments[name]}" if name in comments else ""
        law = f" tc1={values['rs_tc1']:.4g}" if name in ("RA", "RB") else ""
        lines.append(f"{name} {a} {b} {value:.6g}{law}{note}")
    lines.append("* coupling")
    for name, first, second, k in network.couplings:
        lines.append(f"{name} {first} {second} {k:.6g} $ {comments[name]}")
    lines.append(".ends coil")
    return "\n".join(lines) + "\n"


def summary(geometry, values, figures):
    f = figures
    ghz = geometry["frequency"] / 1e9
    rows = [
        ("Ldiff", f"{f['ldiff'] * 1e9:.3f} nH (segment sums)"),
        (f"L at {ghz:g} GHz", f"{f['leff'] * 1e9:.3f} nH"),
        (f"Q at {ghz:g} GHz", f"{f['q']:.3f} (metal alone {f['metal_q']:.2f}), {f['q_hot']:.3f} at {HOT:g} C"),
        (f"R_p at {ghz:g} GHz", f"{f['rp']:.1f} Ohm differential"),
        ("self-resonance", f"{f['srf'] / 1e9:.2f} GHz"),
        ("node C to SUB", f"{f['node_c'] * 1e15:.1f} fF a side at {ghz:g} GHz, "
                          f"{values['cox'] * 1e15:.1f} fF at low frequency"),
        ("drawn Cox", f"{f['drawn_cox'] * 1e15:.1f} fF an end"),
        ("Ls, Rs, k", f"{values['ls'] * 1e9:.4f} nH, {values['rs']:.3f} Ohm, {values['k']:.4f} a half"),
        ("Rs tc1", f"{values['rs_tc1'] * 1e3:.3f}e-3/K"),
        ("Cs", f"{f['cs_coil'] * 1e15:.2f} fF across the coil"),
        ("Rsub, Csub", f"{values['rsub']:.1f} Ohm, {values['csub'] * 1e15:.1f} fF"),
        ("trace length", f"{f['length'] * 1e6:.0f} um"),
    ]
    return "\n".join(f"{name:<18} {text}" for name, text in rows)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("geometry", help="geometry file, e.g. coil/spiral.toml")
    parser.add_argument("-o", "--output", default="coil/coil.spice")
    args = parser.parse_args(argv)
    try:
        geometry = load_geometry(args.geometry)
        values, network, figures = coil_model(geometry)
    except CoilError as error:
        sys.exit(f"coil.py: {error}")
    text = spice_text(geometry, Path(args.geometry).name, values, network, figures)
    Path(args.output).write_text(text)
    print(summary(geometry, values, figures))


if __name__ == "__main__":
    main()
