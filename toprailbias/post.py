"""Deck post-processing entry point."""

import os
from pathlib import Path
import sys

from toprailbias import measure, ngspice


def rail_sweep(path, count, low=2.7, high=5.5):
    """Currents of a rail sweep from low to high, in uA, once their count and reach are checked."""
    rail, *columns = ngspice.read_table(path)
    if len(columns) != count:
        raise measure.MeasureError(f"{path} holds {len(columns)} currents, expected {count}")
    span = measure.sweep_span(rail, low, high)
    return [column[span] * 1e6 for column in columns]


def rail_ramp(path, count, stop_us, points):
    """Currents of a rail ramp read at the given rails, in uA.

    The record holds the rail and then count currents, and must reach stop_us.
    """
    _, (rail, *columns) = transient(path, count + 1, stop_us)
    return [measure.along_rail(rail, column, points) * 1e6 for column in columns]


def transient(path, count, stop_us):
    """Vectors of a transient record, once their count and its end are checked."""
    time, *columns = ngspice.read_table(path)
    if len(columns) != count:
        raise measure.MeasureError(f"{path.name} holds {len(columns)} vectors, expected {count}")
    if time[-1] < stop_us * 1e-6 * (1 - 1e-6):
        raise measure.MeasureError(f"run ends at {time[-1] * 1e6:.4g} us, before {stop_us:g} us")
    return time, columns


def settled(time, outputs, stop_us, window_us=1.0):
    """Mean of each output over the window_us before stop_us."""
    start, stop = (stop_us - window_us) * 1e-6, stop_us * 1e-6
    if start < time[0] or stop > time[-1] * (1 + 1e-9) or start >= stop:
        raise measure.MeasureError(f"window from {start * 1e6:.4g} to {stop_us:.4g} us leaves the "
                                   f"record ({time[0] * 1e6:.4g} to {time[-1] * 1e6:.4g} us)")
    part = time <= stop
    return [measure.window_mean(time[part], output[part], start) for output in outputs]


def main(name, figures):
    """Print the figures that figures(folder) returns, or exit non-zero with the reason."""
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        lines = [f"{figure} = {value:.6g}" for figure, value in figures(folder)]
    except (measure.MeasureError, ngspice.ReadError, OSError) as error:
        sys.exit(f"{name}: {error}")

    # Print only once every figure is in hand
    for line in lines:
        print(line)
