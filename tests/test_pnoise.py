import math
import sys
from pathlib import Path

import numpy as np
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


VARACTORS = """.subckt vco_tank TP TN VS VBP VBV VCTRL B0 B1 B2 B3 VDD VSS
X0 VCTRL xvar_gv1 VCTRL VCTRL sg13_lv_pmos ad=1.9p pd=10.38u w=10u l=0.5u
X40 TP xvar_gv1 cap_cmim l=60u w=60u
X61 xvar_gv1 VBV VSS rppd l=9.5u w=0.5u
X105 VBV xvar_gv2 VSS rppd l=9.5u w=0.5u
X23 xcore_gp2 VBP VSS rppd l=38u w=0.5u
X118 VBP xcore_gp1 VSS rppd l=38u w=0.5u
.ends
"""


def test_gate_nodes_of_the_varactors():
    assert pnoise.gate_nodes(VARACTORS, "VBV", "xvar_gv") == {"xvar_gv1": ["x61"], "xvar_gv2": ["x105"]}
    assert pnoise.gate_nodes(VARACTORS, "VBP", "xcore_gp") == {"xcore_gp1": ["x118"], "xcore_gp2": ["x23"]}


@pytest.mark.parametrize("change", [("X105 VBV xvar_gv2", "X105 VBV xvar_gx2"), ("X61 xvar_gv1 VBV", "X61 xvar_gv1 VBP"),
                                    ("X40 TP xvar_gv1", "X40 TP xvar_gv3"), (".subckt vco_tank", ".subckt vco_tonk")])
def test_gate_nodes_fail_on_a_missing_or_stray_gate(change):
    with pytest.raises(measure.MeasureError):
        pnoise.gate_nodes(VARACTORS.replace(*change), "VBV", "xvar_gv")


def sine_columns(frequency_of, stop_s, step_s=2e-12):
    """A differential sine whose frequency follows frequency_of(time), with its phase integrated exactly."""
    time = np.arange(0.0, stop_s, step_s)
    phase = 2 * np.pi * np.concatenate([[0.0], np.cumsum(frequency_of(time[:-1] + step_s / 2) * step_s)])
    return time, 0.5 * np.sin(phase + 0.3)


def test_window_frequency_across_a_phase_step():
    # 2.4 GHz with a phase step of 0.5 rad at 20 ns: the later crossings come 33.16 ps early, so
    # the 48 cycles between 10 and 30 ns span 19.967 ns and read 3.99 MHz high
    frequency, step, shift = 2.4e9, 20e-9, 0.5
    time = np.arange(0.0, 40e-9, 1e-12)
    value = np.sin(2 * np.pi * frequency * time + shift * (time >= step))
    assert measure.frequency(time, value, 2e-9, 18e-9) == pytest.approx(frequency, rel=1e-7)
    assert measure.frequency(time, value, 22e-9, 38e-9) == pytest.approx(frequency, rel=1e-7)
    edges = measure.crossings(time, value)
    edges = edges[(edges >= 10e-9) & (edges <= 30e-9)]
    cycles = len(edges) - 1
    expected = cycles / (cycles / frequency - shift / (2 * np.pi * frequency))
    assert measure.frequency(time, value, 10e-9, 30e-9) == pytest.approx(expected, rel=1e-6)
    assert cycles == 48
    assert expected - frequency == pytest.approx(3.99e6, rel=0.01)


