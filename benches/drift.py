#!/usr/bin/env python3
"""Temperature drift bench."""

from pathlib import Path
import sys

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from toprailbias import fixture  # noqa: E402
from toprailbias.measure import MeasureError, box_drift_ppm  # noqa: E402
from toprailbias.ngspice import read_table  # noqa: E402

TRIM_TEMP = 27


def bench(settings):
    header, netlist, folder = settings["header"], settings["netlist"], settings["dir"]
    result = fixture.trim(header, netlist, folder / "trim", settings["vdd"], TRIM_TEMP)

    # Sweep temperature at the trimmed code
    start, stop, step = fixture.TEMPERATURES
    fixture.progress(f"temperature sweep {start} to {stop} C at {settings['vdd']:g} V, "
                     f"code {result.code}")
    workdir = folder / "temperature"
    fixture.run(fixture.temperature_deck(header, netlist, result.code, settings["vdd"]),
                workdir, "temperature")
    temps, *outputs = read_table(workdir / "temperature.txt", single_scale=True)

    # Check the sweep covered the whole range
    expected = np.arange(start, stop + step / 2, step)
    if temps.size != expected.size or not np.allclose(temps, expected, atol=1e-6):
        raise MeasureError(f"sweep holds {temps.size} points from {temps[0]:g} to {temps[-1]:g} C, "
                           f"expected {expected.size} from {start} to {stop} C")

    drifts = [box_drift_ppm(temps, output) for output in outputs]
    fixture.progress("drift: " + " ".join(f"{drift:.1f}" for drift in drifts) + " ppm/C")
    return [("drift_ppm", drift) for drift in drifts] + [("code", result.code)]


if __name__ == "__main__":
    fixture.main(bench)
