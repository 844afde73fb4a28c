"""Core sweep branch table tests."""

import numpy as np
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


# Branches against the rail

RAIL = np.round(np.arange(2.7, 5.5 + 0.025, 0.05), 6)


def rail_currents(scale=1.0):
    """Branches that rise as the rail over 3.6 V, B1 by its square, M1 as the rail."""
    ratio = RAIL / 3.6
    values = {
        "m1_ua": 24.0 * ratio, "b1_ua": 0.6 * ratio ** 2, "b2_ua": 0.4 * ratio,
        "b3_ua": 0.2 * np.ones_like(RAIL), "b4_ua": 0.01 * np.ones_like(RAIL),
    }
    values = {name: value * scale for name, value in values.items()}
    values["cascode_ua"] = values["b1_ua"] + values["b2_ua"] + values["b3_ua"] + values["b4_ua"]
    return values


def write_rail(path, values, order=("m1_ua", "b1_ua", "b2_ua", "b3_ua", "b4_ua", "cascode_ua")):
    lines = ["v-sweep " + " ".join(order)]
    for index, rail in enumerate(RAIL):
        lines.append(f"{rail:.6e} " + " ".join(f"{values[name][index]:.9e}" for name in order))
    path.write_text("\n".join(lines) + "\n")
    return path


def test_read_branch_rail_sums_the_branches(tmp_path):
    print("the sum is B1..B4, and M1 is read apart from it")
    rail, currents = CORE_SWEEP.read_branch_rail(write_rail(tmp_path / "sweep.txt",
                                                             rail_currents()))
    assert rail[0] == pytest.approx(2.7) and rail[-1] == pytest.approx(5.5)
    at = int(np.argmin(np.abs(rail - 3.6)))
    assert currents["sum_ua"][at] == pytest.approx(1.21, rel=1e-6)
    assert currents["m1_ua"][at] == pytest.approx(24.0, rel=1e-6)


def test_read_branch_rail_rejects_a_branch_that_misses_the_cascode(tmp_path):
    values = rail_currents()
    values["b2_ua"] = values["b2_ua"] * 1.5
    with pytest.raises(MeasureError, match="cascode"):
        CORE_SWEEP.read_branch_rail(write_rail(tmp_path / "sweep.txt", values))


def test_read_branch_rail_rejects_a_dead_branch(tmp_path):
    values = rail_currents()
    values["b4_ua"] = values["b4_ua"] * 0
    values["cascode_ua"] = values["b1_ua"] + values["b2_ua"] + values["b3_ua"]
    with pytest.raises(MeasureError, match="b4_ua"):
        CORE_SWEEP.read_branch_rail(write_rail(tmp_path / "sweep.txt", values))


def test_read_branch_rail_rejects_a_missing_column(tmp_path):
    path = write_rail(tmp_path / "sweep.txt", rail_currents(),
                      order=("m1_ua", "b1_ua", "b2_ua", "b3_ua", "b4_ua"))
    with pytest.raises(ReadError, match="vectors"):
        CORE_SWEEP.read_branch_rail(path)


def test_read_branch_rail_rejects_a_garbled_number(tmp_path):
    path = write_rail(tmp_path / "sweep.txt", rail_currents())
    lines = path.read_text().splitlines()
    lines[5] = lines[5].replace("e-", "x-", 1)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(ReadError):
        CORE_SWEEP.read_branch_rail(path)


def test_read_branch_rail_rejects_a_missing_file(tmp_path):
    with pytest.raises(OSError):
        CORE_SWEEP.read_branch_rail(tmp_path / "absent.txt")


def test_branch_rail_table_reads_each_rail(tmp_path):
    print("at 5.5 V B1 is (5.5/3.6)^2 of 0.6 uA and the sum is 1.6349/1.21 of its 3.6 V value")
    cold = CORE_SWEEP.read_branch_rail(write_rail(tmp_path / "cold.txt", rail_currents(0.5)))
    hot = CORE_SWEEP.read_branch_rail(write_rail(tmp_path / "hot.txt", rail_currents(2.0)))
    table = CORE_SWEEP.branch_rail_table({125: hot, -40: cold}, rails=(2.7, 3.6, 5.5))
    rows = [line.split() for line in table.splitlines() if line.strip()[:1] in "-1"]
    rows = [fields for fields in rows if len(fields) == 9]
    assert [(fields[0], fields[1]) for fields in rows] == [
        ("-40", "2.70"), ("-40", "3.60"), ("-40", "5.50"),
        ("125", "2.70"), ("125", "3.60"), ("125", "5.50")]
    ratio = 5.5 / 3.6
    hot_high = rows[5]
    assert float(hot_high[2]) == pytest.approx(2 * 0.6 * ratio ** 2, abs=1e-4)
    assert float(hot_high[7]) == pytest.approx(2 * 24.0 * ratio, abs=1e-4)
    total = 0.6 * ratio ** 2 + 0.4 * ratio + 0.21
    assert float(hot_high[8]) == pytest.approx(total / 1.21, abs=1e-4)
    assert float(rows[1][8]) == pytest.approx(1.0)
    assert float(rows[0][8]) < 1 < float(rows[2][8])


def test_branch_rail_table_rejects_a_rail_outside_the_sweep(tmp_path):
    sweep = CORE_SWEEP.read_branch_rail(write_rail(tmp_path / "sweep.txt", rail_currents()))
    with pytest.raises(MeasureError):
        CORE_SWEEP.branch_rail_table({27: sweep}, rails=(2.7, 6.0))


def test_branch_rail_deck_writes_the_columns_that_the_reader_expects(monkeypatch):
    monkeypatch.setattr(CORE_SWEEP, "models", lambda corner="tt": ["* models"])
    deck = CORE_SWEEP.branch_rail_deck("test", 125, "sweep.txt")
    assert "dc vrail 2.7 5.5 0.05" in deck and ".temp 125" in deck
    written = [line for line in deck.splitlines() if line.startswith("wrdata")]
    assert written == ["wrdata sweep.txt m1_ua b1_ua b2_ua b3_ua b4_ua cascode_ua"]
