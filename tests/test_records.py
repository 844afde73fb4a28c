"""Model record measurement tests."""

from pathlib import Path

import numpy as np
import pytest

from loading import load
from model import blocks
from toprailbias.measure import MeasureError

RECORDS = load("scripts/records.py")

CODES = np.arange(32)
# Steps of 0.125 uA from 2.75 uA at code 0, exact in binary so that equal steps tie
IDEAL = 2.75 + 0.125 * CODES


def check(error):
    return RECORDS.Check("drift", "tt", 15, 5.5, -40, 5.0, 5.0, "out0", error)


# Model error

def test_error_is_a_share_of_the_circuit_and_keeps_its_sign():
    assert RECORDS.error_pct(5.1, 5.0) == pytest.approx(2.0)
    assert RECORDS.error_pct(4.9, 5.0) == pytest.approx(-2.0)
    assert RECORDS.error_pct(10.0, 5.0) == pytest.approx(100.0)


@pytest.mark.parametrize("modelled, circuit", [
    (5.0, 0.0), (5.0, -5.0), (0.0, 5.0), (5.0, np.nan), (None, 5.0), (5.0, None), (5.0, "high"),
])
def test_error_rejects_a_missing_dead_or_garbled_current(modelled, circuit):
    with pytest.raises(MeasureError):
        RECORDS.error_pct(modelled, circuit)


@pytest.mark.parametrize("outputs, expected", [
    ([5.0, 5.2, 4.9, 5.0], 1),
    ([5.2, 5.0, 5.0, 4.9], 0),
    ([5.0, 4.8, 5.1, 5.0], 1),
    ([5.1, 5.0, 5.0, 4.8], 3),
])
def test_spot_error_takes_the_output_farthest_from_the_model(outputs, expected):
    index, current, error = RECORDS.spot_error(5.0, outputs)
    assert index == expected
    assert current == outputs[expected]
    assert error == pytest.approx((5.0 / outputs[expected] - 1) * 100)


def test_spot_error_keeps_the_first_of_equal_errors():
    index, _, _ = RECORDS.spot_error(5.0, [5.0, 4.0, 4.0])
    assert index == 1


@pytest.mark.parametrize("outputs", [None, [], [5.0, np.nan], [5.0, 0.0], ["5.0", "garbled"]])
def test_spot_error_rejects_missing_or_garbled_outputs(outputs):
    with pytest.raises(MeasureError):
        RECORDS.spot_error(5.0, outputs)


@pytest.mark.parametrize("errors, expected", [
    ([0.5, -2.5, 2.0], -2.5),
    ([2.0, -2.5, 0.5], -2.5),
    ([-0.5, 2.5, -2.0], 2.5),
    ([-2.0, 2.5, -0.5], 2.5),
])
def test_worst_check_takes_either_sign_in_either_order(errors, expected):
    assert RECORDS.worst_check([check(error) for error in errors]).error == expected


@pytest.mark.parametrize("checks", [None, [], [check(np.nan)], [check(1.0), check("garbled")]])
def test_worst_check_rejects_missing_or_garbled_checks(checks):
    with pytest.raises(MeasureError):
        RECORDS.worst_check(checks)


@pytest.mark.parametrize("error, expected", [
    (0.0, "met"), (2.0, "met"), (-2.0, "met"), (2.01, "MISSED"), (-2.01, "MISSED"), (4.0, "MISSED"),
])
def test_verdict_holds_the_model_to_two_percent(error, expected):
    assert RECORDS.verdict(error) == expected


@pytest.mark.parametrize("error", [None, np.nan, np.inf])
def test_verdict_never_passes_an_undecided_error(error):
    with pytest.raises(MeasureError):
        RECORDS.verdict(error)


# Transfer steps

def with_steps(changes):
    """The ideal transfer with the step from each given code moved by its change in uA."""
    currents = IDEAL.copy()
    for code, change in changes.items():
        currents[code + 1:] += change
    return currents


