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


def grid(stop, step):
    """Sample times every step us to stop us, each equal to the same time written in a point."""
    return np.round(np.arange(round(stop / step) + 1) * step, 6) * US


def write_swing(path, stop, peak=0.12, early=True):
    """A wrdata record of swing probes: 0.9 V at 5 us in the rail ramp, peak at 60% of the run."""
    time = grid(stop, 0.5)
    late = round(0.6 * stop)
    ramp = [(0, -1.0), (4.5, -1.0), (5, 0.9 if early else -1.0), (5.5, -1.0), (stop, -1.0)]
    names = ["time", "swing_xbiasgood", "swing_xpin_rng1", "swing_xpull_trim0", "time", "vdd"]
    columns = [time, waveform(time, ramp),
               waveform(time, [(0, -0.5), (late - 0.5, -0.5), (late, peak), (late + 0.5, -0.5),
                               (stop, -0.5)]),
               np.full_like(time, -0.2), time, np.full_like(time, 2.7)]
    np.savetxt(path, np.column_stack(columns), header=" ".join(names), comments="")


# Driver currents in the idle window: pd held high, then the seven other pins
DRIVERS = (-120e-9, 3e-9, -4e-9, 5e-9, -6e-9, 7e-9, 8e-9, -9e-9)


def powerdown_record(tmp_path, slow_output=None, lead=0.015):
    # Sample every 1 ns around the pd edges and every 50 ns elsewhere, to keep the file small
    fine = [np.round(first + np.arange(count) * 0.001, 6)
            for first, count in ((14.9, 5101), (49.9, 5101), (84.9, 1101))]
    time = np.union1d(np.round(np.arange(2001) * 0.05, 6), np.concatenate(fine)) * US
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
    drivers = [np.where(time < 95 * US, 2e-6, value) for value in DRIVERS]
    write_pairs(tmp_path / "powerdown.txt", time, *outputs, bg, rail_current, rail, pd, *drivers)
    write_swing(tmp_path / "powerdown_swing.txt", 100.0)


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


def test_powerdown_idle_total_adds_every_driver_to_the_rail(tmp_path):
    powerdown_record(tmp_path)
    values = dict(load("powerdown").figures(tmp_path))
    assert values["idle_total_na"] == pytest.approx(50.0 + 120 + 3 + 4 + 5 + 6 + 7 + 8 + 9, rel=1e-6)
    assert values["pd_pin_na"] == pytest.approx(120.0, rel=1e-6)
    assert values["swing_v"] == pytest.approx(0.12, abs=1e-9)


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
    write_pairs(tmp_path / "powerdown.txt", time, *[flat] * 16)
    with pytest.raises(MeasureError):
        load("powerdown").figures(tmp_path)


def test_powerdown_rejects_the_record_without_drivers(tmp_path):
    time = np.linspace(0, 100 * US, 1001)
    flat = np.zeros_like(time)
    write_pairs(tmp_path / "powerdown.txt", time, *[flat] * 8)
    with pytest.raises(MeasureError):
        load("powerdown").figures(tmp_path)


def test_powerdown_rejects_a_missing_record(tmp_path):
    with pytest.raises(OSError):
        load("powerdown").figures(tmp_path)


def test_powerdown_rejects_a_missing_swing_record(tmp_path):
    powerdown_record(tmp_path)
    (tmp_path / "powerdown_swing.txt").unlink()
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
    write_swing(tmp_path / "dip_swing.txt", 120.0)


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
    assert values["swing_v"] == pytest.approx(0.12, abs=1e-9)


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


def test_dip_rejects_a_wrong_column_count_and_a_missing_swing_record(tmp_path):
    bg = [(0, 0), (9, 0), (9.01, 2.7), (120, 2.7)]
    dip_record(tmp_path, bg, DIP_OUTPUT)
    (tmp_path / "dip_swing.txt").unlink()
    with pytest.raises(OSError):
        load("dip").figures(tmp_path)
    time = np.arange(0, 120.0005, 0.01) * US
    write_pairs(tmp_path / "dip.txt", time, *[np.full_like(time, 5e-6)] * 5)
    with pytest.raises(MeasureError):
        load("dip").figures(tmp_path)


# Rail of benches/step.sp and the start of each plateau
STEP_RAIL = [(0, 0), (10, 5.5), (40, 5.5), (40.1, 2.7), (70, 2.7), (70.1, 3.6), (100, 3.6),
             (100.1, 2.7), (130, 2.7), (130.1, 5.5), (160, 5.5)]
STEP_STARTS = (15.0, 40.0, 70.0, 100.0, 130.0)
STEP_HIGH = [(0, 0), (9, 0), (9.01, 1), (160, 1)]

# Outputs settle to a value of their own on each plateau, 0.5 us after each step
STEP_LEVELS = (5.0, 4.8, 4.9, 4.8, 5.0)
STEP_OUTPUT = [(0, 0), (8, 5e-6)] + [
    point for start, before, after in zip(STEP_STARTS[1:], STEP_LEVELS, STEP_LEVELS[1:])
    for point in ((start + 0.1, before * 1e-6), (start + 0.6, after * 1e-6))] + [(160, 5e-6)]


def step_record(tmp_path, bg_points, out_points, factor_points=((0, 1), (160, 1))):
    """bg follows the rail where bg_points give 1, and every output is scaled by factor_points."""
    time = grid(160.0, 0.01)
    rail = waveform(time, STEP_RAIL)
    output = waveform(time, out_points) * waveform(time, factor_points)
    write_pairs(tmp_path / "step.txt", time, output, output * 1.02, output * 0.98, output * 1.01,
                rail * waveform(time, bg_points), rail)
    write_swing(tmp_path / "step_swing.txt", 160.0)


