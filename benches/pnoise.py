#!/usr/bin/env python3
"""pnoise bench: the core's Leeson estimate plus every bias path that reaches the frequency."""

import math
import os
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import cal  # noqa: E402
import measure  # noqa: E402

BOLTZMANN = 1.380649e-23
OFFSET_HZ = 1e6
OFFSETS_HZ = (1e4, 1e5, 1e6, 1e7)
BAND = 8
DEFAULT_TEMPERATURES = (-40.0, 27.0, 85.0)

# The tank's common mode drops about 0.1 V as it starts, and the varactor
# gates take some 100 ns to recover from it, so the carrier is read only
# after that. By 220 ns it lies within 0.3 MHz of its reading at 300 ns.
# The reading is corrected for the trapezoidal rule, 1.8% at 30 ps.
CARRIER_WINDOW_S = (220e-9, 250e-9)
STEP_PS = 30

# Steps of the sensitivity run, each held for DWELL_S and read after SETTLE_S.
# The redrawn core's frequency follows a step more slowly than its gates do,
# and 30 ns holds read its VBV gain a fifth of the settled one.
STEPS = {"vbv": 5e-3, "vbp": 10e-3, "tail": 25e-6, "supply": 30e-3}
STATES = (("vbv", 1), ("vbv", -1), ("vbp", 1), ("vbp", -1), ("tail", 1), ("tail", -1),
          ("supply", 1), ("supply", -1), (None, 0))
DWELL_S = 60e-9
SETTLE_S = 40e-9
EDGE_S = 0.5e-9

GATES = {"varactor": ("VBV", "xvar_gv"), "pmos": ("VBP", "xcore_gp")}
RESISTOR_MODELS = {"rppd", "rhigh", "rsil"}

# Noise contributions by device, the rest counted as other
GROUPS = {
    "reference": r"xrbg|rref|bref",
    "diode": r"xtail\.xmd",
    "gate_filter": r"xtail\.xrf",
    "vbv_leg": r"xtail\.(xmv|xrr|xmr|xrv)",
    "vbp_leg": r"xtail\.(xmp|xrp)",
    "tail": r"xtail\.xmt\d*",
}

CIRCUIT = """.include {header}
.include {netlist}
{levels}
{reference}
{bits}
xtail IREF VDD ISET0 ISET1 VST IBN VBPT VBVT VDDT VDD 0 vco_tail
"""

STEP_DECK = """* pnoise: frequency steps of the bias, band {band} at 0.6 V, {corner}
{circuit}
{solver}
vsup SUP 0 {vdd}
rsup SUP VDD 0.2
vctl CTL 0 0.6
rctl CTL VCTRL 1k
vpv VBV VBVT {vbv}
vpp VBP VBPT {vbp}
vpt VST VS 0
ipt VDD VS {tail}
vps VDDX VDDT {supply}
vpr VDDR VDD {supply}
xtank TP TN VS VBP VBV VCTRL B0 B1 B2 B3 VDDX 0 vco_tank
xrest TP TN VDDR VDDR 0 vco_rest
xcoil TP TN 0 coil
xpresc TP TN DIV IBN VDDR VDDR 0 presc
cdiv DIV 0 5f
ikick TP TN pulse(0 20u 1n 20p 20p 60p 1)

.control
set wr_singlescale
set wr_vecnames
save {nodes}
tran {step} {stop} {save}
wrdata steps.txt {nodes}
.endc
.end
"""

# The tank is shorted by a noiseless 1 Ohm, and the B sources are noiseless
# outputs: the frequency noise in MHz, each gate pair's common mode, and the
# tail and reference currents as volts.
NOISE_DECK = """* pnoise: noise of the core and of the bias, {corner}
{circuit}
vsup VDD 0 {vdd}
vctl CTL 0 dc 0.6 ac 1
rctl CTL VCTRL 1k
vpv VBV VBVT 0
vpp VBP VBPT 0
vpt VST VS 0
xtank TP TN VS VBP VBV VCTRL B0 B1 B2 B3 VDDT 0 vco_tank
xrest TP TN VDD VDD 0 vco_rest
rbn IBN 0 3k
rshort TP TN 1 noisy=0
bfn FN 0 v={frequency_noise}
bvg VG 0 v=(v({varactor[0]})+v({varactor[1]}))/2
bvp VP 0 v=(v({pmos[0]})+v({pmos[1]}))/2
bit IT 0 v=i(vpt)
bir IR 0 v=i(vbgs)

.control
noise v(tp,tn) vctl dec 10 1k 3g 1
setplot noise1
wrdata core_noise.txt onoise_spectrum
wrdata bias_noise.txt {bias_noise}
noise v(fn) vctl dec 1 10k 10meg 1
setplot noise3
set filetype=ascii
write frequency_noise.raw
{paths}
{transfers}
.endc
.end
"""

