import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import amp  # noqa: E402
import cal  # noqa: E402
import measure  # noqa: E402
import pdown  # noqa: E402
import startup  # noqa: E402

VDD = 1.2


def flat_columns(names, time, **levels):
    return {"time": time, **{name: np.full_like(time, levels.get(name, 0.0)) for name in names}}


@pytest.mark.parametrize("swap", [False, True])
def test_stress_picks_the_largest_device_in_either_order(swap):
    time = np.linspace(0, 1e-9, 11)
    columns = flat_columns(amp.NAMES, time)
    first, second = ("v(tp)", "v(xvco.xtank.xbank_xu0_sa)")[::-1] if swap else ("v(tp)", "v(xvco.xtank.xbank_xu0_sa)")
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


def amp_run(path, band, levels, stop=250e-9):
    """An amp run of one band: the tank swings at each level from 95 ns, as the control steps."""
    time = np.arange(95e-9, stop + 1e-12, 5e-12)
    peak = np.select([time < 145e-9, time < 205e-9], levels[:2], levels[2])
    half = peak / 2 * np.sin(2 * np.pi * 2.4e9 * time)
    columns = flat_columns(amp.NAMES, time, **{"v(vdd)": VDD, "v(xvco.vs)": 0.8})
    columns.update({"v(tp)": 0.5 + half, "v(tn)": 0.5 - half})
    # a spike while the control steps, outside every read window
    columns["v(xvco.xtail.gt)"] = np.where(np.abs(time - 135e-9) < 0.1e-9, -0.5, 0.3)
    write(path / f"amp_{band}.txt", columns)


def test_amp_figures_over_each_level_of_both_bands(tmp_path):
    amp_run(tmp_path, 0, (0.8, 0.75, 0.7))
    amp_run(tmp_path, 15, (0.7, 0.65, 0.6))
    values, device = amp.figures(tmp_path)
    assert values["vpk_min"] == pytest.approx(0.6, rel=1e-3)
    assert values["vpk_max"] == pytest.approx(0.8, rel=1e-3)
    assert values["vsd_tail_min"] == pytest.approx(0.4, abs=1e-6)
    assert values["vsd_pmos_min"] == pytest.approx(0.3, abs=1e-6)
    assert values["stress_v"] == pytest.approx(0.9, abs=1e-6)
    assert device == "tail"


def test_amp_figures_fail_on_a_run_cut_short(tmp_path):
    amp_run(tmp_path, 0, (0.8, 0.75, 0.7))
    amp_run(tmp_path, 15, (0.7, 0.65, 0.6), stop=230e-9)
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


STEP_S = 20e-12


def as_simulated(frequency_hz, step_s=STEP_S):
    """What the trapezoidal rule shows of a tank at frequency_hz with a fixed step."""
    return np.arctan(np.pi * frequency_hz * step_s) / (np.pi * step_s)


def calibration_run(band, count, frequency_hz=2.45e9, levels=None, first_hz=None):
    """A calibration run: done at 2.2 us, the first code by hand, then the control steps.

    Each level runs at its own frequency, as the trapezoidal rule would show it.
    The first code reads first_hz by hand.
    """
    time = np.arange(0, cal.CAL_STOP_S, STEP_S)
    frequency = np.full_like(time, frequency_hz)
    manual = (time >= cal.HOLD_S) & (time < cal.LEVELS_S)
    frequency[manual] = first_hz or frequency_hz
    for control, start, stop in cal.levels():
        frequency[(time >= start) & (time < stop)] = (levels or {}).get(control, frequency_hz)
    phase = 2 * np.pi * np.cumsum(as_simulated(frequency)) * STEP_S
    half = 0.3 * np.sin(phase)
    columns = {"time": time, "v(tp)": 0.5 + half, "v(tn)": 0.5 - half}
    done = time > 2.2e-6
    for bit in range(4):
        columns[f"v(bl{bit})"] = np.where(done, VDD * (band >> bit & 1), 0.0)
        columns[f"v(bl{bit})"][manual] = VDD * (cal.FIRST_CODE >> bit & 1)
    for bit in range(8):
        columns[f"v(c{bit})"] = np.where(done, VDD * (count >> bit & 1), 0.0)
    columns["v(done)"] = np.where(done, VDD, 0.0)
    columns["v(busy)"] = np.where(done, 0.0, VDD)
    columns["v(fault)"] = np.zeros_like(time)
    columns["v(window)"] = np.where((time > 1.7e-6) & (time < 2.1e-6), VDD, 0.0)
    return {name: columns[name] for name in ["time", *cal.CAL_NAMES]}