def test_step_counts_bg_low_while_outputs_valid(tmp_path):
    # bg drops from 40.2 to 42 us; the outputs are back within 10% from 40.7 us
    step_record(tmp_path, [(0, 0), (9, 0), (9.01, 1), (40.2, 1), (40.21, 0), (42, 0),
                           (42.01, 1), (160, 1)],
                [(0, 0), (8, 5e-6), (40.1, 5e-6), (40.3, 2e-6), (40.8, 5e-6), (160, 5e-6)])
    values = dict(load("step").figures(tmp_path))
    assert values["bg_low_us"] == pytest.approx(42.005 - 40.7, abs=0.03)
    assert values["bg_low_up_us"] == 0.0
    assert values["step_least"] == pytest.approx(0.4, abs=1e-6)
    # bg is still high at 40.2 us, when the outputs are at 3.5 uA
    assert values["bg_level"] == pytest.approx(0.7, abs=1e-6)
    assert values["swing_v"] == pytest.approx(0.12, abs=1e-9)


def test_step_bg_high_throughout(tmp_path):
    step_record(tmp_path, STEP_HIGH, STEP_OUTPUT)
    values = dict(load("step").figures(tmp_path))
    assert values["bg_low_us"] == 0.0
    assert values["bg_low_up_us"] == 0.0


@pytest.mark.parametrize("plateau, down, up", [(0, 0.0, 0.0), (1, 1.3, 0.0), (2, 0.0, 1.3),
                                               (3, 1.3, 0.0), (4, 0.0, 1.3)])
def test_step_bg_low_by_plateau(tmp_path, plateau, down, up):
    # bg is low for 1.3 us, 5 us into the plateau, with every output at its value
    start = STEP_STARTS[plateau]
    step_record(tmp_path, [(0, 0), (9, 0), (9.01, 1), (start + 5, 1), (start + 5.01, 0),
                           (start + 6.3, 0), (start + 6.31, 1), (160, 1)], STEP_OUTPUT)
    values = dict(load("step").figures(tmp_path))
    assert values["bg_low_us"] == pytest.approx(down, abs=1e-6)
    assert values["bg_low_up_us"] == pytest.approx(up, abs=1e-6)


@pytest.mark.parametrize("plateau", range(5))
def test_step_bg_level_and_over_on_every_plateau(tmp_path, plateau):
    # Outputs dip to 0.85 of their value on one plateau and rise to 1.15 on another, bg high
    dip, rise = STEP_STARTS[plateau] + 10, STEP_STARTS[(plateau + 2) % 5] + 15
    factor = sorted([(0, 1), (dip - 0.01, 1), (dip, 0.85), (dip + 0.5, 0.85), (dip + 0.51, 1),
                     (rise - 0.01, 1), (rise, 1.15), (rise + 0.5, 1.15), (rise + 0.51, 1),
                     (160, 1)])
    step_record(tmp_path, STEP_HIGH, STEP_OUTPUT, factor)
    values = dict(load("step").figures(tmp_path))
    assert values["bg_level"] == pytest.approx(0.85, abs=1e-6)
    assert values["bg_over"] == pytest.approx(1.15, abs=1e-6)

    # The step figures leave out the first plateau. Without its dip the least is 4.8 uA at the
    # start of the last plateau, and without its rise the greatest is 5 uA at the second
    least = 0.85 if plateau else 4.8 / 5.0
    greatest = 1.15 if (plateau + 2) % 5 else 5.0 / 4.8
    assert values["step_least"] == pytest.approx(least, abs=1e-6)
    assert values["step_greatest"] == pytest.approx(greatest, abs=1e-6)


def test_step_rejects_bg_that_is_never_high(tmp_path):
    step_record(tmp_path, [(0, 0), (160, 0)], STEP_OUTPUT)
    with pytest.raises(MeasureError):
        load("step").figures(tmp_path)


def test_step_rejects_garbled_input(tmp_path):
    (tmp_path / "step.txt").write_text("0 1 0 x\n")
    with pytest.raises((ReadError, MeasureError)):
        load("step").figures(tmp_path)


def test_step_rejects_a_wrong_column_count_and_a_missing_swing_record(tmp_path):
    step_record(tmp_path, STEP_HIGH, STEP_OUTPUT)
    (tmp_path / "step_swing.txt").unlink()
    with pytest.raises(OSError):
        load("step").figures(tmp_path)
    time = grid(160.0, 0.1)
    write_pairs(tmp_path / "step.txt", time, *[np.full_like(time, 2.7)] * 7)
    with pytest.raises(MeasureError):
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
    # 130 us ends before the step back up to 5.5 V
    time = np.linspace(0, 130 * US, 1301)
    flat = np.full_like(time, 2.7)
    write_pairs(tmp_path / "step.txt", time, *[flat] * 6)
    write_swing(tmp_path / "step_swing.txt", 130.0)
    with pytest.raises(MeasureError):
        load("step").figures(tmp_path)


# Deviation from each plateau's value and bg outside the wider band

# The outputs leave the level of the plateau before each step for that of the plateau after it,
# so the deviation without any dip is 5.0/4.8 - 1, at the step down from 5.5 V
STEP_BASE_DEVIATION = 5.0 / 4.8 - 1


def excursions(dip, dip_share, rise, rise_share):
    """Output factor with a dip at dip and a rise at rise, each 0.5 us long, times in us."""
    return sorted([(0, 1), (dip - 0.01, 1), (dip, dip_share), (dip + 0.5, dip_share),
                   (dip + 0.51, 1), (rise - 0.01, 1), (rise, rise_share), (rise + 0.5, rise_share),
                   (rise + 0.51, 1), (160, 1)])


def test_step_deviation_and_bg_outside_without_excursions(tmp_path):
    step_record(tmp_path, STEP_HIGH, STEP_OUTPUT)
    values = dict(load("step").figures(tmp_path))
    assert values["deviation"] == pytest.approx(STEP_BASE_DEVIATION, abs=1e-9)
    assert values["bg_outside_us"] == 0.0


