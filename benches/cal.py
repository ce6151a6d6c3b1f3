#!/usr/bin/env python3
"""cal bench: calibrate the whole VCO on transistors, then tune the chosen band."""

import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
COSIM = ROOT / "build/rtl/vco_cal_cosim.vvp"
CONTROLS = (0.2, 0.4, 0.8, 1.0)
TARGET_HZ = 2.44e9
CAL_SAVE_S = 0.3e-6
HOLD_S = 2.3e-6
READ_S = 25e-9
# The trapezoidal rule reads the tank some 0.8% slow at 20 ps, and every tank
# reading is corrected for it at the run's own steps. The corrected band edges
# and spans agree with a run at 10 ps within 0.25 MHz at tt, at 59% of its CPU
# time (doc/notes/time-step-dispersion.rst).
STEP_PS = 20

# The first trial code is read again after done, in manual mode at 0.6 V, and
# compared with the first count window, which runs soonest after power-up. The
# read waits 120 ns, since the varactor gates take some 30 ns to follow the
# tank's common mode to the new code.
FIRST_CODE = 8
DRIFT_DWELL_S = 120e-9
DRIFT_S = DRIFT_DWELL_S + READ_S

# A level after a long jump dwells longer: the varactor gates and VBV each
# take some 30 ns to follow a control step.
DWELLS_S = (110e-9, 60e-9, 130e-9, 60e-9)
LEVELS_S = HOLD_S + DRIFT_S
CAL_STOP_S = LEVELS_S + sum(DWELLS_S)

# KLU runs these transients some 17% faster than the default solver, with the
# same figures to 0.02 MHz on the extracted tank at tt. It is kept out of the
# noise deck, where it fails.
SOLVER = ".option klu"

UPPER_LEVELS = """.include {root}/spice/presc.spice
.include {root}/spice/vco.spice
"""

SUPPLY = """vsup SUP 0 pwl(0 0 20n {vdd})
rsup SUP VDD 0.2
{reference}"""

CAL_DECK = """* cal: power-up calibration at {corner}
.include {header}
.include {netlist}
{levels}
{solver}
{supply}
* control at mid-range through the loop filter's resistance, stepped after done
vctl CTL 0 pwl({control})
rctl CTL VCTRL 1k

* 40 MHz reference, 200 ps edges through 50 Ohm into a logic pin
vclk CLKS 0 pulse(0 {vdd} 0 200p 200p 12.3n 25n)
rclk CLKS CLK 50
cclk CLK 0 5f

* reset released after the ramp, calibration enabled at power-up, and the
* first trial code set by hand for a while after done
vrst RST 0 pwl(0 0 25n 0 25.2n {vdd})
ven EN 0 pwl(0 0 30n 0 30.2n {vdd})
vman MAN 0 pwl({manual})
vlo LO 0 0

xvco VDD 0 IREF VDD ISET0 ISET1 VCTRL B0 B1 B2 B3 TP TN DIV vco
cdiv DIV 0 5f

* logic: bridges with their delays set, since XSPICE's default is 1 ns
abridge_in [CLK RST EN DIV MAN MAN LO LO LO]
+ [clk_d rst_d en_d div_d man_d bi3_d bi2_d bi1_d bi0_d] threshold
.model threshold adc_bridge in_low={half} in_high={half} rise_delay=10p fall_delay=10p
acal [clk_d rst_d en_d div_d man_d bi3_d bi2_d bi1_d bi0_d]
+ [b3_d b2_d b1_d b0_d done_d busy_d c7_d c6_d c5_d c4_d c3_d c2_d c1_d c0_d window_d fault_d] calibration
.model calibration d_cosim simulation="ivlng" sim_args=["./vco_cal_cosim.vvp"] delay=10p
abridge_out [b3_d b2_d b1_d b0_d done_d busy_d c7_d c6_d c5_d c4_d c3_d c2_d c1_d c0_d window_d fault_d]
+ [BL3 BL2 BL1 BL0 DONE BUSY C7 C6 C5 C4 C3 C2 C1 C0 WINDOW FAULT] level
.model level dac_bridge out_low=0 out_high={vdd} out_undef={half} input_load=1f t_rise=100p t_fall=100p

* band code through the logic's output resistance
rb3 BL3 B3 2k
rb2 BL2 B2 2k
rb1 BL1 B1 2k
rb0 BL0 B0 2k

.control
* The XSPICE bridges and d_cosim make ngspice drop trtol to 1 for the whole
* circuit, which rejects many points and doubles the Newton iterations.
* xtrtol restores the default, which .option trtol can't do.
set xtrtol=7
set wr_singlescale
set wr_vecnames
save v(tp) v(tn) v(bl3) v(bl2) v(bl1) v(bl0) v(done) v(busy) v(window) v(fault)
+ v(c7) v(c6) v(c5) v(c4) v(c3) v(c2) v(c1) v(c0)
tran {step} {stop} {save}
wrdata cal.txt v(tp) v(tn) v(bl3) v(bl2) v(bl1) v(bl0) v(done) v(busy) v(window) v(fault) v(c7) v(c6) v(c5) v(c4) v(c3) v(c2) v(c1) v(c0)
rusage all
.endc
.end
"""

