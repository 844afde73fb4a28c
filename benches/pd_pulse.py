#!/usr/bin/env python3
"""Bias-good through short pd pulses."""

from pathlib import Path
import sys

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from toprailbias import measure, post, swing  # noqa: E402

US = 1e-6

# Pulses of benches/pd_pulse.sp: start of each, in us, and its width in ns
PULSES = ((30, 5), (50, 10), (70, 20), (90, 50), (110, 100), (130, 200))
SETTLED = (25.0, 30.0)
STOP = 150.0
SWING_FROM_US = 12.0


def figures(folder):
    time, columns = post.transient(folder / "pd_pulse.txt", 6, STOP)
    outputs = [column * 1e6 for column in columns[:4]]
    margin = columns[4] - columns[5] / 2

    # Take each output's value before the first pulse
    before = time <= SETTLED[1] * US
    finals = [measure.window_mean(time[before], output[before], SETTLED[0] * US)
              for output in outputs]

    # Judge bg from the first pulse to the end, and each pulse on its own
    least, greatest = measure.shares_while_high(time, outputs, finals, margin, 0.0,
                                                PULSES[0][0] * US, STOP * US)
    result = [("pulse_bg_level", 1.0 if least is None else least),
              ("pulse_bg_over", 1.0 if greatest is None else greatest)]
    edges = [start for start, _ in PULSES] + [STOP]
    for (start, width), stop in zip(PULSES, edges[1:]):
        inside = (time >= start * US) & (time <= stop * US)
        dip = min(float(output[inside].min()) / final for output, final in zip(outputs, finals))
        result.append((f"pulse{width}_least", dip))

    # Take the largest node excursion beyond the rails
    peak, probe = swing.worst(folder / "pd_pulse_swing.txt", SWING_FROM_US * US)
    print(f"pd_pulse: largest swing {peak:.3f} V at {probe}", file=sys.stderr)
    result.append(("swing_v", peak))
    return result


if __name__ == "__main__":
    post.main("pd_pulse", figures)