@pytest.mark.parametrize("plateau", range(5))
@pytest.mark.parametrize("dip_share, rise_share, greater", [(0.7, 1.25, 0.3), (0.75, 1.3, 0.3)])
def test_step_deviation_takes_the_greater_excursion_after_the_steps(tmp_path, plateau, dip_share,
                                                                    rise_share, greater):
    dip, rise = STEP_STARTS[plateau] + 10, STEP_STARTS[(plateau + 2) % 5] + 15
    step_record(tmp_path, STEP_HIGH, STEP_OUTPUT, excursions(dip, dip_share, rise, rise_share))
    values = dict(load("step").figures(tmp_path))

    # The first plateau ends in the first step, so an excursion there is left out
    if plateau == 0:
        expected = rise_share - 1
    elif (plateau + 2) % 5 == 0:
        expected = 1 - dip_share
    else:
        expected = greater
    assert values["deviation"] == pytest.approx(expected, abs=1e-9)

    # bg is high through both excursions, each outside 20% from its first sample for 0.51 us
    assert values["bg_outside_us"] == pytest.approx(1.02, abs=1e-6)


def test_step_bg_outside_counts_only_while_bg_is_high(tmp_path):
    # bg falls 0.2 us into the dip at 50 us and is back 0.2 us into the rise at 85 us
    factor = excursions(50.0, 0.7, 85.0, 1.25)
    bg = [(0, 0), (9, 0), (9.01, 1), (50.2, 1), (50.21, 0), (85.2, 0), (85.21, 1), (160, 1)]
    step_record(tmp_path, bg, STEP_OUTPUT, factor)
    values = dict(load("step").figures(tmp_path))
    assert values["deviation"] == pytest.approx(0.3, abs=1e-9)
    assert values["bg_outside_us"] == pytest.approx(0.21 + 0.3, abs=1e-6)


def test_step_bg_outside_ignores_excursions_inside_the_band(tmp_path):
    # 0.85 and 1.15 are outside 10% but inside 20%
    step_record(tmp_path, STEP_HIGH, STEP_OUTPUT, excursions(50.0, 0.85, 85.0, 1.15))
    values = dict(load("step").figures(tmp_path))
    assert values["deviation"] == pytest.approx(0.15, abs=1e-9)
    assert values["bg_outside_us"] == 0.0


# Rail steps with 1 us edges, as benches/rail_step.sp makes them

def rail_step_record(tmp_path, factor_points=((0, 1), (160, 1)), stop=160.0):
    time = grid(stop, 0.01)
    rail = waveform(time, STEP_RAIL)
    output = waveform(time, STEP_OUTPUT) * waveform(time, factor_points)
    write_pairs(tmp_path / "rail_step.txt", time, output, output * 1.02, output * 0.98,
                output * 1.01, rail, rail)


def test_rail_step_deviation_known_answers(tmp_path):
    rail_step_record(tmp_path)
    assert dict(load("rail_step").figures(tmp_path)) == pytest.approx(
        {"deviation": STEP_BASE_DEVIATION}, abs=1e-9)
    rail_step_record(tmp_path, excursions(80.0, 0.92, 140.0, 1.12))
    assert dict(load("rail_step").figures(tmp_path))["deviation"] == pytest.approx(0.12, abs=1e-9)
    rail_step_record(tmp_path, excursions(80.0, 0.88, 140.0, 1.08))
    assert dict(load("rail_step").figures(tmp_path))["deviation"] == pytest.approx(0.12, abs=1e-9)


def test_rail_step_rejects_a_missing_short_or_garbled_record(tmp_path):
    with pytest.raises(OSError):
        load("rail_step").figures(tmp_path)
    rail_step_record(tmp_path, stop=130.0)
    with pytest.raises(MeasureError):
        load("rail_step").figures(tmp_path)
    (tmp_path / "rail_step.txt").write_text("0 1 0 x\n")
    with pytest.raises((ReadError, MeasureError)):
        load("rail_step").figures(tmp_path)
    time = grid(160.0, 0.1)
    write_pairs(tmp_path / "rail_step.txt", time, *[np.full_like(time, 2.7)] * 5)
    with pytest.raises(MeasureError):
        load("rail_step").figures(tmp_path)


# Ripple on the rail, as benches/ripple.sp makes it from 50 us

RIPPLE_MEANS = (5.0, 5.1, 4.9, 5.2)


def ripple_record(tmp_path, frequency, shares, bg_points=((0, 1), (110, 1)), stop=110.0,
                  before=None):
    """Each output carries its share of ripple as amplitude; before steps output 2 at 55 us."""
    time = grid(stop, 0.01)
    phase = np.where(time >= 50 * US, np.sin(2 * np.pi * frequency * (time - 50 * US)), 0.0)
    rail = 2.8 + 0.05 * phase
    outputs = [mean * 1e-6 * (1 + share * phase) for mean, share in zip(RIPPLE_MEANS, shares)]
    if before is not None:
        outputs[2] = outputs[2] * np.where((time > 55 * US) & (time < 58 * US), before, 1.0)
    write_pairs(tmp_path / "ripple.txt", time, *outputs, rail * waveform(time, bg_points), rail)


@pytest.mark.parametrize("frequency", [1e5, 1e6])
@pytest.mark.parametrize("shares", [(0.004, 0.0075, 0.002, 0.001), (0.001, 0.002, 0.0075, 0.004)])
def test_ripple_takes_the_worst_output_in_either_order(tmp_path, frequency, shares):
    ripple_record(tmp_path, frequency, shares, before=1.2)
    values = dict(load("ripple").figures(tmp_path, {"SIGNOFF_FREQ": f"{frequency:g}"}))
    assert values["pp_pct"] == pytest.approx(1.5, rel=1e-6)
    assert values["bg_low_us"] == 0.0
    assert values["rail_pp_mv"] == pytest.approx(100.0, rel=1e-6)