CAL_NAMES = ["v(tp)", "v(tn)", "v(bl3)", "v(bl2)", "v(bl1)", "v(bl0)", "v(done)", "v(busy)", "v(window)", "v(fault)",
             "v(c7)", "v(c6)", "v(c5)", "v(c4)", "v(c3)", "v(c2)", "v(c1)", "v(c0)"]


# d_cosim runs the logic over a step that ngspice has solved but not yet
# accepted. When the step is then cut, the Icarus shim reports a time reversal
# and holds the logic where it was until ngspice catches up, so the logic's
# events move by less than one step. We allow that and fail on anything longer.
REVERSAL = re.compile(r"Error: time reversal \(([-+.\deE]+)->([-+.\deE]+)\) in Icarus Shim VPI!")


def reversals(output, step_s):
    """Largest time reversal of the logic in a run's output, after taking those lines out."""
    gaps = [float(ahead) - float(target) for ahead, target in REVERSAL.findall(output)]
    if any(gap >= step_s for gap in gaps):
        raise RuntimeError(f"the logic ran {max(gaps) * 1e12:.1f} ps ahead of ngspice, a step is {step_s * 1e12:g} ps")
    return REVERSAL.sub("", output), max(gaps, default=0.0)


def run(folder, name, text, step_s=0.0):
    """One ngspice run in the bench's folder. Any error fails the bench, and so
    does a reversal of the logic unless step_s, the run's step, is given.

    ngspice's notes go to stderr, unbuffered, and would otherwise land in the
    middle of printed lines, so the two are kept apart.
    """
    (folder / f"{name}.sp").write_text(text)
    with open(folder / f"{name}.log", "w") as log, open(folder / f"{name}.err", "w") as notes:
        done = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, stdout=log, stderr=notes)
    output = (folder / f"{name}.log").read_text() + (folder / f"{name}.err").read_text()
    output, reversal = reversals(output, step_s)
    if done.returncode != 0 or "Error" in output or "Timestep too small" in output:
        lines = [line for line in output.splitlines() if "rror" in line or "too small" in line]
        raise RuntimeError(f"ngspice run {name} failed (exit {done.returncode}): {'; '.join(lines[:3])}")
    return reversal


def word(columns, names, index, vdd):
    """Unsigned value of logic levels at one sample, MSB first."""
    return sum(int(columns[name][index] > vdd / 2) << position for position, name in enumerate(reversed(names)))


def levels():
    """Each stepped control level with its start and end."""
    ends = LEVELS_S + np.cumsum(DWELLS_S)
    return [(control, float(end - dwell), float(end)) for control, dwell, end in zip(CONTROLS, DWELLS_S, ends)]


def steps():
    """Each stepped control level with the window it is read over, the end of the level."""
    return [(control, end - READ_S, end) for control, _, end in levels()]


def control_wave(edge_s=2e-9):
    """PWL points of the control: 0.6 V through calibration, then each level in turn."""
    points = [(0.0, 0.6)]
    for control, start, _ in levels():
        points += [(start, points[-1][1]), (start + edge_s, control)]
    return " ".join(f"{time * 1e9:.6g}n {level:g}" for time, level in points)


def manual_wave(vdd, edge_s=0.2e-9):
    """PWL points of the manual pin: high over the first code's read after done."""
    points = [(0.0, 0.0), (HOLD_S, 0.0), (HOLD_S + edge_s, vdd), (LEVELS_S, vdd), (LEVELS_S + edge_s, 0.0)]
    return " ".join(f"{time * 1e9:.6g}n {level:g}" for time, level in points)


