"""Waveform and sweep measurements."""

import math

import numpy as np


class MeasureError(ValueError):
    pass


def _array(values, name):
    if values is None:
        raise MeasureError(f"{name} is missing")
    try:
        array = np.asarray(values, dtype=float)
    except (TypeError, ValueError) as error:
        raise MeasureError(f"{name} is not numeric: {error}") from None
    if array.ndim != 1:
        raise MeasureError(f"{name} must be one-dimensional, got shape {array.shape}")
    if array.size == 0:
        raise MeasureError(f"{name} is empty")
    if not np.all(np.isfinite(array)):
        raise MeasureError(f"{name} holds NaN or infinite values")
    return array


def series(values, name="values"):
    """A non-empty, finite, one-dimensional array, or MeasureError."""
    return _array(values, name)


def _number(value, name):
    if value is None:
        raise MeasureError(f"{name} is missing")
    try:
        number = float(value)
    except (TypeError, ValueError):
        raise MeasureError(f"{name} {value!r} is not a number") from None
    if not math.isfinite(number):
        raise MeasureError(f"{name} {value!r} is not finite")
    return number


def _waveform(time, signal, name="signal"):
    time = _array(time, "time")
    signal = _array(signal, name)
    if signal.size != time.size:
        raise MeasureError(f"{name} has {signal.size} samples but time has {time.size}")
    if np.any(np.diff(time) < 0):
        raise MeasureError("time is not monotonic")
    return time, signal


def _rising_edges(signal, level):
    # Index i marks an edge between samples i and i + 1
    return np.flatnonzero((signal[:-1] < level) & (signal[1:] >= level))


def _crossing(time, signal, index, level):
    fraction = (level - signal[index]) / (signal[index + 1] - signal[index])
    return fraction, time[index] + fraction * (time[index + 1] - time[index])


def settle_time(time, signal, level):
    """Time of the last rise through level after which the signal stays at or above it."""
    time, signal = _waveform(time, signal)
    level = _number(level, "level")

    below = np.flatnonzero(signal < level)
    if below.size == 0:
        return float(time[0])
    if signal.max() < level:
        raise MeasureError(f"signal never reaches {level:.4g} (peak {signal.max():.4g})")
    last = below[-1]
    if last == signal.size - 1:
        raise MeasureError(
            f"signal ends at {signal[-1]:.4g}, below {level:.4g}, so it never settles")
    return float(_crossing(time, signal, last, level)[1])


def t90(time, signal, final, fraction=0.9):
    """Settling time to a fraction of a final value taken from a separate run."""
    final = _number(final, "final")
    fraction = _number(fraction, "fraction")

    # Reject a zero final, which would let a dead output pass
    if final <= 0:
        raise MeasureError(f"final value {final:.4g} must be positive")
    if not 0 < fraction <= 1:
        raise MeasureError(f"fraction {fraction:.4g} must lie in (0, 1]")
    return settle_time(time, signal, fraction * final)


def escape_time(time, signal, final, never, fraction=0.9):
    """t90 against a final value from a separate run, or never when the level is not held."""
    time, signal = _waveform(time, signal)
    final = _number(final, "final")
    never = _number(never, "never")
    if final <= 0:
        raise MeasureError(f"final value {final:.4g} must be positive")
    level = fraction * final
    if signal.max() < level or signal[-1] < level:
        return never
    return t90(time, signal, final, fraction)


def first_rise(time, signal, threshold):
    """Time of the first rising crossing through threshold."""
    time, signal = _waveform(time, signal)
    threshold = _number(threshold, "threshold")

    edges = _rising_edges(signal, threshold)
    if edges.size == 0:
        raise MeasureError(f"signal never rises through {threshold:.4g}")
    return float(_crossing(time, signal, edges[0], threshold)[1])


