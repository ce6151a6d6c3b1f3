"""Characterisation of the extracted tank and the Verilog-A model's parameters."""

import math
import re
import subprocess
from pathlib import Path

import numpy as np

import measure

ROOT = Path(__file__).resolve().parents[1]
OSDI = ROOT / "build/models/vco_tank.osdi"
DRIVE_HZ = 2.44e9
CYCLE_S = 1 / DRIVE_HZ
FIT_CODE = 8
CONTROLS = (0.2, 0.4, 0.6, 0.8, 1.0)
MID_CONTROL = 0.6

# Large-signal run, in drive cycles. The tank's common mode drops about
# 0.1 V once it swings, and the varactor gates would take over 100 ns to
# follow it, so the run starts from an operating point with the drive's
# common node held at the level a short run found. A 0.1 V control step then
# settles within 0.2% in 15 ns, and a 0.2 V one in 20 ns. The level at the
# smaller amplitude follows the one
# at the same control, for the capacitance's rise with swing and the core's
# second conductance reading.
FIRST_CYCLES = 74
DWELL_CYCLES = 49
SMALLER_CYCLES = 49
SMALLER_SHARE = 0.8
READ_CYCLES = 12
COMMON_CYCLES = 12

BLOCKS = """.include {root}/spice/presc.spice
vsup VDD 0 {vdd}
{reference}
xtail IREF VDD ISET0 ISET1 VST IBN VBP VBV VDDT VDD 0 vco_tail
vtail VST VS 0
xtank TP TN VS VBP VBV VCTRL B0 B1 B2 B3 VDDT 0 vco_tank
xrest TP TN VDD VDD 0 vco_rest
xpresc TP TN DIV IBN VDD VDD 0 presc
cdiv DIV 0 5f
"""

# The drive's common node X has no other branch, so the tank sets its own
# common mode, as it does on the coil.
AC_DECK = """* tank admittance at its operating point, every code at {control} V, {corner}
.include {header}
.include {netlist}
{blocks}
vctl VCTRL 0 {control}
vb0 B0 0 0
vb1 B1 0 0
vb2 B2 0 0
vb3 B3 0 0
vp TP X dc 0 ac 0.5
vn TN X dc 0 ac 0.5 180

* the coil alone, for its loss at the drive frequency
xcoil CP CN 0 coil
vcp CP XC dc 0 ac 0.5
vcn CN XC dc 0 ac 0.5 180
rxc XC 0 1meg

.control
let code = 0
alter vb3 dc = {vdd}
op
let tail = abs(i(vtail))
echo "operating point i_tail $&tail"
while code < 16
  alter vb0 dc = {vdd}*(code - 2*floor(code/2))
  alter vb1 dc = {vdd}*(floor(code/2) - 2*floor(code/4))
  alter vb2 dc = {vdd}*(floor(code/4) - 2*floor(code/8))
  alter vb3 dc = {vdd}*floor(code/8)
  ac lin 1 {hz} {hz}
  let y = (i(vn) - i(vp))/2
  let c = imag(y)/(2*pi*{hz})
  let g = real(y)
  echo "small-signal code $&code c $&c g $&g"
  let code = code + 1
end
let ycoil = (i(vcn) - i(vcp))/2
let gcoil = real(ycoil)
echo "coil g $&gcoil"
.endc
.end
"""

LS_DECK = """* tank admittance at large amplitude, code {code}, {corner}
.include {header}
.include {netlist}
{blocks}
vctl VCTRL 0 pwl({control})
vb0 B0 0 {b0}
vb1 B1 0 {b1}
vb2 B2 0 {b2}
vb3 B3 0 {b3}

* drive from a zero crossing, smaller over one level
vp TP XP sin(0 {half} {hz})
vps XP XQ sin(0 {less} {hz} {smaller} 0 180)
vpf XQ X sin(0 {less} {hz} {full} 0 0)
vn TN XN sin(0 {half} {hz} 0 0 180)
vns XN XM sin(0 {less} {hz} {smaller} 0 0)
vnf XM X sin(0 {less} {hz} {full} 0 180)
{start}

.control
save i(vp) i(vn) v(tp) v(tn) i(vtail)
tran 10p {stop}
set wr_singlescale
set wr_vecnames
wrdata {name}.txt i(vp) i(vn) v(tp) v(tn) i(vtail)
.endc
.end
"""

