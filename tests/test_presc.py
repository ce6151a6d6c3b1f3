import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import measure  # noqa: E402
import presc  # noqa: E402

STEP_S = 5e-12
STOP_S = 380e-9


def divided_square(frequency_hz, ratio, vdd=1.2):
    time = np.arange(0, STOP_S, STEP_S)
    clock = 0.4 * np.sin(2 * np.pi * frequency_hz * time)
    phase = (frequency_hz * time / ratio) % 1.0
    return time, clock, np.where(phase < 0.5, vdd, 0.0)


@pytest.mark.parametrize("ratio", [8, 16, 7])
def test_ratio_of_a_known_divider(ratio):
    time, clock, divided = divided_square(2.5e9, ratio)
    value, edges = presc.divide_ratio(time, clock, divided, 0.6)
    assert value == pytest.approx(ratio, rel=2e-4)
    assert edges >= 2


def test_stuck_output_gives_the_window_as_a_lower_bound():
    time, clock, _ = divided_square(2.0e9, 8)
    value, edges = presc.divide_ratio(time, clock, np.zeros_like(time), 0.6)
    assert edges == 0
    assert value == pytest.approx(2.0e9 * (time[-1] - presc.WINDOW_START_S), rel=1e-3)


def test_figures_fail_without_the_waveform(tmp_path):
    with pytest.raises(measure.MeasureError):
        presc.figures(tmp_path, 1.2)


def test_figures_fail_on_a_garbled_waveform(tmp_path):
    (tmp_path / "presc.txt").write_text("time v(tp) v(tn) v(div)\n0 0 0 x\n1 0 0 0\n2 0 0 0\n")
    with pytest.raises(measure.MeasureError):
        presc.figures(tmp_path, 1.2)


def test_current_and_swing_from_the_waveforms(tmp_path):
    time, clock, divided = divided_square(2.5e9, 8)
    qp = 0.9 + 0.3 * np.sin(2 * np.pi * 1.25e9 * time)
    supply = np.full_like(time, 0.5e-3)
    bias = np.full_like(time, 0.1e-3)
    columns = [time, 0.55 + clock / 2, 0.55 - clock / 2, divided, qp, supply, bias]
    rows = "\n".join(" ".join(f"{value:.9e}" for value in row) for row in np.column_stack(columns))
    (tmp_path / "presc.txt").write_text("time v(tp) v(tn) v(div) v(xpresc.qp) i(vsense) i(vbias)\n" + rows + "\n")
    values = presc.figures(tmp_path, 1.2)
    assert values["presc_i_ma"] == pytest.approx(0.6, rel=1e-3)
    assert values["cml_swing_v"] == pytest.approx(0.6, rel=1e-2)
    assert values["div_ratio"] == pytest.approx(8, rel=2e-4)