def least_share_while_high(time, outputs, finals, bg, threshold):
    """Least output share of its final value while bias-good is high.

    Samples count from the first rising edge of bg, including the
    interpolated edge itself, and only while bg stays at or above threshold.
    """
    time, bg = _waveform(time, bg, "bg")
    threshold = _number(threshold, "threshold")
    _check_outputs(outputs, finals)

    # Locate the first assertion
    edges = _rising_edges(bg, threshold)
    if edges.size == 0:
        raise MeasureError(f"bias-good never rises through {threshold:.4g}")
    edge = edges[0]
    fraction, _ = _crossing(time, bg, edge, threshold)
    high = np.flatnonzero(bg[edge + 1:] >= threshold) + edge + 1

    # Scan every output
    least = math.inf
    for number, (output, final) in enumerate(zip(outputs, finals)):
        _, output = _waveform(time, output, f"output {number}")
        final = _number(final, f"final value of output {number}")
        if final <= 0:
            raise MeasureError(f"final value {final:.4g} of output {number} must be positive")
        at_edge = output[edge] + fraction * (output[edge + 1] - output[edge])
        share = min(at_edge, output[high].min()) / final
        least = min(least, share)
    return float(least)


def window_mean(time, signal, start):
    """Time-weighted mean of a signal from start to the last sample."""
    time, signal = _waveform(time, signal)
    start = _number(start, "start")
    if time[-1] <= start:
        raise MeasureError(f"record ends at {time[-1]:.4g} s, before the window at {start:.4g} s")
    inside = time > start
    edge = np.interp(start, time, signal)
    times = np.concatenate(([start], time[inside]))
    values = np.concatenate(([edge], signal[inside]))
    area = np.sum((values[1:] + values[:-1]) / 2 * np.diff(times))
    return float(area / (times[-1] - times[0]))


def box_drift_ppm(temps, values, nominal=None):
    """Box-method drift in ppm per degree."""
    temps = _array(temps, "temps")
    values = _array(values, "values")
    if temps.size != values.size:
        raise MeasureError(f"{values.size} values but {temps.size} temperatures")
    span = temps.max() - temps.min()
    if span <= 0:
        raise MeasureError("temperatures must span a nonzero range")
    nominal = values.mean() if nominal is None else _number(nominal, "nominal")
    if nominal <= 0:
        raise MeasureError(f"nominal {nominal:.4g} must be positive")
    return float((values.max() - values.min()) / (nominal * span) * 1e6)


def spread_pct(values):
    """Peak-to-peak spread as a percentage of the mean."""
    values = _array(values, "values")
    mean = values.mean()
    if mean <= 0:
        raise MeasureError(f"mean {mean:.4g} must be positive")
    return float((values.max() - values.min()) / mean * 100)


def grid_index(scale, value, name="sweep"):
    """Index of the point of a sweep at value, or MeasureError when the sweep does not hold it."""
    scale = _array(scale, name)
    value = _number(value, f"{name} point")
    matches = np.flatnonzero(np.abs(scale - value) <= 1e-6)
    if matches.size != 1:
        raise MeasureError(f"{name} holds {matches.size} points at {value:g}, expected one")
    return int(matches[0])


def deviation_pct(temps, rails, currents, nominal):
    """Greatest deviation of a grid of currents from nominal, in percent, and where it lies.

    currents holds one row a temperature and one column a rail. Returns (deviation, temp, rail),
    the deviation signed and the first point in row order on a tie of magnitude.
    """
    temps = _array(temps, "temps")
    rails = _array(rails, "rails")
    nominal = _number(nominal, "nominal")
    if nominal <= 0:
        raise MeasureError(f"nominal {nominal:.4g} must be positive")
    try:
        grid = np.asarray(currents, dtype=float)
    except (TypeError, ValueError) as error:
        raise MeasureError(f"currents are not numeric: {error}") from None
    if grid.shape != (temps.size, rails.size):
        raise MeasureError(f"currents have shape {grid.shape}, expected "
                           f"{temps.size} temperatures by {rails.size} rails")
    if not np.all(np.isfinite(grid)):
        raise MeasureError("currents hold NaN or infinite values")

    # Take the largest magnitude, keeping its sign
    deviations = (grid / nominal - 1) * 100
    row, column = np.unravel_index(np.argmax(np.abs(deviations)), deviations.shape)
    return float(deviations[row, column]), float(temps[row]), float(rails[column])


