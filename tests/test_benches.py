"""Deck post-processing tests."""

import numpy as np
import pytest

from loading import load as load_script
from toprailbias.measure import MeasureError
from toprailbias.ngspice import ReadError


def load(name):
    return load_script(f"benches/{name}.py")


def write_pairs(path, scale, *vectors):
    columns = []
    for vector in vectors:
        columns += [scale, vector]
    np.savetxt(path, np.column_stack(columns))


def startup_record(tmp_path, bg_rises=True):
    time = np.linspace(0, 40e-6, 4001)
    output = np.clip(time / 5e-6, 0, 1) * 5e-6
    bg = np.where(time >= 6e-6, 2.7, 0.0) if bg_rises else np.where(time >= 6e-6, 0.0, 2.7)
    rail = np.full_like(time, 2.7)
    rail_current = np.full_like(time, -60e-6)
    write_pairs(tmp_path / "startup.txt", time, output, output * 0.5 + 2.5e-6, output, output,
                bg, rail_current, rail)


# Start-up

def test_startup_figures_have_known_answers(tmp_path):
    startup_record(tmp_path)
    figures = load("startup").figures(tmp_path)
    t90 = [value for name, value in figures if name == "t90_us"]
    values = dict(figures)
    assert t90[0] == pytest.approx(4.5, abs=0.02)
    assert t90[1] == pytest.approx(4.0, abs=0.02)
    assert values["tbg_us"] == pytest.approx(6.0, abs=0.02)
    assert values["bg_level"] == pytest.approx(1.0, abs=1e-6)
    assert values["idd_ua"] == pytest.approx(60.0, rel=1e-6)


def test_startup_rejects_a_falling_bg(tmp_path):
    startup_record(tmp_path, bg_rises=False)
    with pytest.raises(MeasureError):
        load("startup").figures(tmp_path)


def test_startup_rejects_a_missing_record(tmp_path):
    with pytest.raises(OSError):
        load("startup").figures(tmp_path)


# Supply and untrimmed

def test_supply_spread_of_a_known_slope(tmp_path):
    rail = np.linspace(2.7, 5.5, 57)
    flat = np.full_like(rail, 5e-6)
    sloped = 5e-6 * (1 + 0.02 * (rail - 2.7) / 2.8)
    write_pairs(tmp_path / "supply.txt", rail, flat, sloped, flat, sloped[::-1])
    spreads = [value for _, value in load("supply").figures(tmp_path)]
    assert spreads[0] == pytest.approx(0.0, abs=1e-9)
    assert spreads[1] == pytest.approx(2.0 / 1.01, rel=1e-3)
    assert spreads[3] == pytest.approx(spreads[1], rel=1e-9)


def test_supply_rejects_a_short_sweep(tmp_path):
    rail = np.linspace(2.7, 4.0, 27)
    current = np.full_like(rail, 5e-6)
    write_pairs(tmp_path / "supply.txt", rail, current, current, current, current)
    with pytest.raises(MeasureError):
        load("supply").figures(tmp_path)


def test_untrimmed_spread_in_both_orders(tmp_path):
    untrimmed = load("untrimmed")
    for currents in ([4.9e-6, 5.0e-6, 5.1e-6, 5.0e-6], [5.1e-6, 5.0e-6, 4.9e-6, 5.0e-6]):
        write_pairs(tmp_path / "untrimmed.txt", np.zeros(1), *[np.array([value]) for value in currents])
        values = untrimmed.figures(tmp_path)
        assert values[4] == ("out0_ua", pytest.approx(currents[0] * 1e6))
        assert values[5][1] == pytest.approx(4.0, rel=1e-6)


def test_untrimmed_rejects_garbled_input(tmp_path):
    (tmp_path / "untrimmed.txt").write_text("0 4.9e-6 0 five\n")
    with pytest.raises((ReadError, MeasureError)):
        load("untrimmed").figures(tmp_path)


# Core alone

def test_core_supply_spread_of_a_known_slope(tmp_path):
    rail = np.linspace(2.7, 5.5, 57)
    for sign in (1, -1):
        current = 5e-6 * (1 + sign * 0.04 * (rail - 2.7) / 2.8)
        write_pairs(tmp_path / "core_supply.txt", rail, current)
        values = dict(load("core_supply").figures(tmp_path))
        assert values["spread_pct"] == pytest.approx(4.0 / (1 + sign * 0.02), rel=1e-6)
        assert values["is_ua"] == pytest.approx(current.mean() * 1e6, rel=1e-9)


def test_core_supply_rejects_extra_vectors(tmp_path):
    rail = np.linspace(2.7, 5.5, 57)
    current = np.full_like(rail, 5e-6)
    write_pairs(tmp_path / "core_supply.txt", rail, current, current)
    with pytest.raises(MeasureError):
        load("core_supply").figures(tmp_path)


def test_core_supply_rejects_a_short_sweep(tmp_path):
    rail = np.linspace(3.0, 5.5, 51)
    write_pairs(tmp_path / "core_supply.txt", rail, np.full_like(rail, 5e-6))
    with pytest.raises(MeasureError):
        load("core_supply").figures(tmp_path)


def test_core_supply_rejects_a_missing_record(tmp_path):
    with pytest.raises(OSError):
        load("core_supply").figures(tmp_path)