def test_ripple_counts_bg_low_from_the_start_of_the_ripple(tmp_path):
    # Low for 5 us in the ramp, which does not count, then 0.3 us at 55 us and 0.5 us at 80 us
    bg = [(0, 0), (5, 0), (5.01, 1), (55, 1), (55.01, 0), (55.3, 0), (55.31, 1), (80, 1),
          (80.01, 0), (80.5, 0), (80.51, 1), (110, 1)]
    ripple_record(tmp_path, 1e6, (0.004,) * 4, bg)
    values = dict(load("ripple").figures(tmp_path, {"SIGNOFF_FREQ": "1e6"}))
    assert values["bg_low_us"] == pytest.approx(0.3 + 0.5, abs=0.011)
    assert values["pp_pct"] == pytest.approx(0.8, rel=1e-6)


@pytest.mark.parametrize("environment", [{}, {"SIGNOFF_FREQ": "fast"}, {"SIGNOFF_FREQ": "0"},
                                         {"SIGNOFF_FREQ": "-1e5"}, {"SIGNOFF_FREQ": "5e4"}])
def test_ripple_rejects_a_missing_or_bad_frequency(tmp_path, environment):
    ripple_record(tmp_path, 1e5, (0.004,) * 4)
    with pytest.raises(MeasureError):
        load("ripple").figures(tmp_path, environment)


def test_ripple_rejects_a_missing_short_or_garbled_record(tmp_path):
    environment = {"SIGNOFF_FREQ": "1e5"}
    with pytest.raises(OSError):
        load("ripple").figures(tmp_path, environment)
    ripple_record(tmp_path, 1e5, (0.004,) * 4, stop=100.0)
    with pytest.raises(MeasureError):
        load("ripple").figures(tmp_path, environment)
    (tmp_path / "ripple.txt").write_text("0 1 0 x\n")
    with pytest.raises((ReadError, MeasureError)):
        load("ripple").figures(tmp_path, environment)
    time = grid(110.0, 0.1)
    write_pairs(tmp_path / "ripple.txt", time, *[np.full_like(time, 2.8)] * 5)
    with pytest.raises(MeasureError):
        load("ripple").figures(tmp_path, environment)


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


# Pins of benches/pins.sp in their order there, each default in rails
PIN_RAIL = 3.3
PIN_DEFAULTS = (0, 0, 1, 0, 1, 1, 1, 0)
BASES = (5.0e-6, 5.1e-6, 4.9e-6, 5.2e-6)

# Output scale at the other code: pd turns them off, rng1 goes from 01 to 11, rng0 to 00
PIN_FACTORS = {0: 0.0, 1: 2.0, 2: 0.5}


def pins_record(tmp_path, ramp, vectors=26):
    """Ramp one pin as benches/pins.sp does, with every event at a known time.

    The ramped pin's driver carries 2 uA at the plateau and a 48 uA spike 0.11 us wide at 135 us.
    Its input crosses half the rail at 2.0 V rising and 1.2 V falling, each edge 2 us long, so
    another level would give another threshold. The outputs move to the other code
    at 95 us and back at 205 us. out2 drops out of its band from 100 to 100.5 us with bg high,
    out1 rises out of it from 110 to 111 us with bg low, and for pd bg falls 0.3 us late.
    """
    time_us = np.union1d(np.round(np.arange(5001) * 0.05, 6), [135.01, 135.11, 135.12])
    time = time_us * US
    rail = waveform(time, [(0, 0), (10, PIN_RAIL), (250, PIN_RAIL)])
    shape = waveform(time, [(0, 0), (30, 0), (130, 1), (140, 1), (240, 0), (250, 0)])

    # Pins and their drivers
    pins, drivers = [], []
    spike = waveform(time, [(0, 0), (135, 0), (135.01, 48e-6), (135.11, 48e-6), (135.12, 0),
                            (250, 0)])
    early = waveform(time, [(0, 0), (20, 0), (20.05, 100e-6), (22, 100e-6), (22.05, 0), (250, 0)])
    for index, default in enumerate(PIN_DEFAULTS):
        sign = -1.0 if default else 1.0
        if index == ramp:
            pins.append(rail * (1 - shape if default else shape))
            drivers.append(sign * (2e-6 * shape + spike + early))
        else:
            pins.append(rail * default)
            drivers.append(np.full_like(time, sign * 30e-6))

    # Inputs with hysteresis behind pd, rng1 and rng0
    inputs = []
    for index in range(3):
        default = PIN_DEFAULTS[index] * PIN_RAIL
        if index != ramp:
            inputs.append(np.full_like(time, default))
            continue
        if default:
            first, second = 30 + 100 * (1 - 1.2 / PIN_RAIL), 140 + 100 * 2.0 / PIN_RAIL
        else:
            first, second = 30 + 100 * 2.0 / PIN_RAIL, 140 + 100 * (1 - 1.2 / PIN_RAIL)
        other = PIN_RAIL - default
        inputs.append(waveform(time, [(0, default), (first - 1, default), (first + 1, other),
                                      (second - 1, other), (second + 1, default),
                                      (250, default)]))

    # Outputs, with one excursion while bg is high and one while it is low
    factor = PIN_FACTORS.get(ramp, 1.1)
    code = waveform(time, [(0, 0), (95, 0), (95.05, 1), (205, 1), (205.05, 0), (250, 0)])
    outputs = [base * (1 + (factor - 1) * code) for base in BASES]
    outputs[2] = outputs[2] * waveform(time, [(0, 1), (99.95, 1), (100, 0.3), (100.45, 0.3),
                                              (100.5, 1), (250, 1)])
    outputs[1] = outputs[1] * waveform(time, [(0, 1), (109.95, 1), (110, 3), (110.95, 3),
                                              (111, 1), (250, 1)])
    if ramp == 0:
        high = [(0, 0), (9, 0), (9.05, 1), (95.3, 1), (95.35, 0), (215, 0), (215.05, 1), (250, 1)]
    else:
        high = [(0, 0), (9, 0), (9.05, 1), (109, 1), (109.05, 0), (112, 0), (112.05, 1), (250, 1)]
    bg = rail * waveform(time, high)

    # Rail current of 60 uA with 80 uA from 80 to 82 us, and 300 uA in the start-up
    rail_current = waveform(time, [(0, -60e-6), (5, -60e-6), (5.05, -300e-6), (8, -300e-6),
                                   (8.05, -60e-6), (79.95, -60e-6), (80, -80e-6), (82, -80e-6),
                                   (82.05, -60e-6), (250, -60e-6)])
    columns = [*outputs, bg, rail, rail_current, *drivers, *pins, *inputs]
    write_pairs(tmp_path / "pins.txt", time, *columns[:vectors])
    write_swing(tmp_path / "pins_swing.txt", 250.0)


