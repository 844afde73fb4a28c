"""Test path setup."""

import sys
from pathlib import Path

# Put the repository root first so the package imports without an install
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
