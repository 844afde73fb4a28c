#!/usr/bin/env python3
"""Output spread over the rail sweep."""

from pathlib import Path
import sys

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from toprailbias import measure, post  # noqa: E402


def figures(folder):
    outputs = post.rail_sweep(folder / "supply.txt", 4)
    return [("spread_pct", measure.spread_pct(output)) for output in outputs]


if __name__ == "__main__":
    post.main("supply", figures)