def window_frequency(time, difference, start, stop):
    """Frequency over one count window. Both halves must agree, so a tank that stops fails."""
    centre = (start + stop) / 2
    halves = [measure.frequency(time, difference, start, centre), measure.frequency(time, difference, centre, stop)]
    whole = measure.frequency(time, difference, start, stop)
    if abs(halves[0] - halves[1]) > 1e-3 * whole:
        raise measure.MeasureError(f"the window at {start * 1e9:.0f} ns does not hold one steady frequency")
    return whole


def count_windows(columns, vdd):
    """Each whole count window in the saved run: [(start, stop, code)]."""
    time = columns["time"]
    band_names = ["v(bl3)", "v(bl2)", "v(bl1)", "v(bl0)"]
    opens = measure.crossings(time, columns["v(window)"], vdd / 2, rising=True)
    closes = measure.crossings(time, columns["v(window)"], vdd / 2, rising=False)
    windows = []
    for start in opens:
        later = closes[closes > start]
        if len(later):
            middle = int(np.searchsorted(time, (start + later[0]) / 2))
            windows.append((start, later[0], word(columns, band_names, middle, vdd)))
    return windows


def calibration(columns, vdd):
    """Band, done, count, the count-window check and f(0.6 V) from the calibration run."""
    time = columns["time"]
    band_names = ["v(bl3)", "v(bl2)", "v(bl1)", "v(bl0)"]
    count_names = [f"v(c{bit})" for bit in range(7, -1, -1)]
    done_edges = measure.crossings(time, columns["v(done)"], vdd / 2)
    if len(done_edges) == 0:
        return {"done": 0}
    settled = (time >= done_edges[0] + 20e-9) & ((time < HOLD_S) | (time > LEVELS_S + 2e-9))
    if np.count_nonzero(settled) < 10:
        raise measure.MeasureError("the calibration run ends too soon after done")
    if done_edges[0] + 60e-9 > HOLD_S:
        raise measure.MeasureError(f"done at {done_edges[0] * 1e9:.0f} ns leaves no time at 0.6 V before the steps")
    last = len(time) - 1
    bands = {word(columns, band_names, index, vdd) for index in np.nonzero(settled)[0]}
    band = word(columns, band_names, last, vdd)
    stable = len(bands) == 1 and columns["v(done)"][last] > vdd / 2 and columns["v(busy)"][last] < vdd / 2
    difference = columns["v(tp)"] - columns["v(tn)"]
    windows = count_windows(columns, vdd)
    if not windows:
        raise measure.MeasureError("no whole count window in the calibration run")
    count = word(columns, count_names, last, vdd)
    return {
        "done": int(stable),
        "fault": int(columns["v(fault)"][last] > vdd / 2),
        "band": band,
        "count": count,
        "count_error": measure.count_error(count, measure.frequency(time, difference, *windows[-1][:2])),
        "f_mid": measure.tank_frequency(time, difference, done_edges[0] + 20e-9, HOLD_S),
        "f_mid_simulated": measure.frequency(time, difference, done_edges[0] + 20e-9, HOLD_S),
    }


def first_code(columns, vdd):
    """Frequency of the first trial code in the first count window and by hand after done, as simulated."""
    time = columns["time"]
    difference = columns["v(tp)"] - columns["v(tn)"]
    windows = count_windows(columns, vdd)
    if not windows or windows[0][2] != FIRST_CODE or windows[0][0] > 1e-6:
        raise measure.MeasureError(f"the first saved count window is not code {FIRST_CODE} after power-up")
    start, stop = LEVELS_S - READ_S, LEVELS_S
    middle = int(np.searchsorted(time, (start + stop) / 2))
    code = word(columns, ["v(bl3)", "v(bl2)", "v(bl1)", "v(bl0)"], middle, vdd)
    if code != FIRST_CODE:
        raise measure.MeasureError(f"code {code} on the bank where the manual read wants {FIRST_CODE}")
    return measure.frequency(time, difference, *windows[0][:2]), measure.frequency(time, difference, start, stop)


def stepped(columns):
    """Frequency at each stepped control level of the calibration run."""
    difference = columns["v(tp)"] - columns["v(tn)"]
    return {control: measure.tank_frequency(columns["time"], difference, start, stop) for control, start, stop in steps()}