LS_NAMES = ["i(vp)", "i(vn)", "v(tp)", "v(tn)", "i(vtail)"]

# model parameters in the order of the .model line
PARAMETERS = ("c_fixed", "c_bit0", "c_bit1", "c_bit2", "c_bit3", "c_var", "v_var", "w_var", "c_swing",
              "g_loss", "g_bit0", "g_bit1", "g_bit2", "g_bit3", "gm", "i_tail", "v_cm", "r_cm",
              "v_logic")


class ModelError(RuntimeError):
    """A characterisation that can't give the model's parameters."""


def run(folder, name, text):
    """One ngspice run in the bench's folder, returning what it printed. Any error fails the bench.

    ngspice's notes go to stderr, unbuffered, and would otherwise land in the
    middle of the lines that echo results, so the two are kept apart.
    """
    folder = Path(folder)
    (folder / f"{name}.sp").write_text(text)
    with open(folder / f"{name}.log", "w") as log, open(folder / f"{name}.err", "w") as notes:
        done = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, stdout=log, stderr=notes)
    output = (folder / f"{name}.log").read_text()
    everything = output + (folder / f"{name}.err").read_text()
    if done.returncode != 0 or "Error" in everything or "Timestep too small" in everything:
        lines = [line for line in everything.splitlines() if "rror" in line or "too small" in line]
        raise ModelError(f"ngspice run {name} failed (exit {done.returncode}): {'; '.join(lines[:3])}")
    return output


def bits(code, vdd):
    """Bank inputs of one code, in volts."""
    return {f"b{bit}": vdd if code >> bit & 1 else 0 for bit in range(4)}


# ---- small signal

def parse_small_signal(text):
    """Capacitance and conductance of each code, tail current and coil conductance.

    Returns ({code: (c, g)}, i_tail, g_coil) from the AC run's echo lines.
    """
    table, single = {}, {}
    for line in text.splitlines():
        line = line.strip()
        found = re.match(r"small-signal code (\d+) c (\S+) g (\S+)$", line)
        if found:
            table[int(found.group(1))] = (float(found.group(2)), float(found.group(3)))
        found = re.match(r"(operating point i_tail|coil g) (\S+)$", line)
        if found:
            single[found.group(1)] = float(found.group(2))
    if sorted(table) != list(range(16)) or len(single) != 2:
        raise ModelError(f"small-signal run gave codes {sorted(table)} and {sorted(single)}")
    values = [value for pair in table.values() for value in pair] + list(single.values())
    if any(not math.isfinite(value) for value in values):
        raise ModelError("small-signal run gave a value that is not finite")
    if single["coil g"] <= 0 or single["operating point i_tail"] <= 0:
        raise ModelError(f"coil conductance or tail current not positive: {single}")
    return table, single["operating point i_tail"], single["coil g"]


def fit_bits(table):
    """Base and per-bit weights of a quantity that adds up by bit, by least squares.

    table maps code to value. Returns (base, [bit0, bit1, bit2, bit3]) and the
    worst residual.
    """
    codes = sorted(table)
    design = np.array([[1.0] + [float(code >> bit & 1) for bit in range(4)] for code in codes])
    values = np.array([table[code] for code in codes])
    solution, *_ = np.linalg.lstsq(design, values, rcond=None)
    residual = float(np.max(np.abs(design @ solution - values)))
    return float(solution[0]), [float(weight) for weight in solution[1:]], residual


# ---- large signal

def first_harmonic(time, current, voltage, start, cycles, hz=DRIVE_HZ):
    """Admittance current/voltage at the drive's first harmonic over whole cycles from start."""
    stop = start + cycles / hz
    if start < time[0] or stop > time[-1]:
        raise ModelError(f"window {start:g} to {stop:g} s lies outside the run")
    grid = np.linspace(start, stop, 64 * cycles, endpoint=False)
    phasor = np.exp(-2j * np.pi * hz * grid)
    current_1 = 2 * np.mean(np.interp(grid, time, current) * phasor)
    voltage_1 = 2 * np.mean(np.interp(grid, time, voltage) * phasor)
    if abs(voltage_1) == 0:
        raise ModelError("no drive voltage in the window")
    return current_1 / voltage_1, abs(voltage_1)


