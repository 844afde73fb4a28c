#!/usr/bin/env python3
"""Core current spread over the rail sweep."""

from pathlib import Path
import sys

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from toprailbias import measure, ngspice, post  # noqa: E402

LOW, HIGH = 2.7, 5.5


def figures(folder):
    rail, *columns = ngspice.read_table(folder / "core_supply.txt")
    if len(columns) != 1:
        raise measure.MeasureError(f"expected the core current alone, found {len(columns)} vectors")

    span = measure.sweep_span(rail, LOW, HIGH)
    current = columns[0][span] * 1e6
    return [("spread_pct", measure.spread_pct(current)), ("is_ua", float(current.mean()))]


if __name__ == "__main__":
    post.main("core_supply", figures)
