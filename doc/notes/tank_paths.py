#!/usr/bin/env python3
"""The tank's gate-bias resistors as low-frequency paths to the phase noise at 1 MHz."""

import argparse
import math
import re
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "benches"))
import measure  # noqa: E402

BOLTZMANN = 1.380649e-23
OFFSET_HZ = 1e6
STEP_V = 5e-3
WINDOW_S = (220e-9, 300e-9)
GATES = {"vbp": ("xcore_gp1", "xcore_gp2"), "vbv": ("xvar_gv1", "xvar_gv2")}

COMMON = """.include {run}/header.spice
.include {run}/cells.spice
.include {root}/spice/presc.spice
vsup SUP 0 {vdd}
rsup SUP VDD 0.2
{reference}
{bits}
"""

# A source in series between vco_tail's output and the tank's pin moves one
# bias alone, as a step on that pin of the whole circuit would.
CARRIER_DECK = """* tank paths: band {band} at {control} V, VBP {vbp:+g} V, VBV {vbv:+g} V
{common}
.option klu
vctl CTL 0 {control}
rctl CTL VCTRL 1k
xtail IREF VDD ISET0 ISET1 VS IBN VBPT VBVT VDDT VDD 0 vco_tail
vbp VBP VBPT dc {vbp}
vbv VBV VBVT dc {vbv}
xtank TP TN VS VBP VBV VCTRL B0 B1 B2 B3 VDDT 0 vco_tank
xrest TP TN VDD VDD 0 vco_rest
xcoil TP TN 0 coil
xpresc TP TN DIV IBN VDD VDD 0 presc
cdiv DIV 0 5f
ikick TP TN pulse(0 20u 1n 20p 20p 60p 1)
.control
set wr_singlescale
set wr_vecnames
save v(tp) v(tn)
tran {step} {stop} {save}
wrdata {name}.txt v(tp) v(tn)
.endc
.end
"""

NOISE_DECK = """* tank paths: noise at {gate}, band {band} at {control} V
{common}
vctl CTL 0 dc {control} ac 1
rctl CTL VCTRL 1k
xtail IREF VDD ISET0 ISET1 VS IBN VBP VBV VDDT VDD 0 vco_tail
rbn IBN 0 3k
xtank TP TN VS VBP VBV VCTRL B0 B1 B2 B3 VDDT 0 vco_tank
xrest TP TN VDD VDD 0 vco_rest
xcoil TP TN 0 coil
.control
noise v(xtank.{gate}) vctl dec 10 100k 10meg 1
setplot noise1
print frequency[10] onoise_n.xtank.{resistor}.nr1[10] onoise_spectrum[10]
.endc
.end
"""


def bits(band, vdd):
    return "\n".join(f"vb{bit} BD{bit} 0 {vdd if band >> bit & 1 else 0}\nrb{bit} BD{bit} B{bit} 2k" for bit in range(4))


def gate_resistors(cells):
    """The extracted rppd on each gate node of vco_tank."""
    found, inside = {}, False
    for line in Path(cells).read_text().splitlines():
        words = line.split()
        if words[:2] == [".subckt", "vco_tank"]:
            inside = True
        elif words[:1] == [".ends"]:
            inside = False
        elif inside and "rppd" in words and words[0][0] in "xX":
            for gate in sum(GATES.values(), ()):
                if gate in (word.lower() for word in words[1:3]):
                    found.setdefault(gate, []).append(words[0].lower())
    if sorted(found) != sorted(sum(GATES.values(), ())) or any(len(names) != 1 for names in found.values()):
        raise SystemExit(f"expected one gate resistor on each of {sum(GATES.values(), ())}, found {found}")
    return {gate: names[0] for gate, names in found.items()}


def ngspice(folder, name, text):
    (folder / f"{name}.sp").write_text(text)
    with open(folder / f"{name}.log", "w") as log:
        done = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    output = (folder / f"{name}.log").read_text()
    if done.returncode or "rror" in output or "too small" in output:
        raise SystemExit(f"ngspice run {name} failed, see {folder / name}.log")
    return output


