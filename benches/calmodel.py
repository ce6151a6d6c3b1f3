#!/usr/bin/env python3
"""calmodel bench: the tank model with the logic, from a characterisation at this corner."""

import math
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402
import tankmodel  # noqa: E402

COSIM = tankmodel.ROOT / "build/rtl/vco_cal_cosim.vvp"
TARGET_HZ = 2.44e9
TOLERANCE_HZ = 50e6
ENABLE_S = 30e-9
HOLD_S = 2.4e-6
STEP_CONTROLS = (0.2, 0.3, 0.4, 0.5, 0.6, 0.7, 0.8, 0.9, 1.0)
STEP_DWELL_S = 20e-9
STOP_S = HOLD_S + len(STEP_CONTROLS) * STEP_DWELL_S
SETTLE_AFTER_DONE_S = 20e-9
RESET_CODE_READ_S = (150e-9, 250e-9)

# Every tank frequency is read less the trapezoidal rule's error at the run's
# own steps. The logic still counts the simulated tank, which runs 0.2% slow
# at 10 ps, so a count near a threshold can land the next band. At 20 ps
# ngspice rejects a few points after the logic has moved on, and the Icarus
# shim stops on the time reversal.
STEP_PS = 10

# The model's tank swings about its own common mode, so the bridge compares
# TP alone with that level.
MODEL_DECK = """* calmodel: tank model with the logic, {corner}
.include {header}
{card}
ntank TP TN VCTRL B0 B1 B2 B3 tankmodel
xcoil TP TN 0 coil
vctl VCTRL 0 pwl({control})
ikick TP TN pulse(0 20u 1n 20p 20p 60p 1)

* 40 MHz reference, reset, enable
vclk CLKS 0 pulse(0 {vdd} 0 200p 200p 12.3n 25n)
rclk CLKS CLK 50
cclk CLK 0 5f
vrst RST 0 pwl(0 0 25n 0 25.2n {vdd})
ven EN 0 pwl(0 0 {enable} 0 {enable_end} {vdd})
vman MAN 0 0

* tank to the logic, divided by 8
abridge_tank [TP] [tank_d] tankbridge
.model tankbridge adc_bridge in_low={common} in_high={common} rise_delay=10p fall_delay=10p
adiv tank_d div_d divider
.model divider d_fdiv div_factor=8 high_cycles=4 i_count=0 rise_delay=20p fall_delay=20p

* logic, with every bridge delay set
abridge_in [CLK RST EN MAN MAN MAN MAN MAN]
+ [clk_d rst_d en_d man_d bi3_d bi2_d bi1_d bi0_d] threshold
.model threshold adc_bridge in_low={half} in_high={half} rise_delay=10p fall_delay=10p
acal [clk_d rst_d en_d div_d man_d bi3_d bi2_d bi1_d bi0_d]
+ [b3_d b2_d b1_d b0_d done_d busy_d c7_d c6_d c5_d c4_d c3_d c2_d c1_d c0_d window_d fault_d] calibration
.model calibration d_cosim simulation="ivlng" sim_args=["./vco_cal_cosim.vvp"] delay=10p
abridge_out [b3_d b2_d b1_d b0_d done_d busy_d window_d fault_d] [B3 B2 B1 B0 DONE BUSY WINDOW FAULT] level
.model level dac_bridge out_low=0 out_high={vdd} out_undef={half} input_load=1f t_rise=100p t_fall=100p

.control
* The XSPICE bridges and d_cosim make ngspice drop trtol to 1 for the whole
* circuit, which rejects points and adds Newton iterations. xtrtol restores
* the default, which .option trtol can't do.
set xtrtol=7
set wr_singlescale
set wr_vecnames
save v(tp) v(tn) v(b3) v(b2) v(b1) v(b0) v(done) v(en) v(window)
tran {step} {stop}
wrdata model.txt v(tp) v(tn) v(b3) v(b2) v(b1) v(b0) v(done) v(en) v(window)
.endc
.end
"""

NAMES = ["v(tp)", "v(tn)", "v(b3)", "v(b2)", "v(b1)", "v(b0)", "v(done)", "v(en)", "v(window)"]
BAND_NAMES = ["v(b3)", "v(b2)", "v(b1)", "v(b0)"]


def control_wave(edge_s=0.5e-9):
    """PWL points of the control: 0.6 V through calibration, then each step in turn."""
    points = [(0.0, 0.6)]
    for index, control in enumerate(STEP_CONTROLS):
        start = HOLD_S + index * STEP_DWELL_S
        points += [(start, points[-1][1]), (start + edge_s, control)]
    return " ".join(f"{time * 1e9:.6g}n {level:g}" for time, level in points)


def code_at(columns, index, vdd):
    """Band code on the model's pins at one sample, MSB first."""
    return sum(int(columns[name][index] > vdd / 2) << position for position, name in enumerate(reversed(BAND_NAMES)))


