#!/usr/bin/env python3
"""Wake-up after a long power-down from running."""

from pathlib import Path
import sys

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from toprailbias import measure, post  # noqa: E402

US = 1e-6

# Events of benches/wake_long.sp
RUNNING = (25.0, 30.0)
WAKE = 1030.005
STOP = 1060.0


def figures(folder):
    time, columns = post.transient(folder / "wake_long.txt", 6, STOP)
    outputs = [column * 1e6 for column in columns[:4]]
    margin = columns[4] - columns[5] / 2

    # Take the running values before the power-down
    before = time <= RUNNING[1] * US
    finals = [measure.window_mean(time[before], output[before], RUNNING[0] * US)
              for output in outputs]

    # Time the wake-up against them
    window = STOP - WAKE
    settles = [measure.settle_after(time, output, 0.9 * final, WAKE * US, STOP * US)
               for output, final in zip(outputs, finals)]
    t90 = max(window if value is None else value / US for value in settles)
    rise = measure.crossing_after(time, margin, 0.0, WAKE * US)
    tbg = window if rise is None else rise / US - WAKE
    least, greatest = measure.shares_while_high(time, outputs, finals, margin, 0.0, WAKE * US,
                                                STOP * US)
    return [("t90_us", t90), ("tbg_us", tbg), ("bg_level", 0.0 if least is None else least),
            ("bg_over", 0.0 if greatest is None else greatest)]


if __name__ == "__main__":
    post.main("wake_long", figures)