def pins_figures(folder, ramp):
    return dict(load("pins").figures(folder, {"SIGNOFF_RAMP": str(ramp)}))


@pytest.mark.parametrize("ramp", [0, 1, 2])
def test_pins_with_hysteresis_known_answers(tmp_path, ramp):
    pins_record(tmp_path, ramp)
    values = pins_figures(tmp_path, ramp)
    # The spike adds 48 uA over 0.11 us to the 2 uA plateau, not its full height
    assert values["pull_ua"] == pytest.approx(2.0 + 48 * 0.11, rel=2e-3)
    assert values["edge_idd_ua"] == pytest.approx(80.0, rel=1e-4)
    assert values["edge_bg_us"] == pytest.approx(0.3 if ramp == 0 else 0.5, abs=1e-6)
    assert values["rising_v"] == pytest.approx(2.0, abs=1e-3)
    assert values["falling_v"] == pytest.approx(1.2, abs=1e-3)
    assert values["hysteresis_v"] == pytest.approx(0.8, abs=2e-3)
    assert values["swing_v"] == pytest.approx(0.12, abs=1e-9)


@pytest.mark.parametrize("ramp", [3, 4])
def test_pins_trim_ramp_has_no_thresholds(tmp_path, ramp):
    pins_record(tmp_path, ramp)
    values = pins_figures(tmp_path, ramp)
    assert set(values) == {"pull_ua", "edge_idd_ua", "edge_bg_us", "swing_v"}
    assert values["pull_ua"] == pytest.approx(2.0 + 48 * 0.11, rel=2e-3)
    assert values["edge_bg_us"] == pytest.approx(0.5, abs=1e-6)


def test_pins_accepts_a_ramp_written_as_a_float(tmp_path):
    pins_record(tmp_path, 2)
    values = pins_figures(tmp_path, "2.0")
    assert values["rising_v"] == pytest.approx(2.0, abs=1e-3)


@pytest.mark.parametrize("environment", [{}, {"SIGNOFF_RAMP": "x"}, {"SIGNOFF_RAMP": ""},
                                         {"SIGNOFF_RAMP": "8"}, {"SIGNOFF_RAMP": "-1"},
                                         {"SIGNOFF_RAMP": "1.5"}, {"SIGNOFF_RAMP": "nan"}])
def test_pins_rejects_a_bad_ramp(tmp_path, environment):
    with pytest.raises(MeasureError):
        load("pins").figures(tmp_path, environment)


def test_pins_rejects_a_missing_record_or_column(tmp_path):
    with pytest.raises(OSError):
        pins_figures(tmp_path, 1)
    pins_record(tmp_path, 1, vectors=25)
    with pytest.raises(MeasureError):
        pins_figures(tmp_path, 1)
    pins_record(tmp_path, 1)
    (tmp_path / "pins_swing.txt").unlink()
    with pytest.raises(OSError):
        pins_figures(tmp_path, 1)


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


# pd pulses

def pd_pulse_record(tmp_path, dipped=3, early=False):
    """Outputs dip to 0.8 after the 10 ns pulse with bg high, collapse to 0.3 after the 100 ns
    pulse with bg low, and one rises to 1.1 after the 200 ns pulse with bg high."""
    time = grid(150.0, 0.01)
    rail = waveform(time, [(0, 0), (10, 3.3), (150, 3.3)])
    high = waveform(time, [(0, 0), (9, 0), (9.01, 1), (109.5, 1), (109.51, 0), (113, 0),
                           (113.01, 1), (150, 1)])

    def excursion(start, stop, factor):
        return waveform(time, [(0, 1), (start - 0.01, 1), (start, factor), (stop, factor),
                               (stop + 0.01, 1), (150, 1)])

    # A dip before the first pulse is left out
    ramp = waveform(time, [(0, 0), (8, 1), (150, 1)]) * excursion(20, 20.5, 0.1)
    outputs = [base * ramp * excursion(110.2, 111.2, 0.3) for base in BASES]
    outputs[dipped] = outputs[dipped] * excursion(50.2, 50.7, 0.8)
    outputs[3 - dipped] = outputs[3 - dipped] * excursion(131, 131.5, 1.1)
    write_pairs(tmp_path / "pd_pulse.txt", time, *outputs, rail * high, rail)
    write_swing(tmp_path / "pd_pulse_swing.txt", 150.0, early=early)


@pytest.mark.parametrize("dipped", [0, 3])
def test_pd_pulse_known_answers(tmp_path, dipped):
    pd_pulse_record(tmp_path, dipped)
    values = dict(load("pd_pulse").figures(tmp_path))
    assert values["pulse_bg_level"] == pytest.approx(0.8, abs=1e-6)
    assert values["pulse_bg_over"] == pytest.approx(1.1, abs=1e-6)
    least = {width: values[f"pulse{width}_least"] for width in (5, 10, 20, 50, 100, 200)}
    assert least == pytest.approx({5: 1.0, 10: 0.8, 20: 1.0, 50: 1.0, 100: 0.3, 200: 1.0},
                                  abs=1e-6)
    assert values["swing_v"] == pytest.approx(0.12, abs=1e-9)


def test_pd_pulse_swing_leaves_out_the_rail_ramp(tmp_path):
    # Every other bench judges the swing once the rail has first reached its value
    pd_pulse_record(tmp_path, early=True)
    values = dict(load("pd_pulse").figures(tmp_path))
    assert values["swing_v"] == pytest.approx(0.12, abs=1e-9)


