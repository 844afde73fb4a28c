"""Rail steps of the step benches."""

from toprailbias import measure, post

US = 1e-6

# Plateaus of benches/step.sp and benches/rail_step.sp: each starts at a step (the first at the
# end of the ramp) and ends at the next, and each output's value is taken over its last microseconds
PLATEAUS = ((15.0, 40.0), (40.0, 70.0), (70.0, 100.0), (100.0, 130.0), (130.0, 160.0))
DOWN = (1, 3)
SETTLED_US = 5


def record(path):
    """Time, the outputs in uA and bg less half the rail, from a step record."""
    time, columns = post.transient(path, 6, PLATEAUS[-1][-1])
    outputs = [column * 1e6 for column in columns[:4]]
    return time, outputs, columns[4] - columns[5] / 2


def finals(time, outputs):
    """Each output's mean over the last microseconds of every plateau, one list a plateau."""
    values = []
    for _, stop in PLATEAUS:
        before = time <= stop * US
        values.append([measure.window_mean(time[before], output[before], (stop - SETTLED_US) * US)
                       for output in outputs])
    return values


def deviation(time, outputs, plateau_finals):
    """Greatest distance of an output from its plateau's value, from every step to the next."""
    return max(measure.deviation(time, outputs, values, start * US, stop * US)
               for (start, stop), values in zip(PLATEAUS[1:], plateau_finals[1:]))


def high_outside(time, outputs, plateau_finals, margin, band):
    """Time bg is high while an output lies outside band of its plateau's value, every plateau."""
    if not 0 < band < 1:
        raise measure.MeasureError(f"band {band:.4g} must lie in (0, 1)")
    total = 0.0
    for (start, stop), values in zip(PLATEAUS, plateau_finals):
        lows = [(1 - band) * value for value in values]
        highs = [(1 + band) * value for value in values]
        total += measure.time_high_outside(time, outputs, lows, highs, margin, 0.0,
                                           start * US, stop * US)
    return total