PATHS = ("vbv", "vbp", "it", "vg", "vp", "ir")

# The header's .temp line outranks a .options line, so the temperature is set
# in the control block.
CARRIER_DECK = """* pnoise: band {band} at 0.6 V, {temperature} C, {corner}
{circuit}
{solver}
vsup SUP 0 pwl(0 0 20n {vdd})
rsup SUP VDD 0.2
vctl CTL 0 0.6
rctl CTL VCTRL 1k
vpv VBV VBVT 0
vpp VBP VBPT 0
vpt VST VS 0
xtank TP TN VS VBP VBV VCTRL B0 B1 B2 B3 VDDT 0 vco_tank
xrest TP TN VDD VDD 0 vco_rest
xcoil TP TN 0 coil
xpresc TP TN DIV IBN VDD VDD 0 presc
cdiv DIV 0 5f
ikick TP TN pulse(0 20u 1n 20p 20p 60p 1)

.control
option temp={temperature}
set wr_singlescale
set wr_vecnames
save v(tp) v(tn)
tran {step} {stop} {save}
wrdata {name}.txt v(tp) v(tn)
.endc
.end
"""

COIL_DECK = """* pnoise: coil admittance at the carrier
.include {header}
xcoil TP TN 0 coil
iin TN TP dc 0 ac 1
.control
ac lin 1 {frequency} {frequency}
print real(1/(v(tp)-v(tn))) imag(1/(v(tp)-v(tn)))
.endc
.end
"""


def bits(band, supply="VDD"):
    """Band code through the driver resistance, its ones at the supply node."""
    return "\n".join(f"vb{bit} BD{bit} {supply if band >> bit & 1 else 0} 0\nrb{bit} BD{bit} B{bit} 2k"
                     for bit in range(4))


def spectrum(path):
    """Frequency and noise density columns of the .noise output."""
    rows = [line.split() for line in Path(path).read_text().splitlines()[1:] if line.strip()]
    try:
        return [(float(row[0]), float(row[1])) for row in rows]
    except (ValueError, IndexError):
        raise measure.MeasureError(f"{path} is not a noise spectrum") from None


def subcircuit(netlist, name):
    """Element lines of one subcircuit, as lists of lower-case words."""
    found, inside = [], False
    for line in netlist.splitlines():
        words = line.lower().split()
        if words[:2] == [".subckt", name]:
            inside = True
        elif words[:1] == [".ends"]:
            inside = False
        elif inside and words and words[0][0] in "xr":
            found.append(words)
    if not found:
        raise measure.MeasureError(f"no subcircuit {name} in the netlist")
    return found


def gate_nodes(netlist, pin, stem):
    """The gate nodes stem1 and stem2 of vco_tank, and the resistors that bias them from pin.

    Returns {node: [resistor, ...]}. Any other node named stem, or a gate
    without a resistor to the pin, fails.
    """
    pin, stem = pin.lower(), stem.lower()
    found = {}
    for words in subcircuit(netlist, "vco_tank"):
        nodes = [word for word in words[1:] if "=" not in word]
        for node in nodes:
            if re.fullmatch(rf"{stem}\d+", node):
                found.setdefault(node, [])
        if words[0][0] == "x" and len(nodes) >= 3 and nodes[-1] in RESISTOR_MODELS or words[0][0] == "r":
            ends = set(nodes[:2])
            gates = [node for node in ends if re.fullmatch(rf"{stem}\d+", node)]
            if pin in ends and gates:
                found.setdefault(gates[0], []).append(words[0])
    if set(found) != {f"{stem}1", f"{stem}2"} or not all(found.values()):
        summary = ", ".join(f"{node} ({len(resistors)} to {pin})" for node, resistors in found.items())
        raise measure.MeasureError(f"vco_tank has gate nodes {summary or 'none'} named {stem}, not two biased from {pin}")
    return dict(sorted(found.items()))


