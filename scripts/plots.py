#!/usr/bin/env python3
"""Core and output plots."""

from pathlib import Path
import sys
import time

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(Path(__file__).resolve().parent))
from toprailbias import measure, ngspice  # noqa: E402
from toprailbias.trim import bits  # noqa: E402
import core_sweep  # noqa: E402

PLOT_DIR = ROOT / "doc" / "plots"
SWEEP_DIR = core_sweep.RUN_DIR
RUN_DIR = ROOT / "build" / "plots"

SIZE = (6.4, 4.2)
DPI = 100
SIZE_LIMIT = 80_000

CODE = 14
OUTPUT_CORNERS = ("tt", "slow_cold", "fast_hot")
CELLS = ("core", "trim_mirror", "output_legs", "biasgood", "toprailbias")
OUTPUTS = ("out0", "out1", "out2", "out3")
COLORS = {"tt": "tab:blue", "slow_cold": "tab:green", "fast_hot": "tab:red"}
RAIL_COLORS = {2.7: "tab:green", 3.6: "tab:blue", 5.5: "tab:red"}


def progress(message):
    print(message, flush=True)


def figure(rows=1):
    return plt.subplots(rows, 1, figsize=SIZE, dpi=DPI, sharex=True, squeeze=False)


def shade_range(axis):
    low, high = core_sweep.SPREAD_RANGE
    axis.axvspan(low, high, color="0.93", zorder=0)


def finish(fig, caption, name):
    fig.text(0.99, 0.01, caption, ha="right", va="bottom", fontsize=7, color="0.35")
    fig.tight_layout(rect=(0, 0.03, 1, 1))
    path = PLOT_DIR / name
    fig.savefig(path, dpi=DPI)
    plt.close(fig)

    # Keep the plots small enough for the repository
    size = path.stat().st_size
    if size > SIZE_LIMIT:
        raise OSError(f"{path} is {size} bytes, above {SIZE_LIMIT}")
    progress(f"  wrote {path.relative_to(ROOT)} ({size / 1000:.1f} kB)")


def sweep_file(name):
    path = SWEEP_DIR / name
    if not path.is_file():
        raise OSError(f"{path} is missing; run scripts/core_sweep.py first")
    return core_sweep.read_shares(path)


def core_rail():
    rail, shares = sweep_file("rail.txt")
    nominal = int(np.argmin(np.abs(rail - core_sweep.NOMINAL_RAIL)))
    fig, ((top,), (bottom,)) = figure(2)

    # Draw the currents and their change from the nominal rail
    styles = {"core_ua": "k", "nagata_ua": "tab:orange", "ctat_ua": "tab:purple"}
    for share, color in styles.items():
        label = core_sweep.LABELS[share]
        top.plot(rail, shares[share], color=color, label=label)
        bottom.plot(rail, (shares[share] - shares[share][nominal]) * 1e3, color=color)
    impact = shares["impact_ua"]
    bottom.plot(rail, (impact - impact[nominal]) * 1e3, color="0.4", linestyle=":",
                label="cascode impact current")
    bottom.legend(fontsize=7, loc="upper center")
    for axis in (top, bottom):
        shade_range(axis)
        axis.grid(True, color="0.85", linewidth=0.6)
    top.set_ylabel("current (uA)")
    top.set_ylim(0, None)
    top.set_title("Core current and its shares against the rail", fontsize=10)
    top.legend(fontsize=8, loc="center right", ncol=3)
    bottom.set_ylabel(f"change from {core_sweep.NOMINAL_RAIL:g} V (nA)")
    bottom.set_xlabel("rail (V)")
    bottom.set_xlim(rail.min(), rail.max())
    low, high = core_sweep.SPREAD_RANGE
    finish(fig, f"schematic, tt, {core_sweep.ROOM} C, core_sweep; "
           f"shaded: {low:g} to {high:g} V", "core_rail.png")


