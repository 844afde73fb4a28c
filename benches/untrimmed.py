#!/usr/bin/env python3
"""Untrimmed output figures."""

import os
from pathlib import Path
import sys

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from toprailbias import measure, ngspice  # noqa: E402


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    _, *columns = ngspice.read_table(folder / "untrimmed.txt")
    if len(columns) != 4 or any(column.size != 1 for column in columns):
        raise measure.MeasureError("expected one operating point of four outputs")
    currents = [float(column[0]) * 1e6 for column in columns]

    # Print every output, out0 alone, and the spread of the legs
    for current in currents:
        print(f"iout_ua = {current:.4f}")
    print(f"out0_ua = {currents[0]:.4f}")
    print(f"leg_spread_pct = {measure.spread_pct(currents):.4f}")


if __name__ == "__main__":
    try:
        main()
    except (measure.MeasureError, ngspice.ReadError, OSError) as error:
        sys.exit(f"untrimmed: {error}")
