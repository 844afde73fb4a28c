"""Deck post-processing tests."""

import numpy as np
import pytest

from loading import load as load_script
from toprailbias import post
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

def supply_record(tmp_path, *currents, stop_us=None, top=5.5):
    """Rail held at 2.7 V, ramped to top and held, with each current a function of the rail."""
    stop_us = load("supply").STOP_US if stop_us is None else stop_us
    corners = np.array([0, 20, stop_us - 20, stop_us]) * US
    time = np.unique(np.concatenate([np.linspace(0, 20 * US, 21), np.linspace(0, stop_us * US, 2001)]))
    rail = np.interp(time, corners, [2.7, 2.7, top, top])
    columns = [current(rail) for current in currents]

    # Start every current from zero so that only the settled end of the hold reads right
    for column in columns:
        column[time < 10 * US] = 0.0
    write_pairs(tmp_path / "supply.txt", time, rail, *columns)


def flat(rail):
    return np.full_like(rail, 5e-6)


def sloped(rail):
    return 5e-6 * (1 + 0.02 * (rail - 2.7) / 2.8)


def falling(rail):
    return 5e-6 * (1.02 - 0.02 * (rail - 2.7) / 2.8)


def test_supply_spread_of_a_known_slope(tmp_path):
    supply_record(tmp_path, flat, sloped, lambda rail: 2 * sloped(rail), falling)
    spreads = [value for _, value in load("supply").figures(tmp_path)]
    assert spreads[0] == pytest.approx(0.0, abs=1e-9)
    assert spreads[1] == pytest.approx(2.0 / 1.01, rel=1e-3)
    assert spreads[2] == pytest.approx(spreads[1], rel=1e-9)
    assert spreads[3] == pytest.approx(spreads[1], rel=1e-9)


def test_supply_rejects_a_short_ramp(tmp_path):
    supply_record(tmp_path, flat, flat, flat, flat, top=4.0)
    with pytest.raises(MeasureError):
        load("supply").figures(tmp_path)


def test_supply_rejects_a_record_that_ends_early(tmp_path):
    supply_record(tmp_path, flat, flat, flat, flat, stop_us=load("supply").STOP_US - 10)
    with pytest.raises(MeasureError):
        load("supply").figures(tmp_path)


def test_supply_rejects_a_missing_current(tmp_path):
    supply_record(tmp_path, flat, flat, flat)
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


def headroom_record(tmp_path, trip=2.0, falling=False):
    rail = np.linspace(0.5, 2.7, 221)
    current = 5e-6 * np.clip(rail / 2.5, 0, 1)
    room = np.where(rail >= trip, rail, 0.0)
    if falling:
        room = rail - room
    write_pairs(tmp_path / "headroom.txt", rail, current, room, rail)


def test_headroom_share_at_a_known_trip(tmp_path):
    for trip in (2.0, 1.0):
        headroom_record(tmp_path, trip)
        values = dict(load("headroom").figures(tmp_path))
        assert values["trip_v"] == pytest.approx(trip, abs=0.011)
        assert values["share"] == pytest.approx(trip / 2.5, abs=0.005)
        assert values["is_ua"] == pytest.approx(5.0, rel=1e-9)


def test_headroom_rejects_a_copy_that_never_trips_or_starts_tripped(tmp_path):
    for trip, falling in ((3.0, False), (2.0, True)):
        headroom_record(tmp_path, trip, falling)
        with pytest.raises(MeasureError):
            load("headroom").figures(tmp_path)


def test_headroom_rejects_a_short_sweep_and_a_missing_vector(tmp_path):
    rail = np.linspace(1.0, 2.7, 171)
    write_pairs(tmp_path / "headroom.txt", rail, np.full_like(rail, 5e-6), rail, rail)
    with pytest.raises(MeasureError):
        load("headroom").figures(tmp_path)
    rail = np.linspace(0.5, 2.7, 221)
    write_pairs(tmp_path / "headroom.txt", rail, np.full_like(rail, 5e-6), rail)
    with pytest.raises(MeasureError):
        load("headroom").figures(tmp_path)


def test_headroom_rejects_a_missing_record(tmp_path):
    with pytest.raises(OSError):
        load("headroom").figures(tmp_path)


# Power-down

US = 1e-6