def gate_bias_resistors(netlist):
    """Instance names of the core's PMOS gate-bias resistors in the extracted vco_tank."""
    found = gate_nodes(netlist, *GATES["pmos"])
    resistors = [name for names in found.values() for name in names]
    if len(resistors) != 2:
        raise measure.MeasureError(f"{len(resistors)} gate-bias resistors of the core found in vco_tank, not 2")
    return resistors


def density_at(path, frequency):
    """Root sum of squares of the noise densities in a wrdata file, at the point nearest frequency."""
    rows = [line.split() for line in Path(path).read_text().splitlines() if line.strip()]
    try:
        values = [[float(word) for word in row] for row in rows]
    except ValueError:
        raise measure.MeasureError(f"{path} is not a noise spectrum") from None
    if not values or any(len(row) % 2 for row in values):
        raise measure.MeasureError(f"{path} holds no pairs of frequency and density")
    row = min(values, key=lambda row: abs(math.log(row[0] / frequency)))
    return math.sqrt(sum(density ** 2 for density in row[1::2]))


def flicker_corner(points, white):
    """Where the 1/f line through the lowest point meets the white level."""
    frequency, density = points[0]
    if white <= 0 or density < white:
        raise measure.MeasureError(f"no 1/f noise above the white level {white:g} at {frequency:g} Hz")
    return frequency * (density / white) ** 2


def leeson(noise_factor, power_w, carrier_hz, quality, corner_hz, offset_hz, temperature_k):
    """Leeson's formula in dBc/Hz."""
    thermal = 2 * noise_factor * BOLTZMANN * temperature_k / power_w
    resonator = 1 + (carrier_hz / (2 * quality * offset_hz)) ** 2
    return 10 * math.log10(thermal * resonator * (1 + corner_hz / offset_hz))


def schedule(states=STATES, steps=STEPS, dwell_s=DWELL_S, settle_s=SETTLE_S):
    """Each window of the step run as (source values, start, stop, read_from).

    The first window is the carrier's own, with every source at zero.
    """
    if not 0 < settle_s < dwell_s:
        raise measure.MeasureError(f"a window of {dwell_s:g} s can't settle for {settle_s:g} s")
    start, stop = CARRIER_WINDOW_S
    windows = [(dict.fromkeys(steps, 0.0), 0.0, stop, start)]
    for source, sign in states:
        if source is not None and source not in steps:
            raise measure.MeasureError(f"no step size for {source}")
        values = {name: sign * size if name == source else 0.0 for name, size in steps.items()}
        windows.append((values, stop, stop + dwell_s, stop + settle_s))
        stop += dwell_s
    return windows


def source_wave(windows, name):
    """PWL points of one stepped source over the windows."""
    points = [(0.0, windows[0][0][name])]
    for values, start, _, _ in windows[1:]:
        if values[name] != points[-1][1]:
            points += [(start, points[-1][1]), (start + EDGE_S, values[name])]
    return "pwl(" + " ".join(f"{time * 1e9:.6g}n {level:.6g}" for time, level in points) + ")"


def step_gains(columns, windows, varactor, pmos):
    """Frequency gains from the step run's windows, with each window's readings.

    The varactor and PMOS gates lag their bias pins by tens of ns, so each
    window reads the gates' own common mode over whole periods rather than
    waiting for them. While the varactor gates slew, their channel current
    moves the control pin by a few 100 uV through the loop filter's 1 kOhm,
    so the varactor's gain is taken on the gate less the control voltage.
    """
    time, difference = columns["time"], columns["v(tp)"] - columns["v(tn)"]
    readings = {name: [] for name in ("time", "frequency", "varactor", "pmos", "control", "tail", "supply")}
    for values, _, stop, read_from in windows:
        readings["time"].append((read_from + stop) / 2)
        readings["frequency"].append(measure.tank_frequency(time, difference, read_from, stop))
        for name, nodes in (("varactor", varactor), ("pmos", pmos), ("control", ["vctrl"])):
            means = [measure.cycle_mean(time, columns[f"v({node})"], difference, read_from, stop) for node in nodes]
            readings[name].append(sum(means) / len(means))
        readings["tail"].append(values["tail"])
        readings["supply"].append(values["supply"])
    inputs = {name: readings[name] for name in ("pmos", "tail", "supply")}
    inputs["varactor"] = [gate - control for gate, control in zip(readings["varactor"], readings["control"])]
    gains, residual = measure.fit_gains(readings["time"], readings["frequency"], inputs)
    return gains, residual, readings