def test_pd_pulse_rejects_a_missing_record_or_column(tmp_path):
    with pytest.raises(OSError):
        load("pd_pulse").figures(tmp_path)
    time = grid(150.0, 0.1)
    write_pairs(tmp_path / "pd_pulse.txt", time, *[np.full_like(time, 5e-6)] * 5)
    write_swing(tmp_path / "pd_pulse_swing.txt", 150.0)
    with pytest.raises(MeasureError):
        load("pd_pulse").figures(tmp_path)


# Range changes

RANGE_CODES = (1, 0, 2, 0, 3, 1, 2, 3, 0, 1, 3, 2, 1)


def range_change_record(tmp_path, slow=None, excursions=(), low=None):
    """Outputs follow the range codes of benches/range_change.sp with a 0.1 us time constant.

    The slow output takes 0.5 us on the change from 00 to 11 at 38 us. Each excursion is an
    (output, start, stop) span in us where that output is zero, and bg is low over the span low.
    """
    time = grid(92.0, 0.01)
    since = time / US
    rail = waveform(time, [(0, 0), (10, 3.6), (92, 3.6)])
    outputs = []
    for index, scale in enumerate((1.0, 1.02, 0.98, 1.01)):
        value = np.full_like(time, 2.5 * (RANGE_CODES[0] + 1))
        for segment, (old, new) in enumerate(zip(RANGE_CODES, RANGE_CODES[1:])):
            start = 20 + 6 * segment
            old, new = 2.5 * (old + 1), 2.5 * (new + 1)
            tau = 0.5 if segment == 3 and index == slow else 0.1
            decay = np.exp(-np.clip(since - start, 0, None) / tau)
            value = np.where(since >= start, new + (old - new) * decay, value)
        outputs.append(value * scale * 1e-6)
    for index, start, stop in excursions:
        outputs[index] = outputs[index] * waveform(time, [(0, 1), (start - 0.01, 1), (start, 0),
                                                          (stop, 0), (stop + 0.01, 1), (92, 1)])
    high = [(0, 0), (9, 0), (9.01, 1), (92, 1)]
    if low:
        high = [(0, 0), (9, 0), (9.01, 1), (low[0], 1), (low[0] + 0.01, 0), (low[1], 0),
                (low[1] + 0.01, 1), (92, 1)]
    write_pairs(tmp_path / "range_change.txt", time, *outputs, rail * waveform(time, high), rail)
    write_swing(tmp_path / "range_change_swing.txt", 92.0)


@pytest.mark.parametrize("slow", [0, 3])
def test_range_change_settles_like_its_slowest_exponential(tmp_path, slow):
    # The slow change is from 2.5 to 10 uA, so 1% of the new value is 1/75 of the step
    range_change_record(tmp_path, slow)
    values = dict(load("range_change").figures(tmp_path))
    assert values["settle_us"] == pytest.approx(0.5 * np.log(75.0), rel=2e-3)
    assert values["edge_bg_us"] == 0.0
    assert values["swing_v"] == pytest.approx(0.12, abs=1e-9)


def test_range_change_counts_bg_high_outside_the_band(tmp_path):
    # out0 drops out for 0.3 us at 60 us with bg high, out1 for 1 us at 70 us with bg low
    range_change_record(tmp_path, excursions=((0, 60.0, 60.29), (1, 70.0, 70.99)),
                        low=(69.5, 72.0))
    values = dict(load("range_change").figures(tmp_path))
    assert values["edge_bg_us"] == pytest.approx(0.3, abs=1e-6)
    # out0 is back within 1% 4.3 us after the change at 56 us
    assert values["settle_us"] == pytest.approx(4.3, abs=2e-3)


def test_range_change_rejects_a_missing_record_or_column(tmp_path):
    with pytest.raises(OSError):
        load("range_change").figures(tmp_path)
    time = grid(92.0, 0.1)
    write_pairs(tmp_path / "range_change.txt", time, *[np.full_like(time, 5e-6)] * 7)
    write_swing(tmp_path / "range_change_swing.txt", 92.0)
    with pytest.raises(MeasureError):
        load("range_change").figures(tmp_path)


# Bias-good through range changes

def range_bg_record(tmp_path, excursions=(), pulses=(), stuck_low=None, stop=156.0):
    """Outputs follow the codes of benches/range_bg.sp with a 0.1 us time constant, 0.1 us after
    each fast change and 6 us after the start of each pair of ramps. bg falls 0.05 us after each
    fast change and 5.7 us into the ramps, and rises 3 us after each fast change and 9 us after
    the start of the ramps. Each excursion is (output, start, stop, factor), each pulse a (start,
    stop) span of bg high, and stuck_low a change after which bg stays low through the next."""
    module = load("range_bg")
    time = grid(stop, 0.01)
    since = time / US
    rail = waveform(time, [(0, 0), (10, 2.7), (stop, 2.7)])
    outputs = []
    for scale in (1.0, 1.02, 0.98, 1.01):
        value = np.full_like(time, 2.5 * (module.CHANGES[0][1] + 1))
        for start, old, new, ramp in module.CHANGES:
            moves = start + (6.0 if ramp else 0.1)
            old, new = 2.5 * (old + 1), 2.5 * (new + 1)
            decay = np.exp(-np.clip(since - moves, 0, None) / 0.1)
            value = np.where(since >= moves, new + (old - new) * decay, value)
        outputs.append(value * scale * 1e-6)
    for index, begin, end, factor in excursions:
        dip = [(0, 1), (begin - 0.01, 1), (begin, factor), (end, factor), (end + 0.01, 1), (stop, 1)]
        outputs[index] = outputs[index] * waveform(time, dip)
    high = np.where(since >= 9.0, 1.0, 0.0)
    for number, (start, _, _, ramp) in enumerate(module.CHANGES):
        falls, rises = (start + 5.7, start + 9.0) if ramp else (start + 0.05, start + 3.0)
        back = module.CHANGES[number + 1][0] + 0.05 if number == stuck_low else rises
        high = np.where((since >= falls) & (since < back), 0.0, high)
    for begin, end in pulses:
        high = np.where((since >= begin) & (since < end), 1.0, high)
    write_pairs(tmp_path / "range_bg.txt", time, *outputs, rail * high, rail)


