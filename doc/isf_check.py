#!/usr/bin/env python3
"""Impulse sensitivity check of the core's white phase-noise term, on the schematic tank.

Usage: python3 doc/isf_check.py RUN_FOLDER WORK_FOLDER

RUN_FOLDER is a pnoise run folder of signoff at tt (its header.spice gives the
models and corner), and the run's spice/.spiceinit the simulator's set-up.
"""

import math
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import measure  # noqa: E402
import pnoise  # noqa: E402

BOLTZMANN = 1.380649e-23
BAND = 8
PHASES = 32
CHARGE_C = 20e-15
PULSE_S = (2e-12, 10e-12)
FIRST_S = 300e-9
SPACING_S = 20e-9
BEFORE_S = (-9e-9, -0.5e-9)
AFTER_S = (6e-9, 14e-9)
STEP_S = 10e-12
OFFSET_HZ = 1e6
PERIOD_GUESS_S = 1 / 2.49e9

# the coupling caps' share of their gate node's capacitance at the carrier
VARACTOR_COUPLING = 5.4 / (5.4 + 0.67)
PMOS_COUPLING = 0.57 / (0.57 + 0.109)

CELLS = ["vco_tank", "vco_core", "vco_var", "vco_bank", "vco_tail", "vco_rest", "presc_cml2", "presc_c2c",
         "presc_tspc2", "presc", "vco"]
NODES = {"vs": "xvco.vs", "gp1": "xvco.xtank.xcore.gp1", "gp2": "xvco.xtank.xcore.gp2",
         "gv1": "xvco.xtank.xvar.gv1", "gv2": "xvco.xtank.xvar.gv2", "vbv": "xvco.vbv", "vbp": "xvco.vbp"}

TRANSIENT = """* isf: charge injected across the tank at {phases} phases, band {band} at 0.6 V
.include {header}
{cells}
.option klu
vsup VDD 0 1.2
{reference}
vctl VCTRL 0 0.6
{bits}
xvco VDD 0 IREF VDD ISET0 ISET1 VCTRL B0 B1 B2 B3 TP TN DIV vco
cdiv DIV 0 5f
ikick TP TN pulse(0 20u 1n 20p 20p 60p 1)
iinj TN TP pwl({pulses})

.control
set wr_singlescale
set wr_vecnames
save v(tp) v(tn) {saves}
tran {step} {stop} 200n
wrdata isf.txt v(tp) v(tn) {saves}
.endc
.end
"""

# Every node that sets a core or varactor device's bias over the cycle is held
# at its value at one phase. The noise current into each held node is the
# device's quasi-static noise there, and the gate nodes' share reaches the
# tank through the coupling caps.
QUASI_STATIC = """* isf: quasi-static noise of the tank's devices over one cycle
.include {header}
{cells}
vdd VDD 0 1.2
vctl VCTRL 0 0.6
{bits}
xtank TP TN VS VBP VBV VCTRL B0 B1 B2 B3 VDD 0 vco_tank
vtp TP 0 0
vtn TN 0 0
vvs VS 0 0
vbp VBP 0 0
vbv VBV 0 0
vgp1 xtank.xcore.gp1 0 0
vgp2 xtank.xcore.gp2 0 0
vgv1 xtank.xvar.gv1 0 0
vgv2 xtank.xvar.gv2 0 0
vin IN 0 dc 0 ac 1
rin IN 0 1k noisy=0
bout OUT 0 v=(i(vtp)-i(vtn)+{kv}*(i(vgv1)-i(vgv2))+{kp}*(i(vgp2)-i(vgp1)))/2

.control
{points}
.endc
.end
"""

POINT = """alter vtp dc={tp}
alter vtn dc={tn}
alter vvs dc={vs}
alter vbp dc={vbp}
alter vbv dc={vbv}
alter vgp1 dc={gp1}
alter vgp2 dc={gp2}
alter vgv1 dc={gv1}
alter vgv2 dc={gv2}
noise v(out) vin lin 1 {frequency} {frequency}
print onoise_spectrum"""



def bits(band):
    return "\n".join(f"vb{bit} B{bit} 0 {1.2 if band >> bit & 1 else 0}" for bit in range(4))


def spice(folder, name, text):
    (folder / f"{name}.sp").write_text(text)
    result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, capture_output=True, text=True)
    (folder / f"{name}.log").write_text(result.stdout + result.stderr)
    if result.returncode or re.search(r"(?im)^\s*error", result.stdout + result.stderr):
        raise SystemExit(f"{name}: ngspice failed, see {folder / name}.log")
    return result.stdout


def injection_times():
    return [FIRST_S + k * (SPACING_S + PERIOD_GUESS_S / PHASES) for k in range(PHASES)]


def pulses():
    rise, width = PULSE_S
    current = CHARGE_C / (width + rise)
    points = ["0 0"]
    for start in injection_times():
        points += [f"{start:.6e} 0", f"{start + rise:.6e} {current:.6e}", f"{start + rise + width:.6e} {current:.6e}",
                   f"{start + 2 * rise + width:.6e} 0"]
    return " ".join(points)


def phase_step(edges, start, period_hint):
    """Time shift of the crossings after start, from one fit of both windows with a drift term.

    Returns the shift, the period and the phase of start in the cycle (0 at a rising crossing).
    """
    before = edges[(edges > start + BEFORE_S[0]) & (edges < start + BEFORE_S[1])]
    after = edges[(edges > start + AFTER_S[0]) & (edges < start + AFTER_S[1])]
    if len(before) < 10 or len(after) < 10:
        raise measure.MeasureError(f"too few crossings around {start:g} s")
    times = np.concatenate([before, after])
    count = np.round((times - before[0]) / period_hint)
    late = np.concatenate([np.zeros(len(before)), np.ones(len(after))])
    design = np.column_stack([np.ones_like(count), count, count ** 2, late])
    solution, *_ = np.linalg.lstsq(design, times, rcond=None)
    shift, period = solution[3], solution[1]
    return shift, period, ((start - before[-1]) / period) % 1.0