def sweep_span(scale, low, high):
    """Mask of the sweep points from low to high, once the sweep is seen to reach both."""
    scale = _array(scale, "scale")
    low, high = _number(low, "low"), _number(high, "high")
    if scale.min() > low + 1e-6 or scale.max() < high - 1e-6:
        raise MeasureError(f"sweep covers {scale.min():.3g} to {scale.max():.3g}, not {low:g} to {high:g}")
    return (scale >= low - 1e-6) & (scale <= high + 1e-6)


def along_rail(rail, signal, points):
    """A signal of a rising rail ramp read at the given rail points.

    The rail may hold still but must never fall. Where it holds, the last
    sample counts, so a hold before the ramp gives its settled value.
    """
    rail = _array(rail, "rail")
    signal = _array(signal, "signal")
    points = _array(points, "points")
    if signal.size != rail.size:
        raise MeasureError(f"signal has {signal.size} samples but rail has {rail.size}")
    if rail.size < 2:
        raise MeasureError("rail holds fewer than two samples")
    if np.any(np.diff(rail) < 0):
        raise MeasureError("rail falls, so it is not a rising ramp")
    if points.min() < rail[0] - 1e-6 or points.max() > rail[-1] + 1e-6:
        raise MeasureError(f"ramp covers {rail[0]:.4g} to {rail[-1]:.4g}, not "
                           f"{points.min():.4g} to {points.max():.4g}")

    # Keep the last sample of every hold
    kept = np.append(np.diff(rail) > 0, True)
    return np.interp(points, rail[kept], signal[kept])


def worst(figures, key=abs):
    """Return the figure with the largest key, the first one on a tie."""
    if figures is None or len(figures) == 0:
        raise MeasureError("no figures given")
    chosen = None
    for figure in figures:
        score = _number(key(figure), "figure")
        if chosen is None or score > chosen[0]:
            chosen = (score, figure)
    return chosen[1]


# Windows of a transient

def _window(time, start, stop):
    start = _number(start, "start")
    stop = time[-1] if stop is None else _number(stop, "stop")
    if stop <= start:
        raise MeasureError(f"window from {start:.4g} s to {stop:.4g} s is empty")
    if start < time[0] or stop > time[-1] * (1 + 1e-9):
        raise MeasureError(f"window from {start:.4g} s to {stop:.4g} s leaves the record "
                           f"({time[0]:.4g} s to {time[-1]:.4g} s)")
    return (time >= start) & (time <= stop)


def _check_outputs(outputs, finals):
    """Outputs and their final values, one each."""
    if outputs is None or finals is None:
        raise MeasureError("outputs and finals are required")
    if len(outputs) == 0:
        raise MeasureError("no outputs given")
    if len(outputs) != len(finals):
        raise MeasureError(f"{len(outputs)} outputs but {len(finals)} final values")


def _shares(time, outputs, finals):
    """Each output over its final value, one row a sample."""
    _check_outputs(outputs, finals)
    rows = []
    for number, (output, final) in enumerate(zip(outputs, finals)):
        _, output = _waveform(time, output, f"output {number}")
        final = _number(final, f"final value of output {number}")
        if final <= 0:
            raise MeasureError(f"final value {final:.4g} of output {number} must be positive")
        rows.append(output / final)
    return np.array(rows)


def shares_while_high(time, outputs, finals, bg, threshold, start, stop=None):
    """Least and greatest output share of its final value at the samples where bg is high.

    Only samples from start to stop count. Returns (None, None) when bg is never high there.
    """
    time, bg = _waveform(time, bg, "bg")
    threshold = _number(threshold, "threshold")
    inside = _window(time, start, stop) & (bg >= threshold)
    shares = _shares(time, outputs, finals)
    if not inside.any():
        return None, None
    chosen = shares[:, inside]
    return float(chosen.min()), float(chosen.max())


