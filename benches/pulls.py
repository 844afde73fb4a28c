#!/usr/bin/env python3
"""Current of each digital pin driven against its pull."""

from pathlib import Path
import sys

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from toprailbias import measure, ngspice, post  # noqa: E402

PINS = ("trim4", "trim3", "trim2", "trim1", "trim0", "rng1", "rng0", "pd")
SETTLED_US = 5


def figures(folder):
    time, *columns = ngspice.read_table(folder / "pulls.txt")
    if len(columns) != len(PINS):
        raise measure.MeasureError(f"pulls.txt holds {len(columns)} vectors, expected {len(PINS)}")

    # Average the settled tail of each pin's drive current
    start = time[-1] - SETTLED_US * 1e-6
    currents = [abs(measure.window_mean(time, column, start)) * 1e6 for column in columns]
    return [("pull_ua", current) for current in currents] + [
        ("pull_least_ua", min(currents))]


if __name__ == "__main__":
    post.main("pulls", figures)
