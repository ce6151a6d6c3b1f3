"""Waveform measurements shared by the benches."""

import math
import os
from pathlib import Path

import numpy as np

COUNT_WINDOW_S = 400e-9
DIVIDE = 8
LANDING_LOW_HZ = 2.42e9
LANDING_HIGH_HZ = 2.46e9


# IREF as the SoC's bias generator makes it: a bandgap-derived 0.6 V across an
# rppd resistor, 50 uA at tt, following the rppd corner. SIGNOFF_IREF_TOL
# scales it to an end of its tolerance. The sink runs out of headroom in the
# last 0.1 V above VSS, where the IP parks the pin while EN is low.
REFERENCE = """vbg BG 0 {source}
xrbg BG BGS 0 rppd w=1u l=46.4u
vbgs BGS 0 0
bref IREF 0 i=i(vbgs)*(1-exp(-max(v(IREF),0)/25m))
rref IREF 0 1meg
"""
REFERENCE_V = 0.6

# ISET[1:0] from the supply; code 2 is the default tail
SETTING = """eiset0 ISET0 0 VDD 0 {low}
eiset1 ISET1 0 VDD 0 {high}
"""
DEFAULT_SETTING = 2


def reference(ramp_s=None, environment=None):
    """Deck lines of the IREF source, stepped up over ramp_s when given, and of the ISET setting."""
    environment = os.environ if environment is None else environment
    try:
        tolerance = float(environment.get("SIGNOFF_IREF_TOL", "1"))
    except ValueError:
        raise MeasureError(f"SIGNOFF_IREF_TOL is not a number: {environment['SIGNOFF_IREF_TOL']!r}") from None
    if not 0.5 < tolerance < 1.5:
        raise MeasureError(f"SIGNOFF_IREF_TOL {tolerance} is not a tolerance factor")
    level = REFERENCE_V * tolerance
    source = f"pwl(0 0 {ramp_s * 1e9:g}n {level:.6g})" if ramp_s else f"{level:.6g}"
    return REFERENCE.format(source=source) + setting(environment)


def setting(environment=None):
    """Deck lines that drive ISET0 and ISET1 with SIGNOFF_ISET, the default when unset."""
    environment = os.environ if environment is None else environment
    text = environment.get("SIGNOFF_ISET", str(DEFAULT_SETTING))
    try:
        code = int(float(text))
    except ValueError:
        raise MeasureError(f"SIGNOFF_ISET is not a number: {text!r}") from None
    if code != float(text) or not 0 <= code <= 3:
        raise MeasureError(f"SIGNOFF_ISET {text} is not a code from 0 to 3")
    return SETTING.format(low=code & 1, high=code >> 1)


class MeasureError(ValueError):
    """A waveform that can't give the figure asked for."""


def read_wrdata(path, names):
    """Columns of an ngspice wrdata file, written with wr_singlescale and wr_vecnames.

    Returns {name: array} with 'time' and each of names, which must all be in the
    file's header line. Where a time point repeats, its last sample is kept.
    """
    path = Path(path)
    if not path.exists():
        raise MeasureError(f"no waveform file {path}")
    lines = path.read_text().splitlines()
    if len(lines) < 3:
        raise MeasureError(f"{path} holds no samples")
    header = [name.lower() for name in lines[0].split()]
    missing = [name for name in names if name.lower() not in header]
    if header[:1] != ["time"] or missing:
        raise MeasureError(f"{path}: header {lines[0][:80]!r} lacks time or {', '.join(missing)}")
    try:
        data = np.loadtxt(lines[1:], ndmin=2)
    except ValueError as error:
        raise MeasureError(f"{path} is not ngspice wrdata output: {error}") from None
    if data.shape[1] != len(header) or not np.all(np.isfinite(data)) or np.any(np.diff(data[:, 0]) < 0):
        raise MeasureError(f"{path}: wrong column count, a value that is not finite, or time that runs back")
    # XSPICE events repeat a time point; the last sample at each time stands
    keep = np.append(np.diff(data[:, 0]) > 0, True)
    return {name: data[keep, header.index(name.lower())] for name in ["time", *names]}


def crossings(time, value, level=0.0, rising=True):
    """Interpolated times where value crosses level in one direction."""
    above = value > level
    if rising:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    share = (level - value[index]) / (value[index + 1] - value[index])
    return time[index] + share * (time[index + 1] - time[index])


def frequency(time, value, start, stop, level=0.0):
    """Mean frequency over the whole periods that lie between start and stop."""
    edges = crossings(time, value, level)
    edges = edges[(edges >= start) & (edges <= stop)]
    if len(edges) < 3:
        raise MeasureError(f"only {len(edges)} rising crossings of {level} between {start:g} and {stop:g} s")
    return (len(edges) - 1) / (edges[-1] - edges[0])


