import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "doc"))
sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import isf_check  # noqa: E402
import measure  # noqa: E402

PERIOD = 400e-12


def edges_with_step(start, shift, drift=0.0):
    count = np.arange(-60, 60)
    times = start + 0.3 * PERIOD + count * PERIOD + drift * count ** 2
    return np.where(times > start, times + shift, times)


def test_phase_step_of_a_known_shift():
    shift, period, phase = isf_check.phase_step(edges_with_step(1e-6, -1.5e-12), 1e-6, PERIOD)
    assert shift == pytest.approx(-1.5e-12, abs=1e-15)
    assert period == pytest.approx(PERIOD, rel=1e-9)
    assert phase == pytest.approx(0.7, abs=1e-6)


def test_phase_step_takes_out_a_drifting_carrier():
    shift, _, _ = isf_check.phase_step(edges_with_step(1e-6, 2e-12, drift=1e-17), 1e-6, PERIOD)
    assert shift == pytest.approx(2e-12, abs=1e-15)


def test_phase_step_refuses_a_short_record():
    edges = edges_with_step(1e-6, 0.0)
    with pytest.raises(measure.MeasureError):
        isf_check.phase_step(edges[edges < 1e-6 + 2e-9], 1e-6, PERIOD)
