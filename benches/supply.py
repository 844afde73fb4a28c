#!/usr/bin/env python3
"""Output spread over the rail ramp."""

from pathlib import Path
import sys

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from toprailbias import fixture, measure, post  # noqa: E402

STOP_US = 56040


def figures(folder):
    rails = fixture.grid(*fixture.SUPPLY)
    outputs = post.rail_ramp(folder / "supply.txt", 4, STOP_US, rails)
    return [("spread_pct", measure.spread_pct(output)) for output in outputs]


if __name__ == "__main__":
    post.main("supply", figures)