def search_step(columns, vdd):
    """Frequency step between the codes of the search's last two count windows.

    The bit 1 trial runs with bit 0 clear and the bit 0 trial with it set, on
    the same upper bits, and bit 1 is either kept or dropped in between. So the
    two windows always hold neighbouring codes, one of them the chosen band or
    next to it, and each window is 400 ns of one code at 0.6 V.
    """
    windows = count_windows(columns, vdd)
    if len(windows) < 2:
        raise measure.MeasureError(f"{len(windows)} whole count windows saved, two needed for the band step")
    (first_start, first_stop, first_code), (second_start, second_stop, second_code) = windows[-2:]
    if abs(first_code - second_code) != 1:
        raise measure.MeasureError(f"the last two windows ran codes {first_code} and {second_code}, not neighbours")
    difference = columns["v(tp)"] - columns["v(tn)"]
    first = window_frequency(columns["time"], difference, first_start, first_stop)
    second = window_frequency(columns["time"], difference, second_start, second_stop)
    first = measure.trapezoid_frequency(columns["time"], first_start, first_stop, first)
    second = measure.trapezoid_frequency(columns["time"], second_start, second_stop, second)
    return abs(first - second)


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    if not COSIM.exists():
        sys.exit(f"cal.py: {COSIM} is missing: run `make rtl`")
    link = folder / "vco_cal_cosim.vvp"
    link.unlink(missing_ok=True)
    link.symlink_to(COSIM)
    settings = {"header": os.environ["SIGNOFF_HEADER"], "netlist": os.environ["SIGNOFF_NETLIST"],
                "levels": UPPER_LEVELS.format(root=ROOT), "supply": SUPPLY.format(vdd=vdd, reference=measure.reference(ramp_s=20e-9)),
                "corner": os.environ.get("SIGNOFF_CORNER", "?"), "vdd": vdd, "half": vdd / 2, "solver": SOLVER}

    # A half-step run, for the record of the time-step error, sets SIGNOFF_STEP_PS
    step_ps = float(os.environ.get("SIGNOFF_STEP_PS", STEP_PS))

    # power-up with cal_en raised, then the first code and the chosen band across the control range
    deck = CAL_DECK.format(stop=f"{CAL_STOP_S * 1e9:g}n", save=f"{CAL_SAVE_S * 1e9:g}n", step=f"{step_ps:g}p",
                           control=control_wave(), manual=manual_wave(vdd), **settings)
    reversal = run(folder, "cal", deck, step_ps * 1e-12)
    columns = measure.read_wrdata(folder / "cal.txt", CAL_NAMES)
    result = calibration(columns, vdd)
    print(f"done = {result['done']}")
    if not result["done"]:
        return 0
    print(f"fault = {result['fault']}")
    band = result["band"]
    first_window, first_late = first_code(columns, vdd)
    tuning = {0.6: result["f_mid"], **stepped(columns)}
    step = search_step(columns, vdd)
    edges = measure.band_edges(tuning, step)
    kvco = measure.kvco(tuning)

    figures = {
        "band": band,
        "count": result["count"],
        "count_error": result["count_error"],
        "f_mid_ghz": tuning[0.6] / 1e9,
        "f_err_mhz": abs(tuning[0.6] - TARGET_HZ) / 1e6,
        "f_lo_ghz": edges["f_lo"] / 1e9,
        "f_hi_ghz": edges["f_hi"] / 1e9,
        "f_lo_landed_ghz": edges["f_lo_landed"] / 1e9,
        "f_hi_landed_ghz": edges["f_hi_landed"] / 1e9,
        "span_up_mhz": edges["upper_span"] / 1e6,
        "span_down_mhz": edges["lower_span"] / 1e6,
        "span_down_net_mhz": (edges["lower_span"] - step) / 1e6,
        "step_mhz": step / 1e6,
        "time_step_mhz": (result["f_mid"] - result["f_mid_simulated"]) / 1e6,
        "first_window_ghz": first_window / 1e9,
        "first_code_late_ghz": first_late / 1e9,
        "first_window_drift_mhz": abs(first_late - first_window) / 1e6,
        "monotonic": edges["monotonic"],
        "kvco_max_mhz_v": kvco[0] / 1e6,
        "kvco_min_mhz_v": kvco[1] / 1e6,
        "logic_ahead_ps": reversal * 1e12,
    }
    for control in sorted(tuning):
        figures[f"f_{int(round(control * 10)):02d}_ghz"] = tuning[control] / 1e9
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
