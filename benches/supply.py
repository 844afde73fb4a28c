#!/usr/bin/env python3
"""Output spread over the rail sweep."""

from pathlib import Path
import sys

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from toprailbias import measure, ngspice, post  # noqa: E402

LOW, HIGH = 2.7, 5.5


def figures(folder):
    rail, *columns = ngspice.read_table(folder / "supply.txt")
    if len(columns) != 4:
        raise measure.MeasureError(f"expected four outputs, found {len(columns)}")

    span = measure.sweep_span(rail, LOW, HIGH)
    return [("spread_pct", measure.spread_pct(column[span] * 1e6)) for column in columns]


if __name__ == "__main__":
    post.main("supply", figures)