def test_gains_of_a_synthetic_step_run():
    # frequency = 2.44 GHz + 450 MHz/V on the varactor gates less the control + 90 MHz/V pmos
    # - 56 MHz/mA tail - 4 MHz/V supply + 0.1 MHz/us drift, each gate following its pin at once
    windows = pnoise.schedule()
    gains = {"varactor": 450e6, "pmos": 90e6, "control": -450e6, "tail": -56e9, "supply": -4e6}

    def state(time):
        index = np.searchsorted([start for _, start, _, _ in windows[1:]], time, side="right")
        values = [windows[position][0] for position in index]
        inputs = {"varactor": np.array([0.24 + value["vbv"] for value in values]),
                  "pmos": np.array([0.27 + value["vbp"] for value in values]),
                  "control": 0.6 + 2e-4 * np.sin(2 * np.pi * time / 77e-9),
                  "tail": np.array([value["tail"] for value in values]),
                  "supply": np.array([value["supply"] for value in values])}
        return inputs

    def frequency_of(time):
        inputs = state(time)
        return 2.44e9 + 0.1e6 * time / 1e-6 + sum(gains[name] * inputs[name] for name in gains)

    time, value = sine_columns(frequency_of, windows[-1][2])
    inputs = state(time)
    columns = {"time": time, "v(tp)": value, "v(tn)": -value, "v(g1)": inputs["varactor"], "v(g2)": inputs["varactor"],
               "v(p1)": inputs["pmos"], "v(p2)": inputs["pmos"], "v(vctrl)": inputs["control"]}
    found, residual, readings = pnoise.step_gains(columns, windows, ["g1", "g2"], ["p1", "p2"])
    assert sorted(found) == ["pmos", "supply", "tail", "varactor"]
    for name, gain in found.items():
        assert gain == pytest.approx(gains[name], rel=0.01), name
    assert residual < 5e3
    assert len(readings["frequency"]) == len(windows)


def test_fit_gains_refuses_inputs_that_move_together():
    times = np.arange(10.0)
    first = np.array([0, 1, -1, 0, 0, 1, -1, 0, 0, 0], dtype=float)
    with pytest.raises(measure.MeasureError):
        measure.fit_gains(times, 3 * first, {"first": first, "second": 2 * first})
    with pytest.raises(measure.MeasureError):
        measure.fit_gains(times, 3 * first, {"first": first, "flat": np.zeros(10)})
    with pytest.raises(measure.MeasureError):
        measure.fit_gains(times, np.where(first > 0, np.nan, first), {"first": first})
    with pytest.raises(measure.MeasureError):
        measure.fit_gains(times[:4], first[:4], {"first": first[:4], "second": times[:4] ** 2})


def test_modulation_terms_against_hand_values():
    # the design review's VBV path: 439 MHz/V and 70.5 nV/rtHz give -93.2 dBc/Hz at 1 MHz
    assert measure.dbc(measure.modulation_term(439e6, 70.5e-9, 1e6)) == pytest.approx(-93.2, abs=0.05)
    # 57 MHz/mA and 238 pA/rtHz: (13.57 Hz/rtHz)^2 / 2e12 = 9.2e-11, -100.4 dBc/Hz
    assert measure.dbc(measure.modulation_term(-57e9, 238e-12, 1e6)) == pytest.approx(-100.36, abs=0.02)
    # a tenth of the offset is 20 dB more
    assert measure.modulation_term(1e6, 1e-9, 1e5) == pytest.approx(100 * measure.modulation_term(1e6, 1e-9, 1e6))
    # the core and the bias paths add in power: -107.42 and -94.29 give -94.08
    whole = 10 ** (-10.742) + 10 ** (-9.429)
    assert measure.dbc(whole) == pytest.approx(-94.08, abs=0.01)


@pytest.mark.parametrize("arguments", [(1e6, -1e-9, 1e6), (1e6, 1e-9, 0.0), (math.nan, 1e-9, 1e6)])
def test_modulation_term_refuses_nonsense(arguments):
    with pytest.raises(measure.MeasureError):
        measure.modulation_term(*arguments)


def test_dbc_refuses_no_power():
    for value in (0.0, -1e-12, math.nan):
        with pytest.raises(measure.MeasureError):
            measure.dbc(value)


RAW = """Title: * pnoise
Date: today
Plotname: Noise Spectral Density Curves
Flags: real
No. Variables: 7
No. Points: 2
Variables:
\t0\tfrequency\tfrequency grid=3
\t1\tonoise_spectrum\tvoltage-density
\t2\tonoise_n.xtail.xmd.nsg13_lv_pmos\tvoltage-density
\t3\tonoise_n.xtail.xmd.nsg13_lv_pmos_flicker\tvoltage-density
\t4\tonoise_n.xrbg.nr1\tvoltage-density
\t5\tonoise_n.xtank.x61.nr1\tvoltage-density
\t6\tonoise_rctl\tvoltage-density
Values:
 0\t1e5
\t5e-6
\t4e-6
\t3.9e-6
\t1e-6
\t2e-6
\t2e-6
 1\t1e6
\t5e-7
\t4e-7
\t3.9e-7
\t1e-7
\t2e-7
\t2e-7
"""