def range_bg_figures(folder):
    figures = load("range_bg").figures(folder)
    return ({name: value for name, value in figures if "level" in name},
            [value for name, value in figures if name == "rises"],
            [value for name, value in figures if name == "ramp_rises"])


def test_range_bg_one_rise_each_change_with_the_outputs_in_band(tmp_path):
    range_bg_record(tmp_path)
    levels, rises, ramp_rises = range_bg_figures(tmp_path)
    assert levels["bg_level"] == pytest.approx(1.0, abs=1e-6)
    assert levels["ramp_bg_level"] == pytest.approx(1.0, abs=1e-6)
    assert rises == [1] * 12
    assert ramp_rises == [1, 1]


@pytest.mark.parametrize("dipped", [0, 3])
@pytest.mark.parametrize("fast, ramp", [(0.6, 0.45), (0.45, 0.6)])
def test_range_bg_counts_an_early_pulse_and_the_outputs_under_it(tmp_path, dipped, fast, ramp):
    # After 01 to 00 at 24 us the outputs have settled at their lesser value when bg pulses at
    # 25 us; on the ramps from 01 to 10 the outputs are at their lesser value when bg pulses at
    # 126 us, 0.3 us after the first pin crossed
    excursions = ((dipped, 24.9, 25.2, fast), (3 - dipped, 125.9, 126.2, ramp))
    range_bg_record(tmp_path, excursions, pulses=((25.0, 25.03), (126.0, 126.03)))
    levels, rises, ramp_rises = range_bg_figures(tmp_path)
    assert levels["bg_level"] == pytest.approx(fast, abs=1e-3)
    assert levels["ramp_bg_level"] == pytest.approx(ramp, abs=1e-3)
    assert rises == [2] + [1] * 11
    assert ramp_rises == [2, 1]


def test_range_bg_counts_a_change_without_a_rise(tmp_path):
    # bg stays low from the change at 64 us through the next, and rises once after that one
    range_bg_record(tmp_path, stuck_low=5)
    levels, rises, ramp_rises = range_bg_figures(tmp_path)
    assert rises == [1] * 5 + [0] + [1] * 6
    assert ramp_rises == [1, 1]
    assert levels["bg_level"] == pytest.approx(1.0, abs=1e-6)


def test_range_bg_rejects_a_missing_short_or_garbled_record(tmp_path):
    with pytest.raises(OSError):
        load("range_bg").figures(tmp_path)
    range_bg_record(tmp_path, stop=150.0)
    with pytest.raises(MeasureError, match="before"):
        load("range_bg").figures(tmp_path)
    time = grid(156.0, 0.1)
    write_pairs(tmp_path / "range_bg.txt", time, *[np.full_like(time, 5e-6)] * 5)
    with pytest.raises(MeasureError):
        load("range_bg").figures(tmp_path)
    write_pairs(tmp_path / "range_bg.txt", time, *[np.full_like(time, 5e-6)] * 4,
                np.full_like(time, np.nan), np.full_like(time, 2.7))
    with pytest.raises((MeasureError, ReadError)):
        load("range_bg").figures(tmp_path)


# Long power-down

def wake_long_record(tmp_path, slow=3, wakes=True, vectors=6):
    """Outputs run until pd rises at 30 us and ramp back over 4 us from the wake at 1030.005 us,
    the slow one over 8 us. bg comes back 6 us after the wake, while the slow output is at 0.75."""
    coarse = np.round(np.arange(2051) * 0.5, 6)
    fine = np.round(1025 + np.arange(7001) * 0.005, 6)
    time = np.union1d(coarse, fine) * US
    rail = waveform(time, [(0, 0), (10, 2.7), (1060, 2.7)])
    outputs = []
    for index, base in enumerate(BASES):
        rise = 8.0 if index == slow else 4.0
        outputs.append(base * waveform(time, [(0, 0), (8, 1), (30, 1), (30.1, 0), (1030.005, 0),
                                              (1030.005 + rise, 1), (1060, 1)]))
    over = 1 if slow == 3 else 2
    outputs[over] = outputs[over] * waveform(time, [(0, 1), (1044.995, 1), (1045, 1.05),
                                                    (1046, 1.05), (1046.005, 1), (1060, 1)])
    high = [(0, 0), (9, 0), (9.01, 1), (30.2, 1), (30.21, 0)]
    high += [(1036.0, 0), (1036.01, 1), (1060, 1)] if wakes else [(1060, 0)]
    columns = [*outputs, rail * waveform(time, high), rail]
    write_pairs(tmp_path / "wake_long.txt", time, *columns[:vectors])


@pytest.mark.parametrize("slow", [0, 3])
def test_wake_long_known_answers(tmp_path, slow):
    wake_long_record(tmp_path, slow)
    values = dict(load("wake_long").figures(tmp_path))
    assert values["t90_us"] == pytest.approx(7.2, abs=2e-3)
    assert values["tbg_us"] == pytest.approx(6.0, abs=2e-3)
    assert values["bg_level"] == pytest.approx(0.75, abs=2e-3)
    assert values["bg_over"] == pytest.approx(1.05, abs=1e-6)


def test_wake_long_bg_that_never_returns(tmp_path):
    wake_long_record(tmp_path, wakes=False)
    values = dict(load("wake_long").figures(tmp_path))
    assert values["t90_us"] == pytest.approx(7.2, abs=2e-3)
    assert values["tbg_us"] == pytest.approx(1060 - 1030.005)
    assert values["bg_level"] == 0.0


def test_wake_long_rejects_a_missing_record_or_column(tmp_path):
    with pytest.raises(OSError):
        load("wake_long").figures(tmp_path)
    wake_long_record(tmp_path, vectors=5)
    with pytest.raises(MeasureError):
        load("wake_long").figures(tmp_path)