def test_steps_of_the_ideal_transfer():
    lower, sizes = RECORDS.transfer_steps(CODES, IDEAL)
    assert list(lower) == list(range(31))
    assert sizes == pytest.approx(np.full(31, 0.125))


@pytest.mark.parametrize("changes, least, greatest", [
    ({9: -0.0625, 20: 0.125}, (9, 0.0625), (20, 0.25)),
    ({9: 0.125, 20: -0.0625}, (20, 0.0625), (9, 0.25)),
])
def test_step_extremes_in_either_order(changes, least, greatest):
    found_least, found_greatest = RECORDS.step_extremes(CODES, with_steps(changes))
    assert found_least[0] == least[0]
    assert found_least[1] == pytest.approx(least[1])
    assert found_greatest[0] == greatest[0]
    assert found_greatest[1] == pytest.approx(greatest[1])


def test_step_extremes_keep_the_first_of_equal_steps():
    least, greatest = RECORDS.step_extremes(CODES, with_steps({4: -0.03125, 25: -0.03125}))
    assert least[0] == 4
    assert greatest[0] == 0


def test_a_rising_transfer_has_no_falling_step():
    assert RECORDS.falling_steps(CODES, IDEAL) == []


def test_falling_and_flat_steps_are_listed():
    assert RECORDS.falling_steps(CODES, with_steps({15: -0.25})) == [15]
    assert RECORDS.falling_steps(CODES, with_steps({3: -0.125, 27: -0.25})) == [3, 27]


def test_a_falling_transfer_falls_at_every_code():
    assert RECORDS.falling_steps(CODES, IDEAL[::-1]) == list(range(31))


@pytest.mark.parametrize("codes, currents", [
    (CODES, IDEAL[:-1]),
    (CODES[::-1], IDEAL),
    (np.array([0, 1, 3]), IDEAL[:3]),
    (CODES[:1], IDEAL[:1]),
    (CODES, np.where(CODES == 7, np.nan, IDEAL)),
    (None, IDEAL),
    (CODES, None),
    (CODES, ["2.75"] * 31 + ["garbled"]),
])
def test_steps_reject_missing_or_garbled_input(codes, currents):
    with pytest.raises(MeasureError):
        RECORDS.step_extremes(codes, currents)
    with pytest.raises(MeasureError):
        RECORDS.falling_steps(codes, currents)


# Rail grid

def test_rail_points_include_both_ends():
    rails = RECORDS.rail_points(2.7, 5.5, 0.05)
    assert rails.size == 57
    assert rails[0] == 2.7
    assert rails[28] == pytest.approx(4.1)
    assert rails[-1] == 5.5


@pytest.mark.parametrize("step", [0.0, -0.05, 0.03, 3.0])
def test_rail_points_reject_a_step_that_does_not_fit(step):
    with pytest.raises(MeasureError):
        RECORDS.rail_points(2.7, 5.5, step)


# Trim mirror reruns

def base_block(code=14):
    """Blocks that pass the table check, with a trim gain of 2 at every point."""
    def surface(first, second):
        return np.outer(np.arange(1.0, first.size + 1), np.ones(second.size)) * 1e-6

    return blocks.Blocks(
        temp=27.0, code=code,
        unit=surface(blocks.UNIT_VGS, blocks.UNIT_VDS),
        cascode=surface(blocks.CASCODE_VG, blocks.CASCODE_VS),
        ctat=surface(blocks.CTAT_VGS, blocks.CTAT_VDS),
        copies={name: surface(blocks.MIRROR_SUM, blocks.MIRROR_DRAIN) for name in blocks.COPIES},
        mirror_gate=np.linspace(4.0, 3.0, blocks.MIRROR_SUM.size),
        mirror_sum=np.linspace(3.5, 2.5, blocks.MIRROR_SUM.size),
        chain_unit=1.3e3, input_unit=280e3, rv=150e3, rb=180e3,
        trim_out=2 * blocks.TRIM_INPUT[:, None] * np.ones(blocks.TRIM_OUTPUT.size),
        trim_is=np.linspace(0.8, 1.4, blocks.TRIM_INPUT.size),
        trim_gate=np.linspace(0.7, 1.2, blocks.TRIM_INPUT.size),
        legs_out=surface(blocks.LEGS_INPUT, blocks.LEGS_OUTPUT),
        legs_itrim=np.linspace(4.0, 3.0, blocks.LEGS_INPUT.size),
        legs_gate=np.linspace(4.1, 3.1, blocks.LEGS_INPUT.size),
        load=np.linspace(0.6, 0.9, blocks.LOAD_CURRENT.size))


