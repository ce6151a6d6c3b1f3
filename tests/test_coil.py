import importlib.util
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "coil" / "coil.py"
GEOMETRY = ROOT / "coil" / "spiral.toml"
NETLIST = ROOT / "coil" / "coil.spice"
CASES = ROOT / "tests" / "cases"

spec = importlib.util.spec_from_file_location("coil_model", SCRIPT)
coil = importlib.util.module_from_spec(spec)
spec.loader.exec_module(coil)


@pytest.fixture(scope="module")
def model():
    geometry = coil.load_geometry(GEOMETRY)
    values, network, figures = coil.coil_model(geometry)
    return geometry, values, network, figures


def run_script(*args):
    return subprocess.run([sys.executable, str(SCRIPT), *map(str, args)],
                          capture_output=True, text=True)


# Hand-worked formula values

def test_segment_self_inductance():
    # l = 100 um, w = 10 um, t = 2 um:
    # 2e-7 H/m * 100e-6 m * (ln(200/12) + 0.5 + 12/300) = 2e-11 * 3.35341 = 67.07 pH
    assert coil.self_inductance(100e-6, 10e-6, 2e-6) == pytest.approx(67.07e-12, rel=1e-3)
    # l = 250 um in the coil's own section, w = 16 um, t = 3 um:
    # 2e-7 * 250e-6 * (ln(500/19) + 0.5 + 19/750) = 5e-11 * 3.79550 = 189.78 pH
    assert coil.self_inductance(250e-6, 16e-6, 3e-6) == pytest.approx(189.78e-12, rel=1e-3)


def test_parallel_filament_mutual():
    # l = 100 um, d = 12 um:
    # 2e-7 * 100e-6 * (asinh(100/12) - sqrt(1 + 0.12^2) + 0.12)
    # = 2e-11 * (2.81699 - 1.00717 + 0.12) = 38.60 pH
    assert coil.filament_mutual(0, 100e-6, 0, 100e-6, 12e-6) == pytest.approx(38.60e-12, rel=1e-3)
    # two 100 um filaments end to end on one line: 1e-7 * 2 * 100e-6 * ln 2 = 13.86 pH
    assert coil.filament_mutual(0, 100e-6, 100e-6, 200e-6, 0.0) == pytest.approx(
        13.86e-12, rel=1e-3)


def test_mutual_sign_follows_current():
    forward = coil.Segment((0.0, 0.0), (100e-6, 0.0), 0, 0)
    along = coil.Segment((0.0, 12e-6), (100e-6, 12e-6), 0, 0)
    against = coil.Segment((100e-6, 12e-6), (0.0, 12e-6), 0, 0)
    across = coil.Segment((0.0, 12e-6), (0.0, 112e-6), 0, 0)
    assert coil.segment_mutual(forward, along) == pytest.approx(38.60e-12, rel=1e-3)
    assert coil.segment_mutual(forward, against) == pytest.approx(-38.60e-12, rel=1e-3)
    assert coil.segment_mutual(forward, across) == 0.0


def test_skin_share_of_temperature_coefficient():
    # TopMetal2 at 2.44 GHz: rho = 11 mOhm/sq * 3 um = 3.3e-8 Ohm m,
    # delta = sqrt(3.3e-8 / (pi * 2.44e9 * 4 pi e-7)) = 1.851 um, x = 3 / 1.851 = 1.621,
    # x e^-x / (1 - e^-x) = 0.3205 / 0.8023 = 0.3995, share = 1 - 0.6005 / 2 = 0.6998,
    # tc1 = 3.53e-3 * 0.6998 = 2.470e-3
    assert coil.skin_tc1(11e-3, 3e-6, 2.44e9) == pytest.approx(2.470e-3, rel=2e-3)
    # a strip far thinner than the skin depth keeps the whole coefficient,
    # one far thicker keeps half of it
    assert coil.skin_tc1(11e-3, 3e-6, 1e3) == pytest.approx(3.53e-3, rel=1e-3)
    assert coil.skin_tc1(11e-3 / 100, 300e-6, 2.44e9) == pytest.approx(3.53e-3 / 2, rel=0.02)


def test_series_resistance_over_temperature(model):
    _, values, _, _ = model
    # Rs of a half: TopMetal2 turns 1.9001 Ohm at tc1 2.470e-3, TopMetal1 strips
    # 0.0774 Ohm at 2.772e-3 and TopVia2 arrays 0.0344 Ohm at 3.53e-3, 2.0119 Ohm
    # in all at (4.693 + 0.2146 + 0.1214)e-3 / 2.0119 = 2.500e-3/K
    assert values["rs"] == pytest.approx(2.0119, rel=1e-3)
    assert values["rs_tc1"] == pytest.approx(2.500e-3, rel=2e-3)
    # 2.0119 (1 - 2.5e-3 * 67) = 1.6749, 2.0119 (1 + 2.5e-3 * 58) = 2.3036
    for temperature, expected in ((-40, 1.6749), (27, 2.0119), (85, 2.3036)):
        rs = coil.at_temperature(values["rs"], values["rs_tc1"], temperature)
        assert rs == pytest.approx(expected, rel=1e-3)


