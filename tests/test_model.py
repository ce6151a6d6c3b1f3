import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import calmodel  # noqa: E402
import measure  # noqa: E402
import modelfit  # noqa: E402
import tankmodel  # noqa: E402

VDD = 1.2


# characterisation

def small_signal_text(table, tail=1e-3, coil=1.8e-3):
    lines = ["Circuit: tank", f"operating point i_tail {tail:g}"]
    lines += [f"small-signal code {code} c {c:g} g {g:g}" for code, (c, g) in table.items()]
    return "\n".join(lines + [f"coil g {coil:g}", ""])


def bank_table(base=0.95e-12, weights=(27e-15, 55e-15, 109e-15, 221e-15), loss=-4.9e-3):
    return {code: (base + sum(w for bit, w in enumerate(weights) if code >> bit & 1), loss + 1e-5 * code)
            for code in range(16)}


def test_small_signal_table_is_read():
    table, tail, coil = tankmodel.parse_small_signal(small_signal_text(bank_table()))
    assert sorted(table) == list(range(16))
    assert table[5][0] == pytest.approx(0.95e-12 + 27e-15 + 109e-15)
    assert tail == pytest.approx(1e-3) and coil == pytest.approx(1.8e-3)


def test_small_signal_table_missing_a_code_fails():
    table = bank_table()
    del table[9]
    with pytest.raises(tankmodel.ModelError):
        tankmodel.parse_small_signal(small_signal_text(table))


def test_small_signal_table_garbled_fails():
    text = small_signal_text(bank_table()).replace("coil g", "coil conductance")
    with pytest.raises(tankmodel.ModelError):
        tankmodel.parse_small_signal(text)


def test_bits_are_fitted_with_their_own_weights():
    base, weights, residual = tankmodel.fit_bits({code: pair[0] for code, pair in bank_table().items()})
    assert base == pytest.approx(0.95e-12)
    assert weights == pytest.approx([27e-15, 55e-15, 109e-15, 221e-15])
    assert residual < 1e-18


@pytest.mark.parametrize("capacitance, conductance", [(1.15e-12, -1.8e-3), (0.6e-12, 2.0e-3)])
def test_first_harmonic_gives_capacitance_and_conductance(capacitance, conductance):
    hz = tankmodel.DRIVE_HZ
    time = np.arange(0, 40 / hz, 1 / hz / 200)
    voltage = 0.7 * np.sin(2 * np.pi * hz * time)
    current = capacitance * 0.7 * 2 * np.pi * hz * np.cos(2 * np.pi * hz * time) + conductance * voltage
    admittance, amplitude = tankmodel.first_harmonic(time, current, voltage, 10 / hz, 12)
    assert admittance.imag / (2 * math.pi * hz) == pytest.approx(capacitance, rel=1e-3)
    assert admittance.real == pytest.approx(conductance, rel=1e-3)
    assert amplitude == pytest.approx(0.7, rel=1e-3)


def test_first_harmonic_refuses_a_window_beyond_the_run():
    hz = tankmodel.DRIVE_HZ
    time = np.arange(0, 10 / hz, 1 / hz / 100)
    with pytest.raises(tankmodel.ModelError):
        tankmodel.first_harmonic(time, np.sin(time), np.sin(time), 5 / hz, 12)


def test_varactor_curve_is_fitted():
    controls = np.array(tankmodel.CONTROLS)
    values = 1.04e-12 + 0.5 * 0.28e-12 * (1 + np.tanh((controls - 0.65) / 0.25))
    (c_min, c_var, centre, width), error = tankmodel.fit_varactor(controls, values)
    assert (c_min, c_var) == (pytest.approx(1.04e-12, rel=1e-3), pytest.approx(0.28e-12, rel=2e-2))
    assert centre == pytest.approx(0.65, abs=0.01) and width == pytest.approx(0.25, abs=0.01)
    assert error < 0.5e-15


def test_varactor_curve_that_falls_fails():
    controls = np.array(tankmodel.CONTROLS)
    with pytest.raises(tankmodel.ModelError):
        tankmodel.fit_varactor(controls, 1.3e-12 - 0.2e-12 * controls)


def test_swing_term_from_two_amplitudes():
    # c + c_swing A^2 / 4 at 0.55 V and 0.7 V
    c_swing = 0.3e-12
    small = 1.14e-12 + c_swing * 0.55 ** 2 / 4
    full = 1.14e-12 + c_swing * 0.7 ** 2 / 4
    assert tankmodel.swing_capacitance(0.55, small, 0.7, full) == pytest.approx(c_swing)
    with pytest.raises(tankmodel.ModelError):
        tankmodel.swing_capacitance(0.7, full, 0.55, small)


def test_describing_function_limits():
    assert tankmodel.describing(0.01, 5e-3, 1.0) == pytest.approx(5e-3, rel=1e-3)
    assert tankmodel.describing(1.0, 10.0, 1e-3) == pytest.approx(4e-3 / math.pi, rel=1e-2)


@pytest.mark.parametrize("swap", [False, True])
def test_core_fit_recovers_loss_gm_and_limit(swap):
    loss, gm, limit = 1.1e-3, 6.1e-3, 1.7e-3
    readings = [(amplitude, loss - tankmodel.describing(amplitude, gm, limit)) for amplitude in (0.54, 0.68)]
    if swap:
        readings.reverse()
    found = tankmodel.fit_core(loss - gm, readings)
    assert found == (pytest.approx(loss, rel=1e-3), pytest.approx(gm, rel=1e-3), pytest.approx(limit, rel=1e-3))


