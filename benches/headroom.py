#!/usr/bin/env python3
"""Core current share at the rail where bias-good's headroom copy trips."""

from pathlib import Path
import sys

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from toprailbias import measure, ngspice, post  # noqa: E402

LEAST_RAIL = 2.7


def figures(folder):
    rail, *columns = ngspice.read_table(folder / "headroom.txt")
    if len(columns) != 3:
        raise measure.MeasureError(f"headroom.txt holds {len(columns)} vectors, expected 3")
    current, room, vdd = columns
    span = measure.sweep_span(rail, 0.8, LEAST_RAIL)
    rail, current, room, vdd = rail[span], current[span] * 1e6, room[span], vdd[span]
    full = current[-1]
    if full <= 0:
        raise measure.MeasureError(f"core current {full:.4g} uA at {LEAST_RAIL} V must be positive")
    # The copy reads "room" once its drain is above half the rail, and must start below it
    if room[0] >= vdd[0] / 2:
        raise measure.MeasureError(f"the headroom copy reads room already at {rail[0]:.3g} V")
    trip = measure.crossing_after(rail, room - vdd / 2, 0.0, rail[0])
    if trip is None:
        raise measure.MeasureError(f"the headroom copy does not trip below {LEAST_RAIL} V")
    share = float(np.interp(trip, rail, current)) / full
    return [("trip_v", trip), ("share", share), ("is_ua", full)]


if __name__ == "__main__":
    post.main("headroom", figures)
