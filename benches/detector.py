#!/usr/bin/env python3
"""Rail at which the rail detector lets bias-good go, and the outputs there."""

from pathlib import Path
import sys

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from toprailbias import measure, ngspice, post  # noqa: E402


def figures(folder):
    setting, *columns = ngspice.read_table(folder / "detector.txt")
    if len(columns) != 6:
        raise measure.MeasureError(f"detector.txt holds {len(columns)} vectors, expected 6")
    outputs = np.array([column * 1e6 for column in columns[:4]])
    rail_low, rail = columns[4], columns[5]
    if setting[0] > 1e-6 or setting.size < 10:
        raise measure.MeasureError("the sweep must rise from 0 V")

    # Find the last fall of rail_low through half the rail, after which it stays low
    # Count the 0 V point as low, because rail_low and half the rail are both zero there
    released = rail_low < rail / 2
    released[0] = False
    if not released[-1]:
        raise measure.MeasureError(f"the rail detector has not released at {rail[-1]:.3g} V")
    index = np.flatnonzero(~released)[-1] + 1

    # Take each output there as a share of its value at the top of the sweep
    finals = outputs[:, -1]
    if np.any(finals <= 0):
        raise measure.MeasureError("an output carries no current at the top of the sweep")
    shares = outputs[:, index] / finals
    return [("trip_v", float(rail[index])), ("trip_share", float(shares.min()))]


if __name__ == "__main__":
    post.main("detector", figures)