def core_temperature():
    fig, ((axis,),) = figure()

    # Draw one curve for each rail, with its box drift
    for rail in core_sweep.RAILS:
        temps, shares = sweep_file(f"temperature_{core_sweep.rail_name(rail)}.txt")
        drift = measure.box_drift_ppm(temps, shares["core_ua"])
        axis.plot(temps, shares["core_ua"], color=RAIL_COLORS[rail], marker="o", markersize=2.5,
                  label=f"{rail:g} V, {drift:.0f} ppm/C")
    axis.grid(True, color="0.85", linewidth=0.6)
    axis.set_xlabel("temperature (C)")
    axis.set_ylabel("core current (uA)")
    axis.set_xlim(core_sweep.TEMPERATURES[0], core_sweep.TEMPERATURES[1])
    axis.set_title("Core current against temperature", fontsize=10)
    axis.legend(fontsize=8, title="rail, box drift", title_fontsize=8)
    finish(fig, "schematic, tt, core_sweep", "core_temperature.png")


def output_deck(corner):
    low, high, step = core_sweep.SUPPLY
    pins = "".join(str(level) for level in bits(CODE))
    lines = [f"* toprailbias outputs against the rail, code {CODE}, {corner}"]
    lines += core_sweep.models(corner)
    lines += [f".temp {core_sweep.ROOM}"]
    lines += [f".include {core_sweep.CIRCUITS / f'{cell}.spice'}" for cell in CELLS]
    lines += [
        "",
        f"* Rail, trim code {pins} and loads",
        f"Vrail vin 0 {core_sweep.NOMINAL_RAIL:g}",
        f".include {ROOT / 'benches' / 'harness.inc'}",
        "",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        "save " + " ".join(f"i(vmeas{index})" for index in range(len(OUTPUTS))),
        f"dc vrail {low:g} {high:g} {step:g}",
    ]
    lines += [f"let {output}_ua = i(vmeas{index})*1e6" for index, output in enumerate(OUTPUTS)]
    lines += ["wrdata output.txt " + " ".join(f"{output}_ua" for output in OUTPUTS),
              ".endc", ".end"]
    return "\n".join(lines) + "\n"


def output_rail():
    fig, ((axis,),) = figure()
    low, high = core_sweep.SPREAD_RANGE

    for corner in OUTPUT_CORNERS:
        # Sweep the whole circuit at this corner
        folder = RUN_DIR / corner
        progress(f"output rail sweep at {corner}, code {CODE}")

        # Add the repository to the source path, because harness.inc names
        # loads.inc relative to the repository root
        core_sweep.write_spiceinit(folder, [f"setcs sourcepath = ( $sourcepath '{ROOT}' )"])
        core_sweep.simulate(output_deck(corner), folder, "output")
        rail, *outputs = ngspice.read_table(folder / "output.txt", single_scale=True)
        if len(outputs) != len(OUTPUTS):
            raise ngspice.ReadError(f"{folder / 'output.txt'} has {len(outputs)} outputs")

        # Draw every output with the worst spread over the rail range
        span = core_sweep.window(rail, low, high)
        spread = max(measure.spread_pct(output[span]) for output in outputs)
        progress(f"  worst output spread {low:g} to {high:g} V: {spread:.2f}%")
        for index, output in enumerate(outputs):
            axis.plot(rail, output, color=COLORS[corner], linewidth=1.2,
                      label=f"{corner}, spread {spread:.1f}%" if index == 0 else None)

    shade_range(axis)
    axis.grid(True, color="0.85", linewidth=0.6)
    axis.set_xlabel("rail (V)")
    axis.set_ylabel("output current (uA)")
    axis.set_xlim(core_sweep.SUPPLY[0], core_sweep.SUPPLY[1])
    axis.set_title(f"Outputs against the rail at the untrimmed code {CODE}", fontsize=10)
    axis.legend(fontsize=8, title=f"out0 to out3, spread {low:g} to {high:g} V",
                title_fontsize=8)
    finish(fig, f"schematic, tt, slow_cold and fast_hot at {core_sweep.ROOM} C, plots; "
           f"shaded: {low:g} to {high:g} V", "output_rail.png")


def main():
    PLOT_DIR.mkdir(parents=True, exist_ok=True)
    started = time.monotonic()

    # Plot the core from the sweep data
    progress(f"core plots from {SWEEP_DIR}")
    core_rail()
    core_temperature()

    # Plot the whole circuit from its own sweeps
    output_rail()
    progress(f"plots done in {time.monotonic() - started:.1f} s")


if __name__ == "__main__":
    try:
        main()
    except (ngspice.SimulationError, ngspice.ReadError, measure.MeasureError, OSError) as error:
        sys.exit(f"plots: {error}")
