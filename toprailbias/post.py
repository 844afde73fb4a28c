"""Deck post-processing entry point."""

import os
from pathlib import Path
import sys

from toprailbias import measure, ngspice


def main(name, figures):
    """Print the figures that figures(folder) returns, or exit non-zero with the reason."""
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        lines = [f"{figure} = {value:.6g}" for figure, value in figures(folder)]
    except (measure.MeasureError, ngspice.ReadError, OSError) as error:
        sys.exit(f"{name}: {error}")

    # Print only once every figure is in hand
    for line in lines:
        print(line)