def waveform(time, points):
    """Piecewise-linear waveform through (us, value) points."""
    xs, ys = zip(*points)
    return np.interp(time, np.array(xs) * US, ys)


def powerdown_record(tmp_path, slow_output=None, lead=0.015):
    time = np.arange(0, 100.0005, 0.001) * US
    on = [(0, 0), (15.005, 0), (17.005, 5e-6), (50.005, 5e-6), (50.105, 0), (51.005, 0),
          (53.005, 5e-6), (85.005, 5e-6), (85.105, 0), (95, 0.5e-9), (100, 0.5e-9)]
    slow = [(0, 0), (15.005, 0), (19.005, 5e-6), (50.005, 5e-6), (50.105, 0), (51.005, 0),
            (53.005, 5e-6), (85.005, 5e-6), (85.105, 0), (95, -0.7e-9), (100, -0.7e-9)]
    outputs = [waveform(time, slow if index == slow_output else on) for index in range(4)]
    rail = np.where(time < 10 * US, time / (10 * US) * 3.6, 3.6)
    bg = waveform(time, [(0, 0), (18, 0), (18.001, 3.6), (50.02, 3.6), (50.021, 0), (54, 0),
                         (54.001, 3.6), (85.025 - lead, 3.6), (85.026 - lead, 0), (100, 0)])
    rail_current = np.where(time < 85.2 * US, -70e-6, -50e-9)
    pd = np.zeros_like(time)
    write_pairs(tmp_path / "powerdown.txt", time, *outputs, bg, rail_current, rail, pd)


def test_powerdown_known_answers(tmp_path):
    powerdown_record(tmp_path)
    figures = load("powerdown").figures(tmp_path)
    values = dict(figures)
    assert values["wake_t90_us"] == pytest.approx(1.8, abs=2e-3)
    assert values["wake_tbg_us"] == pytest.approx(2.995, abs=2e-3)
    assert values["wake_bg_level"] == pytest.approx(1.0, abs=1e-6)
    assert values["bg_over"] == pytest.approx(1.0, abs=1e-6)
    assert values["shutdown_tbg_us"] == pytest.approx(50.0205 - 50.005, abs=2e-3)
    assert values["shutdown_lead_us"] == pytest.approx(0.005, abs=2e-3)
    assert values["idle_na"] == pytest.approx(50.0, rel=1e-6)
    leakage = [value for name, value in figures if name == "out_na"]
    assert leakage == pytest.approx([0.5] * 4, abs=1e-6)


@pytest.mark.parametrize("slow_output", [0, 3])
def test_powerdown_takes_the_slowest_output(tmp_path, slow_output):
    powerdown_record(tmp_path, slow_output)
    figures = load("powerdown").figures(tmp_path)
    assert dict(figures)["wake_t90_us"] == pytest.approx(4.0 * 0.9, abs=2e-3)
    leakage = [value for name, value in figures if name == "out_na"]
    assert leakage[slow_output] == pytest.approx(0.7, abs=1e-6)


def test_powerdown_late_bg_fall_gives_a_negative_lead(tmp_path):
    powerdown_record(tmp_path, lead=-0.03)
    values = dict(load("powerdown").figures(tmp_path))
    assert values["shutdown_lead_us"] < 0


def test_powerdown_rejects_a_short_record(tmp_path):
    time = np.linspace(0, 50 * US, 501)
    flat = np.zeros_like(time)
    write_pairs(tmp_path / "powerdown.txt", time, *[flat] * 8)
    with pytest.raises(MeasureError):
        load("powerdown").figures(tmp_path)


def test_powerdown_rejects_a_missing_record(tmp_path):
    with pytest.raises(OSError):
        load("powerdown").figures(tmp_path)


# Dips and steps

def dip_record(tmp_path, bg_points, out_points):
    time = np.arange(0, 120.0005, 0.01) * US
    rail = waveform(time, [(0, 0), (10, 2.7), (40, 2.7), (40.1, 1.6), (50.1, 1.6), (50.2, 2.7),
                           (80, 2.7), (80.1, 1.2), (90.1, 1.2), (90.2, 2.7), (120, 2.7)])
    output = waveform(time, out_points)
    bg = waveform(time, bg_points)
    write_pairs(tmp_path / "dip.txt", time, output, output, output * 1.0, output, bg, rail)