def test_calibration_reads_band_and_count_msb_first():
    result = cal.calibration(calibration_run(band=0b1000, count=0b01111010), VDD)
    assert result["band"] == 8
    assert result["count"] == 122
    assert result["done"] == 1
    assert result["fault"] == 0
    # the count window holds the simulated frequency, which reads 0.8% slow at 20 ps
    assert result["count_error"] == pytest.approx(abs(122 - as_simulated(2.45e9) * 50e-9), abs=0.05)
    assert result["f_mid"] == pytest.approx(2.45e9, rel=1e-5)
    assert result["f_mid_simulated"] == pytest.approx(as_simulated(2.45e9), rel=1e-5)


def test_calibration_reads_the_fault_flag():
    columns = calibration_run(band=0, count=40)
    columns["v(fault)"] = columns["v(done)"].copy()
    assert cal.calibration(columns, VDD)["fault"] == 1


def test_calibration_without_done():
    columns = calibration_run(band=3, count=100)
    columns["v(done)"] = np.zeros_like(columns["time"])
    assert cal.calibration(columns, VDD) == {"done": 0}


def test_calibration_flags_a_band_that_moves_after_done():
    columns = calibration_run(band=5, count=120)
    columns["v(bl1)"] = np.where(columns["time"] > 2.5e-6, VDD, columns["v(bl1)"])
    assert cal.calibration(columns, VDD)["done"] == 0


def test_calibration_sees_the_first_code_by_hand_as_a_move():
    columns = calibration_run(band=5, count=120)
    assert cal.calibration(columns, VDD)["done"] == 1
    columns["v(bl3)"] = np.where(columns["time"] > cal.LEVELS_S + 10e-9, VDD, columns["v(bl3)"])
    assert cal.calibration(columns, VDD)["done"] == 0


def test_calibration_refuses_done_after_the_hold():
    columns = calibration_run(band=5, count=120)
    columns["v(done)"] = np.where(columns["time"] > cal.HOLD_S - 10e-9, VDD, 0.0)
    with pytest.raises(measure.MeasureError):
        cal.calibration(columns, VDD)


def test_f_mid_ignores_the_control_steps():
    levels = {0.2: 2.55e9, 0.4: 2.50e9, 0.8: 2.38e9, 1.0: 2.33e9}
    result = cal.calibration(calibration_run(band=7, count=122, frequency_hz=2.44e9, levels=levels), VDD)
    assert result["f_mid"] == pytest.approx(2.44e9, rel=1e-4)


def test_each_step_reads_its_own_level():
    levels = {0.2: 2.55e9, 0.4: 2.50e9, 0.8: 2.38e9, 1.0: 2.33e9}
    found = cal.stepped(calibration_run(band=7, count=122, frequency_hz=2.44e9, levels=levels))
    assert sorted(found) == sorted(levels)
    for control, hz in levels.items():
        assert found[control] == pytest.approx(hz, rel=2e-4)


@pytest.mark.parametrize("first_window_hz, late_hz", [(2.400e9, 2.405e9), (2.405e9, 2.400e9)])
def test_first_code_read_in_its_window_and_by_hand(first_window_hz, late_hz):
    columns = calibration_run(band=7, count=122, first_hz=late_hz)
    time = columns["time"]
    window = (time > 0.33e-6) & (time < 0.73e-6)
    frequency = np.where(time < 1e-6, first_window_hz, 2.44e9)
    half = 0.3 * np.sin(2 * np.pi * np.cumsum(frequency) * STEP_S)
    early = time < 1e-6
    columns["v(tp)"][early], columns["v(tn)"][early] = 0.5 + half[early], 0.5 - half[early]
    columns["v(window)"] = np.where(window | ((time > 1.7e-6) & (time < 2.1e-6)), VDD, 0.0)
    for bit in range(4):
        columns[f"v(bl{bit})"][early] = VDD * (cal.FIRST_CODE >> bit & 1)
    first, late = cal.first_code(columns, VDD)
    assert first == pytest.approx(first_window_hz, rel=2e-4)
    assert late == pytest.approx(as_simulated(late_hz), rel=2e-4)


