#!/usr/bin/env python3
"""Rail step figures."""

from pathlib import Path
import sys

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from toprailbias import measure, post  # noqa: E402

US = 1e-6

# Down-steps of benches/step.sp: the step and the end of its window, each output's value
# taken over the window's last microseconds at the least rail
STEPS = ((40.0, 70.0), (100.0, 130.0))
SETTLED_US = 5
BAND = 0.1


def figures(folder):
    time, columns = post.transient(folder / "step.txt", 6, STEPS[-1][-1])
    outputs = [column * 1e6 for column in columns[:4]]
    margin = columns[4] - columns[5] / 2

    # Count the time bg is low while every output is within 10% of its value
    low_time, least, greatest = 0.0, [], []
    for start, stop in STEPS:
        before = time <= stop * US
        finals = [measure.window_mean(time[before], output[before], (stop - SETTLED_US) * US)
                  for output in outputs]
        low_time += measure.time_low_while_valid(time, outputs, finals, margin, 0.0, BAND,
                                                 start * US, stop * US)
        inside = (time >= start * US) & (time <= stop * US)
        shares = [output[inside] / final for output, final in zip(outputs, finals)]
        least.append(min(float(share.min()) for share in shares))
        greatest.append(max(float(share.max()) for share in shares))
    return [("bg_low_us", low_time / US), ("step_least", min(least)),
            ("step_greatest", max(greatest))]


if __name__ == "__main__":
    post.main("step", figures)