DIP_OUTPUT = [(0, 0), (8, 5e-6), (40, 5e-6), (41, 3e-6), (50.2, 3e-6), (51, 6.5e-6), (52, 5e-6),
              (80, 5e-6), (81, 1e-6), (90.2, 1e-6), (91, 5e-6), (120, 5e-6)]


def test_dip_known_answers(tmp_path):
    # bg falls 0.1 us into each dip and comes back 3 us after the rail returns
    bg = [(0, 0), (9, 0), (9.01, 2.7), (40.1, 2.7), (40.11, 0), (53.2, 0), (53.21, 2.7),
          (80.1, 2.7), (80.11, 0), (93.2, 0), (93.21, 2.7), (120, 2.7)]
    dip_record(tmp_path, bg, DIP_OUTPUT)
    values = dict(load("dip").figures(tmp_path))
    # The second dip falls faster, so out0 is at 4.6 uA when bg falls at 80.1 us
    assert values["dip_bg_level"] == pytest.approx(0.92, abs=2e-3)
    assert values["dip_tbg_us"] == pytest.approx(3.0, abs=0.02)
    assert values["bg_over"] == pytest.approx(1.0, abs=1e-6)
    assert values["dip12_least"] == pytest.approx(0.2, abs=1e-6)


def test_dip_bg_held_high_sees_the_collapse_and_overshoot(tmp_path):
    bg = [(0, 0), (9, 0), (9.01, 2.7), (120, 2.7)]
    dip_record(tmp_path, bg, DIP_OUTPUT)
    values = dict(load("dip").figures(tmp_path))
    assert values["dip_bg_level"] == pytest.approx(0.2, abs=1e-6)
    assert values["bg_over"] == pytest.approx(1.3, abs=1e-6)
    assert values["dip_tbg_us"] == 0.0


def test_dip_bg_that_never_returns(tmp_path):
    bg = [(0, 0), (9, 0), (9.01, 2.7), (80.1, 2.7), (80.11, 0), (120, 0)]
    dip_record(tmp_path, bg, DIP_OUTPUT)
    values = dict(load("dip").figures(tmp_path))
    assert values["dip_tbg_us"] == pytest.approx(120 - 90.2)


def step_record(tmp_path, bg_points):
    time = np.arange(0, 130.0005, 0.01) * US
    rail = waveform(time, [(0, 0), (10, 5.5), (40, 5.5), (40.1, 2.7), (70, 2.7), (70.1, 3.6),
                           (100, 3.6), (100.1, 2.7), (130, 2.7)])
    output = waveform(time, [(0, 0), (8, 5e-6), (40.1, 5e-6), (40.3, 2e-6), (40.8, 5e-6),
                             (130, 5e-6)])
    write_pairs(tmp_path / "step.txt", time, output, output, output, output,
                waveform(time, bg_points), rail)


def test_step_counts_bg_low_while_outputs_valid(tmp_path):
    # bg drops from 40.2 to 42 us; the outputs are back within 10% from 40.7 us
    step_record(tmp_path, [(0, 0), (9, 0), (9.01, 5.5), (40.2, 2.7), (40.21, 0), (42, 0),
                           (42.01, 2.7), (130, 2.7)])
    values = dict(load("step").figures(tmp_path))
    assert values["bg_low_us"] == pytest.approx(42.005 - 40.7, abs=0.03)
    assert values["step_least"] == pytest.approx(0.4, abs=1e-6)


def test_step_bg_high_throughout(tmp_path):
    step_record(tmp_path, [(0, 0), (9, 0), (9.01, 5.5), (40, 5.5), (40.1, 2.7), (130, 2.7)])
    assert dict(load("step").figures(tmp_path))["bg_low_us"] == 0.0


def test_step_rejects_garbled_input(tmp_path):
    (tmp_path / "step.txt").write_text("0 1 0 x\n")
    with pytest.raises((ReadError, MeasureError)):
        load("step").figures(tmp_path)


def test_transient_record_checks_its_count_and_end(tmp_path):
    time = np.linspace(0, 130 * US, 1301)
    flat = np.zeros_like(time)
    path = tmp_path / "record.txt"
    write_pairs(path, time, *[flat] * 6)
    read_time, columns = post.transient(path, 6, 130.0)
    assert len(columns) == 6 and read_time[-1] == pytest.approx(130 * US)
    with pytest.raises(MeasureError):
        post.transient(path, 5, 130.0)
    with pytest.raises(MeasureError):
        post.transient(path, 6, 131.0)


