#!/usr/bin/env python3
"""Output error with the output node held high, against the diode load."""

from pathlib import Path
import sys

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from toprailbias import measure, ngspice, post  # noqa: E402

SETTLED_US = 5


def figures(folder):
    time, *columns = ngspice.read_table(folder / "compliance.txt")
    if len(columns) != 8:
        raise measure.MeasureError(f"compliance.txt holds {len(columns)} vectors, expected 8")

    # Compare the settled currents output by output
    start = time[-1] - SETTLED_US * 1e-6
    loaded = [measure.window_mean(time, column, start) * 1e6 for column in columns[:4]]
    held = [measure.window_mean(time, column, start) * 1e6 for column in columns[4:]]
    if min(loaded) <= 0:
        raise measure.MeasureError("an output gives no current into its diode load")
    return ([("iout_ua", current) for current in loaded]
            + [("error_pct", abs(value / reference - 1) * 100)
               for value, reference in zip(held, loaded)])


if __name__ == "__main__":
    post.main("compliance", figures)