def crossing_after(time, signal, level, after, falling=False):
    """Time of the first crossing through level after a given time, or None if there is none."""
    time, signal = _waveform(time, signal)
    level, after = _number(level, "level"), _number(after, "after")
    index = np.flatnonzero(time >= after)
    if index.size < 2:
        raise MeasureError(f"record ends at {time[-1]:.4g} s, before {after:.4g} s")
    first = index[0]
    part = -signal[first:] if falling else signal[first:]
    target = -level if falling else level
    if part[0] >= target:
        return float(time[first])
    edges = _rising_edges(part, target)
    if edges.size == 0:
        return None
    fraction = (target - part[edges[0]]) / (part[edges[0] + 1] - part[edges[0]])
    lower = time[first + edges[0]]
    return float(lower + fraction * (time[first + edges[0] + 1] - lower))


def settle_after(time, signal, level, start, stop):
    """Time from start until the signal is at or above level and stays there up to stop.

    Returns None when the signal is below level at stop.
    """
    time, signal = _waveform(time, signal)
    level = _number(level, "level")
    inside = _window(time, start, stop)
    part_time, part = time[inside], signal[inside]
    if part[-1] < level:
        return None
    below = np.flatnonzero(part < level)
    if below.size == 0:
        return 0.0
    last = below[-1]
    fraction = (level - part[last]) / (part[last + 1] - part[last])
    crossing = part_time[last] + fraction * (part_time[last + 1] - part_time[last])
    return float(crossing - _number(start, "start"))


def time_low_while_valid(time, outputs, finals, bg, threshold, band, start, stop=None):
    """Time that bg is low while every output is within band of its final value.

    Each interval between samples counts by the state at its start.
    """
    time, bg = _waveform(time, bg, "bg")
    threshold, band = _number(threshold, "threshold"), _number(band, "band")
    if not 0 < band < 1:
        raise MeasureError(f"band {band:.4g} must lie in (0, 1)")
    inside = _window(time, start, stop)
    shares = _shares(time, outputs, finals)
    valid = np.all(np.abs(shares - 1) <= band, axis=0)
    counted = (inside & valid & (bg < threshold))[:-1] & inside[1:]
    return float(np.sum(np.diff(time)[counted]))


def window_peak(time, signal, window):
    """Greatest time-weighted mean of a signal over any window of the length given.

    The signal is integrated sample to sample, so a short spike counts by its charge alone.
    """
    time, signal = _waveform(time, signal)
    window = _number(window, "window")
    if window <= 0:
        raise MeasureError(f"window {window:.4g} s must be positive")
    if time[-1] - time[0] < window:
        raise MeasureError(f"record of {time[-1] - time[0]:.4g} s is shorter than the "
                           f"{window:.4g} s window")

    # Take the running charge at every sample and at every sample one window on or back
    charge = np.concatenate(([0.0], np.cumsum((signal[1:] + signal[:-1]) / 2 * np.diff(time))))
    starts = np.concatenate((time, time - window))
    starts = starts[(starts >= time[0]) & (starts + window <= time[-1])]
    means = (np.interp(starts + window, time, charge) - np.interp(starts, time, charge)) / window
    return float(means.max())


def thresholds(time, pin, output, level):
    """Pin voltage at the first rising and at the first falling crossing of the output through level.

    Returns (rising, falling) whatever their order in time, so a pin ramped down first works too.
    """
    time, pin = _waveform(time, pin, "pin")
    _, output = _waveform(time, output, "output")
    level = _number(level, "level")
    result = []
    for sign, word in ((1, "rises"), (-1, "falls")):
        edges = _rising_edges(sign * output, sign * level)
        if edges.size == 0:
            raise MeasureError(f"output never {word} through {level:.4g}")
        fraction, _ = _crossing(time, sign * output, edges[0], sign * level)
        result.append(float(pin[edges[0]] + fraction * (pin[edges[0] + 1] - pin[edges[0]])))
    return tuple(result)


