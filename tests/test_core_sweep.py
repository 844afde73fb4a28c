"""Core sweep branch table tests."""

import pytest

from loading import load
from toprailbias.measure import MeasureError
from toprailbias.ngspice import ReadError

CORE_SWEEP = load("scripts/core_sweep.py")


def point(scale=1.0):
    """A consistent operating point, every current multiplied by scale."""
    values = {
        "m1_ua": 24.0, "b1_ua": 0.6, "b2_ua": 0.4, "b3_ua": 0.2, "b4_ua": 0.01,
        "feed_ua": 8.0, "diode_ua": 4.0, "copy_ua": 8.0, "sink_ua": 4.0,
        "nagata_ua": 1.0, "impact_ua": 0.0,
    }
    values = {name: value * scale for name, value in values.items()}
    values["sum_ua"] = values["b1_ua"] + values["b2_ua"] + values["b3_ua"] + values["b4_ua"]
    values["ctat_ua"] = values["copy_ua"] - values["sink_ua"]
    values["core_ua"] = values["nagata_ua"] + values["ctat_ua"]
    return values


def log(values):
    return "\n".join(f"{name} = {value:.6e}" for name, value in values.items()) + "\n"


# Reading one operating point

def test_read_branches_returns_every_current():
    values = CORE_SWEEP.read_branches(log(point()), "test")
    assert values["b3_ua"] == pytest.approx(0.2)
    assert values["ctat_ua"] == pytest.approx(4.0)


def test_read_branches_rejects_a_branch_that_misses_the_cascode():
    values = point()
    values["b1_ua"] *= 2
    with pytest.raises(MeasureError):
        CORE_SWEEP.read_branches(log(values), "test")


def test_read_branches_rejects_shares_that_miss_the_core():
    values = point()
    values["ctat_ua"] *= 0.5
    with pytest.raises(MeasureError):
        CORE_SWEEP.read_branches(log(values), "test")


def test_read_branches_rejects_a_missing_branch():
    values = point()
    del values["b4_ua"]
    with pytest.raises(ReadError):
        CORE_SWEEP.read_branches(log(values), "test")


def test_read_branches_rejects_a_garbled_number():
    text = log(point()).replace("b2_ua = 4.000000e-01", "b2_ua = 4.0e-0x")
    with pytest.raises(ReadError):
        CORE_SWEEP.read_branches(text, "test")


# Table

def row(table, label):
    lines = [line for line in table.splitlines() if line.startswith(label)]
    assert len(lines) == 1, table
    return lines[0].split()


def test_branch_table_of_a_known_rise():
    # Every current doubles from -40 to 125 C with 1.5 times at 27 C, so the
    # end-to-end slope is 1 / (1.5 * 165) of the mean, or +4040 ppm/C
    table = CORE_SWEEP.branch_table({-40: point(1.0), 27: point(1.5), 125: point(2.0)})
    fields = row(table, "B3")
    assert fields[-2:] == ["2.000", "+4040"]
    assert row(table, "ctat share of core")[-3:] == ["80.0", "80.0", "80.0"]


def test_branch_table_of_a_known_fall_in_either_temperature_order():
    points = {125: point(1.0), -40: point(2.0), 27: point(1.5)}
    fields = row(CORE_SWEEP.branch_table(points), "B1")
    assert fields[-2:] == ["0.500", "-4040"]


def test_branch_table_rejects_a_dead_branch():
    cold = point()
    cold["b4_ua"] = 0.0
    with pytest.raises(MeasureError):
        CORE_SWEEP.branch_table({-40: cold, 27: point(), 125: point()})