def trapezoid_frequency(time, start, stop, measured_hz):
    """Frequency of an LC tank that the trapezoidal rule shows as measured_hz.

    Over a step h the rule turns a resonance w by 2 atan(w h / 2) rather than
    w h, so a run reads slow by about (w h)^2 / 12 (0.2% at 10 ps and 2.4 GHz).
    We solve for the w whose phase over the run's own steps between start and
    stop matches the measured cycles. The steps come from the saved time
    points, which must be the simulator's own (no interpolation).
    """
    inside = time[(time >= start) & (time <= stop)]
    steps = np.diff(inside)
    steps = steps[steps > 0]
    if len(steps) < 10:
        raise MeasureError(f"only {len(steps)} time steps between {start:g} and {stop:g} s")
    if measured_hz <= 0 or np.max(steps) * measured_hz > 0.1:
        raise MeasureError(f"steps up to {np.max(steps):g} s are too long for {measured_hz:g} Hz")
    target = 2 * math.pi * measured_hz * float(np.sum(steps))

    def phase(omega):
        return float(np.sum(2 * np.arctan(omega * steps / 2)))

    low = 2 * math.pi * measured_hz
    high = low * 1.1
    for _ in range(60):
        middle = (low + high) / 2
        if phase(middle) < target:
            low = middle
        else:
            high = middle
    return (low + high) / (4 * math.pi)


def vertex(times, values):
    """Top of the parabola through three samples, which may be unevenly spaced.

    Returns (time, value) of the vertex, or the middle sample where it is not
    a strict local maximum of a downward parabola.
    """
    before, middle, after = times[0] - times[1], 0.0, times[2] - times[1]
    rise, fall = values[0] - values[1], values[2] - values[1]
    if not before < middle < after or rise > 0 or fall > 0:
        return times[1], values[1]
    curve = (rise * after - fall * before) / (before * after * (before - after))
    slope = (fall * before**2 - rise * after**2) / (before * after * (before - after))
    if curve >= 0:
        return times[1], values[1]
    offset = -slope / (2 * curve)
    return times[1] + offset, values[1] - slope**2 / (4 * curve)


def tank_frequency(time, value, start, stop):
    """Frequency over a span, less the trapezoidal rule's error at the run's own steps."""
    return trapezoid_frequency(time, start, stop, frequency(time, value, start, stop))


def envelope(time, value):
    """Peak of |value| in each whole half period, at the time of that peak.

    The largest sample of a half period lies up to half a step off the peak,
    which reads a sine low by (pi f h)^2 / 6 on average (0.4% at 2.44 GHz and
    20 ps), so the peak is taken from a parabola through that sample and its
    two neighbours. The pieces before the first and after the last zero
    crossing are cut off by the run and left out.
    """
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.shape != value.shape or time.ndim != 1:
        raise MeasureError(f"time {time.shape} and value {value.shape} are not one trace")
    if not np.all(np.isfinite(time)) or not np.all(np.isfinite(value)) or np.any(np.diff(time) <= 0):
        raise MeasureError("trace holds a value that is not finite, or time that does not rise")
    magnitude = np.abs(value)
    signs = np.sign(value)
    bounds = np.nonzero(np.diff(signs) != 0)[0] + 1
    times, peaks = [], []
    for first, last in zip(bounds[:-1], bounds[1:]):
        if last - first < 2:
            continue
        index = first + int(np.argmax(magnitude[first:last]))
        near = slice(index - 1, index + 2)
        peak_time, peak = vertex(time[near], magnitude[near])
        times.append(peak_time)
        peaks.append(peak)
    return np.array(times), np.array(peaks)


def amplitude(time, value, start, stop):
    """Peak differential amplitude: mean of the half-period peaks in the window."""
    times, peaks = envelope(time, value)
    inside = (times >= start) & (times <= stop)
    if np.count_nonzero(inside) < 4:
        raise MeasureError(f"fewer than two periods of swing between {start:g} and {stop:g} s")
    return float(np.mean(peaks[inside][1:-1] if np.count_nonzero(inside) > 4 else peaks[inside]))


