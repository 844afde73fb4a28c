#!/usr/bin/env python3
"""Whole-box bench."""

from pathlib import Path
import sys

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from toprailbias import fixture  # noqa: E402
from toprailbias.measure import (  # noqa: E402
    MeasureError, box_drift_ppm, deviation_pct, grid_index, spread_pct, worst)

TRIM_VDD = 3.6
TRIM_TEMP = 27
NOMINAL_UA = 5.0
TEMPERATURES = fixture.grid(-40, 125, 15)
RAILS = fixture.grid(*fixture.SUPPLY)
COLD, HOT = -40, 125
LOW_RAIL, HIGH_RAIL = 2.7, 5.5


def record(folder, temp):
    return Path(folder) / f"temp{temp:g}" / "supply.txt"


def read_grids(folder, temps=TEMPERATURES, rails=RAILS):
    """Every output over the box, one array an output with a row a temperature."""
    rows = [fixture.supply_currents(record(folder, temp), rails) for temp in temps]
    return list(np.stack(rows, axis=1))


def output_figures(temps, rails, grid):
    """Error, spreads and drifts of one output over the box."""
    deviation, temp, rail = deviation_pct(temps, rails, grid, NOMINAL_UA)
    grid = np.asarray(grid, dtype=float)
    cold, hot = grid_index(temps, COLD, "temperatures"), grid_index(temps, HOT, "temperatures")
    low, high = grid_index(rails, LOW_RAIL, "rails"), grid_index(rails, HIGH_RAIL, "rails")
    return {
        "error": (abs(deviation), deviation, temp, rail),
        "spread_cold_pct": spread_pct(grid[cold]),
        "spread_hot_pct": spread_pct(grid[hot]),
        "drift_low_ppm": box_drift_ppm(temps, grid[:, low]),
        "drift_high_ppm": box_drift_ppm(temps, grid[:, high]),
    }


def figures(temps, rails, grids):
    """Worst of every figure over the outputs, each output's own figures reported as progress."""
    if len(grids) != len(fixture.OUTPUTS):
        raise MeasureError(f"{len(grids)} outputs, expected {len(fixture.OUTPUTS)}")
    per_output = []
    for name, grid in zip(fixture.OUTPUTS, grids):
        values = output_figures(temps, rails, grid)
        _, deviation, temp, rail = values["error"]
        fixture.progress(
            f"{name}: error {deviation:+.3f}% at {rail:.2f} V and {temp:g} C, spread "
            f"{values['spread_cold_pct']:.3f}% at {COLD} C and {values['spread_hot_pct']:.3f}% "
            f"at {HOT} C, drift {values['drift_low_ppm']:.1f} ppm/C at {LOW_RAIL} V and "
            f"{values['drift_high_ppm']:.1f} ppm/C at {HIGH_RAIL} V")
        per_output.append((name, values))

    # Pick the worst output of each figure, the first on a tie
    name, values = worst(per_output, key=lambda entry: entry[1]["error"][0])
    size, deviation, temp, rail = values["error"]
    fixture.progress(f"worst error {deviation:+.3f}% from {NOMINAL_UA:.2f} uA: {name} at "
                     f"{rail:.2f} V and {temp:g} C")
    result = [("error_pct", size)]
    for figure in ("spread_cold_pct", "spread_hot_pct", "drift_low_ppm", "drift_high_ppm"):
        name, values = worst(per_output, key=lambda entry: entry[1][figure])
        fixture.progress(f"worst {figure}: {values[figure]:.4g} at {name}")
        result.append((figure, values[figure]))
    return result


def bench(settings):
    header, netlist, folder = settings["header"], settings["netlist"], settings["dir"]
    result = fixture.trim(header, netlist, folder / "trim", TRIM_VDD, TRIM_TEMP)

    # Ramp the rail at every temperature of the grid
    for temp in TEMPERATURES:
        fixture.progress(f"rail ramp from {RAILS[0]:g} to {RAILS[-1]:g} V at {temp:g} C, "
                         f"code {result.code}")
        workdir = record(folder, temp).parent
        fixture.run(fixture.supply_deck(header, netlist, result.code, temp), workdir, "supply")

    return figures(TEMPERATURES, RAILS, read_grids(folder))


if __name__ == "__main__":
    fixture.main(bench)
