#!/usr/bin/env python3
"""Untrimmed output figures."""

from pathlib import Path
import sys

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from toprailbias import measure, ngspice, post  # noqa: E402


def figures(folder):
    _, *columns = ngspice.read_table(folder / "untrimmed.txt")
    if len(columns) != 4 or any(column.size != 1 for column in columns):
        raise measure.MeasureError("expected one operating point of four outputs")
    currents = [float(column[0]) * 1e6 for column in columns]

    # Report every output, out0 alone, and the spread of the legs
    mean = sum(currents) / len(currents)
    return ([("iout_ua", current) for current in currents]
            + [("out0_ua", currents[0]), ("leg_spread_pct", measure.spread_pct(currents))]
            + [(f"leg{index}_dev", current / mean - 1) for index, current in enumerate(currents)])


if __name__ == "__main__":
    post.main("untrimmed", figures)