def schedule():
    """Each level of the large-signal run in drive cycles: [(label, control, start, end)]."""
    levels, start = [], 0
    for control in CONTROLS:
        length = FIRST_CYCLES if start == 0 else DWELL_CYCLES
        levels.append((control, control, start, start + length))
        start += length
        if control == MID_CONTROL:
            levels.append(("smaller", control, start, start + SMALLER_CYCLES))
            start += SMALLER_CYCLES
    return levels


def control_wave(edge_s=0.5e-9):
    """PWL points of the control over the large-signal run."""
    points = [(0.0, CONTROLS[0])]
    for _, control, start, _ in schedule()[1:]:
        if control != points[-1][1]:
            time = start * CYCLE_S
            points += [(time, points[-1][1]), (time + edge_s, control)]
    return " ".join(f"{time * 1e9:.6g}n {level:g}" for time, level in points)


def large_signal_deck(settings, amplitude, common=None):
    """Deck of the large-signal run at this amplitude (peak differential).

    With common given, the drive's common node starts there and the whole
    schedule runs. Without, only the first cycles run, to find that level.
    """
    levels = {label: (start, end) for label, _, start, end in schedule()}
    if common is None:
        name, stop, start = "common", COMMON_CYCLES * CYCLE_S, ""
    else:
        # one cycle beyond the last reading, so that it lies inside the run
        name, stop, start = "ls", (max(end for _, end in levels.values()) + 1) * CYCLE_S, f".ic v(x)={common:.6g}"
    return LS_DECK.format(code=FIT_CODE, control=control_wave(), half=f"{amplitude / 2:.6g}",
                          less=f"{(1 - SMALLER_SHARE) * amplitude / 2:.6g}",
                          smaller=f"{levels['smaller'][0] * CYCLE_S:.9g}", full=f"{levels['smaller'][1] * CYCLE_S:.9g}",
                          stop=f"{stop:.9g}", start=start, name=name, hz=f"{DRIVE_HZ:g}",
                          **bits(FIT_CODE, settings["vdd"]), **settings)


def common_level(columns):
    """Mean common mode of the tank nodes over the last half of the short run."""
    time = columns["time"]
    late = time >= time[-1] / 2
    if np.count_nonzero(late) < 10:
        raise ModelError("the common-mode run holds too few points")
    return float(np.mean((columns["v(tp)"] + columns["v(tn)"])[late]) / 2)


def read_large_signal(columns):
    """Admittance, amplitude, tail current and common mode over the last whole cycles of each level."""
    time = columns["time"]
    current = (columns["i(vn)"] - columns["i(vp)"]) / 2
    voltage = columns["v(tp)"] - columns["v(tn)"]
    common = (columns["v(tp)"] + columns["v(tn)"]) / 2
    readings = {}
    for label, _, _, end in schedule():
        start = (end - READ_CYCLES) * CYCLE_S
        admittance, amplitude = first_harmonic(time, current, voltage, start, READ_CYCLES)
        inside = (time >= start) & (time <= end * CYCLE_S)
        readings[label] = {"c": admittance.imag / (2 * math.pi * DRIVE_HZ), "g": admittance.real,
                             "amplitude": amplitude, "i_tail": float(abs(np.mean(columns["i(vtail)"][inside]))),
                             "v_cm": float(np.mean(common[inside]))}
    return readings


# ---- fits

def fit_varactor(controls, capacitance):
    """c_min + c_var/2 (1 + tanh((v - v_var)/w_var)) through the points, by least squares.

    Returns (c_min, c_var, v_var, w_var) and the worst residual. The centre and
    width are searched on a grid; offset and span are linear for each pair.
    """
    controls = np.asarray(controls, dtype=float)
    capacitance = np.asarray(capacitance, dtype=float)
    if len(controls) < 5 or np.any(np.diff(controls) <= 0):
        raise ModelError(f"the varactor fit needs five or more rising controls, got {controls}")
    best = None
    for centre in np.arange(0.0, 1.4, 0.005):
        for width in np.arange(0.04, 0.8, 0.005):
            step = 0.5 * (1 + np.tanh((controls - centre) / width))
            design = np.column_stack([np.ones_like(step), step])
            solution, *_ = np.linalg.lstsq(design, capacitance, rcond=None)
            error = float(np.max(np.abs(design @ solution - capacitance)))
            if best is None or error < best[0]:
                best = (error, float(solution[0]), float(solution[1]), float(centre), float(width))
    error, c_min, c_var, centre, width = best
    if c_var <= 0:
        raise ModelError(f"capacitance falls with control ({c_var:g} F): not a varactor curve")
    return (c_min, c_var, centre, width), error


