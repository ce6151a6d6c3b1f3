import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import measure  # noqa: E402


def sine(frequency_hz, amplitude_v, stop_s, step_s=2e-12, phase=0.0):
    time = np.arange(0, stop_s, step_s)
    return time, amplitude_v * np.sin(2 * np.pi * frequency_hz * time + phase)


def test_frequency_of_known_sine():
    time, value = sine(2.44e9, 0.7, 40e-9)
    assert measure.frequency(time, value, 5e-9, 40e-9) == pytest.approx(2.44e9, rel=1e-4)


def test_rising_and_falling_edges_differ_by_half_a_period():
    time, value = sine(1e9, 1.0, 5e-9, step_s=1e-12, phase=-np.pi / 2)
    rising = measure.crossings(time, value, rising=True)
    falling = measure.crossings(time, value, rising=False)
    assert rising[0] == pytest.approx(0.25e-9, abs=2e-12)
    assert falling[0] == pytest.approx(0.75e-9, abs=2e-12)


def test_amplitude_is_peak_not_peak_to_peak():
    time, value = sine(2.4e9, 0.7, 20e-9)
    assert measure.amplitude(time, value, 2e-9, 20e-9) == pytest.approx(0.7, rel=2e-3)


def uneven_sine(frequency_hz, amplitude_v, stop_s, shortest_s, longest_s, seed=7):
    steps = np.random.default_rng(seed).uniform(shortest_s, longest_s, int(stop_s / shortest_s))
    time = np.concatenate([[0.0], np.cumsum(steps)])
    time = time[time < stop_s]
    return time, amplitude_v * np.sin(2 * np.pi * frequency_hz * time + 0.3)


def test_amplitude_holds_at_a_coarse_uneven_step():
    time, value = uneven_sine(2.44e9, 0.7, 60e-9, 12e-12, 28e-12)
    assert measure.amplitude(time, value, 10e-9, 60e-9) == pytest.approx(0.7, rel=5e-4)
    # the largest sample near each crest reads the same sine 0.4% low
    crests, _ = measure.envelope(time, value)
    nearest = [np.max(np.abs(value[np.abs(time - crest) < 0.1e-9])) for crest in crests[2:-2]]
    assert np.mean(nearest) < 0.7 * (1 - 2e-3)


def test_envelope_peaks_sit_on_the_crests():
    time, value = uneven_sine(1e9, 0.5, 20e-9, 20e-12, 45e-12)
    times, peaks = measure.envelope(time, value)
    crests = (np.arange(0.5, 40.5) / 2 - 0.3 / (2 * np.pi)) / 1e9
    crests = crests[(crests > times[0] - 0.2e-9) & (crests < times[-1] + 0.2e-9)]
    assert len(times) == len(crests)
    assert np.max(np.abs(times - crests)) < 1e-12
    assert np.all(peaks == pytest.approx(0.5, rel=2e-4))


@pytest.mark.parametrize("top", [0.3e-9, 0.7e-9])
def test_vertex_of_a_known_parabola_on_uneven_samples(top):
    times = np.array([0.0, 0.4e-9, 1.1e-9])
    values = 2.0 - 3e18 * (times - top) ** 2
    when, peak = measure.vertex(times, values)
    assert when == pytest.approx(top, rel=1e-9)
    assert peak == pytest.approx(2.0, rel=1e-12)


def test_vertex_keeps_a_sample_that_is_not_a_top():
    times = np.array([0.0, 1.0, 2.0])
    assert measure.vertex(times, np.array([1.0, 2.0, 3.0])) == (1.0, 2.0)
    assert measure.vertex(times, np.array([1.0, 1.0, 1.0])) == (1.0, 1.0)


def test_envelope_refuses_garbled_traces():
    time, value = sine(2.44e9, 0.7, 10e-9)
    with pytest.raises(measure.MeasureError):
        measure.envelope(time, value[:-1])
    with pytest.raises(measure.MeasureError):
        measure.envelope(time, np.where(time > 5e-9, np.nan, value))
    with pytest.raises(measure.MeasureError):
        measure.envelope(time[::-1], value)
    with pytest.raises(measure.MeasureError):
        measure.amplitude(time, np.zeros_like(time), 0, 10e-9)


