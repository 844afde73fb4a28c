"""Crossing ramp measurement tests."""

import numpy as np
import pytest

from loading import load
from toprailbias.measure import MeasureError, least_share_while_high

CROSSINGS = load("scripts/crossings.py")

# A rail ramped to 5.5 V over ten samples, and bg that follows it once the rail passes 2 V
TIME = np.arange(12.0)
RAIL = np.minimum(TIME * 0.55, 5.5)
BG = np.where(RAIL > 2.0, RAIL, 0.0)
# Output at 0.5 of its final value where the share of bg crosses a half (t = 3.5)
OUTPUT = np.clip((TIME - 1) * 0.2, 0.0, 1.0) * 5.0


def test_rail_share_of_a_known_ramp():
    share = CROSSINGS.rail_share(BG, RAIL)
    assert share[:4] == pytest.approx([0.0, 0.0, 0.0, 0.0])
    assert share[4:] == pytest.approx(np.ones(8))


def test_rail_share_counts_a_rail_at_the_floor_as_low():
    rail = np.array([0.0, 1e-12, 0.05, 1.0])
    bg = np.array([0.0, 1e-9, 0.05, 0.2])
    assert CROSSINGS.rail_share(bg, rail) == pytest.approx([0.0, 0.0, 0.0, 0.2])


def test_rail_share_finds_an_early_assertion_that_half_the_final_rail_misses():
    # Against half the final rail (2.75 V) bg counts as high only from t = 5, at 0.8
    late = least_share_while_high(TIME, [OUTPUT], [5.0], BG, 2.75)
    share = least_share_while_high(TIME, [OUTPUT], [5.0], CROSSINGS.rail_share(BG, RAIL),
                                   CROSSINGS.BG_HIGH_SHARE)
    assert late == pytest.approx(0.8)
    assert share == pytest.approx(0.5)


@pytest.mark.parametrize("bg, rail", [
    (BG[:-1], RAIL),
    (np.where(TIME == 3.0, np.nan, BG), RAIL),
    (BG, np.where(TIME == 3.0, np.inf, RAIL)),
    (np.array([]), np.array([])),
])
def test_rail_share_rejects_garbled_input(bg, rail):
    with pytest.raises(MeasureError):
        CROSSINGS.rail_share(bg, rail)