# Whole box

def box_grid(cold_tilt=0.0, hot_tilt=0.0):
    """5 uA over the box but for a row at -40 C and one at 125 C that run linearly along the rail.

    The cold row moves by cold_tilt at 2.7 V and none at 5.5 V, the hot row none at 2.7 V and
    hot_tilt at 5.5 V.
    """
    box = load("box")
    share = (box.RAILS - 2.7) / 2.8
    grid = np.full((box.TEMPERATURES.size, box.RAILS.size), 5.0)
    grid[0] += cold_tilt * (1 - share)
    grid[-1] += hot_tilt * share
    return grid


def box_outputs(order):
    # Hot output: 6% at 125 C and 5.5 V. Cold output: -8% at -40 C and 2.7 V
    named = {"hot": box_grid(hot_tilt=0.3), "cold": box_grid(cold_tilt=-0.4), "flat": box_grid()}
    return [named[name] for name in order]


def test_box_figures_of_one_hot_output():
    box = load("box")
    values = dict(box.figures(box.TEMPERATURES, box.RAILS, box_outputs(["hot", "flat", "flat", "flat"])))
    assert values["error_pct"] == pytest.approx(6.0, rel=1e-9)
    assert values["spread_cold_pct"] == pytest.approx(0.0, abs=1e-12)
    assert values["spread_hot_pct"] == pytest.approx(0.3 / 5.15 * 100, rel=1e-9)
    assert values["drift_low_ppm"] == pytest.approx(0.0, abs=1e-12)
    assert values["drift_high_ppm"] == pytest.approx(0.3 / ((11 * 5.0 + 5.3) / 12 * 165) * 1e6, rel=1e-9)


@pytest.mark.parametrize("order", [
    ["hot", "cold", "flat", "flat"],
    ["cold", "flat", "flat", "hot"],
    ["flat", "flat", "hot", "cold"],
])
def test_box_figures_take_the_worst_output_in_any_order(order, capsys):
    box = load("box")
    values = dict(box.figures(box.TEMPERATURES, box.RAILS, box_outputs(order)))
    assert values["error_pct"] == pytest.approx(8.0, rel=1e-9)
    assert values["spread_cold_pct"] == pytest.approx(0.4 / 4.8 * 100, rel=1e-9)
    assert values["spread_hot_pct"] == pytest.approx(0.3 / 5.15 * 100, rel=1e-9)
    assert values["drift_low_ppm"] == pytest.approx(0.4 / ((11 * 5.0 + 4.6) / 12 * 165) * 1e6, rel=1e-9)
    assert values["drift_high_ppm"] == pytest.approx(0.3 / ((11 * 5.0 + 5.3) / 12 * 165) * 1e6, rel=1e-9)

    # The worst point is named on stderr
    cold = f"out{order.index('cold')}"
    assert f"worst error -8.000% from 5.00 uA: {cold} at 2.70 V and -40 C" in capsys.readouterr().err


def test_box_figures_reject_a_missing_output_or_temperature():
    box = load("box")
    with pytest.raises(MeasureError):
        box.figures(box.TEMPERATURES, box.RAILS, box_outputs(["hot", "flat", "flat"]))
    short = [grid[:-1] for grid in box_outputs(["hot", "flat", "flat", "flat"])]
    with pytest.raises(MeasureError):
        box.figures(box.TEMPERATURES[:-1], box.RAILS, short)


def box_records(folder, temps):
    """One supply record a temperature, output k at (k + 1) x 5 uA plus 1 nA per degree."""
    hold = 20
    stop = load("supply").STOP_US
    time = np.linspace(0, stop, 1001)
    rail = np.interp(time, [0, hold, stop - hold, stop], [2.7, 2.7, 5.5, 5.5])
    for temp in temps:
        path = load("box").record(folder, temp)
        path.parent.mkdir(parents=True, exist_ok=True)
        columns = [np.full_like(rail, (index + 1) * 5.0 + temp * 1e-3) for index in range(4)]
        np.savetxt(path, np.column_stack([time * 1e-6, rail] + columns),
                   header="time rail out0_ua out1_ua out2_ua out3_ua", comments="")


def test_box_reads_every_temperature(tmp_path):
    box = load("box")
    box_records(tmp_path, box.TEMPERATURES)
    grids = box.read_grids(tmp_path)
    assert len(grids) == 4
    assert grids[0].shape == (12, 57)
    assert grids[2][:, 0] == pytest.approx(15.0 + box.TEMPERATURES * 1e-3, rel=1e-12)
    assert grids[3][-1] == pytest.approx(np.full(57, 20.125), rel=1e-12)


def test_box_rejects_a_missing_or_garbled_record(tmp_path):
    box = load("box")
    box_records(tmp_path, box.TEMPERATURES[:-1])
    with pytest.raises(OSError):
        box.read_grids(tmp_path)
    box_records(tmp_path, box.TEMPERATURES)
    path = box.record(tmp_path, 125)
    lines = path.read_text().splitlines()
    lines[500] = lines[500].rsplit(" ", 1)[0] + " twenty"
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(ReadError):
        box.read_grids(tmp_path)


# Settled values

def test_settled_takes_the_mean_of_the_window_before_its_end_for_each_output():
    time = grid(10.0, 0.01)
    ramp = time / US
    step = np.where(time >= 6.2 * US, 2.0, 1.0)
    assert post.settled(time, [ramp, step], 6.0) == pytest.approx([5.5, 1.0], abs=1e-6)
    assert post.settled(time, [step, ramp], 10.0, 2.0) == pytest.approx([2.0, 9.0], abs=1e-6)


@pytest.mark.parametrize("stop, window", [(0.5, 1.0), (10.5, 1.0), (5.0, 0.0)])
def test_settled_rejects_a_window_off_the_record(stop, window):
    time = grid(10.0, 0.01)
    with pytest.raises(MeasureError):
        post.settled(time, [time], stop, window_us=window)