def test_settle_time_of_growing_envelope():
    tau, kick = 5e-9, 10e-9
    time = np.arange(0, 200e-9, 2e-12)
    grow = np.where(time > kick, 1 - np.exp(-(time - kick) / tau), 0.0)
    value = 0.8 * grow * np.sin(2 * np.pi * 2.3e9 * time)
    t90, final = measure.settle_time(time, value, kick)
    assert final == pytest.approx(0.8, rel=0.01)
    assert t90 == pytest.approx(tau * math.log(10), rel=0.05)


def test_settle_time_ignores_a_half_period_cut_by_the_end_of_the_run():
    time, value = sine(2.3e9, 0.6, 200.1e-9)
    t90, final = measure.settle_time(time, value, 1e-9)
    assert final == pytest.approx(0.6, rel=1e-3)
    assert t90 < 1e-9


def test_settle_time_of_decaying_tank_is_the_run_length():
    kick = 10e-9
    time = np.arange(0, 200e-9, 2e-12)
    value = np.where(time > kick, 1e-3 * np.exp(-(time - kick) / 8.7e-9), 0.0) * np.sin(2 * np.pi * 2.3e9 * time)
    t90, _ = measure.settle_time(time, value, kick)
    assert t90 == pytest.approx(190e-9, rel=1e-3)


def test_settle_time_of_steady_but_small_swing_is_the_run_length():
    time, value = sine(2.3e9, 0.3, 200e-9)
    t90, final = measure.settle_time(time, value, 10e-9)
    assert final == pytest.approx(0.3, rel=0.01)
    assert t90 == pytest.approx(190e-9, rel=1e-3)


def test_mean_current_over_whole_cycles():
    time = np.arange(0, 100e-9, 1e-12)
    clock = np.sin(2 * np.pi * 0.3e9 * time)
    current = -2e-3 + 1e-3 * np.sin(2 * np.pi * 0.3e9 * time)
    mean = measure.mean_over_cycles(time, current, clock, 10e-9, 90e-9, 0.0)
    assert mean == pytest.approx(-2e-3, rel=1e-3)


@pytest.mark.parametrize("values", [[0.5, 0.7], [0.7, 0.5]])
def test_worst_in_both_orders(values):
    assert measure.worst(values, min) == 0.5
    assert measure.worst(values, max) == 0.7


def test_worst_refuses_missing_values():
    with pytest.raises(measure.MeasureError):
        measure.worst([], min)
    with pytest.raises(measure.MeasureError):
        measure.worst([0.5, float("nan")], min)


def test_count_error():
    assert measure.count_error(122, 2.44e9) == pytest.approx(0.0)
    assert measure.count_error(121, 2.44e9) == pytest.approx(1.0)
    assert measure.count_error(61, 2.44e9) == pytest.approx(61.0)


def test_band_edges_take_the_worst_landing():
    tuning = {0.2: 2.52e9, 0.6: 2.45e9, 1.0: 2.33e9}
    edges = measure.band_edges(tuning, 25e6)
    assert edges["upper_span"] == pytest.approx(70e6)
    assert edges["lower_span"] == pytest.approx(120e6)
    assert edges["f_hi"] == pytest.approx(2.49e9)
    assert edges["f_lo"] == pytest.approx(2.365e9)
    assert edges["monotonic"] == 1


def test_band_edges_narrow_band_fails_the_high_edge():
    # Tunes +45 MHz above 0.6 V: lands at 2.453 GHz but the worst landing reaches only 2.465 GHz.
    tuning = {0.2: 2.498e9, 0.6: 2.453e9, 1.0: 2.353e9}
    edges = measure.band_edges(tuning, 28e6)
    assert edges["f_hi_landed"] == pytest.approx(2.498e9)
    assert edges["f_hi"] == pytest.approx(2.465e9)


def test_band_edges_flag_a_fold():
    tuning = {0.2: 2.45e9, 0.4: 2.46e9, 0.6: 2.44e9, 1.0: 2.30e9}
    assert measure.band_edges(tuning, 25e6)["monotonic"] == 0


def test_band_edges_refuse_incomplete_tuning():
    with pytest.raises(measure.MeasureError):
        measure.band_edges({0.2: 2.5e9, 1.0: 2.3e9}, 25e6)
    with pytest.raises(measure.MeasureError):
        measure.band_edges({0.2: 2.5e9, 0.6: 2.4e9, 1.0: 2.3e9}, -1.0)


