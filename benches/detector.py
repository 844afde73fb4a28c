#!/usr/bin/env python3
"""Rail at which the rail detector lets bias-good go, and the outputs there."""

from pathlib import Path
import sys

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from toprailbias import measure, ngspice, post  # noqa: E402

STOP_US = 290
STEP = 0.004
SETTINGS = np.round(np.arange(0, 1 + STEP / 2, STEP), 6)


def sweep(path):
    """Grid indices, outputs in uA, rail_low and rail of a .dc over the setting."""
    setting, *columns = ngspice.read_table(path)
    if len(columns) != 6:
        raise measure.MeasureError(f"{path.name} holds {len(columns)} vectors, expected 6")
    steps = setting / STEP
    indices = np.round(steps).astype(int)
    if np.any(np.abs(steps - indices) > 1e-6) or np.any(np.diff(indices) != 1):
        raise measure.MeasureError(f"{path.name} does not step along the {STEP:g} grid")
    return indices, np.array([column * 1e6 for column in columns[:4]]), columns[4], columns[5]


def figures(folder):
    _, (setting, ramp_low, ramp_rail) = post.transient(folder / "ramp.txt", 3, STOP_US)
    if setting[0] > 1e-6:
        raise measure.MeasureError("the ramp must rise from 0 V")
    indices, outputs, rail_low, rail = sweep(folder / "window.txt")
    top, top_outputs, top_low, top_rail = sweep(folder / "top.txt")
    if top[-1] != SETTINGS.size - 1:
        raise measure.MeasureError("top.txt does not end at the top of the rail")

    # Classify the grid from the ramp, then from the .dc inside the window
    # Count the 0 V point as low, because rail_low and half the rail are both zero there
    released = (measure.along_rail(setting, ramp_low, SETTINGS)
                < measure.along_rail(setting, ramp_rail, SETTINGS) / 2)
    released[indices] = rail_low < rail / 2
    released[top] = top_low < top_rail / 2
    released[0] = False
    if not released[-1]:
        raise measure.MeasureError(f"the rail detector has not released at {top_rail[-1]:.3g} V")

    # Find the last fall of rail_low through half the rail, after which it stays low
    # It must lie inside the window, and the ramp must stay released above the window
    index = np.flatnonzero(~released)[-1] + 1
    if not indices[0] < index <= indices[-1]:
        raise measure.MeasureError(f"the rail detector releases at setting {index * STEP:g}, "
                                   f"outside the .dc window {indices[0] * STEP:g} to "
                                   f"{indices[-1] * STEP:g}")
    above = setting > indices[-1] * STEP + 1e-9
    if np.any(ramp_low[above] >= ramp_rail[above] / 2):
        raise measure.MeasureError("the rail detector holds bias-good again above the .dc window")

    # Take each output there as a share of its value at the top of the rail
    finals = top_outputs[:, -1]
    if np.any(finals <= 0):
        raise measure.MeasureError("an output carries no current at the top of the rail")
    shares = outputs[:, index - indices[0]] / finals
    return [("trip_v", float(rail[index - indices[0]])), ("trip_share", float(shares.min()))]


if __name__ == "__main__":
    post.main("detector", figures)