def device_totals(names, vectors):
    """Each device's own total among the noise contributions, by its instance path."""
    names = [name for name in names if name.startswith("onoise_") and name != "onoise_spectrum"]
    known = set(names)
    totals = {}
    for name in names:
        # a device's parts are named after it, with a suffix
        if any(name[:index] in known for index, letter in enumerate(name) if letter == "_" and index > len("onoise_")):
            continue
        parts = name[len("onoise_"):].split(".")
        path = ".".join(parts[1:-1]) if len(parts) > 2 else parts[-1]
        totals[path] = np.sqrt(totals.get(path, 0.0) ** 2 + vectors[name] ** 2)
    if not totals:
        raise measure.MeasureError("no device contributions in the noise output")
    return totals


def group_shares(totals, index, groups):
    """Power share of each group of devices at one frequency index, and of the rest as other."""
    total = sum(float(value[index]) ** 2 for value in totals.values())
    if total <= 0:
        raise measure.MeasureError("the noise contributions add up to nothing")
    shares = dict.fromkeys([*groups, "other"], 0.0)
    for path, value in totals.items():
        group = next((name for name, pattern in groups.items() if re.fullmatch(pattern, path)), "other")
        shares[group] += float(value[index]) ** 2 / total
    return shares


def printed_block(text, marker):
    """Values of the ngspice print lines after an echoed marker, up to the next marker."""
    found = re.search(rf"(?ms)^{re.escape(marker)}\s*$(.*?)(?=^@@|\Z)", text)
    if not found:
        raise measure.MeasureError(f"no {marker} block in the noise run's output")
    values = dict(re.findall(r"(?m)^(\S+)\s*=\s*(\S+)\s*$", found.group(1)))
    try:
        return {name.lower(): float(value) for name, value in values.items()}
    except ValueError:
        raise measure.MeasureError(f"a value under {marker} is not a number") from None


def transfers_control(vdd, reference_v):
    """Control lines of the operating points at IREF and VDD 1% either side."""
    lines = []
    for name, source, nominal in (("iref", "vbg", reference_v), ("vdd", "vsup", vdd)):
        for sign, label in ((1, "high"), (-1, "low")):
            lines += [f"alter {source} dc={nominal * (1 + 0.01 * sign):.9g}", "op", f"echo @@{name}_{label}",
                      "print v(vbv) v(vbp) i(vpt)"]
        lines.append(f"alter {source} dc={nominal:.9g}")
    return "\n".join(lines)


def paths_control():
    """Control lines of the noise of each path on its own, at the four offsets."""
    lines = []
    for index, node in enumerate(PATHS):
        lines += [f"noise v({node}) vctl dec 1 10k 10meg", f"setplot noise{2 * index + 5}",
                  f"wrdata path_{node}.txt onoise_spectrum"]
    return "\n".join(lines)


def path_density(folder, node):
    """Noise density of one path at the four offsets."""
    points = spectrum_columns(folder / f"path_{node}.txt")
    if len(points) != len(OFFSETS_HZ) or any(abs(math.log(f / o)) > 0.01 for (f, _), o in zip(points, OFFSETS_HZ)):
        raise measure.MeasureError(f"path_{node}.txt does not hold the offsets {OFFSETS_HZ}")
    return np.array([density for _, density in points])


def spectrum_columns(path):
    """Frequency and density pairs of a wrdata file without a header."""
    path = Path(path)
    if not path.exists():
        raise measure.MeasureError(f"no noise file {path}")
    try:
        rows = [[float(word) for word in line.split()] for line in path.read_text().splitlines() if line.strip()]
    except ValueError:
        raise measure.MeasureError(f"{path} is not a noise spectrum") from None
    if not rows or any(len(row) != 2 for row in rows):
        raise measure.MeasureError(f"{path} does not hold pairs of frequency and density")
    return [(row[0], row[1]) for row in rows]


