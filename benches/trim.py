#!/usr/bin/env python3
"""Trim bench."""

from pathlib import Path
import sys

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from toprailbias import fixture  # noqa: E402


def bench(settings):
    result = fixture.trim(settings["header"], settings["netlist"], settings["dir"] / "trim",
                          settings["vdd"], settings["temp"])
    return [("iout_ua", current) for current in result.currents] + [("code", result.code)]


if __name__ == "__main__":
    fixture.main(bench)