def printed(output, name):
    values = re.findall(rf"(?m)^{re.escape(name)}\[10\]\s*=\s*(\S+)", output)
    if len(values) != 1:
        raise SystemExit(f"{name} was not printed once")
    return float(values[0])


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", type=Path, help="a pnoise or amp run folder of signoff sim, with header.spice and cells.spice")
    parser.add_argument("out", type=Path)
    parser.add_argument("--band", type=int, default=8)
    parser.add_argument("--control", type=float, default=0.6)
    parser.add_argument("--vdd", type=float, default=1.2)
    parser.add_argument("--step", default="10p")
    parser.add_argument("--jobs", type=int, default=3)
    args = parser.parse_args()
    run, out = args.run.resolve(), args.out.resolve()
    out.mkdir(parents=True, exist_ok=True)
    init = run.parents[2] / "spice/.spiceinit"
    if not init.is_file():
        raise SystemExit(f"no {init}: give a run folder of signoff sim")
    shutil.copy(init, out / ".spiceinit")
    temperature_k = float(re.search(r"(?m)^\.temp (\S+)", (run / "header.spice").read_text()).group(1)) + 273.15
    common = COMMON.format(run=run, root=ROOT, vdd=args.vdd, reference=measure.reference(), bits=bits(args.band, args.vdd))
    settings = {"band": args.band, "control": args.control, "common": common}

    # carrier with each bias stepped both ways
    cases = {"zero": (0, 0), "vbp_up": (STEP_V, 0), "vbp_down": (-STEP_V, 0), "vbv_up": (0, STEP_V), "vbv_down": (0, -STEP_V)}

    def carrier(name):
        vbp, vbv = cases[name]
        ngspice(out, name, CARRIER_DECK.format(name=name, vbp=vbp, vbv=vbv, step=args.step, stop=f"{WINDOW_S[1] * 1e9:g}n",
                                               save=f"{WINDOW_S[0] * 1e9 - 10:g}n", **settings))
        columns = measure.read_wrdata(out / f"{name}.txt", ["v(tp)", "v(tn)"])
        difference = columns["v(tp)"] - columns["v(tn)"]
        return (measure.tank_frequency(columns["time"], difference, *WINDOW_S),
                measure.amplitude(columns["time"], difference, *WINDOW_S))

    # each gate's own resistor at that gate, from .noise at the operating point
    resistors = gate_resistors(run / "cells.spice")

    def noise(gate):
        output = ngspice(out, f"noise_{gate}", NOISE_DECK.format(gate=gate, resistor=resistors[gate], **settings))
        if abs(printed(output, "frequency") / OFFSET_HZ - 1) > 1e-6:
            raise SystemExit(f"noise run at {gate} did not reach {OFFSET_HZ:g} Hz")
        return printed(output, f"onoise_n.xtank.{resistors[gate]}.nr1"), printed(output, "onoise_spectrum")

    with ThreadPoolExecutor(args.jobs) as pool:
        carriers = dict(zip(cases, pool.map(carrier, cases)))
        densities = dict(zip(resistors, pool.map(noise, resistors)))

    frequency, amplitude = carriers["zero"]
    print(f"carrier_ghz = {frequency / 1e9:.5f}")
    print(f"vpk = {amplitude:.4f}")
    for node, gates in GATES.items():
        up, down = carriers[f"{node}_up"][0], carriers[f"{node}_down"][0]
        sensitivity = (up - down) / (2 * STEP_V)
        print(f"k_{node}_mhz_per_v = {sensitivity / 1e6:.1f}")
        print(f"  steps: {(up - frequency) / 1e6:+.4f} and {(down - frequency) / 1e6:+.4f} MHz")
        for gate in gates:
            own, total = densities[gate]
            print(f"  {gate}: {own * 1e9:.3f} nV/rtHz from its resistor (4kTR with R {own ** 2 / (4 * BOLTZMANN * temperature_k):.0f} Ohm), "
                  f"{total * 1e9:.3f} nV/rtHz from every source")
        # each gate moves f by half the common step
        level = (sensitivity / 2) ** 2 * sum(densities[gate][0] ** 2 for gate in gates) / (2 * OFFSET_HZ ** 2)
        print(f"l1m_{node}_gate_resistors_dbc = {10 * math.log10(level):.2f}")


if __name__ == "__main__":
    main()