def carrier_at(folder, name, text):
    """Frequency over the carrier window of one carrier run."""
    cal.run(folder, name, text)
    columns = measure.read_wrdata(folder / f"{name}.txt", ["v(tp)", "v(tn)"])
    return measure.tank_frequency(columns["time"], columns["v(tp)"] - columns["v(tn)"], *CARRIER_WINDOW_S)


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    temperature_c = float(os.environ["SIGNOFF_TEMP"])
    temperature_k = temperature_c + 273.15
    netlist_text = Path(os.environ["SIGNOFF_NETLIST"]).read_text()
    reference = measure.reference()
    reference_v = float(re.search(r"(?m)^vbg BG 0 (\S+)$", reference).group(1))
    settings = {"header": os.environ["SIGNOFF_HEADER"], "netlist": os.environ["SIGNOFF_NETLIST"],
                "levels": cal.UPPER_LEVELS.format(root=cal.ROOT), "reference": reference}
    common = {"corner": os.environ.get("SIGNOFF_CORNER", "?"), "vdd": vdd, "solver": cal.SOLVER, "band": BAND}
    varactor = [f"xtank.{node}" for node in gate_nodes(netlist_text, *GATES["varactor"])]
    pmos = [f"xtank.{node}" for node in gate_nodes(netlist_text, *GATES["pmos"])]

    # Runs for the record of the time-step and settling errors set
    # SIGNOFF_STEP_PS, SIGNOFF_DWELL_NS and SIGNOFF_SETTLE_NS.
    step = float(os.environ.get("SIGNOFF_STEP_PS", STEP_PS))
    windows = schedule(dwell_s=float(os.environ.get("SIGNOFF_DWELL_NS", DWELL_S * 1e9)) * 1e-9,
                       settle_s=float(os.environ.get("SIGNOFF_SETTLE_NS", SETTLE_S * 1e9)) * 1e-9)
    saved = [f"v({node})" for node in ["tp", "tn", *varactor, *pmos, "vctrl"]]
    cal.run(folder, "steps", STEP_DECK.format(
        circuit=CIRCUIT.format(bits=bits(BAND, "VDDR"), **settings), step=f"{step:g}p",
        stop=f"{windows[-1][2] * 1e9:g}n", save=f"{CARRIER_WINDOW_S[0] * 1e9 - 10:g}n", nodes=" ".join(saved),
        **{name: source_wave(windows, name) for name in STEPS}, **common))
    columns = measure.read_wrdata(folder / "steps.txt", saved)
    time, difference = columns["time"], columns["v(tp)"] - columns["v(tn)"]
    carrier = measure.tank_frequency(time, difference, *CARRIER_WINDOW_S)
    amplitude = measure.amplitude(time, difference, *CARRIER_WINDOW_S)
    gains, residual, readings = step_gains(columns, windows, varactor, pmos)
    k_vbv, k_vbp, k_tail, k_supply = gains["varactor"], gains["pmos"], gains["tail"], gains["supply"]

    cal.run(folder, "coil", COIL_DECK.format(frequency=carrier, **settings))
    found = re.findall(r"(?m)^(real|imag)\S*\s*=\s*(\S+)", (folder / "coil.log").read_text())
    admittance = {kind: float(value) for kind, value in found}
    if set(admittance) != {"real", "imag"} or admittance["real"] <= 0:
        raise measure.MeasureError("the coil's admittance was not printed")
    loss_ohm = 1 / admittance["real"]
    quality = -admittance["imag"] / admittance["real"]

    # ngspice has no periodic noise analysis. The noise factor is the core's
    # short-circuit noise at the carrier against the coil's parallel loss, the
    # 1/f corner is where the 1/f line through the lowest frequency meets that
    # level, and the coil's Q stands in for the loaded Q.
    # The frequency noise is every bias source's noise at the varactor gates,
    # the PMOS gates and the tail current, each times its gain, so a source
    # that reaches the tank by more than one path adds with its signs.
    resistors = gate_bias_resistors(netlist_text)
    frequency_noise = (f"{k_vbv / 2e6:.9g}*(v({varactor[0]})+v({varactor[1]}))"
                       f"+{k_vbp / 2e6:.9g}*(v({pmos[0]})+v({pmos[1]}))+{k_tail / 1e6:.9g}*i(vpt)")
    cal.run(folder, "noise", NOISE_DECK.format(
        circuit=CIRCUIT.format(bits=bits(BAND), **settings),
        frequency_noise=frequency_noise, varactor=varactor, pmos=pmos,
        bias_noise=" ".join(f"onoise_n.xtank.{name}.nr1" for name in resistors),
        paths=paths_control(), transfers=transfers_control(vdd, reference_v), **common))

    # core
    points = spectrum(folder / "core_noise.txt")
    bias = density_at(folder / "bias_noise.txt", OFFSET_HZ)
    total = density_at(folder / "core_noise.txt", OFFSET_HZ)
    white = min(points, key=lambda point: abs(math.log(point[0] / carrier)))[1]
    tank = math.sqrt(4 * BOLTZMANN * temperature_k / loss_ohm)
    noise_factor = 1 + white ** 2 / tank ** 2
    corner = flicker_corner(points, white)
    power = amplitude ** 2 / (2 * loss_ohm)
    core = {offset: 10 ** (leeson(noise_factor, power, carrier, quality, corner, offset, temperature_k) / 10)
            for offset in OFFSETS_HZ}

    # bias paths, densities in MHz, V or A per rtHz at each offset
    names, vectors = measure.read_noise_raw(folder / "frequency_noise.raw")
    offsets = vectors.get("frequency")
    if offsets is None or len(offsets) != len(OFFSETS_HZ) or "onoise_spectrum" not in vectors:
        raise measure.MeasureError("frequency_noise.raw does not hold the spectrum at the four offsets")
    frequency_density = vectors["onoise_spectrum"] * 1e6
    density = {node: path_density(folder, node) for node in PATHS}
    paths = {"vbv_pin": (k_vbv, density["vbv"]), "vbp_pin": (k_vbp, density["vbp"]),
             "tail": (k_tail, density["it"]), "varactor_gates": (k_vbv, density["vg"]),
             "pmos_gates": (k_vbp, density["vp"])}
    terms = {name: np.array([measure.modulation_term(gain, value, offset) for value, offset in zip(values, OFFSETS_HZ)])
             for name, (gain, values) in paths.items()}
    bias_sum = np.array([measure.modulation_term(1.0, value, offset)
                         for value, offset in zip(frequency_density, OFFSETS_HZ)])
    at = OFFSETS_HZ.index(OFFSET_HZ)

    # device groups of the frequency noise
    groups = dict(GROUPS)
    for name, (pin, stem) in GATES.items():
        found = gate_nodes(netlist_text, pin, stem)
        biased = [resistor for listed in found.values() for resistor in listed]
        groups[f"{name}_resistors"] = "|".join(rf"xtank\.{resistor}" for resistor in biased)
    totals = device_totals(names, vectors)
    shares = group_shares(totals, at, groups)
    reference_power = shares["reference"] * bias_sum[at]
    reference_density = path_density(folder, "ir")[at]

    # pushing at the fixed code, from the operating points
    log = (folder / "noise.log").read_text()
    operating = {label: printed_block(log, f"@@{label}") for label in
                 ("iref_high", "iref_low", "vdd_high", "vdd_low")}

    def pushing(high, low):
        moves = {key: operating[high][key] - operating[low][key] for key in ("v(vbv)", "v(vbp)", "i(vpt)")}
        return k_vbv * moves["v(vbv)"] + k_vbp * moves["v(vbp)"] + k_tail * moves["i(vpt)"]

    iref_pushing = pushing("iref_high", "iref_low") / 2
    vdd_bias = pushing("vdd_high", "vdd_low") / (0.02 * vdd)

    whole = core[OFFSET_HZ] + bias_sum[at]
    figures = {
        "l1m_dbc": measure.dbc(whole),
        "core_dbc": measure.dbc(core[OFFSET_HZ]),
        "bias_dbc": measure.dbc(bias_sum[at]),
        **{f"{name}_dbc": measure.dbc(values[at]) for name, values in terms.items()},
        "k_vbv_mhz_v": k_vbv / 1e6,
        "k_vbp_mhz_v": k_vbp / 1e6,
        "k_tail_mhz_ma": k_tail / 1e9,
        "k_supply_mhz_v": k_supply / 1e6,
        "k_fit_rms_khz": residual / 1e3,
        "s_vbv_nv": density["vbv"][at] * 1e9,
        "s_vbp_nv": density["vbp"][at] * 1e9,
        "s_tail_pa": density["it"][at] * 1e12,
        "s_varactor_gates_nv": density["vg"][at] * 1e9,
        "s_pmos_gates_nv": density["vp"][at] * 1e9,
        "s_frequency_hz": frequency_density[at],
        **{f"share_{name}_pct": 100 * value for name, value in shares.items()},
        "iref_noise_pa": reference_density * 1e12,
        "iref_dbc": measure.dbc(reference_power) if reference_power > 0 else -math.inf,
        "l1m_iref_x2_dbc": measure.dbc(whole + 3 * reference_power),
        "df_diref_mhz_pct": iref_pushing / 1e6,
        "df_dvdd_bias_mhz_v": vdd_bias / 1e6,
        "df_dvdd_mhz_v": (vdd_bias + k_supply) / 1e6,
        "noise_factor": noise_factor,
        "flicker_corner_khz": corner / 1e3,
        "gate_bias_share_pct": 100 * bias ** 2 / total ** 2,
        "gate_bias_to_white": bias / white,
        "coil_q": quality,
        "carrier_ghz": carrier / 1e9,
        "vpk": amplitude,
    }

    # drift over temperature, in the default setting only
    # These runs power up from zero, because at -40 C a filtered bias tried
    # here found no operating point with EN high.
    if float(os.environ.get("SIGNOFF_ISET", measure.DEFAULT_SETTING)) == measure.DEFAULT_SETTING:
        readings_t = {}
        powered = {**settings, "reference": measure.reference(ramp_s=20e-9)}
        for temperature in DEFAULT_TEMPERATURES:
            name = f"carrier_{temperature:+.0f}".replace("+", "p").replace("-", "m")
            readings_t[temperature] = carrier_at(folder, name, CARRIER_DECK.format(
                circuit=CIRCUIT.format(bits=bits(BAND), **powered), temperature=f"{temperature:g}", name=name,
                step=f"{step:g}p", stop=f"{CARRIER_WINDOW_S[1] * 1e9:g}n",
                save=f"{CARRIER_WINDOW_S[0] * 1e9 - 10:g}n", **common))
        temperatures = sorted(readings_t)
        slope = np.polyfit(temperatures, [readings_t[value] for value in temperatures], 1)[0]
        figures.update(f_cold_ghz=readings_t[temperatures[0]] / 1e9, f_hot_ghz=readings_t[temperatures[-1]] / 1e9,
                       df_dt_mhz_k=slope / 1e6)

    write_spectrum(folder / "phase_noise.txt", core, terms, bias_sum)
    write_details(folder / "pnoise_details.txt", readings, gains, totals, at, bias_sum[at])
    for name, value in figures.items():
        if not math.isfinite(value):
            raise measure.MeasureError(f"{name} is not finite")
        print(f"{name} = {value:.5g}")
    return 0


