#!/usr/bin/env python3
"""Output noise plot."""

import math
from pathlib import Path
import sys
import time

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(Path(__file__).resolve().parent))
from model import noise as noise_model  # noqa: E402
from toprailbias import measure, ngspice, noise  # noqa: E402
import core_sweep  # noqa: E402
import plots  # noqa: E402

RUN_DIR = ROOT / "build" / "plots" / "noise"
CORNER = "tt"
RAIL = core_sweep.NOMINAL_RAIL
TEMP = core_sweep.ROOM
CELLS = ("core", "trim_mirror", "output_legs", "biasgood", "pin_input", "pull_down", "pull_up", "toprailbias")
SPAN = (1.0, 1e6)


def header():
    """Models and solver options as the sign-off header gives them, for the schematic."""
    RUN_DIR.mkdir(parents=True, exist_ok=True)
    lines = [f"* {CORNER}"] + core_sweep.models(CORNER)
    lines += [".option rshunt=1e12", f".temp {TEMP}", f".param vdd={RAIL:g}"]
    path = RUN_DIR / "header.spice"
    path.write_text("\n".join(lines) + "\n")
    return path


def draw(columns):
    frequency = columns["frequency"]
    span = (frequency >= SPAN[0] * (1 - 1e-9)) & (frequency <= SPAN[1] * (1 + 1e-9))
    fig, ((axis,),) = plots.figure()

    # Draw the transistors and the model in pA/sqrt(Hz)
    for name, label, color in (("out0", "transistors, switch terms excluded", "k"),
                               ("model", "model from the blocks", "tab:orange")):
        density = columns[name]
        total = noise.rms(frequency, density, *noise.BAND, name) * noise.PICO
        axis.loglog(frequency[span], [math.sqrt(value) * noise.PICO for value in density[span]],
                    color=color, linestyle="-" if name == "out0" else "--",
                    label=f"{label}, {total:.0f} pA rms")
    axis.axvspan(*noise.BAND, color="0.93", zorder=0)
    axis.grid(True, which="both", color="0.88", linewidth=0.5)
    axis.set_xlim(*SPAN)
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("out0 noise density (pA/sqrt(Hz))")
    axis.set_title(f"Output noise of out0 at the untrimmed code {noise.UNTRIMMED}", fontsize=10)
    axis.legend(fontsize=8, title=f"rms over {noise.BAND[0]:g} Hz to {noise.BAND[1] / 1e3:g} kHz "
                "(shaded)", title_fontsize=8)
    plots.finish(fig, f"schematic, {CORNER}, {RAIL:g} V, {TEMP} C, make plots (plot_noise)",
                 "output_noise.png")


def main():
    plots.PLOT_DIR.mkdir(parents=True, exist_ok=True)
    started = time.monotonic()
    core_sweep.write_spiceinit(RUN_DIR)
    netlist = [core_sweep.CIRCUITS / f"{cell}.spice" for cell in CELLS]

    # Run out0 and the blocks on the schematic
    progress(f"noise runs on the schematic at {CORNER}, {RAIL:g} V, {TEMP} C")
    result = noise_model.compose(noise.measure(header(), netlist, RUN_DIR, RAIL, TEMP, outputs=(0,)),
                                 TEMP)
    table = RUN_DIR / "out0_noise.txt"
    noise.write_table(result, table)
    for name, value in noise.figures(result):
        if not name.startswith("out"):
            progress(f"  {name} = {value:.4g}")

    draw(noise.read_written(table))
    progress(f"noise plot done in {time.monotonic() - started:.1f} s")


def progress(message):
    print(message, flush=True)


if __name__ == "__main__":
    try:
        main()
    except (ngspice.SimulationError, ngspice.ReadError, measure.MeasureError, noise.NoiseError,
            OSError) as error:
        sys.exit(f"plot_noise: {error}")
