#!/usr/bin/env python3
"""Start-up figures of a part with every digital pin open, against a driven part."""

from pathlib import Path
import sys

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from toprailbias import measure, ngspice, post  # noqa: E402

SETTLED_US = 5


def figures(folder):
    time, *columns = ngspice.read_table(folder / "pins_open.txt")
    if len(columns) != 10:
        raise measure.MeasureError(f"pins_open.txt holds {len(columns)} vectors, expected 10")
    opened = [column * 1e6 for column in columns[:4]]
    driven = [column * 1e6 for column in columns[6:]]
    margin = columns[4] - columns[5] / 2

    # Settle both parts
    start = time[-1] - SETTLED_US * 1e-6
    finals = [measure.window_mean(time, output, start) for output in opened]
    references = [measure.window_mean(time, output, start) for output in driven]
    if min(references) <= 0:
        raise measure.MeasureError("the driven part gives no output current")

    # Time the open part as the start-up bench does
    result = [("t90_us", measure.t90(time, output, final) * 1e6)
              for output, final in zip(opened, finals)]
    first = measure.first_rise(time, margin, 0.0)
    result.append(("tbg_us", first * 1e6))
    result.append(("bg_level", measure.least_share_while_high(time, opened, finals, margin, 0.0)))
    result += [("open_error_pct", abs(final / reference - 1) * 100)
               for final, reference in zip(finals, references)]
    return result


if __name__ == "__main__":
    post.main("pins_open", figures)