def swing_capacitance(small_amplitude, small_c, full_amplitude, full_c):
    """c_swing of a capacitance c + c_swing v^2 from its first harmonic at two amplitudes.

    The first harmonic of (c + c_swing v^2) dv/dt at v = A sin(wt) is
    (c + c_swing A^2 / 4) A w cos(wt). A capacitance that falls with swing
    is taken as flat, since the model has no term for it.
    """
    if not 0 < small_amplitude < 0.95 * full_amplitude:
        raise ModelError(f"amplitudes {small_amplitude:g} and {full_amplitude:g} V can't give the swing term")
    return max(4 * (full_c - small_c) / (full_amplitude ** 2 - small_amplitude ** 2), 0.0)


def describing(amplitude, gm, i_limit, points=256):
    """First-harmonic conductance of i_limit tanh(gm v / i_limit) at a sine of this amplitude."""
    phase = (np.arange(points) + 0.5) * 2 * np.pi / points
    current = i_limit * np.tanh(gm * amplitude * np.sin(phase) / i_limit)
    return float(2 * np.mean(current * np.sin(phase)) / amplitude)


def fit_core(g_small, readings):
    """Tank loss, small-signal gm and current limit of the core.

    The tank takes g v - i_limit tanh(gm v / i_limit). At the operating point
    that is g - gm = g_small, and at a sine of amplitude A its first harmonic
    is g - describing(A). readings holds (A, conductance) at two amplitudes.
    For a trial i_limit each reading gives g by bisection, and i_limit is
    found where the two agree.
    """
    (small_amplitude, g_small_amplitude), (full_amplitude, g_full) = sorted(readings)
    if not small_amplitude < 0.95 * full_amplitude:
        raise ModelError(f"the two amplitudes {small_amplitude:g} and {full_amplitude:g} V are too close")

    def loss(i_limit, amplitude, g_reading):
        def reading(trial):
            return trial - describing(amplitude, trial - g_small, i_limit)
        # The bracket allows a negative loss, so that a fit whose loss comes
        # out near zero is still found. Only the result is held to g >= 0.
        low, high = g_small + 1e-9, abs(g_small) + 1.0
        if not reading(low) <= g_reading <= reading(high):
            return None
        for _ in range(100):
            middle = 0.5 * (low + high)
            if reading(middle) > g_reading:
                high = middle
            else:
                low = middle
        return 0.5 * (low + high)

    def mismatch(i_limit):
        full, small = loss(i_limit, full_amplitude, g_full), loss(i_limit, small_amplitude, g_small_amplitude)
        return None if full is None or small is None else full - small

    grid = np.geomspace(1e-5, 1e-1, 81)
    signs = [(i_limit, mismatch(i_limit)) for i_limit in grid]
    signs = [(i_limit, value) for i_limit, value in signs if value is not None]
    bracket = [(first, second) for first, second in zip(signs, signs[1:]) if first[1] * second[1] <= 0]
    if not bracket:
        raise ModelError(f"no current limit fits {g_small:g} S and the readings {sorted(readings)}")
    (low, low_value), (high, _) = bracket[0]
    for _ in range(60):
        middle = math.sqrt(low * high)
        value = mismatch(middle)
        if value * low_value > 0:
            low, low_value = middle, value
        else:
            high = middle
    i_limit = math.sqrt(low * high)
    g_loss = loss(i_limit, full_amplitude, g_full)
    if g_loss < -0.01 * abs(g_small):
        raise ModelError(f"the fit gives a negative tank loss, {g_loss:g} S")
    return g_loss, g_loss - g_small, i_limit


