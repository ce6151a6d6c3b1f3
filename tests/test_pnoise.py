import math
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import measure  # noqa: E402
import pnoise  # noqa: E402


def test_leeson_against_hand_value():
    # F = 2, 1 mW, 2.44 GHz, Q 10, no 1/f: 2FkT/P = 1.66e-17 (-167.8 dB), resonator 122^2 (+41.7 dB)
    value = pnoise.leeson(2.0, 1e-3, 2.44e9, 10.0, 0.0, 1e6, 300.0)
    assert value == pytest.approx(-126.1, abs=0.1)


def test_leeson_rises_with_the_flicker_corner():
    plain = pnoise.leeson(2.0, 1e-3, 2.44e9, 10.0, 0.0, 1e6, 300.0)
    assert pnoise.leeson(2.0, 1e-3, 2.44e9, 10.0, 1e6, 1e6, 300.0) == pytest.approx(plain + 10 * math.log10(2))


def test_flicker_corner_of_a_known_spectrum():
    white, corner = 1e-11, 2e5
    points = [(frequency, white * math.sqrt(1 + corner / frequency)) for frequency in (1e3, 1e4, 1e5, 1e6)]
    assert pnoise.flicker_corner(points, white) == pytest.approx(corner, rel=0.01)


def test_flicker_corner_refuses_a_flat_spectrum_below_white():
    with pytest.raises(measure.MeasureError):
        pnoise.flicker_corner([(1e3, 0.5e-11)], 1e-11)


def test_spectrum_refuses_garbled_file(tmp_path):
    path = tmp_path / "noise.txt"
    path.write_text("frequency onoise_spectrum\n1e3 1e-9\n1e4 nonsense\n")
    with pytest.raises(measure.MeasureError):
        pnoise.spectrum(path)


def test_control_reaches_the_tank_through_the_loop_filter_resistance():
    lines = pnoise.NOISE_DECK.splitlines()
    assert "vctl CTL 0 dc 0.6 ac 1" in lines
    assert "rctl CTL VCTRL 1k" in lines
    assert not any(line.startswith("vctl VCTRL") for line in lines)


NETLIST = """* extracted
.subckt vco_tank TP TN VS VBP VBV VCTRL B0 B1 B2 B3 VDD VSS
X23 xcore_gp2 VBP VSS rppd l=38u w=0.5u
X61 xvar_gv1 VBV VSS rppd l=9.5u w=0.5u
X118 VBP xcore_gp1 VSS rppd l=38u w=0.5u
.ends
.subckt vco_tail IREF VS IBN VBP VBV VDD VSS
xrp VBP VSS VSS rppd w=0.5u l=19u
.ends
"""


def test_gate_bias_resistors_found_in_either_node_order():
    assert pnoise.gate_bias_resistors(NETLIST) == ["x118", "x23"]


def test_gate_bias_resistors_must_both_be_there():
    with pytest.raises(measure.MeasureError):
        pnoise.gate_bias_resistors(NETLIST.replace("X118 VBP xcore_gp1", "X118 VBP xcore_gp9"))


def test_density_at_sums_the_contributions_in_power(tmp_path):
    path = tmp_path / "bias.txt"
    path.write_text(" 1e5 1e-9 1e5 1e-9\n 1e6 3e-9 1e6 4e-9\n 1e7 9e-9 1e7 9e-9\n")
    assert pnoise.density_at(path, 1.2e6) == pytest.approx(5e-9)
    path.write_text(" 1e6 3e-9 1e6\n")
    with pytest.raises(measure.MeasureError):
        pnoise.density_at(path, 1e6)