def main():
    run, work = Path(sys.argv[1]), Path(sys.argv[2])
    header = next(run.glob("spec/pnoise/tt*/header.spice"))
    work.mkdir(parents=True, exist_ok=True)
    shutil.copy(run / "spice" / ".spiceinit", work / ".spiceinit")
    cells = "\n".join(f".include {ROOT}/spice/{cell}.spice" for cell in CELLS)
    saves = " ".join(f"v({node})" for node in NODES.values())

    stop = injection_times()[-1] + AFTER_S[1] + 1e-9
    spice(work, "isf", TRANSIENT.format(header=header, cells=cells, reference=measure.reference(environment={}),
                                        bits=bits(BAND), pulses=pulses(), saves=saves, step=f"{STEP_S * 1e12:g}p",
                                        stop=f"{stop * 1e9:g}n", phases=PHASES, band=BAND))
    columns = measure.read_wrdata(work / "isf.txt", ["v(tp)", "v(tn)", *[f"v({node})" for node in NODES.values()]])
    time, difference = columns["time"], columns["v(tp)"] - columns["v(tn)"]
    edges = measure.crossings(time, difference)
    window = (FIRST_S - 30e-9, FIRST_S - 1e-9)
    carrier = measure.tank_frequency(time, difference, *window)
    amplitude = measure.amplitude(time, difference, *window)

    # phase step at each injection, in radians per coulomb
    rows = []
    for start in injection_times():
        shift, period, phase = phase_step(edges, start, 1 / carrier)
        rows.append((phase, -2 * math.pi * shift / period / CHARGE_C))
    rows.sort()
    phases = np.array([row[0] for row in rows])
    gain = np.array([row[1] for row in rows])

    # quasi-static noise at the same phases of the last steady cycle before the first injection
    last = edges[edges < FIRST_S - 1e-9][-1]
    period = 1 / carrier
    points, samples = [], []
    for index, phase in enumerate(phases):
        at = last - period + phase * period
        values = {name: float(np.interp(at, time, columns[f"v({node})"])) for name, node in NODES.items()}
        values["tp"] = float(np.interp(at, time, columns["v(tp)"]))
        values["tn"] = float(np.interp(at, time, columns["v(tn)"]))
        samples.append(values)
        points.append(POINT.format(frequency=carrier, **values))
    log = spice(work, "quasi", QUASI_STATIC.format(header=header, cells=cells, bits=bits(BAND),
                                                    kv=VARACTOR_COUPLING, kp=PMOS_COUPLING,
                                                    points="\n".join(points)))
    densities = np.array([float(value) for value in re.findall(r"(?m)^onoise_spectrum\s*=\s*(\S+)", log)])
    if len(densities) != len(phases):
        raise SystemExit(f"{len(densities)} noise densities printed for {len(phases)} phases")

    log = spice(work, "coil", pnoise.COIL_DECK.format(header=header, frequency=carrier))
    found = dict(re.findall(r"(?m)^(real|imag)\S*\s*=\s*(\S+)", log))
    conductance, susceptance = float(found["real"]), float(found["imag"])
    capacitance = -susceptance / (2 * math.pi * carrier)
    charge = capacitance * amplitude
    temperature = 300.15
    coil_density = 4 * BOLTZMANN * temperature * conductance

    omega = 2 * math.pi * OFFSET_HZ
    cyclic = float(np.mean(gain ** 2 * densities ** 2)) + float(np.mean(gain ** 2)) * coil_density
    isf_dbc = 10 * math.log10(cyclic / (2 * omega ** 2))
    stationary = float(np.mean(gain ** 2)) * (float(np.mean(densities ** 2)) + coil_density)
    stationary_dbc = 10 * math.log10(stationary / (2 * omega ** 2))
    noise_factor = 1 + float(np.mean(densities ** 2)) / coil_density
    power = amplitude ** 2 * conductance / 2
    quality = -susceptance / conductance
    leeson_dbc = 10 * math.log10(2 * noise_factor * BOLTZMANN * temperature / power
                                 * (carrier / (2 * quality * OFFSET_HZ)) ** 2)
    gamma = gain * charge

    with open(work / "isf_table.txt", "w") as table:
        table.write("phase gamma device_density_a2_hz\n")
        for phase, value, density in zip(phases, gamma, densities):
            table.write(f"{phase:.4f} {value:.5f} {density ** 2:.4e}\n")
    figures = {"carrier_ghz": carrier / 1e9, "vpk": amplitude, "qmax_pc": charge * 1e12,
               "gamma_rms": float(np.sqrt(np.mean(gamma ** 2))), "gamma_dc": float(np.mean(gamma)),
               "gamma_eff_rms": float(np.sqrt(np.mean(gamma ** 2 * densities ** 2) / np.mean(densities ** 2))),
               "device_density_pa": 1e12 * math.sqrt(float(np.mean(densities ** 2))),
               "coil_density_pa": 1e12 * math.sqrt(coil_density), "noise_factor": noise_factor,
               "isf_dbc": isf_dbc, "isf_stationary_dbc": stationary_dbc, "leeson_white_dbc": leeson_dbc}
    for name, value in figures.items():
        print(f"{name} = {value:.5g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