def trim_table(path, gain, rows=None):
    """A single-scale trim table with the input swept fastest."""
    lines = ["it_in i(vt_meas) v(t_is) v(xt.gate)"]
    for _ in blocks.TRIM_OUTPUT:
        for index, current in enumerate(blocks.TRIM_INPUT):
            lines.append(f"{current:.6e} {gain * current:.6e} {0.9 + 0.01 * index:.6f} "
                         f"{0.8 + 0.01 * index:.6f}")
    path.write_text("\n".join(lines[:rows]) + "\n")


class FakeRun:
    """Stands in for ngspice, writing a trim table of the given length and keeping each deck."""

    def __init__(self, rows=None):
        self.rows = rows
        self.decks = []

    def __call__(self, deck, folder, name):
        self.decks.append(deck)
        trim_table(Path(folder) / "trim_t00.txt", 35 / 43, self.rows)
        return ""


@pytest.fixture
def fake_run(monkeypatch):
    run = FakeRun()
    monkeypatch.setattr(blocks.ngspice, "run", run)
    return run


def test_a_trim_rerun_swaps_the_trim_tables_alone(tmp_path, fake_run):
    base = base_block()
    (block,) = blocks.simulate_trim(tmp_path / "header.spice", [], tmp_path, [base], 7)
    assert block.code == 7
    assert block.trim_out[4, 10] == pytest.approx(blocks.TRIM_INPUT[4] * 35 / 43)
    assert block.trim_is[0] == pytest.approx(0.9)
    assert block.trim_gate[-1] == pytest.approx(0.8 + 0.01 * (blocks.TRIM_INPUT.size - 1))
    assert block.unit is base.unit
    assert block.load is base.load
    assert base.code == 14

    # Code 7 is 00111, so trim2..trim0 go to the rail
    (deck,) = fake_run.decks
    assert "Trim mirror at code 7" in deck
    assert "Rt_trim3 t_trim3 0 1k" in deck
    assert "Rt_trim0 t_trim0 t_vdd 1k" in deck


def test_a_trim_rerun_rejects_a_short_table(tmp_path, fake_run):
    fake_run.rows = 100
    with pytest.raises(blocks.BlockTableError):
        blocks.simulate_trim(tmp_path / "header.spice", [], tmp_path, [base_block()], 7)


def test_a_trim_rerun_rejects_a_missing_table(tmp_path, monkeypatch):
    monkeypatch.setattr(blocks.ngspice, "run", lambda deck, folder, name: "")
    with pytest.raises(blocks.BlockTableError):
        blocks.simulate_trim(tmp_path / "header.spice", [], tmp_path, [base_block()], 7)


def test_a_trim_rerun_clears_a_stale_table(tmp_path, monkeypatch):
    trim_table(tmp_path / "trim_t00.txt", 35 / 43)
    monkeypatch.setattr(blocks.ngspice, "run", lambda deck, folder, name: "")
    with pytest.raises(blocks.BlockTableError):
        blocks.simulate_trim(tmp_path / "header.spice", [], tmp_path, [base_block()], 7)