def write_spectrum(path, core, terms, bias_sum):
    """L(f) of the core, each path and the whole estimate in dBc/Hz, one offset a row."""
    names = ["frequency", "core", *terms, "bias", "whole"]
    rows = [" ".join(names)]
    for index, offset in enumerate(OFFSETS_HZ):
        values = [core[offset], *[terms[name][index] for name in terms], bias_sum[index], core[offset] + bias_sum[index]]
        rows.append(" ".join([f"{offset:.6e}", *[f"{measure.dbc(value):.3f}" for value in values]]))
    path.write_text("\n".join(rows) + "\n")


def write_details(path, readings, gains, totals, index, bias_power):
    """The step run's windows, the fitted gains and the leading devices of the frequency noise."""
    lines = ["window_ns frequency_mhz varactor_mv pmos_mv control_mv tail_ua supply_mv"]
    for row in zip(*[readings[name] for name in ("time", "frequency", "varactor", "pmos", "control", "tail", "supply")]):
        lines.append(f"{row[0] * 1e9:.1f} {row[1] / 1e6:.4f} {row[2] * 1e3:.4f} {row[3] * 1e3:.4f} "
                     f"{row[4] * 1e3:.4f} {row[5] * 1e6:.1f} {row[6] * 1e3:.1f}")
    lines += ["", "gain value"] + [f"{name} {value:.6g}" for name, value in gains.items()]
    total = sum(float(value[index]) ** 2 for value in totals.values())
    lines += ["", "device share_pct dbc"]
    for path_, value in sorted(totals.items(), key=lambda item: -float(item[1][index]))[:15]:
        share = float(value[index]) ** 2 / total
        lines.append(f"{path_} {100 * share:.2f} {measure.dbc(share * bias_power):.2f}")
    path.write_text("\n".join(lines) + "\n")


if __name__ == "__main__":
    sys.exit(main())
