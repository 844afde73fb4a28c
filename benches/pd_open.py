#!/usr/bin/env python3
"""Start-up with pd open, and the wake-up after a released pd."""

from pathlib import Path
import sys

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from toprailbias import measure, post  # noqa: E402

US = 1e-6

# Events of benches/pd_open.sp
RAMPED = 40.0
RELEASED = 50.005
STOP = 80.0
SETTLED_US = 5


def figures(folder):
    time, columns = post.transient(folder / "pd_open.txt", 6, STOP)
    outputs = [column * 1e6 for column in columns[:4]]
    margin = columns[4] - columns[5] / 2

    # Time the start-up with pd open against the value before pd is driven
    ramp = time <= RAMPED * US
    finals = [measure.window_mean(time[ramp], output[ramp], (RAMPED - SETTLED_US) * US)
              for output in outputs]
    result = [("t90_us", measure.t90(time[ramp], output[ramp], final) / US)
              for output, final in zip(outputs, finals)]
    result.append(("tbg_us", measure.first_rise(time[ramp], margin[ramp], 0.0) / US))
    result.append(("bg_level", measure.least_share_while_high(time[ramp], [o[ramp] for o in outputs],
                                                              finals, margin[ramp], 0.0)))

    # Time the wake-up after the driver lets go, against the same values
    window = STOP - RELEASED
    settles = [measure.settle_after(time, output, 0.9 * final, RELEASED * US, STOP * US)
               for output, final in zip(outputs, finals)]
    result.append(("release_t90_us", max(window if value is None else value / US
                                         for value in settles)))
    rise = measure.crossing_after(time, margin, 0.0, RELEASED * US)
    result.append(("release_tbg_us", window if rise is None else rise / US - RELEASED))
    return result


if __name__ == "__main__":
    post.main("pd_open", figures)