def test_first_code_refuses_another_code_by_hand():
    columns = calibration_run(band=7, count=122)
    time = columns["time"]
    columns["v(window)"] = np.where((time > 0.33e-6) & (time < 0.73e-6), VDD, 0.0)
    for bit in range(4):
        columns[f"v(bl{bit})"][time < 1e-6] = VDD * (cal.FIRST_CODE >> bit & 1)
    assert len(cal.first_code(columns, VDD)) == 2
    columns["v(bl0)"] = np.where((time > cal.HOLD_S) & (time < cal.LEVELS_S), VDD, columns["v(bl0)"])
    with pytest.raises(measure.MeasureError):
        cal.first_code(columns, VDD)


def test_control_wave_holds_then_steps_in_order():
    numbers = [float(word.rstrip("n")) for word in cal.control_wave().split()]
    points = list(zip(numbers[0::2], numbers[1::2]))
    assert points[0] == (0.0, 0.6)
    assert points[1] == (pytest.approx(cal.LEVELS_S * 1e9), 0.6)
    assert [level for _, level in points[2::2]] == list(cal.CONTROLS)
    assert all(later >= earlier for (earlier, _), (later, _) in zip(points, points[1:]))
    assert numbers[-2] <= cal.CAL_STOP_S * 1e9


def test_steps_read_the_end_of_their_own_level():
    assert [control for control, _, _ in cal.steps()] == list(cal.CONTROLS)
    for (_, start, stop), (_, begin, end) in zip(cal.steps(), cal.levels()):
        assert begin + 30e-9 <= start < stop == end
    assert cal.levels()[0][1] == pytest.approx(cal.LEVELS_S)
    assert cal.levels()[-1][2] == pytest.approx(cal.CAL_STOP_S)


def search_windows(codes, frequencies):
    """The saved part of a search: two count windows, each at its own code and frequency."""
    time = np.arange(1.15e-6, 2.2e-6, STEP_S)
    spans = [(1.25e-6, 1.65e-6), (1.725e-6, 2.125e-6)]
    frequency = np.full_like(time, frequencies[-1])
    band = np.full(time.shape, codes[-1])
    window = np.zeros_like(time)
    for (start, stop), code, hz in zip(spans, codes, frequencies):
        # the code changes a clock cycle ahead of its window
        inside = (time >= start - 25e-9) & (time < stop)
        frequency[inside], band[inside] = hz, code
        window[(time >= start) & (time < stop)] = VDD
    half = 0.3 * np.sin(2 * np.pi * np.cumsum(as_simulated(frequency)) * STEP_S)
    columns = {"time": time, "v(tp)": 0.5 + half, "v(tn)": 0.5 - half, "v(window)": window}
    for bit in range(4):
        columns[f"v(bl{bit})"] = VDD * (band >> bit & 1)
    return columns


@pytest.mark.parametrize("codes, frequencies", [((6, 7), (2.465e9, 2.44e9)), ((8, 7), (2.415e9, 2.44e9))])
def test_search_step_from_either_order(codes, frequencies):
    assert cal.search_step(search_windows(codes, frequencies), VDD) == pytest.approx(25e6, rel=1e-3)


def test_search_step_refuses_codes_that_are_not_neighbours():
    with pytest.raises(measure.MeasureError):
        cal.search_step(search_windows((5, 7), (2.49e9, 2.44e9)), VDD)


def test_search_step_needs_two_windows():
    columns = search_windows((6, 7), (2.47e9, 2.44e9))
    columns["v(window)"] = np.where(columns["time"] < 1.7e-6, 0.0, columns["v(window)"])
    with pytest.raises(measure.MeasureError):
        cal.search_step(columns, VDD)


