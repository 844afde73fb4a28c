#!/usr/bin/env python3
"""Start-up figures from the ramp transient."""

import os
from pathlib import Path
import sys

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from toprailbias import measure, ngspice  # noqa: E402

SETTLED_US = 5


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    time, *columns = ngspice.read_table(folder / "startup.txt")
    outputs = [column * 1e6 for column in columns[:4]]
    bg, rail_current, rail = columns[4], columns[5], columns[6]

    # Average the settled tail
    tail = time >= time[-1] - SETTLED_US * 1e-6
    if tail.sum() < 10:
        raise measure.MeasureError("fewer than ten samples in the settled tail")
    finals = [float(output[tail].mean()) for output in outputs]
    threshold = 0.5 * float(rail[tail].mean())

    # Report every output
    for number, (output, final) in enumerate(zip(outputs, finals)):
        settle = measure.t90(time, output, final)
        print(f"t90_us = {settle * 1e6:.4f}")
        print(f"final{number}_ua = {final:.4f}", file=sys.stderr)
    print(f"tbg_us = {measure.first_rise(time, bg, threshold) * 1e6:.4f}")
    print(f"bg_level = {measure.least_share_while_high(time, outputs, finals, bg, threshold):.4f}")
    print(f"idd_ua = {-rail_current[tail].mean() * 1e6:.3f}")


if __name__ == "__main__":
    try:
        main()
    except (measure.MeasureError, ngspice.ReadError, OSError) as error:
        sys.exit(f"startup: {error}")