def settle_time(time, value, kick, steady_share=0.1, steady_tolerance=0.02, least=0.4):
    """Time from the kick to 90% of the final amplitude, and that final amplitude.

    The final amplitude is the mean envelope over the last tenth of the run. It
    counts only when that tenth is steady within 2% and at least `least` volts;
    otherwise the whole run length is returned, so a dying or still-growing tank
    never passes.
    """
    times, peaks = envelope(time, value)
    end = time[-1]
    tail = times >= end - steady_share * (end - kick)
    run_length = end - kick
    if np.count_nonzero(tail) < 4:
        return run_length, 0.0
    final = float(np.mean(peaks[tail]))
    spread = (peaks[tail].max() - peaks[tail].min()) / final if final > 0 else math.inf
    if final < least or spread > steady_tolerance:
        return run_length, final
    reached = np.nonzero((peaks >= 0.9 * final) & (times > kick))[0]
    if len(reached) == 0:
        return run_length, final
    return float(times[reached[0]] - kick), final


def mean_over_cycles(time, current, clock, start, stop, level):
    """Mean of a current over the whole clock periods between start and stop."""
    edges = crossings(time, clock, level)
    edges = edges[(edges >= start) & (edges <= stop)]
    if len(edges) < 2:
        raise MeasureError(f"no whole clock period between {start:g} and {stop:g} s")
    inside = (time >= edges[0]) & (time <= edges[-1])
    span = edges[-1] - edges[0]
    return float(np.trapezoid(current[inside], time[inside]) / span)


def worst(values, pick):
    """The worst of several figures: pick is min or max. Nothing or a NaN fails."""
    values = list(values)
    if not values or any(not math.isfinite(value) for value in values):
        raise MeasureError(f"can't pick the worst of {values}")
    return pick(values)


def count_error(count, frequency_hz):
    """Distance in counts between a window's count and the frequency measured over it."""
    return abs(count - frequency_hz * COUNT_WINDOW_S / DIVIDE)


def band_edges(tuning, step_hz):
    """Band edges of a calibrated band, at its own landing and at the plan's worst ones.

    tuning maps control volts to frequency in the chosen band, and holds 0.6 V.
    Calibration can leave f(0.6 V) anywhere from 2.42 GHz to 2.46 GHz plus one
    step, because a count of 121 or 122 depends on the phase of DIV against the
    reference. So the upper edge is taken from the lowest landing and the lower
    edge from the highest, each with this band's own spans.
    """
    if 0.6 not in tuning or len(tuning) < 3:
        raise MeasureError(f"tuning needs 0.6 V and both ends, got {sorted(tuning)}")
    if step_hz <= 0:
        raise MeasureError(f"band step must be positive, got {step_hz:g} Hz")
    volts = sorted(tuning)
    values = [tuning[volt] for volt in volts]
    centre = tuning[0.6]
    upper_span = max(values) - centre
    lower_span = centre - min(values)
    return {
        "f_lo_landed": min(values),
        "f_hi_landed": max(values),
        "upper_span": upper_span,
        "lower_span": lower_span,
        "f_lo": max(min(values), LANDING_HIGH_HZ + step_hz - lower_span),
        "f_hi": min(max(values), LANDING_LOW_HZ + upper_span),
        "monotonic": int(all(later < earlier for earlier, later in zip(values, values[1:]))),
    }


def band_spans(tuning, neighbours_hz):
    """Tuning of a band about its 0.6 V frequency, as band_edges takes it, and the step to its neighbours.

    tuning maps control volts to frequency in the band and holds 0.6 V.
    neighbours_hz holds the frequencies of the neighbouring bands at 0.6 V,
    and the step is the larger distance to one of them. The tuning below
    counts net of that step, since calibration can land one band off.
    """
    if not neighbours_hz or any(not math.isfinite(value) or value <= 0 for value in [*tuning.values(), *neighbours_hz]):
        raise MeasureError(f"band spans need positive frequencies and a neighbour, got {tuning} and {neighbours_hz}")
    step = max(abs(neighbour - tuning.get(0.6, math.nan)) for neighbour in neighbours_hz)
    edges = band_edges(tuning, step)
    return {"span_up": edges["upper_span"], "span_down": edges["lower_span"], "step": step,
            "span_down_net": edges["lower_span"] - step, "monotonic": edges["monotonic"]}


def kvco(tuning):
    """Largest and smallest tuning gain between neighbouring control points, in Hz/V.

    tuning maps control volts to frequency. The gain is taken as a magnitude,
    since a fold shows in band_edges' monotonic flag.
    """
    volts = sorted(tuning)
    if len(volts) < 2 or any(later - earlier <= 0 for earlier, later in zip(volts, volts[1:])):
        raise MeasureError(f"KVCO needs two or more distinct control points, got {volts}")
    gains = [abs(tuning[later] - tuning[earlier]) / (later - earlier) for earlier, later in zip(volts, volts[1:])]
    return worst(gains, max), worst(gains, min)


