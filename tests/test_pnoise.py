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
