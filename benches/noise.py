#!/usr/bin/env python3
"""Output noise bench."""

from pathlib import Path
import sys

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from model import noise as noise_model  # noqa: E402
from toprailbias import fixture, noise  # noqa: E402


def bench(settings):
    folder = settings["dir"]
    result = noise.measure(settings["header"], settings["netlist"], folder, settings["vdd"],
                           settings["temp"])
    noise_model.compose(result, settings["temp"])
    noise.write_table(result, folder / "out0_noise.txt")
    noise.report(result, settings["temp"])
    return noise.figures(result)


if __name__ == "__main__":
    fixture.main(bench)