def test_step_rejects_a_record_that_ends_before_its_last_step(tmp_path):
    time = np.linspace(0, 100 * US, 1001)
    flat = np.full_like(time, 2.7)
    write_pairs(tmp_path / "step.txt", time, *[flat] * 6)
    with pytest.raises(MeasureError):
        load("step").figures(tmp_path)


# Pins and compliance

def test_pins_open_error_either_side(tmp_path):
    time = np.linspace(0, 40 * US, 4001)
    base = np.clip(time / (6 * US), 0, 1) * 5e-6
    bg = np.where(time >= 8 * US, 2.7, 0.0)
    rail = np.full_like(time, 2.7)
    for scale in (1.002, 0.998):
        write_pairs(tmp_path / "pins_open.txt", time, base * scale, base, base, base, bg, rail,
                    base, base, base, base)
        values = load("pins_open").figures(tmp_path)
        errors = [value for name, value in values if name == "open_error_pct"]
        assert errors[0] == pytest.approx(0.2, rel=1e-3)
        assert errors[1:] == pytest.approx([0, 0, 0], abs=1e-9)
        assert dict(values)["tbg_us"] == pytest.approx(8.0, abs=0.02)


def test_pulls_known_currents(tmp_path):
    time = np.linspace(0, 20 * US, 201)
    currents = [1.2e-6, -1.1e-6, -1.0e-6, -0.9e-6, 1.3e-6, 1.25e-6, -1.05e-6, 1.5e-6]
    write_pairs(tmp_path / "pulls.txt", time, *[np.full_like(time, value) for value in currents])
    values = load("pulls").figures(tmp_path)
    pulls = [value for name, value in values if name == "pull_ua"]
    assert pulls == pytest.approx([abs(value) * 1e6 for value in currents], rel=1e-9)
    assert dict(values)["pull_least_ua"] == pytest.approx(0.9, rel=1e-9)


def test_pulls_rejects_a_missing_pin(tmp_path):
    time = np.linspace(0, 20 * US, 201)
    write_pairs(tmp_path / "pulls.txt", time, *[np.full_like(time, 1e-6)] * 7)
    with pytest.raises(MeasureError):
        load("pulls").figures(tmp_path)


def test_compliance_error_either_side(tmp_path):
    time = np.linspace(0, 40 * US, 401)
    loaded = [np.full_like(time, 10e-6)] * 4
    for held in (9.9e-6, 10.1e-6):
        write_pairs(tmp_path / "compliance.txt", time, *loaded, np.full_like(time, held),
                    *[np.full_like(time, 10e-6)] * 3)
        errors = [value for name, value in load("compliance").figures(tmp_path)
                  if name == "error_pct"]
        assert errors == pytest.approx([1.0, 0, 0, 0], abs=1e-9)


def test_compliance_rejects_a_dead_output(tmp_path):
    time = np.linspace(0, 40 * US, 401)
    write_pairs(tmp_path / "compliance.txt", time, *[np.zeros_like(time)] * 8)
    with pytest.raises(MeasureError):
        load("compliance").figures(tmp_path)


# Range

def test_range_worst_picks_the_largest_in_either_order():
    worst = load("range").worst
    assert worst({0: 1.0, 2: 3.5, 3: 2.0}) == (2, 3.5)
    assert worst({3: 2.0, 2: 3.5, 0: 1.0}) == (2, 3.5)
    assert worst({1: 2.0, 0: 2.0}) == (0, 2.0)


def test_range_nominals():
    nominal = load("range").nominal_ua
    assert [nominal(code) for code in range(4)] == [2.5, 5.0, 7.5, 10.0]


# Rail detector and open pd

def detector_columns(setting, trip, settle):
    rail = 2.7 * setting
    output = 5e-6 * np.clip((rail - 1.0) / (settle - 1.0), 0, 1)
    rail_low = np.where(rail < trip, rail, 0.0)
    return [output, output * 1.01, output, output, rail_low, rail]


