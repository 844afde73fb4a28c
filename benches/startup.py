#!/usr/bin/env python3
"""Start-up figures from the ramp transient."""

from pathlib import Path
import sys

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from toprailbias import measure, ngspice, post  # noqa: E402

SETTLED_US = 5


def figures(folder):
    time, *columns = ngspice.read_table(folder / "startup.txt")
    outputs = [column * 1e6 for column in columns[:4]]
    bg, rail_current, rail = columns[4], columns[5], columns[6]

    # Average the settled tail
    start = time[-1] - SETTLED_US * 1e-6
    finals = [measure.window_mean(time, output, start) for output in outputs]
    threshold = 0.5 * measure.window_mean(time, rail, start)

    # Time every output, then bg
    result = [("t90_us", measure.t90(time, output, final) * 1e6)
              for output, final in zip(outputs, finals)]
    first = measure.first_rise(time, bg, threshold)
    result.append(("tbg_us", first * 1e6))
    result.append(("bg_level", measure.least_share_while_high(time, outputs, finals, bg, threshold)))
    _, greatest = measure.shares_while_high(time, outputs, finals, bg, threshold, first)
    result.append(("bg_over", greatest))
    result.append(("idd_ua", -measure.window_mean(time, rail_current, start) * 1e6))
    return result


if __name__ == "__main__":
    post.main("startup", figures)