def time_high_outside(time, outputs, lows, highs, bg, threshold, start, stop=None):
    """Time that bg is high while any output lies outside its band from low to high.

    Each interval between samples counts by the state at its start.
    """
    time, bg = _waveform(time, bg, "bg")
    threshold = _number(threshold, "threshold")
    if outputs is None or len(outputs) == 0:
        raise MeasureError("no outputs given")
    if lows is None or highs is None or len(lows) != len(outputs) or len(highs) != len(outputs):
        raise MeasureError("one low and one high bound are needed for every output")
    inside = _window(time, start, stop)
    outside = np.zeros(time.size, dtype=bool)
    for number, (output, low, high) in enumerate(zip(outputs, lows, highs)):
        _, output = _waveform(time, output, f"output {number}")
        low, high = _number(low, f"low bound of output {number}"), _number(high, f"high bound of output {number}")
        if high < low:
            raise MeasureError(f"band of output {number} runs from {low:.4g} down to {high:.4g}")
        outside |= (output < low) | (output > high)
    counted = (inside & outside & (bg >= threshold))[:-1] & inside[1:]
    return float(np.sum(np.diff(time)[counted]))


def settle_band(time, signal, final, band, start, stop):
    """Time from start until the signal stays within band of final up to stop, or None."""
    time, signal = _waveform(time, signal)
    final, band = _number(final, "final"), _number(band, "band")
    if final == 0:
        raise MeasureError("final value must not be zero")
    if not 0 < band < 1:
        raise MeasureError(f"band {band:.4g} must lie in (0, 1)")
    inside = _window(time, start, stop)
    part_time = time[inside]
    error = np.abs(signal[inside] / final - 1)
    if error[-1] > band:
        return None
    outside = np.flatnonzero(error > band)
    if outside.size == 0:
        return 0.0
    last = outside[-1]
    fraction = (error[last] - band) / (error[last] - error[last + 1])
    crossing = part_time[last] + fraction * (part_time[last + 1] - part_time[last])
    return float(crossing - _number(start, "start"))


def deviation(time, outputs, finals, start, stop=None):
    """Greatest distance of any output from its final value, as a share of it, from start to stop."""
    time = _array(time, "time")
    inside = _window(time, start, stop)
    shares = _shares(time, outputs, finals)
    return float(np.abs(shares[:, inside] - 1).max())


def time_below(time, signal, level, start, stop=None):
    """Time that the signal is below level from start to stop.

    Each interval between samples counts by the state at its start.
    """
    time, signal = _waveform(time, signal)
    level = _number(level, "level")
    inside = _window(time, start, stop)
    counted = (inside & (signal < level))[:-1] & inside[1:]
    return float(np.sum(np.diff(time)[counted]))


def whole_periods(start, stop, frequency, least=1):
    """End of the most whole periods of frequency that fit from start to stop, and their count."""
    start, stop = _number(start, "start"), _number(stop, "stop")
    frequency = _number(frequency, "frequency")
    if frequency <= 0:
        raise MeasureError(f"frequency {frequency:.4g} Hz must be positive")

    # Allow for rounding, so that a window of exactly five periods holds five
    count = math.floor((stop - start) * frequency * (1 + 1e-9))
    if count < least:
        raise MeasureError(f"{(stop - start) * 1e6:.4g} us holds {max(count, 0)} periods of "
                           f"{frequency:.4g} Hz, fewer than {least}")
    return start + count / frequency, count


def peak_to_peak_pct(time, signal, start, stop):
    """Peak to peak of a signal from start to stop as a percentage of its time-weighted mean there."""
    time, signal = _waveform(time, signal)
    inside = _window(time, start, stop)
    start, stop = _number(start, "start"), _number(stop, "stop")

    # Close the window on values read at its ends
    ends = np.interp([start, stop], time, signal)
    times = np.concatenate(([start], time[inside], [stop]))
    values = np.concatenate(([ends[0]], signal[inside], [ends[1]]))
    mean = np.sum((values[1:] + values[:-1]) / 2 * np.diff(times)) / (stop - start)
    if mean <= 0:
        raise MeasureError(f"mean {mean:.4g} from {start:.4g} s to {stop:.4g} s must be positive")
    return float((values.max() - values.min()) / mean * 100)


def rise_times(time, signal, level, start, stop=None):
    """Times of the rising crossings of the signal through level from start to stop.

    A signal already at or above level at start has not risen there.
    """
    time, signal = _waveform(time, signal)
    level = _number(level, "level")
    inside = _window(time, start, stop)
    part_time, part = time[inside], signal[inside]
    return [float(_crossing(part_time, part, index, level)[1])
            for index in _rising_edges(part, level)]
