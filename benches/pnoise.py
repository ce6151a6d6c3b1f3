#!/usr/bin/env python3
"""pnoise bench: Leeson estimate of phase noise at 1 MHz offset."""

import math
import os
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import cal  # noqa: E402
import measure  # noqa: E402

BOLTZMANN = 1.380649e-23
OFFSET_HZ = 1e6
BAND = 8

NOISE_DECK = """* pnoise: short-circuit noise of the core, {corner}
.include {header}
.include {netlist}
{levels}
vsup VDD 0 {vdd}
{reference}
vctl CTL 0 dc 0.6 ac 1
rctl CTL VCTRL 1k
{bits}
xtail IREF VDD ISET0 ISET1 VS IBN VBP VBV VDDT VDD 0 vco_tail
rbn IBN 0 3k
xtank TP TN VS VBP VBV VCTRL B0 B1 B2 B3 VDDT 0 vco_tank
xrest TP TN VDD VDD 0 vco_rest
rshort TP TN 1 noisy=0
.control
noise v(tp,tn) vctl dec 10 1k 3g 1
setplot noise1
wrdata core_noise.txt onoise_spectrum
wrdata bias_noise.txt {bias_noise}
.endc
.end
"""

# The tank's common mode drops about 0.1 V as it starts, and the varactor
# gates take some 100 ns to recover from it, so the carrier is read only
# after that. By 220 ns it lies within 0.3 MHz of its reading at 300 ns.
# The reading is corrected for the trapezoidal rule, 1.8% at 30 ps.
CARRIER_DECK = """* pnoise: band {band} at 0.6 V, {corner}
.include {header}
.include {netlist}
{levels}
{solver}
vsup SUP 0 {vdd}
rsup SUP VDD 0.2
{reference}
vctl CTL 0 0.6
rctl CTL VCTRL 1k
{bits}
xvco VDD 0 IREF VDD ISET0 ISET1 VCTRL B0 B1 B2 B3 TP TN DIV vco
cdiv DIV 0 5f
ikick TP TN pulse(0 20u 1n 20p 20p 60p 1)

.control
set wr_singlescale
set wr_vecnames
save v(tp) v(tn)
tran {step} {stop} {save}
wrdata carrier.txt v(tp) v(tn)
.endc
.end
"""
CARRIER_WINDOW_S = (220e-9, 250e-9)
STEP_PS = 30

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


def bits(band, vdd):
    """Band code through the driver resistance."""
    return "\n".join(f"vb{bit} BD{bit} 0 {vdd if band >> bit & 1 else 0}\nrb{bit} BD{bit} B{bit} 2k" for bit in range(4))


def spectrum(path):
    """Frequency and noise density columns of the .noise output."""
    rows = [line.split() for line in Path(path).read_text().splitlines()[1:] if line.strip()]
    try:
        return [(float(row[0]), float(row[1])) for row in rows]
    except (ValueError, IndexError):
        raise measure.MeasureError(f"{path} is not a noise spectrum") from None


def gate_bias_resistors(netlist):
    """Instance names of the core's PMOS gate-bias resistors in the extracted vco_tank."""
    found, inside = [], False
    for line in netlist.splitlines():
        words = line.split()
        if words[:2] == [".subckt", "vco_tank"]:
            inside = True
        elif words[:1] == [".ends"]:
            inside = False
        elif inside and "rppd" in words and words[0][0] in "xX":
            nodes = {word.lower() for word in words[1:3]}
            if "vbp" in nodes and nodes & {"xcore_gp1", "xcore_gp2"}:
                found.append(words[0].lower())
    if len(found) != 2:
        raise measure.MeasureError(f"{len(found)} gate-bias resistors of the core found in vco_tank, not 2")
    return found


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


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    temperature_k = float(os.environ["SIGNOFF_TEMP"]) + 273.15
    settings = {"header": os.environ["SIGNOFF_HEADER"], "netlist": os.environ["SIGNOFF_NETLIST"],
                "levels": cal.UPPER_LEVELS.format(root=cal.ROOT), "corner": os.environ.get("SIGNOFF_CORNER", "?"),
                "vdd": vdd, "solver": cal.SOLVER, "reference": measure.reference()}

    # a half-step run, for the record of the time-step error, sets SIGNOFF_STEP_PS
    step = float(os.environ.get("SIGNOFF_STEP_PS", STEP_PS))
    cal.run(folder, "carrier", CARRIER_DECK.format(
        band=BAND, bits=bits(BAND, vdd), step=f"{step:g}p", stop=f"{CARRIER_WINDOW_S[1] * 1e9:g}n",
        save=f"{CARRIER_WINDOW_S[0] * 1e9 - 10:g}n", **settings))
    columns = measure.read_wrdata(folder / "carrier.txt", ["v(tp)", "v(tn)"])
    time, difference = columns["time"], columns["v(tp)"] - columns["v(tn)"]
    carrier = measure.tank_frequency(time, difference, *CARRIER_WINDOW_S)
    amplitude = measure.amplitude(time, difference, *CARRIER_WINDOW_S)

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
    # The gate-bias resistors' white noise reaches the tank through the PMOS
    # gm below the coupling corner, so at the offsets of use it sits under the
    # 1/f line, and we print its share there.
    resistors = gate_bias_resistors(Path(os.environ["SIGNOFF_NETLIST"]).read_text())
    bias_noise = " ".join(f"onoise_n.xtank.{name}.nr1" for name in resistors)
    cal.run(folder, "noise", NOISE_DECK.format(bits=bits(BAND, vdd), bias_noise=bias_noise, **settings))
    points = spectrum(folder / "core_noise.txt")
    bias = density_at(folder / "bias_noise.txt", OFFSET_HZ)
    total = density_at(folder / "core_noise.txt", OFFSET_HZ)
    white = min(points, key=lambda point: abs(math.log(point[0] / carrier)))[1]
    tank = math.sqrt(4 * BOLTZMANN * temperature_k / loss_ohm)
    noise_factor = 1 + white ** 2 / tank ** 2
    corner = flicker_corner(points, white)
    power = amplitude ** 2 / (2 * loss_ohm)

    figures = {
        "l1m_dbc": leeson(noise_factor, power, carrier, quality, corner, OFFSET_HZ, temperature_k),
        "noise_factor": noise_factor,
        "flicker_corner_khz": corner / 1e3,
        "gate_bias_share_pct": 100 * bias ** 2 / total ** 2,
        "gate_bias_to_white": bias / white,
        "coil_q": quality,
        "carrier_ghz": carrier / 1e9,
        "vpk": amplitude,
    }
    for name, value in figures.items():
        print(f"{name} = {value:.5g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
