import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tables"))
import delay  # noqa: E402

CASES = Path(__file__).parent / "cases"
VDD = 1.2
RAMP = 20e-12


def square(time, edges, start_high=False):
    """A logic waveform whose 50% crossings fall exactly at the given times."""
    level = VDD if start_high else 0.0
    points_time, points_value = [time[0]], [level]
    for edge in edges:
        points_time += [edge - RAMP / 2, edge + RAMP / 2]
        points_value += [level, VDD - level]
        level = VDD - level
    points_time.append(time[-1])
    points_value.append(level)
    return np.interp(time, points_time, points_value)


def inverter_waves(rise_delay, fall_delay, period=2e-9, count=4):
    """Input edges every half period starting low; the output inverts them after the given delays."""
    time = np.arange(0, period * (count + 1), 1e-12)
    edges_in = [period / 2 * (index + 1) for index in range(2 * count)]
    # a rising input edge gives a falling output, and the other way round
    edges_out = [edge + (fall_delay if index % 2 == 0 else rise_delay) for index, edge in enumerate(edges_in)]
    return time, square(time, edges_in), square(time, edges_out, start_high=True)


@pytest.mark.parametrize("rise_delay, fall_delay", [(30e-12, 45e-12), (45e-12, 30e-12)])
def test_inverter_delays_of_known_edges_in_either_order(rise_delay, fall_delay):
    time, node_in, node_out = inverter_waves(rise_delay, fall_delay)
    tplh, tphl = delay.gate_delays(time, node_in, node_out, VDD, start=0.5e-9)
    assert tplh == pytest.approx(rise_delay, abs=0.5e-12)
    assert tphl == pytest.approx(fall_delay, abs=0.5e-12)


def test_output_that_follows_its_input_is_not_an_inverter():
    time, node_in, _ = inverter_waves(30e-12, 30e-12)
    late = np.interp(time - 40e-12, time, node_in)
    with pytest.raises(delay.MeasureError, match="not inverted"):
        delay.gate_delays(time, node_in, late, VDD, start=0.5e-9)


def test_crossings_tell_rising_from_falling():
    time = np.arange(0, 3e-9, 1e-12)
    times, directions = delay.crossings(time, square(time, [1e-9, 2e-9]), VDD / 2)
    assert times == pytest.approx([1e-9, 2e-9], abs=0.1e-12)
    assert list(directions) == [1, -1]


def test_transition_times_of_a_known_ramp():
    time = np.arange(0, 3e-9, 1e-12)
    wave = square(time, [1e-9, 2e-9])
    rise, fall = delay.transitions(time, wave, 0.2 * VDD, 0.8 * VDD)
    assert rise == pytest.approx(0.6 * RAMP, abs=0.1e-12)
    assert fall == pytest.approx(0.6 * RAMP, abs=0.1e-12)


def divider_waves(rise_delay, fall_delay, period=1e-9, count=6, skip=None):
    """A clock and a divide-by-2 output that toggles after each rising clock edge."""
    time = np.arange(0, period * (count + 1), 1e-12)
    clock_edges = [period / 2 * (index + 1) for index in range(2 * count)]
    rising = clock_edges[::2]
    edges_out = [edge + (rise_delay if index % 2 == 0 else fall_delay) for index, edge in enumerate(rising) if index != skip]
    return time, square(time, clock_edges), square(time, edges_out)


@pytest.mark.parametrize("rise_delay, fall_delay", [(80e-12, 120e-12), (120e-12, 80e-12)])
def test_divider_delays_of_known_edges_in_either_order(rise_delay, fall_delay):
    time, clock, node_out = divider_waves(rise_delay, fall_delay)
    tplh, tphl = delay.clocked_delays(time, clock, node_out, VDD, start=0.1e-9)
    assert tplh == pytest.approx(rise_delay, abs=0.5e-12)
    assert tphl == pytest.approx(fall_delay, abs=0.5e-12)


def test_divider_that_misses_a_toggle_fails():
    time, clock, node_out = divider_waves(80e-12, 120e-12, skip=3)
    with pytest.raises(delay.MeasureError, match="does not divide by 2"):
        delay.clocked_delays(time, clock, node_out, VDD, start=0.1e-9)


def test_wrdata_columns_are_read_in_order():
    text = "0 0.1 0 1.1\n1e-12 0.2 1e-12 1.0\n2e-12 0.3 2e-12 0.9\n"
    time, signals = delay.read_wrdata(text, 2)
    assert time == pytest.approx([0, 1e-12, 2e-12])
    assert signals[0] == pytest.approx([0.1, 0.2, 0.3])
    assert signals[1] == pytest.approx([1.1, 1.0, 0.9])


@pytest.mark.parametrize("name, message", [("delay_short_row.txt", "columns"), ("delay_not_a_number.txt", "not a number")])
def test_garbled_wrdata_fails(name, message):
    with pytest.raises(delay.MeasureError, match=message):
        delay.read_wrdata((CASES / name).read_text(), 2)


def test_empty_wrdata_fails():
    with pytest.raises(delay.MeasureError, match="empty"):
        delay.read_wrdata("", 2)


def test_a_table_row_for_every_case():
    time, node_in, node_out = inverter_waves(30e-12, 45e-12)
    _, clock, divided = divider_waves(80e-12, 120e-12, period=1e-9, count=9)
    signals = []
    for cell, _, _ in delay.cases():
        signals += [node_in, node_out] if cell == "inv" else [clock, divided]
    rows = delay.measure(time, signals, VDD)
    assert len(rows) == len(delay.cases())
    assert rows[0][5:8] == pytest.approx([30, 45, 37.5], abs=0.5)
    assert rows[-1][5:7] == pytest.approx([80, 120], abs=0.5)