def detector_record(tmp_path, trip=2.2, settle=2.0, shift=0, rearm=None):
    """Ramp, .dc window and top of the rail detector deck, released at rail trip.

    shift moves the window along the grid, and rearm is a band of settings, between two grid
    points, in which the ramp holds bias-good again.
    """
    time = np.linspace(0, 290 * US, 2901)
    setting = np.clip(time / (270 * US), 0, 1)
    _, _, _, _, rail_low, rail = detector_columns(setting, trip, settle)
    if rearm is not None:
        rail_low = np.where((setting > rearm[0]) & (setting < rearm[1]), rail, rail_low)
    write_pairs(tmp_path / "ramp.txt", time, setting, rail_low, rail)

    centre = int(np.floor(min(trip / 2.7, 1) / 0.004)) + shift
    window = np.arange(max(centre - 10, 0), min(centre + 10, 250) + 1) * 0.004
    write_pairs(tmp_path / "window.txt", window, *detector_columns(window, trip, settle))
    top = np.array([0.996, 1.0])
    write_pairs(tmp_path / "top.txt", top, *detector_columns(top, trip, settle))


def test_detector_known_trip(tmp_path):
    detector_record(tmp_path)
    values = dict(load("detector").figures(tmp_path))
    first_above = np.ceil(2.2 / 2.7 / 0.004) * 0.004 * 2.7
    assert values["trip_v"] == pytest.approx(first_above, abs=1e-9)
    assert values["trip_share"] == pytest.approx(1.0, abs=1e-9)


def test_detector_trip_below_the_outputs(tmp_path):
    detector_record(tmp_path, trip=1.5)
    values = dict(load("detector").figures(tmp_path))
    assert values["trip_share"] == pytest.approx(0.5, abs=0.02)


def test_detector_that_never_releases(tmp_path):
    detector_record(tmp_path, trip=3.0)
    with pytest.raises(MeasureError):
        load("detector").figures(tmp_path)


@pytest.mark.parametrize("shift", [-12, 11])
def test_detector_window_that_misses_the_release(tmp_path, shift):
    detector_record(tmp_path, shift=shift)
    with pytest.raises(MeasureError, match="outside"):
        load("detector").figures(tmp_path)


def test_detector_that_holds_bias_good_again_above_the_window(tmp_path):
    detector_record(tmp_path, rearm=(0.9495, 0.9505))
    with pytest.raises(MeasureError, match="again"):
        load("detector").figures(tmp_path)


def test_detector_rejects_a_window_off_the_grid(tmp_path):
    detector_record(tmp_path)
    table = np.loadtxt(tmp_path / "window.txt")
    table[:, 0::2] += 0.001
    np.savetxt(tmp_path / "window.txt", table)
    with pytest.raises(MeasureError, match="grid"):
        load("detector").figures(tmp_path)


def test_detector_rejects_a_missing_record(tmp_path):
    detector_record(tmp_path)
    (tmp_path / "top.txt").unlink()
    with pytest.raises(OSError):
        load("detector").figures(tmp_path)


def pd_open_record(tmp_path, wakes=True):
    time = np.arange(0, 80.0005, 0.01) * US
    points = [(0, 0), (8, 5e-6), (40.01, 5e-6), (40.05, 0), (50.005, 0)]
    points += [(56.005, 5e-6), (80, 5e-6)] if wakes else [(80, 0)]
    output = waveform(time, points)
    bg_points = [(0, 0), (9, 0), (9.01, 2.7), (40.01, 2.7), (40.02, 0), (50, 0)]
    bg_points += [(58, 0), (58.01, 2.7), (80, 2.7)] if wakes else [(80, 0)]
    rail = np.where(time < 10 * US, time / (10 * US) * 2.7, 2.7)
    write_pairs(tmp_path / "pd_open.txt", time, output, output, output, output,
                waveform(time, bg_points), rail)


def test_pd_open_known_answers(tmp_path):
    pd_open_record(tmp_path)
    values = dict(load("pd_open").figures(tmp_path))
    assert values["t90_us"] == pytest.approx(7.2, abs=0.02)
    assert values["tbg_us"] == pytest.approx(9.005, abs=0.02)
    assert values["release_t90_us"] == pytest.approx(5.4, abs=0.02)
    assert values["release_tbg_us"] == pytest.approx(58.005 - 50.005, abs=0.02)


def test_pd_open_part_that_stays_off(tmp_path):
    pd_open_record(tmp_path, wakes=False)
    values = dict(load("pd_open").figures(tmp_path))
    assert values["release_t90_us"] == pytest.approx(80 - 50.005)
    assert values["release_tbg_us"] == pytest.approx(80 - 50.005)
