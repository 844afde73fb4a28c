#!/usr/bin/env python3
"""Core current spread over the rail sweep."""

from pathlib import Path
import sys

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from toprailbias import measure, post  # noqa: E402


def figures(folder):
    [current] = post.rail_sweep(folder / "core_supply.txt", 1)
    return [("spread_pct", measure.spread_pct(current)), ("is_ua", float(current.mean()))]


if __name__ == "__main__":
    post.main("core_supply", figures)