def test_search_step_refuses_a_tank_that_stops():
    columns = search_windows((6, 7), (2.47e9, 2.44e9))
    stopped = columns["time"] > 1.8e-6
    columns["v(tp)"] = np.where(stopped, 0.5, columns["v(tp)"])
    columns["v(tn)"] = np.where(stopped, 0.5, columns["v(tn)"])
    with pytest.raises(measure.MeasureError):
        cal.search_step(columns, VDD)


def test_amplitude_is_read_only_where_steady():
    time = np.arange(0, 130e-9, 5e-12)
    steady = 0.6 * np.sin(2 * np.pi * 2.4e9 * time)
    assert amp.steady_amplitude(time, steady, *amp.WINDOWS_S["0.2"]) == pytest.approx(0.6, rel=1e-3)
    # 1% over the window: the varactor gates still recovering
    growing = steady * (1 + 0.01 * (time - 100e-9) / 30e-9)
    with pytest.raises(measure.MeasureError):
        amp.steady_amplitude(time, growing, *amp.WINDOWS_S["0.2"])
    with pytest.raises(measure.MeasureError):
        amp.steady_amplitude(time, steady[::-1] * (1 - 0.01 * (time - 100e-9) / 30e-9), *amp.WINDOWS_S["0.2"])


def test_pdown_figures_from_a_tank_woken_at_80_ns(tmp_path):
    time = np.arange(0, 340e-9, 5e-12)
    grow = np.where(time > 80e-9, 1 - np.exp(-(time - 80e-9) / 10e-9), 0.0)
    half = 0.3 * grow * np.sin(2 * np.pi * 2.3e9 * time)
    columns = {name: np.zeros_like(time) for name in amp.NAMES}
    columns.update({"time": time, "v(tp)": 0.5 + half, "v(tn)": 0.5 - half,
                    "v(vdd)": np.full_like(time, 1.2), "v(xvco.vs)": np.full_like(time, 0.9)})
    write(tmp_path / "pdown.txt", {"time": time, **{name: columns[name] for name in amp.NAMES}})
    figures, device = pdown.figures(tmp_path)
    assert figures["vpk_steady"] == pytest.approx(0.6, rel=0.01)
    assert figures["vsd_tail_v"] == pytest.approx(0.3, abs=1e-6)
    assert figures["vsd_pmos_v"] == pytest.approx(0.4, abs=1e-3)
    assert figures["stress_v"] == pytest.approx(1.2, abs=1e-6)


def test_reversals_within_one_step_are_taken_out():
    output = ("Error: time reversal (3.2512e-07->3.251142535e-07) in Icarus Shim VPI!\n"
              "Note: Simulation executed from .control section\n")
    left, largest = cal.reversals(output, 20e-12)
    assert "Error" not in left
    assert largest == pytest.approx(5.7465e-12, rel=1e-3)


def test_a_reversal_of_a_whole_step_fails():
    with pytest.raises(RuntimeError):
        cal.reversals("Error: time reversal (3.2512e-07->3.2508e-07) in Icarus Shim VPI!\n", 20e-12)


def test_other_errors_stay_in_the_output():
    left, largest = cal.reversals("Error: time reversal in a garbled line\n", 20e-12)
    assert "Error" in left and largest == 0


def test_report_prints_each_figure_then_the_device(capsys):
    amp.report({"vpk_steady": 0.612345678, "stress_v": 1.2}, "tail")
    assert capsys.readouterr().out.splitlines() == ["vpk_steady = 0.61235", "stress_v = 1.2", "* largest stress on the tail"]


def test_run_folder_needs_a_folder(monkeypatch):
    monkeypatch.setattr(sys, "argv", ["pdown.py"])
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    with pytest.raises(SystemExit):
        amp.run_folder("pdown.py")
    monkeypatch.setenv("SIGNOFF_DIR", "/tmp/run")
    assert amp.run_folder("pdown.py") == "/tmp/run"


def test_a_run_without_logic_takes_no_reversal():
    with pytest.raises(RuntimeError):
        cal.reversals("Error: time reversal (3.2512e-07->3.251142535e-07) in Icarus Shim VPI!\n", 0.0)
    assert cal.reversals("Note: Simulation executed from .control section\n", 0.0)[1] == 0.0
