#!/usr/bin/env python3
"""Whole-circuit function bench."""

from pathlib import Path
import sys

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from toprailbias import fixture  # noqa: E402
from toprailbias.measure import MeasureError, window_mean  # noqa: E402
from toprailbias.ngspice import read_table  # noqa: E402

TRIM_VDD = 3.6
TRIM_TEMP = 27
WINDOW_US = 5


def bench(settings):
    header, netlist, folder = settings["header"], settings["netlist"], settings["dir"]
    result = fixture.trim(header, netlist, folder / "trim", TRIM_VDD, TRIM_TEMP)

    # Ramp the rail at the corner's own supply and temperature
    fixture.progress(f"rail ramp to {settings['vdd']:g} V at {settings['temp']:g} C, "
                     f"code {result.code}")
    workdir = folder / "transient"
    fixture.run(fixture.transient_deck(header, netlist, result.code, settings["vdd"]),
                workdir, "transient")
    time, *columns = read_table(workdir / "transient.txt", single_scale=True)
    outputs = columns[:len(fixture.OUTPUTS)]

    # Check the run reached its end
    stop = fixture.STOP_US * 1e-6
    if abs(time[-1] - stop) > 1e-3 * stop:
        raise MeasureError(f"transient ends at {time[-1]:.4g} s, not {stop:.4g} s")

    # Average the last few microseconds
    start = stop - WINDOW_US * 1e-6
    currents = [window_mean(time, output, start) for output in outputs]
    fixture.progress("settled outputs: " + " ".join(f"{current:.4f}" for current in currents) + " uA")
    return [("iout_ua", current) for current in currents] + [("code", result.code)]


if __name__ == "__main__":
    fixture.main(bench)
