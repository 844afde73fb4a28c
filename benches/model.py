#!/usr/bin/env python3
"""Model bench."""

from pathlib import Path
import sys

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from model import blocks  # noqa: E402
from model import toprailbias as model  # noqa: E402
from toprailbias import fixture  # noqa: E402
from toprailbias.measure import MeasureError  # noqa: E402
from toprailbias.trim import TrimRangeError  # noqa: E402

CODE = model.UNTRIMMED_CODE
RAILS = (2.7, 5.5, 0.1)
NOMINAL_RAIL = 3.6
ROOM = 27
TARGET = 5.0e-6

# Temperature grid of the model's drift; the transistors' drift bench uses 5 C steps
DRIFT_TEMPS = tuple(range(-40, 126, 15))


def rail_points():
    return fixture.grid(*RAILS)


def circuit_rail(header, netlist, folder):
    """Whole circuit on the supply ramp at the untrimmed code and the corner's temperature."""
    workdir = folder / "rail"
    fixture.run(fixture.supply_deck(header, netlist, CODE, None, data="rail.txt"), workdir, "rail")
    rails = rail_points()
    outputs = fixture.supply_currents(workdir / "rail.txt", rails)
    return rails, outputs * 1e-6


def agreement_pct(modelled, outputs):
    """Worst difference of the model from any output, as a share of that output."""
    modelled = np.asarray(modelled, dtype=float)
    outputs = np.atleast_2d(np.asarray(outputs, dtype=float))
    if outputs.shape[1] != modelled.size:
        raise MeasureError(f"model has {modelled.size} rail points, circuit {outputs.shape[1]}")
    if np.any(outputs <= 0):
        raise MeasureError("circuit output is not positive at every rail point")
    return float(np.max(np.abs(modelled / outputs - 1)) * 100)


def bench(settings):
    header, netlist, folder = settings["header"], settings["netlist"], settings["dir"]
    temp = settings["temp"]

    # Simulate the blocks at the corner's temperature, at 27 C and over the drift grid
    temps = list(dict.fromkeys([temp, float(ROOM)] + [float(value) for value in DRIFT_TEMPS]))
    fixture.progress(f"block runs at {len(temps)} temperatures, code {CODE}")
    tables = blocks.simulate(header, netlist, folder / "blocks", temps, CODE)
    fits = {block.temp: model.parameters(block) for block in tables}
    own, room = fits[temp], fits[float(ROOM)]
    fixture.progress(f"unit fit at {temp:g} C: VT0 {own.unit.vt0:.4f} V, slope "
                     f"{own.unit.slope:.3f}, lambda {own.unit.lam:.4f}/V, theta "
                     f"{own.unit.theta:.3f}/V, EKV core alone {own.unit.core_error * 100:.1f}% "
                     f"rms; chain unit "
                     f"{own.r_unit:.1f} ohm, R_IN {own.r_in / 1e3:.2f} kohm, "
                     f"R_V {own.r_v / 1e3:.2f} kohm")

    # Compare with the whole circuit over the rail
    fixture.progress(f"whole circuit against the rail at {temp:g} C")
    rails, outputs = circuit_rail(header, netlist, folder)
    modelled = model.rail_sweep(own, rails, CODE)
    error = agreement_pct(modelled, outputs)
    for rail, value, circuit in zip(rails[::7], modelled[::7], outputs[0][::7]):
        fixture.progress(f"  {rail:.1f} V: model {value * 1e6:.4f} uA, out0 "
                         f"{circuit * 1e6:.4f} uA")
    fixture.progress(f"worst model error {error:.3f}%")

    # Untrimmed current and supply spread
    untrimmed = model.output(own, NOMINAL_RAIL, CODE)
    spread_own = model.spread_pct(modelled)
    spread_room = model.spread_pct(model.rail_sweep(room, rails, CODE))

    # Trim at 3.6 V and 27 C, then the drift at 3.6 V and the corner's own point
    # A code range that misses the target leaves the trim figures out, so their rows fail
    trimmed_figures = []
    try:
        code = model.trim(room, NOMINAL_RAIL, TARGET)
    except TrimRangeError as failure:
        fixture.progress(f"model trim: {failure}; trim, drift and function figures left out")
    else:
        trimmed = model.output(room, NOMINAL_RAIL, code)
        drift_values = [model.output(fits[float(value)], NOMINAL_RAIL, code)
                        for value in DRIFT_TEMPS]
        drift = model.box_drift_ppm(DRIFT_TEMPS, drift_values)
        function = model.output(own, settings["vdd"], code)
        trimmed_figures = [
            ("trim_code", code),
            ("trimmed_ua", trimmed * 1e6),
            ("drift_ppm", drift),
            ("function_ua", function * 1e6),
            ("share_temperature_pct", drift * (DRIFT_TEMPS[-1] - DRIFT_TEMPS[0]) * 1e-4),
            ("share_trim_pct", abs(trimmed / TARGET - 1) * 100),
        ]

    # Mismatch from the kit's matching coefficients
    sigma, parts = model.mismatch(own, NOMINAL_RAIL, CODE)
    largest = sorted(parts.items(), key=lambda item: -abs(item[1]))[:4]
    fixture.progress("mismatch, largest parts: " + ", ".join(
        f"{name} {abs(part) * 100:.2f}%" for name, part in largest))

    return [
        ("error_pct", error),
        ("untrimmed_ua", untrimmed * 1e6),
        ("supply_spread_pct", spread_room),
        ("supply_spread_own_pct", spread_own),
        ("mismatch_sigma", sigma),
        ("share_supply_pct", spread_room),
        ("share_process_pct", (untrimmed / TARGET - 1) * 100),
        ("share_mismatch_pct", sigma * 100),
    ] + trimmed_figures


if __name__ == "__main__":
    fixture.main(bench)
