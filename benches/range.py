#!/usr/bin/env python3
"""Range bench: every range after the trim at range 01."""

from pathlib import Path
import sys

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from toprailbias import fixture, ngspice  # noqa: E402
from toprailbias.measure import MeasureError, box_drift_ppm, spread_pct  # noqa: E402

TRIM_VDD = 3.6
TRIM_TEMP = 27
UNTRIMMED = 14
RANGES = (0, 1, 2, 3)
UNIT_UA = 2.5

# Box drift grid
# Against 5 C steps it moves the drift by at most 0.2% at every corner and range. The drift
# bench keeps 5 C steps, because some of its mismatch samples move by 1.3% on this grid.
TEMPERATURES = (-40, 125, 15)


def nominal_ua(range_code):
    return UNIT_UA * (range_code + 1)


def worst(values):
    """The range with the largest figure and that figure, the lower range on a tie."""
    chosen = max(sorted(values), key=lambda code: values[code])
    return chosen, values[chosen]


def accuracy(header, netlist, folder, code):
    errors = {}
    for range_code in RANGES:
        workdir = folder / f"range{range_code}"
        log = fixture.run(fixture.operating_deck(header, netlist, code, TRIM_VDD, TRIM_TEMP,
                                                 range_code), workdir, "operating")
        values = ngspice.read_prints(log, fixture.CURRENTS)
        currents = [values[name] for name in fixture.CURRENTS]
        errors[range_code] = max(abs(current / nominal_ua(range_code) - 1) * 100
                                 for current in currents)
        fixture.progress(f"range {range_code:02b}: " + " ".join(f"{current:.4f}" for current in currents)
                         + f" uA, worst {errors[range_code]:.2f}% from {nominal_ua(range_code):g} uA")
    return errors


def spreads(header, netlist, folder):
    rails = fixture.grid(*fixture.SUPPLY)
    result = {}
    for range_code in RANGES:
        workdir = folder / f"supply{range_code}"
        fixture.run(fixture.supply_deck(header, netlist, UNTRIMMED, TRIM_TEMP, range_code),
                    workdir, "supply")
        outputs = fixture.supply_currents(workdir / "supply.txt", rails)
        result[range_code] = max(spread_pct(output) for output in outputs)
        fixture.progress(f"range {range_code:02b}: supply spread {result[range_code]:.2f}% at "
                         f"{TRIM_TEMP} C, code {UNTRIMMED}")
    return result


def drifts(header, netlist, folder, code):
    start, stop, step = TEMPERATURES
    expected = np.arange(start, stop + step / 2, step)
    result = {}
    for range_code in RANGES:
        workdir = folder / f"temperature{range_code}"
        fixture.run(fixture.temperature_deck(header, netlist, code, TRIM_VDD,
                                             range_code=range_code,
                                             temperatures=TEMPERATURES),
                    workdir, "temperature")
        temps, *outputs = ngspice.read_table(workdir / "temperature.txt", single_scale=True)
        if temps.size != expected.size or not np.allclose(temps, expected, atol=1e-6):
            raise MeasureError(f"range {range_code} sweep holds {temps.size} points, expected "
                               f"{expected.size} from {start} to {stop} C")
        result[range_code] = max(box_drift_ppm(temps, output) for output in outputs)
        fixture.progress(f"range {range_code:02b}: drift {result[range_code]:.1f} ppm/C at "
                         f"{TRIM_VDD:g} V, code {code}")
    return result


def bench(settings):
    header, netlist, folder = settings["header"], settings["netlist"], settings["dir"]
    result = fixture.trim(header, netlist, folder / "trim", TRIM_VDD, TRIM_TEMP)
    code = result.code

    # Judge each range at the code found at range 01
    error_range, error = worst(accuracy(header, netlist, folder, code))
    spread_range, spread = worst(spreads(header, netlist, folder))
    drift_range, drift = worst(drifts(header, netlist, folder, code))
    return [("error_pct", error), ("error_range", error_range), ("spread_pct", spread),
            ("spread_range", spread_range), ("drift_ppm", drift), ("drift_range", drift_range),
            ("code", code)]


if __name__ == "__main__":
    fixture.main(bench)
