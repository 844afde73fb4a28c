"""Datasheet plot measurement tests."""

import numpy as np
import pytest

from loading import load
from toprailbias.measure import MeasureError

PLOTS = load("scripts/plots.py")

CODES = np.arange(32)
# Untrimmed current of 4.2 uA, so the ideal step is 0.1 uA and code c gives (28 + c)/10 uA
REFERENCE = 4.2
IDEAL = (28 + CODES) / 10


# Share of final

def test_final_shares_of_known_ramps():
    # Two outputs that rise over 2 s to different finals and hold them
    time = np.linspace(0.0, 10.0, 101)
    outputs = [np.minimum(time, 2.0) * 1.5, np.minimum(time, 2.0) * 3.0]
    shares = PLOTS.final_shares(time, outputs, 5.0)
    for share in shares:
        assert share[10] == pytest.approx(0.5)
        assert share[-1] == pytest.approx(1.0)


def test_final_shares_take_the_final_from_the_window_alone():
    # The output settles at 4 after a spike to 8, which lies before the window
    time = np.arange(11.0)
    output = np.array([0.0, 8.0, 8.0, 4.0, 4.0, 4.0, 4.0, 4.0, 4.0, 4.0, 4.0])
    share = PLOTS.final_shares(time, [output], 5.0)[0]
    assert share[1] == pytest.approx(2.0)
    assert share[-1] == pytest.approx(1.0)


@pytest.mark.parametrize("level", [0.0, -1.0])
def test_final_shares_reject_a_dead_or_reversed_output(level):
    time = np.arange(11.0)
    with pytest.raises(MeasureError):
        PLOTS.final_shares(time, [np.full_like(time, level)], 5.0)


@pytest.mark.parametrize("outputs", [None, [], [np.arange(10.0)], [[1.0] * 5 + [np.nan] * 6]])
def test_final_shares_reject_missing_or_garbled_outputs(outputs):
    with pytest.raises(MeasureError):
        PLOTS.final_shares(np.arange(11.0), outputs, 5.0)


def test_final_shares_reject_a_window_past_the_record():
    time = np.arange(11.0)
    with pytest.raises(MeasureError):
        PLOTS.final_shares(time, [time + 1.0], 12.0)


# Transfer

def test_ideal_transfer_goes_through_the_untrimmed_code():
    ideal = PLOTS.ideal_transfer(CODES, REFERENCE)
    assert ideal[14] == pytest.approx(4.2)
    assert ideal[0] == pytest.approx(2.8)
    assert ideal[31] == pytest.approx(5.9)


@pytest.mark.parametrize("reference", [0.0, -4.2, None, "high", np.nan])
def test_ideal_transfer_rejects_a_bad_reference(reference):
    with pytest.raises(MeasureError):
        PLOTS.ideal_transfer(CODES, reference)


def test_transfer_steps_of_the_ideal_line_are_one():
    steps = PLOTS.transfer_steps(CODES, IDEAL, REFERENCE)
    assert steps.size == 31
    assert steps == pytest.approx(np.ones(31))


def test_transfer_steps_scale_with_the_step():
    currents = IDEAL.copy()
    currents[16:] += 0.1
    steps = PLOTS.transfer_steps(CODES, currents, REFERENCE)
    assert steps[15] == pytest.approx(2.0)
    assert steps[14] == pytest.approx(1.0)


def with_steps(changes):
    """The ideal transfer with the step into each given code moved by its change, in ideal steps."""
    currents = IDEAL.copy()
    for code, change in changes.items():
        currents[code:] += change * 0.1
    return currents


@pytest.mark.parametrize("changes, expected", [
    ({5: 0.03, 20: -0.05}, (20, 0.95)),
    ({5: -0.05, 20: 0.03}, (5, 0.95)),
    ({5: 0.05, 20: -0.03}, (5, 1.05)),
    ({5: -0.03, 20: 0.05}, (20, 1.05)),
])
def test_worst_step_picks_the_largest_departure_in_either_order(changes, expected):
    code, size = PLOTS.worst_step(CODES, with_steps(changes), REFERENCE)
    assert code == expected[0]
    assert size == pytest.approx(expected[1])


def test_worst_step_keeps_the_first_of_equal_departures():
    code, _ = PLOTS.worst_step(CODES, with_steps({8: -0.04, 24: -0.04}), REFERENCE)
    assert code == 8


def test_worst_step_reports_a_falling_step():
    code, size = PLOTS.worst_step(CODES, with_steps({16: -1.5}), REFERENCE)
    assert code == 16
    assert size == pytest.approx(-0.5)


@pytest.mark.parametrize("codes, currents", [
    (CODES, IDEAL[:-1]),
    (CODES[::-1], IDEAL),
    (np.array([0, 1, 3]), IDEAL[:3]),
    (CODES[:1], IDEAL[:1]),
    (CODES, np.where(CODES == 7, np.nan, IDEAL)),
    (None, IDEAL),
    (CODES, None),
    (CODES, ["2.8"] * 31 + ["garbled"]),
])
def test_worst_step_rejects_missing_or_garbled_input(codes, currents):
    with pytest.raises(MeasureError):
        PLOTS.worst_step(codes, currents, REFERENCE)


# Rail rejection

REJECTION = load("scripts/plot_rejection.py")


def rejection_curves(rails=(2.7, 3.6, 5.5)):
    frequency = np.logspace(1, 8, 71)
    return {(combination, temp, vdd): (frequency, np.full(71, vdd) * (1 + frequency / 1e6))
            for combination, temp in (("tt", 27.0), ("ss_high", -40.0), ("ff_high", 125.0))
            for vdd in rails}


def test_rejection_plot_is_drawn_small(tmp_path, monkeypatch):
    monkeypatch.setattr(REJECTION.plots, "PLOT_DIR", tmp_path)
    monkeypatch.setattr(REJECTION.plots, "ROOT", tmp_path)
    REJECTION.draw(rejection_curves())
    path = tmp_path / "rail_rejection.png"
    assert 0 < path.stat().st_size < 100_000


def test_rejection_plot_rejects_a_rail_without_a_style(tmp_path, monkeypatch):
    monkeypatch.setattr(REJECTION.plots, "PLOT_DIR", tmp_path)
    with pytest.raises(MeasureError):
        REJECTION.draw(rejection_curves((2.7, 4.0)))
    assert not (tmp_path / "rail_rejection.png").exists()