def cycle_mean(time, value, clock, start, stop):
    """Mean of value over the whole periods of clock between start and stop.

    The ends are interpolated to the clock's own crossings, since leaving out
    the part steps at either end reads a 0.24 V bias some 1% off over 5 ns.
    """
    edges = crossings(time, clock)
    edges = edges[(edges >= start) & (edges <= stop)]
    if len(edges) < 2:
        raise MeasureError(f"no whole clock period between {start:g} and {stop:g} s")
    first, last = edges[0], edges[-1]
    inside = (time > first) & (time < last)
    times = np.concatenate([[first], time[inside], [last]])
    values = np.concatenate([[np.interp(first, time, value)], value[inside], [np.interp(last, time, value)]])
    return float(np.trapezoid(values, times) / (last - first))


def fit_gains(times, frequencies, inputs):
    """Gain of the frequency on each input, fitted with a constant and a linear drift.

    times and frequencies hold one value for each window, inputs maps a name to
    that input's value in each window. Returns ({name: gain}, rms residual).
    Every input must move against the others and the drift, or the fit fails.
    """
    times = np.asarray(times, dtype=float)
    frequencies = np.asarray(frequencies, dtype=float)
    columns = {name: np.asarray(values, dtype=float) for name, values in inputs.items()}
    if any(column.shape != times.shape for column in [frequencies, *columns.values()]) or times.ndim != 1:
        raise MeasureError("every input needs one value for each window")
    if len(times) < len(columns) + 3:
        raise MeasureError(f"{len(times)} windows can't fit {len(columns)} gains with a constant and a drift")
    if not all(np.all(np.isfinite(column)) for column in [times, frequencies, *columns.values()]):
        raise MeasureError("a window's reading is not finite")
    spread = [np.ptp(column) for column in columns.values()]
    if np.ptp(times) <= 0 or min(spread, default=1.0) <= 0:
        raise MeasureError("an input, or the time, does not move over the windows")

    # scaled to unit spread, so that the rank test compares like with like
    scales = [np.ptp(times), *spread]
    matrix = np.column_stack([np.ones_like(times), (times - times.mean()) / scales[0]]
                             + [column / scale for column, scale in zip(columns.values(), scales[1:])])
    if np.linalg.matrix_rank(matrix, tol=1e-6 * len(times)) < matrix.shape[1]:
        raise MeasureError("the inputs move together, so their gains can't be told apart")
    solution, *_ = np.linalg.lstsq(matrix, frequencies, rcond=None)
    residual = frequencies - matrix @ solution
    gains = {name: float(value / scale) for name, value, scale in zip(columns, solution[2:], scales[1:])}
    return gains, float(np.sqrt(np.mean(residual**2)))


def modulation_term(gain, density, offset_hz):
    """Phase noise of a frequency gain times a noise density, K^2 S / (2 fm^2), as a ratio per Hz."""
    if not all(math.isfinite(value) for value in (gain, density, offset_hz)) or density < 0 or offset_hz <= 0:
        raise MeasureError(f"no modulation term from gain {gain}, density {density} and offset {offset_hz}")
    return (gain * density) ** 2 / (2 * offset_hz**2)


def dbc(ratio):
    """A ratio per Hz in dBc/Hz. Nothing, or less, fails."""
    if not math.isfinite(ratio) or ratio <= 0:
        raise MeasureError(f"{ratio} is not a noise power")
    return 10 * math.log10(ratio)


def read_noise_raw(path):
    """Vectors of an ngspice ascii raw file of a noise spectrum: (names, {name: array}).

    Contributions with the same name are added in power, and names keep their
    order of first appearance.
    """
    path = Path(path)
    if not path.exists():
        raise MeasureError(f"no noise file {path}")
    lines = path.read_text().splitlines()
    try:
        count = int(next(line for line in lines if line.startswith("No. Variables:")).split(":")[1])
        points = int(next(line for line in lines if line.startswith("No. Points:")).split(":")[1])
        start = lines.index("Variables:") + 1
        names = [lines[start + index].split("\t")[2] for index in range(count)]
        values = " ".join(lines[lines.index("Values:") + 1:]).split()
    except (StopIteration, ValueError, IndexError):
        raise MeasureError(f"{path} is not an ngspice ascii raw file") from None
    if len(values) != points * (count + 1):
        raise MeasureError(f"{path} holds {len(values)} values, not {points} points of {count} vectors")
    try:
        table = np.array(values, dtype=float).reshape(points, count + 1)[:, 1:]
    except ValueError:
        raise MeasureError(f"{path} holds a value that is not a number") from None
    if not np.all(np.isfinite(table)):
        raise MeasureError(f"{path} holds a value that is not finite")
    vectors = {}
    for index, name in enumerate(names):
        vectors[name] = np.sqrt(vectors.get(name, 0.0) ** 2 + table[:, index] ** 2)
    return list(vectors), vectors
