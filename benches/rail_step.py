#!/usr/bin/env python3
"""Rail step figures with 1 us edges."""

from pathlib import Path
import sys

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from toprailbias import post, steps  # noqa: E402


def figures(folder):
    time, outputs, _ = steps.record(folder / "rail_step.txt")
    deviation = steps.deviation(time, outputs, steps.finals(time, outputs))
    return [("deviation", deviation)]


if __name__ == "__main__":
    post.main("rail_step", figures)