def settle(columns, vdd):
    """Calibration time and the calibrated band's figures.

    settle_us is the time from cal_en to done when the band then holds and its
    frequency at 0.6 V lies within 50 MHz of 2.44 GHz, and the whole run from
    cal_en otherwise, so that a calibration that misses never passes.
    """
    time = columns["time"]
    difference = columns["v(tp)"] - columns["v(tn)"]
    enables = measure.crossings(time, columns["v(en)"], vdd / 2)
    if len(enables) != 1:
        raise measure.MeasureError(f"cal_en rose {len(enables)} times, once expected")
    enable = enables[0]
    run_length = time[-1] - enable
    result = {"settle_us": run_length * 1e6, "done": 0}

    dones = measure.crossings(time, columns["v(done)"], vdd / 2)
    if len(dones) == 0 or dones[0] + SETTLE_AFTER_DONE_S + 10e-9 > HOLD_S:
        return result
    done = dones[0]
    after = np.nonzero((time >= done + SETTLE_AFTER_DONE_S) & (time <= HOLD_S))[0]
    codes = {code_at(columns, index, vdd) for index in after}
    if len(codes) != 1:
        return result
    band = codes.pop()
    calibrated = measure.tank_frequency(time, difference, done + SETTLE_AFTER_DONE_S, HOLD_S)
    result.update(done=1, band=band, f_cal_ghz=calibrated / 1e9, f_err_mhz=abs(calibrated - TARGET_HZ) / 1e6)
    if abs(calibrated - TARGET_HZ) <= TOLERANCE_HZ:
        result["settle_us"] = (done - enable) * 1e6
    return result


def before(columns, vdd):
    """Frequency at the reset code, while the search waits, and in the first window (code 8)."""
    time = columns["time"]
    difference = columns["v(tp)"] - columns["v(tn)"]
    reset = measure.tank_frequency(time, difference, *RESET_CODE_READ_S)
    opens = measure.crossings(time, columns["v(window)"], vdd / 2, rising=True)
    closes = measure.crossings(time, columns["v(window)"], vdd / 2, rising=False)
    if len(opens) == 0 or len(closes) == 0 or closes[0] < opens[0]:
        raise measure.MeasureError("no whole first count window")
    first = measure.tank_frequency(time, difference, opens[0], closes[0])
    middle = int(np.searchsorted(time, (opens[0] + closes[0]) / 2))
    return {"f_reset_ghz": reset / 1e9, "reset_code": code_at(columns, int(np.searchsorted(time, RESET_CODE_READ_S[0])), vdd),
            "f_first_ghz": first / 1e9, "first_code": code_at(columns, middle, vdd)}


def tuning(columns):
    """Frequency at each control step after calibration, from the last half of its dwell."""
    time = columns["time"]
    difference = columns["v(tp)"] - columns["v(tn)"]
    found = {}
    for index, control in enumerate(STEP_CONTROLS):
        end = HOLD_S + (index + 1) * STEP_DWELL_S
        found[control] = measure.tank_frequency(time, difference, end - STEP_DWELL_S / 2, end)
    return found


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    for needed in (COSIM, tankmodel.OSDI):
        if not needed.exists():
            sys.exit(f"calmodel.py: {needed} is missing: run `make`")
    link = folder / "vco_cal_cosim.vvp"
    link.unlink(missing_ok=True)
    link.symlink_to(COSIM)
    settings = {"header": os.environ["SIGNOFF_HEADER"], "netlist": os.environ["SIGNOFF_NETLIST"],
                "blocks": tankmodel.BLOCKS.format(root=tankmodel.ROOT, vdd=vdd, reference=measure.reference()),
                "corner": os.environ.get("SIGNOFF_CORNER", "?"), "vdd": vdd}

    # a half-step run, for the record of the time-step error, sets SIGNOFF_STEP_PS
    step = f"{float(os.environ.get('SIGNOFF_STEP_PS', STEP_PS)):g}p"

    values, report = tankmodel.characterise(folder, settings)
    (folder / "tankmodel.card").write_text(tankmodel.model_card(values) + "\n")

    tankmodel.run(folder, "model", MODEL_DECK.format(
        card=tankmodel.model_card(values), control=control_wave(), common=f"{values['v_cm']:.6g}",
        enable=f"{ENABLE_S * 1e9:g}n", enable_end=f"{ENABLE_S * 1e9 + 0.2:g}n", step=step, stop=f"{STOP_S * 1e9:g}n",
        half=vdd / 2, **{key: settings[key] for key in ("header", "corner", "vdd")}))
    columns = measure.read_wrdata(folder / "model.txt", NAMES)

    figures = settle(columns, vdd)
    figures.update(before(columns, vdd))
    if figures["done"]:
        curve = tuning(columns)
        gains = measure.kvco(curve)
        figures.update({f"f_{int(round(control * 10)):02d}_ghz": hz / 1e9 for control, hz in curve.items()})
        figures.update(kvco_max_mhz_v=gains[0] / 1e6, kvco_min_mhz_v=gains[1] / 1e6)
    figures.update(model_amplitude_v=report["amplitude"], tail_ma=report["i_tail_measured"] * 1e3,
                   limit_ma=values["i_tail"] * 1e3)
    for name, value in figures.items():
        if isinstance(value, float) and not math.isfinite(value):
            raise measure.MeasureError(f"{name} is not finite")
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
