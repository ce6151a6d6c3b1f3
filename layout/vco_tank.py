#!/usr/bin/env python3
"""Layout of vco_tank from the kit's PCells: core and varactors above, the bank below."""

import argparse
import math
import os
import sys
import tempfile
from pathlib import Path

import gdstk

KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/klayout"
sys.path[:0] = [str(KIT / "python"), str(KIT / "python/pycell4klayout-api/source/python")]
import pya  # noqa: E402
import sg13g2_pycell_lib  # noqa: E402,F401

# Core and varactor rows, in um. A row holds both devices of a pair finger by
# finger (A the first device, B the second, - a dummy gate tied to the
# sources), in common centroid. Every drain stripe lies between two fingers of
# one device, and the row ends and dummies have sources beside them, so both
# devices own the same number and kind of stripes. No row of 5 drain pairs a
# device at one pitch has a common centroid, so two inner PMOS dummies shift
# the outer pairs by a finger. Mirrored, the PMOS row is itself with A and B
# swapped.
NMOS = {"finger": 24.0, "l": 0.3, "fingers": "-AABB-BBAA-"}                 # xmn1 xmn2
PMOS = {"finger": 13.8, "l": 0.39, "fingers": "-AABBBB-AAAABBBB-AAAABB-"}     # xmp1 xmp2
VARACTOR = {"finger": 10.0, "l": 0.5, "fingers": "A" * 15, "ends": 2}     # xmv1 xmv2
CORE_CAP, VAR_CAP = 33.0, 60.0                                            # xcc1 xcc2, xcv1 xcv2
CORE_RES, VAR_RES = (0.5, 19.0), (0.5, 9.5)                               # xrb1 xrb2, xrv1 xrv2

# core and varactor placement
RUN = (4.0, 20.0)          # TP and TN on TopMetal2, inner and outer |x|
PORT_DEPTH = 10.0          # coil pins below the top edge
PMOS_TOP = -4.0            # top of the pmos gate buses
ROW_GAP = 3.0              # pmos well to nmos gate buses
STRAP = (6.4, 8.4)         # Metal3 straps of TP and TN at the core, |x|
GATE_STACK = (9.7, 11.7)   # pmos gate buses up to the coupling cap plates, |x|
CORE_CAP_X = 16.5          # inner edge of xcc1 and xcc2
CORE_RES_X = 3.0           # inner heads of xrb1 and xrb2
CORE_RES_GAP = 1.5         # nmos tap to the gate resistors
UPPER_TAP_GAP = 0.5        # nmos gate buses to the tap above them
VAR_CAP_X = 5.5            # inner edge of xcv1 and xcv2
VAR_ROW_GAP = 3.0          # varactor cap plate to its gate strip
VAR_RES_X = 4.0            # inner heads of xrv1 and xrv2
GATE_JOIN = 2.0            # width of the varactor's joins between its two gate buses
BLOCK_GAP = 5.0            # core to varactors to bank
VSS_LINE = 2.0             # width of the core's VSS down the axis
VSS_RING = (1.5, 4.0)      # VSS ring round the bank, from and to its edge
BIAS_VIA = 1.6             # VBP and VBV up to Metal3, clear of the VSS line
PIN_LENGTH = 2.0           # pins at the cell edge

# bank: unit array, in um from the bank's top edge on the axis
UNIT_CAP, FIXED_CAP, DECOUPLING_CAP = 6.6, 2.6, 20.0     # xca xcb, xcfp xcfn, xcm
DIVIDER = (10.0, 15.0)     # rhigh lengths of xrm1 (VDD to VMID) and xrm2 (VMID to VSS)
PITCH = 9.0                # unit slots, both ways
CHANNEL = 7.0              # axis to the first unit column
TRUNK = (2.0, 6.0)         # TP and TN trunks on TopMetal1, |x|
PAD = 4.0                  # trunk pads at the bank's top edge, TopMetal2 lands there
LINES = (1.5, -1.5)        # switch-node lines of columns 1 and 0 from the row centre
ROWS = 8
RES_INNER = 35.7           # inner heads of the pull resistors, |x|
OFF_BUS = [67.0 + 0.7 * bit for bit in range(4)]    # |x|
GATE_BUS = [-0.9 + 0.6 * bit for bit in range(4)]    # between the trunks
VSS_X = 3.8                # VSS line down the channel

# Bit and name of each unit slot (row, column) of the left half, column 0 next
# to the channel; the right half is its mirror image. Bits 1 to 3 share the
# array's centre. Bit 0 and the spare slot, a dummy, sit diagonally about it,
# since a grid of 8 x 2 has no centre slot.
UNITS = {
    (0, 0): (3, "xu3a"), (0, 1): (3, "xu3b"), (1, 0): (3, "xu3c"), (1, 1): (3, "xu3d"),
    (2, 0): (2, "xu2a"), (2, 1): (2, "xu2b"),
    (3, 0): (0, "xu0"), (3, 1): (1, "xu1a"), (4, 0): (1, "xu1b"),
    (5, 0): (2, "xu2c"), (5, 1): (2, "xu2d"),
    (6, 0): (3, "xu3e"), (6, 1): (3, "xu3f"), (7, 0): (3, "xu3g"), (7, 1): (3, "xu3h"),
}
SPARE = (4, 1)
PROBED = ("xu0", "xu3a")

# bank drivers, one slice a bit
SLICE = 8.0
SLICE_X = [-3.0 + SLICE * bit for bit in range(4)]