def operating_amplitude(loss, gm, i_tail):
    """Amplitude at which the core's first-harmonic conductance equals the loss."""
    if gm <= loss:
        raise ModelError(f"gm {gm:g} S does not exceed the loss {loss:g} S: the tank won't start")
    low, high = 1e-4, 10.0
    for _ in range(200):
        middle = math.sqrt(low * high)
        if describing(middle, gm, i_tail) > loss:
            low = middle
        else:
            high = middle
    return math.sqrt(low * high)


def parameters(small_signal, readings, vdd):
    """The model's parameters from the small-signal table and the large-signal readings."""
    c_base, c_bits, c_residual = fit_bits({code: pair[0] for code, pair in small_signal.items()})
    g_base, g_bits, _ = fit_bits({code: pair[1] for code, pair in small_signal.items()})
    if min(c_bits) <= 0:
        raise ModelError(f"a bank bit adds no capacitance: {c_bits}")

    (c_min, c_var, v_var, w_var), c_fit_error = fit_varactor(CONTROLS, [readings[control]["c"] for control in CONTROLS])

    middle, smaller = readings[MID_CONTROL], readings["smaller"]
    c_swing = swing_capacitance(smaller["amplitude"], smaller["c"], middle["amplitude"], middle["c"])
    g_small = small_signal[FIT_CODE][1]
    loss, gm, i_limit = fit_core(g_small, [(middle["amplitude"], middle["g"]), (smaller["amplitude"], smaller["g"])])

    on = [FIT_CODE >> bit & 1 for bit in range(4)]
    bank = sum(weight * state for weight, state in zip(c_bits, on))
    bank_loss = sum(max(weight, 0.0) * state for weight, state in zip(g_bits, on))
    values = {
        "c_fixed": c_min - bank - c_swing * middle["amplitude"] ** 2 / 4,
        **{f"c_bit{bit}": c_bits[bit] for bit in range(4)},
        "c_var": c_var,
        "v_var": v_var,
        "w_var": w_var,
        "c_swing": c_swing,
        "g_loss": max(loss - bank_loss, 0.0),
        **{f"g_bit{bit}": max(g_bits[bit], 0.0) for bit in range(4)},
        "gm": gm,
        "i_tail": i_limit,
        "v_cm": middle["v_cm"],
        # in common mode the cross-coupled pairs act as diodes
        "r_cm": 1 / gm,
        "v_logic": vdd / 2,
    }
    report = {"c_bank_residual_f": c_residual, "c_varactor_residual_f": c_fit_error, "g_small": g_small,
              "loss": loss, "i_tail_measured": middle["i_tail"]}
    return values, report


def model_card(values, name="tankmodel"):
    """The .model line of the fitted tank."""
    missing = [key for key in PARAMETERS if key not in values]
    if missing:
        raise ModelError(f"model parameters missing: {', '.join(missing)}")
    return f".model {name} vco_tank_model " + " ".join(f"{key}={values[key]:.6g}" for key in PARAMETERS)


def characterise(folder, settings):
    """Both characterisation runs at the bench's corner. Returns the parameters and a report.

    The large-signal run is driven at the amplitude the model would reach on
    the coil if the tank itself had no loss, from the operating point's gm and
    tail current. The tank's own loss is small, so this is within a few
    percent of the amplitude found afterwards, which the report gives.
    """
    text = run(folder, "tank_ac", AC_DECK.format(control=MID_CONTROL, hz=f"{DRIVE_HZ:g}", **settings))
    small_signal, i_tail, g_coil = parse_small_signal(text)
    drive = operating_amplitude(g_coil, -small_signal[FIT_CODE][1], i_tail)
    run(folder, "tank_common", large_signal_deck(settings, drive))
    common = common_level(measure.read_wrdata(Path(folder) / "common.txt", LS_NAMES))
    run(folder, "tank_ls", large_signal_deck(settings, drive, common))
    readings = read_large_signal(measure.read_wrdata(Path(folder) / "ls.txt", LS_NAMES))
    values, report = parameters(small_signal, readings, settings["vdd"])
    report.update(readings=readings, drive=drive, g_coil=g_coil, common=common,
                  amplitude=operating_amplitude(report["loss"] + g_coil, values["gm"], values["i_tail"]))
    return values, report
