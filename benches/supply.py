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

    # Check the sweep reaches both ends
    if rail.min() > LOW + 1e-6 or rail.max() < HIGH - 1e-6:
        raise measure.MeasureError(
            f"sweep covers {rail.min():.3g} to {rail.max():.3g} V, not {LOW} to {HIGH} V")
    span = (rail >= LOW - 1e-6) & (rail <= HIGH + 1e-6)
    return [("spread_pct", measure.spread_pct(column[span] * 1e6)) for column in columns]


if __name__ == "__main__":
    post.main("supply", figures)