def test_read_wrdata(tmp_path):
    path = tmp_path / "wave.txt"
    path.write_text("time v(a) v(b)\n0 1 2\n1e-9 3 4\n2e-9 5 6\n")
    columns = measure.read_wrdata(path, ["v(b)", "v(a)"])
    assert list(columns["v(b)"]) == [2, 4, 6]
    assert list(columns["v(a)"]) == [1, 3, 5]


def test_read_wrdata_keeps_the_last_sample_of_a_repeated_time(tmp_path):
    path = tmp_path / "wave.txt"
    path.write_text("time v(a)\n0 1\n1e-9 2\n1e-9 3\n2e-9 4\n")
    columns = measure.read_wrdata(path, ["v(a)"])
    assert list(columns["time"]) == [0, 1e-9, 2e-9]
    assert list(columns["v(a)"]) == [1, 3, 4]


def test_read_wrdata_refuses_garbled_and_missing(tmp_path):
    path = tmp_path / "wave.txt"
    path.write_text("time v(a) v(b)\n0 1 2\nthis is not a number\n2e-9 5 6\n")
    with pytest.raises(measure.MeasureError):
        measure.read_wrdata(path, ["v(a)"])
    path.write_text("time v(a) v(b)\n0 1 2\n1e-9 3 4\n2e-9 5 6\n")
    with pytest.raises(measure.MeasureError):
        measure.read_wrdata(path, ["v(c)"])
    path.write_text("time v(a) v(b)\n0 1 2\n3e-9 3 4\n2e-9 5 6\n")
    with pytest.raises(measure.MeasureError):
        measure.read_wrdata(path, ["v(a)"])
    with pytest.raises(measure.MeasureError):
        measure.read_wrdata(tmp_path / "absent.txt", ["v(a)"])


def test_frequency_refuses_a_flat_signal():
    time = np.arange(0, 10e-9, 1e-12)
    with pytest.raises(measure.MeasureError):
        measure.frequency(time, np.zeros_like(time), 0, 10e-9)


@pytest.mark.parametrize("order", [1, -1])
def test_kvco_largest_and_smallest_in_either_order(order):
    tuning = dict(list({0.2: 2.56e9, 0.4: 2.54e9, 0.6: 2.46e9, 0.8: 2.38e9, 1.0: 2.35e9}.items())[::order])
    largest, smallest = measure.kvco(tuning)
    assert largest == pytest.approx(400e6)
    assert smallest == pytest.approx(100e6)


def test_kvco_of_a_straight_line():
    tuning = {volt: 2.6e9 - 200e6 * volt for volt in (0.2, 0.6, 1.0)}
    assert measure.kvco(tuning) == (pytest.approx(200e6), pytest.approx(200e6))


def test_kvco_refuses_one_point_and_nan():
    with pytest.raises(measure.MeasureError):
        measure.kvco({0.6: 2.44e9})
    with pytest.raises(measure.MeasureError):
        measure.kvco({0.2: 2.5e9, 0.6: float("nan"), 1.0: 2.3e9})


# Time-step error of the trapezoidal rule

def test_trapezoid_frequency_undoes_a_fixed_step():
    # 2.44 GHz at 10 ps: pi f h = 0.076655, atan = 0.076505, so the run shows
    # 2.43524 GHz and reads 4.76 MHz slow
    time = np.arange(0, 200e-9, 10e-12)
    assert measure.trapezoid_frequency(time, 0, 200e-9, 2.43524e9) == pytest.approx(2.44e9, rel=2e-6)


def test_trapezoid_frequency_follows_the_steps_taken():
    # half the steps at 5 ps: the phase error per unit time is a quarter there
    fine = np.arange(0, 100e-9, 5e-12)
    coarse = np.arange(100e-9, 200e-9, 10e-12)
    time = np.concatenate([fine, coarse])
    omega = 2 * np.pi * 2.44e9
    steps = np.diff(time)
    shown = np.sum(2 * np.arctan(omega * steps / 2)) / (2 * np.pi * np.sum(steps))
    assert shown < 2.44e9
    assert measure.trapezoid_frequency(time, 0, 200e-9, shown) == pytest.approx(2.44e9, rel=1e-6)


