import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import measure  # noqa: E402
import span  # noqa: E402


@pytest.mark.parametrize("text, band", [("8", 8), ("7.0", 7), ("1", 1), ("14", 14)])
def test_forced_band_is_read(text, band):
    assert span.forced_band({"SIGNOFF_BAND": text}) == band


@pytest.mark.parametrize("environment", [{}, {"SIGNOFF_BAND": "eight"}, {"SIGNOFF_BAND": "7.5"},
                                         {"SIGNOFF_BAND": "0"}, {"SIGNOFF_BAND": "15"}])
def test_forced_band_without_two_neighbours_fails(environment):
    with pytest.raises(measure.MeasureError):
        span.forced_band(environment)


def test_schedule_runs_the_levels_in_turn():
    steps = span.schedule(8, ((0, 0.6, 100e-9), (1, 0.6, 20e-9), (0, 1.0, 50e-9)), 5e-9)
    assert [(code, control) for code, control, *_ in steps] == [(8, 0.6), (9, 0.6), (8, 1.0)]
    assert [start for _, _, start, _, _ in steps] == pytest.approx([0, 100e-9, 120e-9])
    assert steps[-1][3] == pytest.approx(170e-9) and steps[-1][4] == pytest.approx(165e-9)


def test_schedule_refuses_a_dwell_shorter_than_its_read():
    with pytest.raises(measure.MeasureError):
        span.schedule(8, ((0, 0.6, 4e-9),), 5e-9)


def test_control_wave_steps_only_where_the_control_changes():
    steps = span.schedule(8, ((0, 0.6, 100e-9), (1, 0.6, 20e-9), (0, 1.0, 50e-9)), 5e-9)
    assert span.control_wave(steps) == "0n 0.6 120n 0.6 120.5n 1"


def test_every_band_and_control_is_read():
    steps = span.schedule(8, span.LEVELS, span.READ_S)
    read = {(code, control) for code, control, *_ in steps}
    assert read == {(8, 0.2), (8, 0.6), (8, 1.0), (7, 0.6), (9, 0.6)}


def test_readings_take_the_last_level_of_each_pair():
    step = 20e-12
    steps = span.schedule(8, ((0, 0.6, 40e-9), (1, 0.6, 20e-9), (0, 0.6, 20e-9)), 8e-9)
    time = np.arange(0, 80e-9, step)
    true = np.select([time < 40e-9, time < 60e-9], [2.40e9, 2.37e9], 2.44e9)
    shown = np.arctan(np.pi * true * step) / (np.pi * step)
    value = np.sin(2 * np.pi * np.cumsum(shown) * step)
    found = span.readings(time, value, steps)
    assert found[(8, 0.6)] == pytest.approx(2.44e9, rel=2e-5)
    assert found[(9, 0.6)] == pytest.approx(2.37e9, rel=2e-5)
