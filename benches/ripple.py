#!/usr/bin/env python3
"""Output ripple and bias-good under rail ripple."""

import os
from pathlib import Path
import sys

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from toprailbias import measure, post  # noqa: E402

US = 1e-6

# Events of benches/ripple.sp
RIPPLE_US = 50.0
STOP_US = 110.0

# Skip the first 100 kHz period after the ripple starts, then take whole periods to the end
MEASURE_US = 60.0
LEAST_PERIODS = 5


def frequency(environment=os.environ):
    """Ripple frequency in Hz from the bench's freq parameter."""
    text = environment.get("SIGNOFF_FREQ")
    if text is None:
        raise measure.MeasureError("SIGNOFF_FREQ is not set; run the bench through signoff")
    try:
        value = float(text)
    except ValueError:
        raise measure.MeasureError(f"freq {text!r} is not a number") from None
    if not value > 0:
        raise measure.MeasureError(f"freq {text} must be positive")
    return value


def figures(folder, environment=os.environ):
    hertz = frequency(environment)
    time, columns = post.transient(folder / "ripple.txt", 6, STOP_US)
    outputs = [column * 1e6 for column in columns[:4]]
    bg, rail = columns[4], columns[5]

    # Take every output's peak to peak over whole periods
    stop, count = measure.whole_periods(MEASURE_US * US, STOP_US * US, hertz, LEAST_PERIODS)
    ripple = [measure.peak_to_peak_pct(time, output, MEASURE_US * US, stop) for output in outputs]
    inside = (time >= MEASURE_US * US) & (time <= stop)
    swing = float(rail[inside].max() - rail[inside].min())

    # Count the time bg is below half the rail from the start of the ripple
    low = measure.time_below(time, bg - rail / 2, 0.0, RIPPLE_US * US, STOP_US * US)
    print(f"ripple: {hertz:g} Hz, {count} periods, worst output out{ripple.index(max(ripple))}",
          file=sys.stderr)
    return [("pp_pct", max(ripple)), ("bg_low_us", low / US), ("rail_pp_mv", swing * 1e3)]


if __name__ == "__main__":
    post.main("ripple", figures)
