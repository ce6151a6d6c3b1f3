import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import amp  # noqa: E402
import cal  # noqa: E402
import measure  # noqa: E402
import startup  # noqa: E402

VDD = 1.2


def flat_columns(names, time, **levels):
    return {"time": time, **{name: np.full_like(time, levels.get(name, 0.0)) for name in names}}


@pytest.mark.parametrize("swap", [False, True])
def test_stress_picks_the_largest_device_in_either_order(swap):
    time = np.linspace(0, 1e-9, 11)
    columns = flat_columns(amp.NAMES, time)
    first, second = ("v(tp)", "v(xvco.xtank.xbank.xu0.sa)")[::-1] if swap else ("v(tp)", "v(xvco.xtank.xbank.xu0.sa)")
    columns[first] = np.full_like(time, 1.3)
    columns[second] = np.full_like(time, 0.9)
    value, device = amp.stress(columns)
    assert value == pytest.approx(1.3)
    assert device == ("bank switch bit 0" if swap else "core nmos 1")


def test_stress_sees_gate_source_too():
    time = np.linspace(0, 1e-9, 11)
    columns = flat_columns(amp.NAMES, time)
    columns["v(xvco.xtail.gt)"] = np.full_like(time, 0.2)
    columns["v(xvco.vs)"] = np.full_like(time, 0.2)
    columns["v(vdd)"] = np.full_like(time, 1.6)
    assert amp.stress(columns) == (pytest.approx(1.4), "tail")


def test_amp_figures_fail_without_their_files(tmp_path):
    with pytest.raises(measure.MeasureError):
        amp.figures(tmp_path)


def write(path, columns):
    names = list(columns)
    rows = np.column_stack([columns[name] for name in names])
    path.write_text(" ".join(names) + "\n" + "\n".join(" ".join(f"{value:.9e}" for value in row) for row in rows) + "\n")


def test_startup_figures_from_a_growing_tank(tmp_path):
    time = np.arange(0, 200e-9, 5e-12)
    grow = np.where(time > 1e-9, 1 - np.exp(-(time - 1e-9) / 4e-9), 0.0)
    half = 0.35 * grow * np.sin(2 * np.pi * 2.3e9 * time)
    write(tmp_path / "startup.txt", {"time": time, "v(tp)": 0.5 + half, "v(tn)": 0.5 - half})
    figures = startup.figures(tmp_path)
    assert figures["vpk_final"] == pytest.approx(0.7, rel=0.01)
    assert figures["t90_ns"] == pytest.approx(4 * np.log(10), rel=0.05)


def calibration_run(band, count, frequency_hz=2.45e9):
    time = np.arange(0, 2.6e-6, 20e-12)
    half = 0.3 * np.sin(2 * np.pi * frequency_hz * time)
    columns = {"time": time, "v(tp)": 0.5 + half, "v(tn)": 0.5 - half}
    done = time > 2.2e-6
    for bit in range(4):
        columns[f"v(bl{bit})"] = np.where(done, VDD * (band >> bit & 1), 0.0)
    for bit in range(8):
        columns[f"v(c{bit})"] = np.where(done, VDD * (count >> bit & 1), 0.0)
    columns["v(done)"] = np.where(done, VDD, 0.0)
    columns["v(busy)"] = np.where(done, 0.0, VDD)
    columns["v(window)"] = np.where((time > 1.7e-6) & (time < 2.1e-6), VDD, 0.0)
    return {name: columns[name] for name in ["time", *cal.CAL_NAMES]}


def test_calibration_reads_band_and_count_msb_first():
    result = cal.calibration(calibration_run(band=0b1000, count=0b01111010), VDD)
    assert result["band"] == 8
    assert result["count"] == 122
    assert result["done"] == 1
    assert result["count_error"] == pytest.approx(0.5, abs=0.05)
    assert result["f_mid"] == pytest.approx(2.45e9, rel=1e-4)


def test_calibration_without_done():
    columns = calibration_run(band=3, count=100)
    columns["v(done)"] = np.zeros_like(columns["time"])
    assert cal.calibration(columns, VDD) == {"done": 0}


def test_calibration_flags_a_band_that_moves_after_done():
    columns = calibration_run(band=5, count=120)
    columns["v(bl1)"] = np.where(columns["time"] > 2.4e-6, VDD, columns["v(bl1)"])
    assert cal.calibration(columns, VDD)["done"] == 0


def test_bits_drive_each_pin():
    text = cal.bits(0b0101, VDD)
    assert "vb0 BD0 0 1.2" in text and "vb1 BD1 0 0" in text and "vb2 BD2 0 1.2" in text and "vb3 BD3 0 0" in text