GRID = 0.005
ACTIV, GATPOLY, CONT, NWELL = (1, 0), (5, 0), (6, 0), (31, 0)
METAL1, METAL2, METAL3, METAL4, METAL5, TOPMETAL1, TOPMETAL2 = (8, 0), (10, 0), (30, 0), (50, 0), (67, 0), (126, 0), (134, 0)
VIA1, VIA2, VIA3, VIA4, TOPVIA1, TOPVIA2 = (19, 0), (29, 0), (49, 0), (66, 0), (125, 0), (133, 0)
METALS = [None, METAL1, METAL2, METAL3, METAL4, METAL5, TOPMETAL1, TOPMETAL2]
# Via above each metal level: layer, size, space, enclosure. Arrays past 3 x 3
# need the wider space of V2.b1 to V4.b1, so every array gets it.
VIAS = [None, (VIA1, 0.19, 0.29, 0.05), (VIA2, 0.19, 0.29, 0.05), (VIA3, 0.19, 0.29, 0.05),
        (VIA4, 0.19, 0.29, 0.05), (TOPVIA1, 0.42, 0.42, 0.42), (TOPVIA2, 0.9, 1.06, 0.5)]

LIBRARY = gdstk.Library(unit=1e-6, precision=1e-9)
MADE = {}


def snap(value):
    return round(round(value / GRID) * GRID, 4)


def box_of(polygon):
    (x0, y0), (x1, y1) = polygon.bounding_box()
    return (round(x0, 4), round(y0, 4), round(x1, 4), round(y1, 4))


def shapes(cell, layer):
    return sorted((box_of(p) for p in cell.polygons if (p.layer, p.datatype) == layer), key=lambda box: box[0])


def rect(cell, layer, x0, y0, x1, y1):
    x0, x1 = sorted((snap(x0), snap(x1)))
    y0, y1 = sorted((snap(y0), snap(y1)))
    cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer[0], datatype=layer[1]))
    return (x0, y0, x1, y1)


def around(x, y, width=0.4, height=0.4):
    return (x - width / 2, y - height / 2, x + width / 2, y + height / 2)