def test_device_groups_of_a_noise_file(tmp_path):
    path = tmp_path / "noise.raw"
    path.write_text(RAW)
    names, vectors = measure.read_noise_raw(path)
    totals = pnoise.device_totals(names, vectors)
    assert sorted(totals) == ["rctl", "xrbg", "xtail.xmd", "xtank.x61"]
    groups = {"reference": r"xrbg", "diode": r"xtail\.xmd", "varactor_resistors": r"xtank\.x61"}
    shares = pnoise.group_shares(totals, 1, groups)
    # powers 16, 1, 4 and 4 (rctl as other) in 25
    assert shares == pytest.approx({"reference": 0.04, "diode": 0.64, "varactor_resistors": 0.16, "other": 0.16})


@pytest.mark.parametrize("change", [("No. Points: 2", "No. Points: 3"), ("\t4e-7", "\tfour"), ("Values:", "Valeurs:")])
def test_garbled_noise_file_fails(tmp_path, change):
    path = tmp_path / "noise.raw"
    path.write_text(RAW.replace(*change))
    with pytest.raises(measure.MeasureError):
        measure.read_noise_raw(path)


def test_missing_noise_file_fails(tmp_path):
    with pytest.raises(measure.MeasureError):
        measure.read_noise_raw(tmp_path / "noise.raw")
    with pytest.raises(measure.MeasureError):
        pnoise.path_density(tmp_path, "vbv")


def test_path_density_needs_the_four_offsets(tmp_path):
    (tmp_path / "path_vbv.txt").write_text(" 1e4 5e-7\n 1e5 2e-7\n 1e6 7e-8\n 1e7 3e-8\n")
    assert list(pnoise.path_density(tmp_path, "vbv")) == [5e-7, 2e-7, 7e-8, 3e-8]
    (tmp_path / "path_vbv.txt").write_text(" 1e4 5e-7\n 1e5 2e-7\n 1e6 7e-8\n")
    with pytest.raises(measure.MeasureError):
        pnoise.path_density(tmp_path, "vbv")


def test_printed_block_reads_its_own_operating_point():
    log = "@@iref_high\nv(vbv) = 2.41e-01\ni(vpt) = 1.26e-03\n@@iref_low\nv(vbv) = 2.39e-01\n"
    assert pnoise.printed_block(log, "@@iref_high") == {"v(vbv)": 0.241, "i(vpt)": 1.26e-3}
    assert pnoise.printed_block(log, "@@iref_low") == {"v(vbv)": 0.239}
    with pytest.raises(measure.MeasureError):
        pnoise.printed_block(log, "@@vdd_high")
    with pytest.raises(measure.MeasureError):
        pnoise.printed_block(log.replace("2.39e-01", "nan?"), "@@iref_low")


def test_schedule_holds_every_source_both_ways_and_ends_at_base():
    windows = pnoise.schedule()
    assert windows[0][1:] == (0.0, 250e-9, 220e-9)
    for source in pnoise.STEPS:
        values = sorted(window[0][source] for window in windows)
        assert values[0] < 0 < values[-1]
    assert all(value == 0 for value in windows[-1][0].values())
    assert all(later[1] == earlier[2] for earlier, later in zip(windows, windows[1:]))
    with pytest.raises(measure.MeasureError):
        pnoise.schedule(dwell_s=10e-9, settle_s=10e-9)


def test_cycle_mean_of_a_biased_sine():
    time = np.arange(0.0, 10e-9, 7e-12)
    clock = np.sin(2 * np.pi * 2.4e9 * time)
    assert measure.cycle_mean(time, 0.24 + 0.3 * clock, clock, 1e-9, 9e-9) == pytest.approx(0.24, abs=2e-5)
    with pytest.raises(measure.MeasureError):
        measure.cycle_mean(time, clock, clock, 1e-9, 1.2e-9)