def test_core_fit_needs_two_amplitudes():
    with pytest.raises(tankmodel.ModelError):
        tankmodel.fit_core(-4.9e-3, [(0.68, -1.8e-3), (0.68, -1.8e-3)])


def test_operating_amplitude_balances_the_loss():
    amplitude = tankmodel.operating_amplitude(2.9e-3, 6.1e-3, 1.7e-3)
    assert tankmodel.describing(amplitude, 6.1e-3, 1.7e-3) == pytest.approx(2.9e-3, rel=1e-4)
    with pytest.raises(tankmodel.ModelError):
        tankmodel.operating_amplitude(7e-3, 6.1e-3, 1.7e-3)


def test_model_card_lists_every_parameter():
    values = {name: 1.0 for name in tankmodel.PARAMETERS}
    card = tankmodel.model_card(values)
    assert card.startswith(".model tankmodel vco_tank_model ")
    assert all(f" {name}=1" in card for name in tankmodel.PARAMETERS)
    del values["c_swing"]
    with pytest.raises(tankmodel.ModelError):
        tankmodel.model_card(values)


def test_schedule_runs_each_control_then_the_smaller_amplitude_at_mid_range():
    levels = tankmodel.schedule()
    assert [label for label, *_ in levels] == [0.2, 0.4, 0.6, "smaller", 0.8, 1.0]
    assert all(end == later for (_, _, _, end), (_, _, later, _) in zip(levels, levels[1:]))
    assert levels[3][1] == tankmodel.MID_CONTROL


# calmodel

def model_run(done_at=2.2e-6, frequency_hz=2.445e9, band=8, band_after=None, stop=calmodel.STOP_S, step=20e-12):
    """A model run with the tank at frequency_hz, as the trapezoidal rule shows it at this step."""
    time = np.arange(0, stop, step)
    shown = np.arctan(np.pi * frequency_hz * step) / (np.pi * step)
    half = 0.34 * np.sin(2 * np.pi * shown * time)
    columns = {"time": time, "v(tp)": 0.37 + half, "v(tn)": 0.37 - half,
               "v(en)": np.where(time > calmodel.ENABLE_S, VDD, 0.0),
               "v(window)": np.where((time > 0.325e-6) & (time < 0.725e-6), VDD, 0.0)}
    code = np.where(time > 0.3e-6, band, 0)
    if band_after is not None:
        code = np.where(time > done_at + 50e-9, band_after, code)
    for bit, name in zip(range(3, -1, -1), calmodel.BAND_NAMES):
        columns[name] = VDD * (code >> bit & 1)
    columns["v(done)"] = np.where(time > done_at, VDD, 0.0) if done_at else np.zeros_like(time)
    return columns


def test_settle_is_enable_to_done_when_the_band_lands():
    figures = calmodel.settle(model_run(), VDD)
    assert figures["settle_us"] == pytest.approx(2.17, abs=0.001)
    assert figures["band"] == 8 and figures["f_err_mhz"] == pytest.approx(5.0, abs=0.05)


@pytest.mark.parametrize("hz", [2.50e9, 2.38e9])
def test_settle_is_the_run_length_when_the_band_misses(hz):
    figures = calmodel.settle(model_run(frequency_hz=hz), VDD)
    assert figures["settle_us"] == pytest.approx((calmodel.STOP_S - calmodel.ENABLE_S) * 1e6, rel=1e-3)
    assert figures["done"] == 1


def test_settle_is_the_run_length_without_done():
    figures = calmodel.settle(model_run(done_at=None), VDD)
    assert figures["settle_us"] > 2.5 and figures["done"] == 0


def test_settle_is_the_run_length_when_the_band_moves():
    figures = calmodel.settle(model_run(band_after=9), VDD)
    assert figures["settle_us"] > 2.5


def test_settle_needs_one_enable_edge():
    columns = model_run()
    columns["v(en)"] = np.zeros_like(columns["time"])
    with pytest.raises(measure.MeasureError):
        calmodel.settle(columns, VDD)


# modelfit

@pytest.mark.parametrize("swap", [False, True])
def test_worst_error_of_two_unequal_tables(swap):
    first = {0: 2.700e9, 7: 2.470e9, 15: 2.270e9}
    second = {0: 2.690e9, 7: 2.471e9, 15: 2.280e9}
    model, transistors = (second, first) if swap else (first, second)
    error, band = modelfit.worst_error(model, transistors)
    expected = 100 * abs(model[15] / transistors[15] - 1)
    assert band == 15 and error == pytest.approx(expected)
    assert error == pytest.approx(0.4405 if swap else 0.4386, abs=1e-3)


def test_worst_error_needs_the_same_bands():
    with pytest.raises(measure.MeasureError):
        modelfit.worst_error({0: 2.7e9, 1: 2.67e9}, {0: 2.7e9})


def test_stepped_bits_walk_every_code():
    levels = modelfit.schedule(modelfit.FIRST_S, modelfit.DWELL_S, modelfit.READ_S)
    assert [code for code, *_ in levels] == list(range(16))
    text = modelfit.stepped_bits(levels, VDD, "2k")
    lines = text.splitlines()
    assert lines[0].startswith("vb0 BD0 0 pwl(0n 0 150n 0 150.1n 1.2 168n 1.2 168.1n 0")
    assert lines[1] == "rb0 BD0 B0 2k"
    words = lines[6][lines[6].index("(") + 1:-1].split()
    points = [(float(time.rstrip("n")), float(level)) for time, level in zip(words[0::2], words[1::2])]
    rises = [time for (_, before), (time, after) in zip(points, points[1:]) if after > before]
    assert rises == [pytest.approx(150 + 7 * 18 + 0.1)]