def stack(cell, lower, upper, x0, y0, x1, y1):
    """Metal of every level from lower to upper over one box, with via arrays between."""
    x0, y0, x1, y1 = rect(cell, METALS[lower], x0, y0, x1, y1)
    for level in range(lower, upper):
        layer, size, space, margin = VIAS[level]
        columns = max(1, int((x1 - x0 - 2 * margin + space) // (size + space)))
        rows = max(1, int((y1 - y0 - 2 * margin + space) // (size + space)))
        left = (x0 + x1 - columns * size - (columns - 1) * space) / 2
        bottom = (y0 + y1 - rows * size - (rows - 1) * space) / 2
        for i in range(columns):
            for j in range(rows):
                x, y = left + i * (size + space), bottom + j * (size + space)
                rect(cell, layer, x, y, x + size, y + size)
        rect(cell, METALS[level + 1], x0, y0, x1, y1)
    return (x0, y0, x1, y1)


def pin(cell, metal, text, box):
    x0, y0, x1, y1 = rect(cell, metal, *box)
    rect(cell, (metal[0], 2), x0, y0, x1, y1)
    cell.add(gdstk.Label(text, (snap((x0 + x1) / 2), snap((y0 + y1) / 2)), layer=metal[0], texttype=25))


def pcell(name, **params):
    """One kit PCell, made alone in KLayout and copied in without its pin shapes and texts."""
    key = (name, tuple(sorted(params.items())))
    if key in MADE:
        return MADE[key]
    layout = pya.Layout()
    layout.technology_name = "sg13g2"
    made = layout.create_cell(name, "SG13_dev", params)
    if made is None:
        sys.exit(f"vco_tank.py: the kit's PCell library gave no {name}; is PDK_ROOT set?")
    with tempfile.TemporaryDirectory() as folder:
        path = os.path.join(folder, "pcell.gds")
        layout.write(path)
        found = next(cell for cell in gdstk.read_gds(path).cells if cell.name == made.name)
    cell = LIBRARY.new_cell(f"{name}_{len(MADE)}")
    cell.add(*(polygon for polygon in found.get_polygons() if polygon.datatype != 2))
    MADE[key] = cell
    return cell


def place(cell, part, x, y, rotation=0, mirror=False):
    reference = gdstk.Reference(part, (snap(x), snap(y)), rotation=math.radians(rotation), x_reflection=mirror)
    cell.add(reference)
    return reference


def pair_row(top, kind, size, y_activ, nets, reach):
    """A row of fingers with its tap below the sources.

    size["fingers"] names the device of each finger, A, B or a dummy. nets gives
    the drain and gate nets of A and B; a row with no drain nets (the varactor)
    takes every stripe to the tap. reach gives the centre of the row and the x to
    which the bus of a net runs out. Returns the bus and tap boxes.
    """
    pattern = size["fingers"]
    fingers = len(pattern)
    model = "pmos" if kind == "varactor" else kind
    cell = pcell(model, w=f"{size['finger'] * fingers:.2f}u", l=f"{size['l']}u", ng=str(fingers))
    activ = max(shapes(cell, ACTIV), key=lambda box: box[2] - box[0])
    width, height = activ[2] - activ[0], size["finger"]
    x_left = snap(reach.get("centre", 0.0) - width / 2)
    place(top, cell, x_left, y_activ)
    stripes = sorted({(box[0] + box[2]) / 2 + x_left for box in shapes(cell, METAL1)})
    poly = sorted({(box[0] + x_left, box[2] + x_left) for box in shapes(cell, GATPOLY)})
    assert len(stripes) == fingers + 1 and len(poly) == fingers, f"{kind}: unexpected PCell fingers"
    top_activ = y_activ + height
    found = {}

    # Stripes alternate source and drain, with a source at each row end and
    # beside each dummy.
    drains = {}
    if "drain_A" in nets:
        drain = False
        for i in range(1, fingers):
            drain = "-" not in pattern[i - 1:i + 1] and not drain
            if drain:
                drains[i] = pattern[i]
        for j, device in enumerate(pattern):
            owned = [drains.get(i) for i in (j, j + 1) if i in drains]
            assert owned == ([] if device == "-" else [device]), f"{kind}: finger {j} has the wrong drains"

    def bus(name, xs, y0, y1):
        left, right = xs[0] - 0.2, xs[-1] + 0.2
        found[name] = rect(top, METAL2, min(left, reach.get(nets[name], left)), y0, max(right, reach.get(nets[name], right)), y1)

    # tap row under the sources, lower where a second gate bar and its strap sit between
    both_ends = size.get("ends", 1) == 2
    tap = "ntap1" if model == "pmos" else "ptap1"
    tap_top = y_activ - (0.65 if tap == "ntap1" else 0.6)
    if both_ends:
        tap_top = y_activ - 2.0
    tap_height = 1.0 if tap == "ntap1" else 0.78
    place(top, pcell(tap, w=f"{width:.2f}u", l=f"{tap_height}u"), x_left, tap_top - tap_height)
    found["tap"] = (x_left, tap_top - tap_height, x_left + width, tap_top)
    for i, x in enumerate(stripes):
        if i not in drains:
            rect(top, METAL1, x - 0.08, tap_top - 0.5, x + 0.08, y_activ + 0.1)
    if model == "pmos":
        rect(top, NWELL, x_left - 0.31, tap_top - tap_height - 0.24, x_left + width + 0.31, top_activ + 0.31)

    # drains to Metal2 buses over the fingers
    strip = min(1.2, (height - 0.9) / 2)
    for device, y0 in (("A", y_activ + 0.3), ("B", top_activ - 0.3 - strip)):
        xs = [stripes[i] for i, owner in drains.items() if owner == device]
        if xs:
            bus(f"drain_{device}", xs, y0, y0 + strip)
        for x in xs:
            stack(top, 1, 2, x - 0.145, y0, x + 0.145, y0 + strip)

    # A poly bar over each run of one device's fingers, contacted between its
    # fingers (or on a lone finger), and Metal1 up to the gate buses.
    bar = (top_activ + 0.12, top_activ + 0.58)
    if "gate_B" in nets:
        rows = {"A": (top_activ + 0.9, top_activ + 1.4), "B": (top_activ + 1.7, top_activ + 2.2)}
    else:
        rows = {"A": (top_activ + 0.9, top_activ + 1.6)}
    contacts = {device: [] for device in rows}
    start = 0
    for end in range(1, fingers + 1):
        if end < fingers and pattern[end] == pattern[start]:
            continue
        device = pattern[start]
        if device == "-":
            for finger in range(start, end):
                tie_off(top, poly[finger], stripes[finger], stripes[finger + 1], top_activ)
        elif end - start > 1:
            rect(top, GATPOLY, poly[start][0], bar[0], poly[end - 1][1], bar[1])
            contacts[device] += stripes[start + 1:end]
        else:
            centre = (poly[start][0] + poly[start][1]) / 2
            rect(top, GATPOLY, centre - 0.15, bar[0], centre + 0.15, bar[1])
            contacts[device].append(centre)
        start = end
    for device, xs in contacts.items():
        y0, y1 = rows[device]
        for x in xs:
            rect(top, CONT, x - 0.08, top_activ + 0.27, x + 0.08, top_activ + 0.43)
            rect(top, METAL1, x - 0.145, top_activ + 0.22, x + 0.145, y0)
            stack(top, 1, 2, x - 0.145, y0, x + 0.145, y1)
        bus(f"gate_{device}", xs, y0, y1)
    if both_ends:
        gate_ends(top, found, poly, x_left, x_left + width, y_activ, top_activ)
    return found


def tie_off(top, poly, left, right, top_activ):
    """A dummy's gate, contacted above the row and strapped to the source stripes on both sides."""
    centre = (poly[0] + poly[1]) / 2
    rect(top, GATPOLY, centre - 0.15, top_activ + 0.12, centre + 0.15, top_activ + 0.58)
    rect(top, CONT, centre - 0.08, top_activ + 0.27, centre + 0.08, top_activ + 0.43)
    rect(top, METAL1, left - 0.08, top_activ + 0.22, right + 0.08, top_activ + 0.48)
    for x in (left, right):
        rect(top, METAL1, x - 0.08, top_activ - 0.1, x + 0.08, top_activ + 0.48)


def gate_ends(top, found, poly, left, right, y_activ, top_activ):
    """A second gate bar under the fingers, strapped to the upper bus at both ends of the row.

    The bar is contacted at the middle of each finger, since the source and drain
    stripes pass between the fingers down to the tap. The joins leave out Metal3,
    which VBV uses to cross the row.
    """
    rect(top, GATPOLY, poly[0][0], y_activ - 0.58, poly[-1][1], y_activ - 0.12)
    for x0, x1 in poly:
        x = (x0 + x1) / 2
        rect(top, CONT, x - 0.08, y_activ - 0.43, x + 0.08, y_activ - 0.27)
        rect(top, METAL1, x - 0.145, y_activ - 0.53, x + 0.145, y_activ - 0.17)
        rect(top, VIA1, x - 0.095, y_activ - 0.445, x + 0.095, y_activ - 0.255)

    outer = (left - 0.3 - GATE_JOIN, right + 0.3 + GATE_JOIN)
    strap = stack(top, 2, 5, outer[0], y_activ - 1.6, outer[1], y_activ - 0.15)
    _, y0, _, y1 = found["gate_A"]
    found["gate_A"] = rect(top, METAL2, outer[0], y0, outer[1], y1)
    for x0, x1 in ((outer[0], left - 0.3), (right + 0.3, outer[1])):
        for metal in (METAL2, METAL4, METAL5):
            rect(top, metal, x0, strap[1], x1, y1)


def upper_tap(top, row, top_activ):
    """A second substrate tap above the nmos gate buses, tied to the middle dummy's source strap.

    The tap below the sources leaves the top of the 24 um fingers 24.6 um away,
    and LU.b keeps every part of N+Activ in PWell within 20 um of a tie. From
    the two taps every part lies within 13.7 um of one. The strap runs on
    Metal1 up the axis, between the gate contacts and under the Metal2 gate
    buses, from the tie of the dummy at the row's centre.
    """
    pattern = NMOS["fingers"]
    assert len(pattern) % 2 and pattern[len(pattern) // 2] == "-", "nmos: the strap needs a dummy at the centre"
    _, _, _, bus_top = row["gate_B"]
    x_left, _, x_right, _ = row["tap"]
    y0 = bus_top + UPPER_TAP_GAP
    place(top, pcell("ptap1", w=f"{x_right - x_left:.2f}u", l="0.78u"), x_left, y0)
    rect(top, METAL1, -0.15, top_activ + 0.22, 0.15, y0 + 0.14)


def mim(top, side, x_inner, y_top, right):
    """A square cap_cmim with its inner edge at |x| = x_inner: the MIM box."""
    x0 = x_inner if right else -x_inner - side
    place(top, pcell("cmim", w=f"{side}u", l=f"{side}u"), x0, y_top - side)
    return (x0, y_top - side, x0 + side, y_top)


def resistor(top, size, x_start, y, leftward):
    """A straight rppd along x from its head at x_start: (near head, far head)."""
    width, length = size
    cell = pcell("rppd", w=f"{width}u", l=f"{length}u")
    # Turned by 90 degrees the PCell's lower head lands at x > 0; the mirror keeps both at the same y.
    reference = place(top, cell, x_start - 0.43 if leftward else x_start + 0.43, y, rotation=90, mirror=not leftward)
    heads = sorted(box_of(polygon) for polygon in reference.get_polygons(layer=METAL1[0], datatype=METAL1[1]))
    return (heads[1], heads[0]) if leftward else (heads[0], heads[1])


def draw(top):
    ports = []
    inner, outer = RUN
    strap_in, strap_out = STRAP
    gate_far = CORE_CAP_X + CORE_CAP + 2.0

    # pmos pair, well and sources at VS
    y_pmos = snap(PMOS_TOP - 2.2 - PMOS["finger"])
    pmos = pair_row(top, "pmos", PMOS, y_pmos, {"drain_A": "TP", "drain_B": "TN", "gate_A": "GP1", "gate_B": "GP2"},
                    {"TP": -strap_out - 0.3, "TN": strap_out + 0.3, "GP2": -gate_far, "GP1": gate_far})

    # nmos pair, drains and gates cross-coupled, sources at VSS
    y_nmos = snap(pmos["tap"][1] - 0.24 - ROW_GAP - 2.2 - NMOS["finger"])
    nmos = pair_row(top, "nmos", NMOS, y_nmos, {"drain_A": "TP", "drain_B": "TN", "gate_A": "TN", "gate_B": "TP"},
                    {"TP": -strap_out - 0.3, "TN": strap_out + 0.3})
    ground = nmos["tap"]
    stack(top, 1, 3, -VSS_LINE / 2, ground[1] + 0.1, VSS_LINE / 2, ground[3] - 0.1)
    upper_tap(top, nmos, y_nmos + NMOS["finger"])

    # TP and TN straps on Metal3, stacked up to TopMetal2 between the rows
    middle = (pmos["tap"][1] + nmos["gate_B"][3]) / 2
    for side, own in ((-1, "A"), (1, "B")):
        x0, x1 = side * strap_in, side * strap_out
        rect(top, METAL3, x0, nmos["drain_A"][1], x1, pmos["drain_B"][3])
        for bus in (pmos[f"drain_{own}"], nmos[f"drain_{own}"], nmos["gate_B" if side < 0 else "gate_A"]):
            stack(top, 2, 3, x0, bus[1], x1, bus[3])
        stack(top, 3, 6, x0 - side * 0.5, middle - 1.5, x1 + side * 0.5, middle + 1.5)
        stack(top, 6, 7, side * (strap_in - 1.0), middle - 1.5, side * (CORE_CAP_X - 1.0), middle + 1.5)

    # pmos gate coupling caps, xcc2 (TP to GP2) left and xcc1 (TN to GP1) right
    res_y = nmos["tap"][1] - CORE_RES_GAP - 0.7
    for side, gate, name in ((-1, "gate_B", "GP2"), (1, "gate_A", "GP1")):
        mim(top, CORE_CAP, CORE_CAP_X, PMOS_TOP + 0.5, side > 0)
        _, y0, _, y1 = pmos[gate]
        stack(top, 2, 5, side * GATE_STACK[0], y0 - 0.3, side * GATE_STACK[1], y1 + 0.3)
        rect(top, METAL5, side * GATE_STACK[0], y0 - 0.3, side * (CORE_CAP_X + 0.5), y1 + 0.3)
        rect(top, TOPMETAL1, side * (CORE_CAP_X - 1.0), middle - 1.5, side * (CORE_CAP_X + 1.0), middle + 1.5)
        ports.append((f"xcore/{name}", METAL2, (side * (strap_out + 0.3), y0, side * GATE_STACK[0], y1)))

        # gate resistor from the end of the gate bus to VBP on the axis
        near, far = resistor(top, CORE_RES, side * CORE_RES_X, res_y, side < 0)
        rect(top, METAL2, side * gate_far, far[1], side * (gate_far - 0.5), y1)
        rect(top, METAL2, side * gate_far, far[1], far[0] if side > 0 else far[2], far[3])
        stack(top, 1, 2, *far)
        rect(top, METAL1, 0, near[1], near[2] if side > 0 else near[0], near[3])
    bias = {"VS": (METAL1, pmos["tap"][1] - 1.0, pmos["tap"][3]), "VBP": (METAL3, near[1], near[3])}

    # varactor coupling caps, xcv1 (TP to GV1) left and xcv2 (TN to GV2) right
    var_top = min(res_y - 1.0, PMOS_TOP + 0.5 - CORE_CAP - 0.6) - BLOCK_GAP
    y_var = snap(var_top - VAR_CAP - 0.6 - VAR_ROW_GAP - 1.6 - VARACTOR["finger"])
    for side, name in ((-1, "GV1"), (1, "GV2")):
        box = mim(top, VAR_CAP, VAR_CAP_X, var_top, side > 0)
        stack(top, 6, 7, side * (inner + 0.2), box[1] + 2.0, side * (outer - 0.2), box[3] - 2.0)

        # varactor under its cap, source, drain and well at VCTRL, gate strip up to the plate
        varactor = pair_row(top, "varactor", VARACTOR, y_var, {"gate_A": name}, {"centre": side * (VAR_CAP_X + VAR_CAP / 2)})
        x0, y0, x1, y1 = varactor["gate_A"]
        stack(top, 2, 5, x0, y0, x1, box[1] - 0.3)
        ports.append((f"xvar/{name}", METAL2, (x0, y0, x1, y1)))

        # gate resistor to VBV on the axis, into the join at the row's inner end
        near, far = resistor(top, VAR_RES, side * VAR_RES_X, y0 - 3.0, side < 0)
        edge = x1 if side < 0 else x0
        rect(top, METAL2, edge + side * GATE_JOIN, far[1], far[0] if side > 0 else far[2], far[3])
        stack(top, 1, 2, *far)
        rect(top, METAL1, 0, near[1], near[2] if side > 0 else near[0], near[3])

        # VCTRL across the axis on Metal2
        tap = varactor["tap"]
        stack(top, 1, 2, *tap)
        rect(top, METAL2, 0, tap[1], tap[0] if side > 0 else tap[2], tap[3])
    bias.update(VBV=(METAL3, near[1], near[3]), VCTRL=(METAL2, tap[1], tap[3]))

    # TP and TN runs from the coil pins down to the bank
    bank_top = snap(tap[1] - BLOCK_GAP)
    for side, net in ((-1, "TP"), (1, "TN")):
        rect(top, TOPMETAL2, side * inner, bank_top, side * outer, 0.0)
        ports.append((net, TOPMETAL2, (side * inner, -PORT_DEPTH, side * outer, 0.0)))

    edge = place_bank(top, bank_top, ports)

    # VSS from the nmos tap down the axis to the ring round the bank
    rect(top, METAL3, -VSS_LINE / 2, bank_top + VSS_RING[0], VSS_LINE / 2, ground[3] - 0.1)

    # VS, VBP, VBV and VCTRL out to the left edge, where vco_tail sits. VS
    # carries the tail's 1 mA, so it gets 2 um of Metal1. Each line also runs
    # out to the right edge, so that TN passes over the same wiring as TP.
    for net, (metal, y0, y1) in bias.items():
        if metal == METAL3:
            for side in (-1, 1):
                stack(top, 1, 3, side * BIAS_VIA, y0, side * (BIAS_VIA + 1.0), y1)
                rect(top, metal, side * BIAS_VIA, y0, -side * edge, y1)
        else:
            rect(top, metal, edge, y0, -edge, y1)
        ports.append((net, metal, (edge, y0, edge + PIN_LENGTH, y1)))

    for name, metal, box in ports:
        pin(top, metal, name, box)


def place_bank(top, bank_top, ports):
    """The bank under the axis, its top edge at bank_top, wired to the runs and pinned."""
    inner, outer = RUN
    bank = LIBRARY.new_cell("vco_bank")
    found = draw_bank(bank)
    place(top, bank, 0.0, bank_top)

    def moved(box):
        return (box[0], box[1] + bank_top, box[2], box[3] + bank_top)

    for side, net in ((-1, "TP"), (1, "TN")):
        x0, y0, x1, y1 = moved(found.pop(net)[1])
        rect(top, TOPMETAL2, side * inner, y0, side * outer, bank_top)
        rect(top, TOPMETAL2, min(x0, side * outer), y0, max(x1, side * inner), y1)
        stack(top, 6, 7, x0, y0, x1, y1)

    # VSS ring: Metal3 over the top and down both sides, Metal2 under the bottom
    # pads, so that the core's return current stays out of the substrate.
    (left, bottom), (right, _) = bank.bounding_box()
    near, far = VSS_RING
    bottom += bank_top
    rect(top, METAL3, left - far, bank_top + near, right + far, bank_top + far)
    for x in (left - far, right + near):
        rect(top, METAL3, x, bottom - far, x + far - near, bank_top + far)
        stack(top, 2, 3, x, bottom - far, x + far - near, bottom - near)
    rect(top, METAL2, left - far, bottom - far, right + far, bottom - near)
    pad = moved(found["VSS"][1])
    stack(top, 2, 3, pad[0], bottom - far, pad[2], bottom - near)

    # B0 to B3, VDD and VSS on Metal3 down over the ring to the bottom edge
    for name, (metal, box) in found.items():
        x0, y0, x1, y1 = moved(box)
        if name in ("B0", "B1", "B2", "B3", "VDD", "VSS"):
            rect(top, metal, x0, bottom - far, x1, y1)
            ports.append((name, metal, (x0, bottom - far, x1, bottom - far + PIN_LENGTH)))
        else:
            ports.append((f"xbank/{name}", metal, (x0, y0, x1, y1)))
    return left - far


def draw_bank(cell):
    """The switched MIM array and its drivers, with the top edge at y = 0: the pinned boxes."""
    ports = {}
    unit = pcell("cmim", w=f"{UNIT_CAP}u", l=f"{UNIT_CAP}u")
    switch = pcell("nmos", w="10u", l="0.13u", ng="1")
    pull = pcell("rhigh", w="0.5u", l="30u")
    channel_tap = pcell("ptap1", w="1u", l="4.4u")

    array_top = -(FIXED_CAP + 5.0)
    array_bottom = array_top - PITCH * (ROWS + 2)

    def slot(row, column):
        """Left-half slot box of (row, column); row -1 and ROWS are the dummy rows, column 2 the dummy column."""
        x1 = -CHANNEL - PITCH * column
        y1 = array_top - PITCH * (row + 1)
        return x1 - PITCH, y1 - PITCH, x1, y1

    def row_centre(row):
        return slot(row, 0)[1] + PITCH / 2

    # Fixed pair: each top plate on its own side, each bottom plate across the
    # channel. The kit draws a larger MIM's TopMetal1 further inside (0.55 um at
    # 20 um), so straps start 1 um into the plate to leave no notch.
    fixed = pcell("cmim", w=f"{FIXED_CAP:.3f}u", l=f"{FIXED_CAP:.3f}u")
    cap_top = -3.5
    cap_centre = cap_top - FIXED_CAP / 2
    for side, tab_y in ((-1, cap_centre + 1.8), (1, cap_centre - 1.8)):
        inner = 8.0
        place(cell, fixed, -inner - FIXED_CAP if side < 0 else inner, cap_top - FIXED_CAP)
        rect(cell, TOPMETAL1, side * TRUNK[0], cap_top - FIXED_CAP + 0.15, side * (inner + 1.0), cap_top - 0.15)
        rect(cell, METAL5, side * (inner - 0.6), tab_y - 1.0, -side * (TRUNK[1] - 0.5), tab_y + 1.0)
        for i in range(3):
            x = -side * (TRUNK[0] + 0.8 + 1.0 * i)
            rect(cell, TOPVIA1, x - 0.21, tab_y - 0.21, x + 0.21, tab_y + 0.21)

    # trunks and pads
    for side, name in ((-1, "TP"), (1, "TN")):
        x0, x1 = sorted((side * TRUNK[0], side * TRUNK[1]))
        rect(cell, TOPMETAL1, x0, slot(ROWS - 1, 0)[1] + 1.35, x1, 0.0)
        ports[name] = (TOPMETAL1, (x0, -PAD, x1, 0.0))

    # unit and dummy MIMs
    dummies = {(row, column) for row in range(-1, ROWS + 1) for column in range(3)
               if row in (-1, ROWS) or column == 2 or (row, column) == SPARE}
    for side in (-1, 1):
        for row in range(-1, ROWS + 1):
            for column in range(3):
                x0, y0, x1, y1 = slot(row, column)
                place(cell, unit, x0 + 1.2 if side < 0 else -x1 + 1.2, y0 + 1.2)

        # dummy ring: plates joined across the gaps and shorted there
        for row, column in dummies:
            for other in ((row + 1, column), (row, column + 1)):
                if other not in dummies:
                    continue
                ax0, ay0, ax1, ay1 = slot(row, column)
                bx0, by0, bx1, by1 = slot(*other)
                if other[0] != row:
                    gap = (ax0 + 0.6, by1 - 0.6, ax1 - 0.6, ay0 + 0.6)
                    plate = (ax0 + 1.35, by1 - 1.35, ax1 - 1.35, ay0 + 1.35)
                else:
                    gap = (bx1 - 0.6, ay0 + 0.6, ax0 + 0.6, ay1 - 0.6)
                    plate = (bx1 - 1.35, ay0 + 1.35, ax0 + 1.35, ay1 - 1.35)
                gx0, gy0, gx1, gy1 = gap
                rect(cell, METAL5, -side * gx0, gy0, -side * gx1, gy1)
                rect(cell, TOPMETAL1, -side * plate[0], plate[1], -side * plate[2], plate[3])
                cx, cy = -side * (gx0 + gx1) / 2, (gy0 + gy1) / 2
                rect(cell, TOPVIA1, cx - 0.21, cy - 0.21, cx + 0.21, cy + 0.21)

        # unit top plates to the trunk, row by row
        for row in range(ROWS):
            x0, y0, x1, y1 = slot(row, 1)
            reach = x1 + 1.35 if (row, 1) == SPARE else x0 + 1.35
            rect(cell, TOPMETAL1, -side * reach, y0 + 1.35, side * TRUNK[0], y1 - 1.35)

    # bottom dummy rows joined across the channel
    x0, y0, x1, y1 = slot(ROWS, 0)
    rect(cell, METAL5, x1 - 0.6, y0 + 0.6, -x1 + 0.6, y1 - 0.6)
    stack(cell, 2, 5, *around(VSS_X, (y0 + y1) / 2))

    # switch-node lines, switches and pulls
    for row in range(ROWS):
        centre = row_centre(row)
        for column, offset in ((1, LINES[0]), (0, LINES[1])):
            if (row, column) == SPARE:
                continue
            bit, name = UNITS[(row, column)]
            y = centre + offset
            for side, node in ((-1, "SA"), (1, "SB")):
                x1 = slot(row, column)[2]
                stack(cell, 3, 5, *around(-side * (x1 - 0.9), y, 0.4, 0.8))
                line = rect(cell, METAL3, side * (RES_INNER + 0.1), y - 0.15, -1.35 if side < 0 else 1.9, y + 0.15)
                if name in PROBED:
                    ports[f"{name}/{node}"] = (METAL3, line)

                # pull resistor, inner head on the line, outer head to the OFF bus
                place(cell, pull, side * RES_INNER, y + side * 0.25, rotation=-side * 90)
                stack(cell, 1, 3, *around(side * (RES_INNER - 0.28), y, 0.4, 0.46))
                bus = side * OFF_BUS[bit]
                rect(cell, METAL1, side * (RES_INNER + 30.2), y - 0.2, bus + side * 0.2, y + 0.2)
                stack(cell, 1, 2, *around(bus, y))

            # switch, turned so that its stripes run along the lines: upper
            # stripe to SA on the left, lower stripe to SB on the right
            place(cell, switch, 2.5, y - 0.66, rotation=90)
            rect(cell, METAL1, -1.8, y - 0.125, -1.3, y + 0.125)
            stack(cell, 1, 3, *around(-1.55, y))
            rect(cell, METAL1, 1.8, y - 0.635, 2.5, y - 0.385)
            rect(cell, VIA1, 2.055, y - 0.605, 2.245, y - 0.415)
            rect(cell, METAL2, 1.9, y - 0.66, 2.4, y + 0.66)
            rect(cell, VIA2, 2.055, y - 0.095, 2.245, y + 0.095)
            rect(cell, METAL3, 1.9, y - 0.25, 2.4, y + 0.25)

            # Gate strap at the end near the axis, to the bit's bus. A strap from
            # the far end would run under TP's plates and load TP alone.
            rect(cell, GATPOLY, 2.60, y - 1.23, 2.94, y - 0.19)
            rect(cell, CONT, 2.71, y - 1.16, 2.87, y - 1.0)
            rect(cell, METAL1, 2.62, y - 1.65, 2.96, y - 0.95)
            rect(cell, VIA1, 2.695, y - 1.525, 2.885, y - 1.335)
            gate_y = y - 1.43
            rect(cell, METAL2, GATE_BUS[bit] - 0.2, gate_y - 0.2, 2.96, gate_y + 0.2)
            stack(cell, 2, 4, *around(GATE_BUS[bit], gate_y))

        # channel tap
        place(cell, channel_tap, 3.3, centre - 2.2)
        for dy in (-1.0, 0.0, 1.0):
            rect(cell, VIA1, VSS_X - 0.095, centre + dy - 0.095, VSS_X + 0.095, centre + dy + 0.095)

    rect(cell, METAL2, VSS_X - 0.25, row_centre(0) + 2.2, VSS_X + 0.25, array_bottom - 12.6)

    # OFF lines under the array, reaching both edges
    off_y = [array_bottom - 1.0 - 0.8 * bit for bit in range(4)]
    for bit in range(4):
        rect(cell, METAL3, -OFF_BUS[bit] - 0.2, off_y[bit] - 0.2, OFF_BUS[bit] + 0.2, off_y[bit] + 0.2)
        for side in (-1, 1):
            x = side * OFF_BUS[bit]
            rect(cell, METAL2, x - 0.2, off_y[bit] - 0.2, x + 0.2, row_centre(0) + LINES[0] + 0.2)
            rect(cell, VIA2, x - 0.095, off_y[bit] - 0.095, x + 0.095, off_y[bit] + 0.095)

    # gate buses down the channel, then across to their drivers
    top_row = row_centre(0) + LINES[0] - 1.43 + 0.2
    gate_y = [array_bottom - 4.6 - 0.7 * (3 - bit) for bit in range(4)]
    drivers(cell, ports, array_bottom - 7.0, gate_y, array_bottom - 4.1, off_y)
    for bit in range(4):
        rect(cell, METAL4, GATE_BUS[bit] - 0.15, gate_y[bit] - 0.2, GATE_BUS[bit] + 0.15, top_row)
        ports[f"G{bit}"] = (METAL4, (GATE_BUS[bit] - 0.15, array_bottom, GATE_BUS[bit] + 0.15, array_bottom + 2.0))
    return ports


def drivers(cell, ports, yv, gate_y, switch_y, off_y):
    """The four bit drivers, the VMID divider and its decoupling cap, below the array from yv down."""
    nmos = pcell("nmos", w="1u", l="0.13u", ng="1")
    pmos = pcell("pmos", w="2u", l="0.13u", ng="1")
    tap = pcell("ptap1", w="1u", l="1u")
    upper_leg = pcell("rhigh", w="0.5u", l=f"{DIVIDER[0]}u")
    lower_leg = pcell("rhigh", w="0.5u", l=f"{DIVIDER[1]}u")
    decoupling = pcell("cmim", w=f"{DECOUPLING_CAP}u", l=f"{DECOUPLING_CAP}u")

    left, right = SLICE_X[0] - 0.6, SLICE_X[-1] + SLICE + 0.6
    well_tap = pcell("ntap1", w=f"{right - left:.2f}u", l="1u")

    p_row, n_row, p3_row = yv - 3.5, yv - 6.1, yv - 9.7
    upper, lower, vss_y = yv - 4.3, yv - 6.9, yv - 5.6
    mid_y = yv - 10.7
    bottom = yv - 15.5

    # taps and wells
    place(cell, well_tap, left, yv - 1.0)
    place(cell, well_tap, left, yv - 11.2)
    rect(cell, NWELL, left - 0.24, p_row - 0.31, right + 0.24, yv + 0.24)
    rect(cell, NWELL, left - 0.24, yv - 11.44, right + 0.24, p3_row + 2.31)

    # VSS line over the NMOS row
    rect(cell, METAL2, -7.3, vss_y - 0.25, 32.6, vss_y + 0.25)
    for x in [SLICE_X[0] - 1.6] + [sx + 6.6 for sx in SLICE_X]:
        place(cell, tap, x, n_row)
        rect(cell, VIA1, x + 0.405, vss_y - 0.095, x + 0.595, vss_y + 0.095)

    def inverter(cx, p_y, n_y, gap_y, p_above):
        """P and N of one inverter in column cx, gates joined through the gap."""
        place(cell, pmos, cx, p_y)
        place(cell, nmos, cx, n_y)
        if p_above:
            rect(cell, GATPOLY, cx + 0.34, n_y + 1.18, cx + 0.47, p_y - 0.18)
            rect(cell, METAL1, cx + 0.58, n_y + 1.0, cx + 0.74, p_y)
            rect(cell, METAL1, cx + 0.07, p_y + 2.0, cx + 0.23, yv - 0.5)
        else:
            rect(cell, GATPOLY, cx + 0.34, p_y + 2.18, cx + 0.47, n_y - 0.18)
            rect(cell, METAL1, cx + 0.58, p_y + 2.0, cx + 0.74, n_y)
            rect(cell, METAL1, cx + 0.07, p_y, cx + 0.23, mid_y)
        rect(cell, GATPOLY, cx - 0.45, gap_y - 0.15, cx + 0.47, gap_y + 0.15)
        rect(cell, CONT, cx - 0.38, gap_y - 0.08, cx - 0.22, gap_y + 0.08)
        rect(cell, METAL1, cx - 0.5, gap_y - 0.2, cx - 0.1, gap_y + 0.2)

        # source to VSS
        rect(cell, METAL1, cx + 0.025, vss_y - 0.2, cx + 0.275, vss_y + 0.2)
        rect(cell, VIA1, cx + 0.055, vss_y - 0.095, cx + 0.245, vss_y + 0.095)

    for bit, sx in enumerate(SLICE_X):
        c1, c2, c3 = sx + 0.5, sx + 2.9, sx + 5.3
        inverter(c1, p_row, n_row, upper, True)
        inverter(c2, p_row, n_row, upper, True)
        inverter(c3, p3_row, n_row, lower, False)

        # BB, then G down to the bias inverter
        rect(cell, METAL1, c1 + 0.58, upper - 0.2, c2 - 0.1, upper + 0.2)
        rect(cell, METAL1, c2 + 0.58, lower - 0.2, c2 + 0.74, n_row)
        rect(cell, METAL1, c2 + 0.58, lower - 0.2, c3 - 0.1, lower + 0.2)

        # input from the bottom edge
        stack(cell, 1, 3, *around(c1 - 0.3, upper))
        rect(cell, METAL3, c1 - 0.5, bottom, c1 - 0.1, upper)
        ports[f"B{bit}"] = (METAL3, rect(cell, METAL3, c1 - 0.8, bottom, c1 + 0.2, bottom + 1.0))

        # G up to the bit's bus
        stack(cell, 1, 4, *around(c2 + 0.66, upper))
        rect(cell, METAL4, c2 + 0.51, upper, c2 + 0.81, gate_y[bit] + 0.2)
        rect(cell, METAL4, GATE_BUS[bit] - 0.15, gate_y[bit] - 0.2, c2 + 0.81, gate_y[bit] + 0.2)

        # OFF up to its line
        stack(cell, 1, 3, *around(c3 + 0.66, lower))
        rect(cell, METAL3, c3 + 0.46, lower, c3 + 0.86, switch_y)
        stack(cell, 2, 3, *around(c3 + 0.66, switch_y))
        rect(cell, METAL2, c3 + 0.46, switch_y, c3 + 0.86, off_y[bit] + 0.2)
        rect(cell, VIA2, c3 + 0.565, off_y[bit] - 0.095, c3 + 0.755, off_y[bit] + 0.095)

    # supply pads
    rect(cell, METAL1, right - 0.5, yv - 0.8, 32.6, yv - 0.2)
    stack(cell, 1, 3, *around(31.0, yv - 0.5))
    rect(cell, METAL3, 30.8, bottom, 31.2, yv - 0.5)
    ports["VDD"] = (METAL3, rect(cell, METAL3, 30.5, bottom, 31.5, bottom + 1.0))
    stack(cell, 2, 3, *around(-6.0, vss_y))
    rect(cell, METAL3, -6.2, bottom, -5.8, vss_y)
    ports["VSS"] = (METAL3, rect(cell, METAL3, -6.5, bottom, -5.5, bottom + 1.0))

    # divider: VDD to VMID on the upper row, VMID to VSS on the lower, far ends aligned
    res_left = 33.4
    far = res_left + 0.4 + max(DIVIDER) + 0.28
    for y, leg, length in ((yv - 2.5, upper_leg, DIVIDER[0]), (yv - 8.7, lower_leg, DIVIDER[1])):
        start = far - length - 0.28
        place(cell, leg, start, y + 0.25, rotation=-90)
        rect(cell, METAL1, 32.2, y - 0.2, start, y + 0.2)
    rect(cell, METAL1, 32.2, yv - 2.7, 32.6, yv - 0.2)
    rect(cell, METAL1, 32.2, yv - 8.9, 32.6, vss_y)
    stack(cell, 1, 2, *around(32.4, vss_y))
    rect(cell, METAL1, far - 0.3, yv - 2.7, far + 0.3, mid_y - 0.2)
    rect(cell, METAL1, right - 0.5, mid_y - 0.2, far + 0.3, mid_y + 0.2)

    # VMID decoupling: bottom plate to VMID, top plate to VSS
    place(cell, decoupling, -29.5, yv - 13.9)
    rect(cell, METAL5, -9.5, mid_y - 0.4, -7.5, mid_y + 0.4)
    stack(cell, 1, 5, *around(-7.9, mid_y))
    rect(cell, METAL1, -7.9, mid_y - 0.2, left + 0.5, mid_y + 0.2)
    rect(cell, TOPMETAL1, -11.0, vss_y - 1.0, -6.3, vss_y + 1.0)
    rect(cell, METAL5, -8.3, vss_y - 0.8, -6.3, vss_y + 0.8)
    rect(cell, TOPVIA1, -7.51, vss_y - 0.21, -7.09, vss_y + 0.21)
    stack(cell, 2, 5, *around(-7.3, vss_y))


def picture(gds, png):
    """A picture of the GDS in the kit's colours."""
    import klayout.lay as lay

    view = lay.LayoutView()
    view.load_layout(str(gds), True)
    view.load_layer_props(str(KIT / "tech/sg13g2.lyp"))
    view.max_hier()
    view.zoom_fit()
    view.save_image(str(png), 800, 800)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("-o", "--output", default="build/gds/vco_tank.gds")
    parser.add_argument("--png", help="also write a picture of the layout")
    args = parser.parse_args()

    draw(LIBRARY.new_cell("vco_tank"))
    Path(args.output).parent.mkdir(parents=True, exist_ok=True)
    LIBRARY.write_gds(args.output)
    if args.png:
        picture(args.output, args.png)


if __name__ == "__main__":
    main()