def test_q_falls_when_hot(model):
    _, _, _, figures = model
    # Metal Q 13.12 at 27 C falls by 1.145 to 11.46 at 85 C. The substrate's share
    # of 1/Q stays 1/10 - 1/13.12 = 0.02378, so 1/Q = 0.08726 + 0.02378, Q = 9.01.
    assert figures["metal_q"] == pytest.approx(13.12, rel=2e-3)
    assert figures["q_hot"] == pytest.approx(9.01, rel=0.01)
    assert figures["q_hot"] < figures["q"]


# Model

def test_low_frequency_q(model):
    _, values, network, figures = model
    frequency = 20e6
    expected = 2 * math.pi * frequency * figures["ldiff"] / (2 * values["rs"])
    assert coil.quality(network, frequency) == pytest.approx(expected, rel=0.01)


def test_fit_keeps_drawn_cox_when_it_suffices(model):
    geometry, values, _, figures = model
    assert values["cox"] > figures["drawn_cox"]
    gentle = dict(geometry, q=12.5)
    values, _, figures = coil.coil_model(gentle)
    assert values["cox"] == figures["drawn_cox"]
    assert figures["q"] == pytest.approx(12.5, rel=1e-3)


def test_design_targets(model):
    geometry, _, _, figures = model
    assert 3.3e-9 <= figures["ldiff"] <= 3.7e-9
    assert geometry["width"] >= 12e-6
    assert geometry["outer_diameter"] < 300e-6
    assert figures["q"] == pytest.approx(10.0, rel=0.01)
    assert figures["srf"] > 8e9


def test_committed_netlist_is_current(tmp_path):
    fresh = tmp_path / "coil.spice"
    result = run_script(GEOMETRY, "-o", fresh)
    assert result.returncode == 0, result.stderr
    assert NETLIST.read_text() == fresh.read_text()
    assert NETLIST.read_text().startswith("* Generated by coil/coil.py")


@pytest.mark.parametrize("temperature, target", [(27, "q"), (85, "q_hot")])
def test_ngspice_q(tmp_path, model, temperature, target):
    _, _, _, figures = model
    netlist = tmp_path / "coil.spice"
    assert run_script(GEOMETRY, "-o", netlist).returncode == 0
    (tmp_path / ".spiceinit").write_text("set num_threads=1\n")
    # floating source, so the drive is exactly differential
    (tmp_path / "deck.sp").write_text(f"""coil differential impedance
.include {netlist}
.temp {temperature}
vs a n dc 0 ac 1
rsrc a p 50
x1 p n 0 coil
.control
ac lin 1 2.44e9 2.44e9
let z = v(p,n) / (-i(vs))
let qdiff = real(imag(z) / real(z))
let rpdiff = real(1 / real(1 / z))
print qdiff rpdiff
ac dec 100 1e9 40e9
let zi = imag(v(p,n) / (-i(vs)))
meas ac fsr when zi=0 cross=1
print fsr
.endc
.end
""")
    environment = dict(os.environ, SPICE_USERINIT_DIR=str(tmp_path))
    result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=tmp_path, env=environment,
                            capture_output=True, text=True)
    log = result.stdout + result.stderr
    assert result.returncode == 0, log
    assert "error" not in log.lower(), log

    found = dict(re.findall(r"^(qdiff|rpdiff|fsr) = (\S+)", log, re.M))
    assert set(found) == {"qdiff", "rpdiff", "fsr"}, log
    assert float(found["qdiff"]) == pytest.approx(figures[target], rel=0.01)
    if temperature == 27:
        assert float(found["qdiff"]) == pytest.approx(10.0, rel=0.01)
        assert float(found["rpdiff"]) == pytest.approx(figures["rp"], rel=0.01)
    assert float(found["fsr"]) == pytest.approx(figures["srf"], rel=0.01)


# Bad input

@pytest.mark.parametrize("case, message", [
    ("coil_garbled.toml", "is not valid TOML"),
    ("coil_absent.toml", "not found"),
    ("coil_no_width.toml", "lacks spiral.width_um"),
    ("coil_high_q.toml", "metal alone gives Q"),
])
def test_bad_geometry_fails(tmp_path, case, message):
    output = tmp_path / "coil.spice"
    if case == "coil_absent.toml":
        assert not (CASES / case).exists()
    result = run_script(CASES / case, "-o", output)
    assert result.returncode != 0
    assert message in result.stderr
    assert not output.exists()