def test_trapezoid_frequency_needs_steps_it_can_use():
    with pytest.raises(measure.MeasureError):
        measure.trapezoid_frequency(np.arange(0, 50e-12, 10e-12), 0, 1e-9, 2.4e9)
    with pytest.raises(measure.MeasureError):
        measure.trapezoid_frequency(np.arange(0, 10e-9, 50e-12), 0, 10e-9, 2.4e9)


def test_tank_frequency_reads_a_run_at_20_ps():
    # 2.44 GHz at 20 ps: pi f h = 0.153310, atan = 0.152125, so the run shows
    # 2.42115 GHz
    time = np.arange(0, 50e-9, 20e-12)
    shown = np.arctan(np.pi * 2.44e9 * 20e-12) / (np.pi * 20e-12)
    assert shown == pytest.approx(2.42115e9, rel=1e-5)
    value = np.sin(2 * np.pi * shown * time + 0.3)
    assert measure.tank_frequency(time, value, 10e-9, 40e-9) == pytest.approx(2.44e9, rel=1e-5)


def test_tank_frequency_of_a_flat_line_fails():
    time = np.arange(0, 50e-9, 20e-12)
    with pytest.raises(measure.MeasureError):
        measure.tank_frequency(time, np.zeros_like(time), 10e-9, 40e-9)


# Reference current

def test_reference_scales_with_its_tolerance():
    assert "vbg BG 0 0.6\n" in measure.reference(environment={})
    assert "vbg BG 0 0.57\n" in measure.reference(environment={"SIGNOFF_IREF_TOL": "0.95"})
    assert "pwl(0 0 20n 0.63)" in measure.reference(ramp_s=20e-9, environment={"SIGNOFF_IREF_TOL": "1.05"})


@pytest.mark.parametrize("value", ["high", "0", "95"])
def test_reference_refuses_a_garbled_tolerance(value):
    with pytest.raises(measure.MeasureError):
        measure.reference(environment={"SIGNOFF_IREF_TOL": value})


@pytest.mark.parametrize("code, low, high", [("0", 0, 0), ("1", 1, 0), ("2", 0, 1), ("3", 1, 1)])
def test_setting_drives_each_code_from_the_supply(code, low, high):
    lines = measure.setting(environment={"SIGNOFF_ISET": code})
    assert f"eiset0 ISET0 0 VDD 0 {low}\n" in lines
    assert f"eiset1 ISET1 0 VDD 0 {high}\n" in lines


def test_setting_defaults_to_code_2_and_rides_with_the_reference():
    assert measure.setting(environment={}) == measure.setting(environment={"SIGNOFF_ISET": "2"})
    assert measure.reference(environment={}).endswith(measure.setting(environment={}))


@pytest.mark.parametrize("value", ["4", "-1", "1.5", "two"])
def test_setting_refuses_a_code_out_of_range(value):
    with pytest.raises(measure.MeasureError):
        measure.setting(environment={"SIGNOFF_ISET": value})


# Spans of a forced band

def test_band_spans_of_a_falling_band():
    tuning = {0.2: 2.5480e9, 0.6: 2.4400e9, 1.0: 2.3300e9}
    spans = measure.band_spans(tuning, [2.4690e9, 2.4135e9])
    assert spans["span_up"] == pytest.approx(108e6)
    assert spans["span_down"] == pytest.approx(110e6)
    assert spans["step"] == pytest.approx(29e6)
    assert spans["span_down_net"] == pytest.approx(81e6)
    assert spans["monotonic"] == 1


def test_band_spans_need_the_centre_and_a_neighbour():
    with pytest.raises(measure.MeasureError):
        measure.band_spans({0.2: 2.5e9, 0.6: 2.44e9, 1.0: 2.33e9}, [])
    with pytest.raises(measure.MeasureError):
        measure.band_spans({0.2: 2.5e9, 0.4: 2.44e9, 1.0: 2.33e9}, [2.47e9])
    with pytest.raises(measure.MeasureError):
        measure.band_spans({0.2: 2.5e9, 0.6: float("nan"), 1.0: 2.33e9}, [2.47e9])
