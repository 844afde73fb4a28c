"""Measurement tests."""

import math

import numpy as np
import pytest

from toprailbias.measure import (
    MeasureError, along_rail, box_drift_ppm, deviation_pct, first_rise, grid_index,
    least_share_while_high, settle_time, spread_pct, sweep_span, t90, window_mean, worst,
    escape_time)

NAN = float("nan")


# Settling

def test_settle_time_ramp():
    time = np.linspace(0.0, 10.0, 11)
    assert settle_time(time, time, 3.5) == pytest.approx(3.5, abs=1e-12)


def test_settle_time_last_rise():
    # The first rise at 0.5 does not hold, the second at 2.5 does
    time = np.arange(6.0)
    signal = np.array([0.0, 2.0, 0.5, 1.5, 2.0, 2.0])
    assert settle_time(time, signal, 1.0) == pytest.approx(2.5, abs=1e-12)


def test_settle_time_high_from_start():
    time = np.array([1.0, 2.0, 3.0])
    assert settle_time(time, [2.0, 3.0, 2.0], 2.0) == 1.0


def test_settle_time_never_reaches():
    with pytest.raises(MeasureError, match="never reaches"):
        settle_time([0.0, 1.0, 2.0], [0.0, 0.5, 0.9], 1.0)


@pytest.mark.parametrize("signal", [[0.0, 2.0, 2.0, 0.5], [2.0, 1.5, 0.0, 0.0]])
def test_settle_time_falls_at_end(signal):
    with pytest.raises(MeasureError, match="never settles"):
        settle_time([0.0, 1.0, 2.0, 3.0], signal, 1.0)


def exponential(final=5e-6, tau=1e-6):
    time = np.linspace(0.0, 20e-6, 2001)
    return time, final * (1.0 - np.exp(-time / tau))


def test_t90_exponential():
    time, signal = exponential()
    assert t90(time, signal, 5e-6) == pytest.approx(1e-6 * math.log(10.0), rel=1e-3)


def test_t90_fraction():
    time, signal = exponential()
    assert t90(time, signal, 5e-6, fraction=0.5) == pytest.approx(1e-6 * math.log(2.0), rel=1e-3)


def test_t90_final_from_separate_run():
    # An output that settles at half its normal value never reaches 90 %
    time, signal = exponential(final=2.5e-6)
    with pytest.raises(MeasureError):
        t90(time, signal, 5e-6)


@pytest.mark.parametrize("level", [0.0, 1e-9])
def test_t90_stuck_output(level):
    time = np.linspace(0.0, 20e-6, 201)
    with pytest.raises(MeasureError):
        t90(time, np.full_like(time, level), 5e-6)


def test_t90_sign_error():
    time, signal = exponential()
    with pytest.raises(MeasureError):
        t90(time, -signal, 5e-6)


@pytest.mark.parametrize("final", [0.0, -5e-6, NAN, math.inf, None, "high"])
def test_t90_bad_final(final):
    time, signal = exponential()
    with pytest.raises(MeasureError):
        t90(time, signal, final)


@pytest.mark.parametrize("fraction", [0.0, -0.9, 1.5, NAN])
def test_t90_bad_fraction(fraction):
    time, signal = exponential()
    with pytest.raises(MeasureError):
        t90(time, signal, 5e-6, fraction=fraction)


# First rise

def test_first_rise_skips_falling_edge():
    # Starts high, falls at 0..1, rises at 2..3 and again at 5..6
    time = np.arange(7.0)
    signal = np.array([2.0, 0.0, 0.0, 1.0, 2.0, 0.0, 2.0])
    assert first_rise(time, signal, 0.5) == pytest.approx(2.5, abs=1e-12)


def test_first_rise_interpolates():
    time = np.array([0.0, 1e-6, 3e-6, 4e-6])
    signal = np.array([0.0, 0.0, 1.8, 1.8])
    assert first_rise(time, signal, 0.9) == pytest.approx(2e-6, rel=1e-9)


@pytest.mark.parametrize("signal", [
    [2.0, 2.0, 2.0, 2.0],
    [2.0, 1.0, 0.0, 0.0],
    [0.0, 0.2, 0.4, 0.4],
])
def test_first_rise_missing(signal):
    with pytest.raises(MeasureError, match="never rises"):
        first_rise([0.0, 1.0, 2.0, 3.0], signal, 0.5)


# Least share while bias-good is high

TIME = np.arange(11.0)
BG = np.array([0.0, 0.0, 0.0, 0.0, 1.8, 1.8, 1.8, 0.0, 0.0, 1.8, 1.8])
# Share 0.6 at the interpolated edge (t = 3.5), 0.4 before it
RAMP = np.array([0.0, 0.0, 0.0, 2.0, 4.0, 5.0, 5.0, 5.0, 5.0, 5.0, 5.0])
# Share 0.85 at the edge, 0 while bg is low again
GLITCH = np.array([0.0, 0.0, 0.0, 4.0, 4.5, 5.0, 5.0, 0.0, 0.0, 5.0, 5.0])
# Share 0.5 at t = 5 while bg is high
DIP = np.array([0.0, 0.0, 0.0, 4.0, 5.0, 2.5, 5.0, 5.0, 5.0, 5.0, 5.0])


@pytest.mark.parametrize("outputs, expected", [
    ([RAMP, GLITCH], 0.6),
    ([GLITCH, RAMP], 0.6),
    ([RAMP, DIP], 0.5),
    ([DIP, RAMP], 0.5),
    ([GLITCH], 0.85),
])
def test_least_share(outputs, expected):
    finals = [5.0] * len(outputs)
    assert least_share_while_high(TIME, outputs, finals, BG, 0.9) == pytest.approx(expected, abs=1e-12)


def test_least_share_own_final():
    # Same waveform, but the second output's final value is twice as large
    share = least_share_while_high(TIME, [RAMP, RAMP * 2.0], [5.0, 20.0], BG, 0.9)
    assert share == pytest.approx(0.3, abs=1e-12)


@pytest.mark.parametrize("bg", [np.zeros(11), np.full(11, 1.8), np.where(TIME < 5.0, 1.8, 0.0)])
def test_least_share_bg_never_rises(bg):
    with pytest.raises(MeasureError):
        least_share_while_high(TIME, [RAMP], [5.0], bg, 0.9)


@pytest.mark.parametrize("outputs, finals", [
    ([RAMP, RAMP], [5.0]),
    ([], []),
    (None, [5.0]),
    ([RAMP], None),
    ([RAMP], [0.0]),
    ([RAMP], [NAN]),
    ([RAMP[:-1]], [5.0]),
    ([np.where(TIME == 6.0, NAN, RAMP)], [5.0]),
    ([None], [5.0]),
])
def test_least_share_bad_outputs(outputs, finals):
    with pytest.raises(MeasureError):
        least_share_while_high(TIME, outputs, finals, BG, 0.9)


# Drift and spread

TEMPS = [-40.0, 27.0, 125.0]


@pytest.mark.parametrize("temps, values", [
    (TEMPS, [5.0, 5.01, 5.03]),
    (TEMPS, [5.03, 5.01, 5.0]),
    (TEMPS, [5.01, 5.03, 5.0]),
    ([125.0, -40.0, 27.0], [5.0, 5.03, 5.01]),
])
def test_box_drift(temps, values):
    expected = 0.03 / (np.mean(values) * 165.0) * 1e6
    assert box_drift_ppm(temps, values) == pytest.approx(expected, rel=1e-9)
    assert box_drift_ppm(temps, values, nominal=5.0) == pytest.approx(36.363636, rel=1e-6)


@pytest.mark.parametrize("temps, values, nominal", [
    ([27.0, 27.0], [5.0, 5.1], None),
    (TEMPS, [5.0, 5.1], None),
    ([], [], None),
    (None, [5.0], None),
    (TEMPS, [5.0, NAN, 5.1], None),
    (TEMPS, [5.0, 5.01, 5.03], 0.0),
    (TEMPS, [5.0, 5.01, 5.03], -5.0),
    (TEMPS, [-5.0, -5.01, -5.03], None),
])
def test_box_drift_bad_input(temps, values, nominal):
    with pytest.raises(MeasureError):
        box_drift_ppm(temps, values, nominal)


@pytest.mark.parametrize("values", [[4.9, 5.1, 5.0], [5.1, 4.9, 5.0], [5.0, 5.1, 4.9]])
def test_spread(values):
    assert spread_pct(values) == pytest.approx(4.0, rel=1e-9)


@pytest.mark.parametrize("values", [[], None, [5.0, NAN], [-1.0, -2.0], [0.0, 0.0], ["a"]])
def test_spread_bad_input(values):
    with pytest.raises(MeasureError):
        spread_pct(values)


# Box grid

BOX_TEMPS = [-40.0, 27.0, 125.0]
BOX_RAILS = [2.7, 4.1, 5.5]


def test_grid_index_finds_the_point():
    assert grid_index(BOX_TEMPS, 125) == 2
    assert grid_index(np.round(np.arange(2.7, 5.5001, 0.05), 6), 5.5) == 56


@pytest.mark.parametrize("scale, value", [
    (BOX_TEMPS, 110.0),
    ([-40.0, 125.0, 125.0], 125.0),
    (None, 27.0),
    ([-40.0, NAN], -40.0),
    (BOX_TEMPS, "hot"),
])
def test_grid_index_rejects_a_missing_or_garbled_point(scale, value):
    with pytest.raises(MeasureError):
        grid_index(scale, value)


def test_deviation_known_answer():
    currents = np.full((3, 3), 5.0)
    currents[2, 1] = 5.3
    assert deviation_pct(BOX_TEMPS, BOX_RAILS, currents, 5.0) == pytest.approx((6.0, 125.0, 4.1))


@pytest.mark.parametrize("low_first", [True, False])
def test_deviation_takes_the_larger_magnitude_in_either_order(low_first):
    # A 7% fall at one corner of the box against a 5% rise at the other
    currents = np.full((3, 3), 5.0)
    low, high = ((0, 0), (2, 2)) if low_first else ((2, 2), (0, 0))
    currents[low], currents[high] = 4.65, 5.25
    deviation, temp, rail = deviation_pct(BOX_TEMPS, BOX_RAILS, currents, 5.0)
    assert deviation == pytest.approx(-7.0)
    assert (temp, rail) == (BOX_TEMPS[low[0]], BOX_RAILS[low[1]])


def test_deviation_tie_keeps_the_first_point():
    currents = np.full((3, 3), 5.0)
    currents[0, 2], currents[1, 0] = 5.5, 4.5
    assert deviation_pct(BOX_TEMPS, BOX_RAILS, currents, 5.0) == pytest.approx((10.0, -40.0, 5.5))


@pytest.mark.parametrize("currents, nominal", [
    (np.full((3, 2), 5.0), 5.0),
    (np.full((2, 3), 5.0), 5.0),
    ([[5.0, 5.0, 5.0], [5.0, NAN, 5.0], [5.0, 5.0, 5.0]], 5.0),
    ([["5.0", "five", "5.0"]] * 3, 5.0),
    (None, 5.0),
    (np.full((3, 3), 5.0), 0.0),
    (np.full((3, 3), 5.0), None),
])
def test_deviation_rejects_a_missing_or_garbled_grid(currents, nominal):
    with pytest.raises(MeasureError):
        deviation_pct(BOX_TEMPS, BOX_RAILS, currents, nominal)


# Worst figure

@pytest.mark.parametrize("figures, expected", [
    ([2.0, -3.0], -3.0),
    ([-3.0, 2.0], -3.0),
    ([1.0, 4.0, -3.0], 4.0),
    ([3.0, -3.0], 3.0),
    ([-3.0, 3.0], -3.0),
])
def test_worst(figures, expected):
    assert worst(figures) == expected


def test_worst_key():
    assert worst([4.7, 5.3, 5.1], key=lambda value: abs(value - 5.0)) == 4.7
    assert worst([5.3, 4.7, 5.1], key=lambda value: abs(value - 5.0)) == 5.3


@pytest.mark.parametrize("figures", [[], None, [1.0, NAN]])
def test_worst_bad_input(figures):
    with pytest.raises(MeasureError):
        worst(figures)


# Bad waveforms for every time-based measurement

GOOD_TIME = [0.0, 1.0, 2.0, 3.0]
GOOD_SIGNAL = [0.0, 1.0, 2.0, 2.0]
BAD_WAVEFORMS = [
    pytest.param(None, GOOD_SIGNAL, id="time-none"),
    pytest.param(GOOD_TIME, None, id="signal-none"),
    pytest.param([], [], id="empty"),
    pytest.param(GOOD_TIME, [0.0, 1.0, 2.0], id="length"),
    pytest.param(GOOD_TIME, [0.0, NAN, 2.0, 2.0], id="nan-signal"),
    pytest.param([0.0, NAN, 2.0, 3.0], GOOD_SIGNAL, id="nan-time"),
    pytest.param([0.0, 2.0, 1.0, 3.0], GOOD_SIGNAL, id="time-order"),
    pytest.param(GOOD_TIME, ["0", "x", "2", "2"], id="text"),
    pytest.param(np.zeros((2, 2)), np.zeros((2, 2)), id="two-dimensional"),
]
MEASUREMENTS = [
    pytest.param(lambda time, signal: settle_time(time, signal, 1.5), id="settle_time"),
    pytest.param(lambda time, signal: t90(time, signal, 2.0), id="t90"),
    pytest.param(lambda time, signal: first_rise(time, signal, 1.5), id="first_rise"),
    pytest.param(lambda time, signal: least_share_while_high(
        time, [GOOD_SIGNAL], [2.0], signal, 1.5), id="least_share_bg"),
    pytest.param(lambda time, signal: least_share_while_high(
        time, [signal], [2.0], GOOD_SIGNAL, 1.5),
        id="least_share_output"),
]


@pytest.mark.parametrize("measurement", MEASUREMENTS)
@pytest.mark.parametrize("time, signal", BAD_WAVEFORMS)
def test_bad_waveform(measurement, time, signal):
    with pytest.raises(MeasureError):
        measurement(time, signal)


@pytest.mark.parametrize("measurement", MEASUREMENTS)
def test_good_waveform(measurement):
    # The same call on good data must pass, or the bad-input cases prove nothing
    assert math.isfinite(measurement(GOOD_TIME, GOOD_SIGNAL))


# Window mean

def test_window_mean_of_a_step_weights_by_time():
    time = np.array([0.0, 1.0, 1.5, 4.0])
    signal = np.array([0.0, 2.0, 2.0, 2.0])
    assert window_mean(time, signal, 1.0) == pytest.approx(2.0)
    assert window_mean(time, signal, 0.0) == pytest.approx((1.0 + 2.0 * 3.0) / 4.0)


def test_window_mean_on_uneven_steps_is_not_a_sample_mean():
    time = np.array([0.0, 0.1, 0.2, 10.0])
    signal = np.array([10.0, 10.0, 1.0, 1.0])
    assert window_mean(time, signal, 0.0) == pytest.approx((1.0 + 0.55 + 9.8) / 10.0)


def test_window_mean_rejects_a_window_past_the_record():
    with pytest.raises(MeasureError):
        window_mean(np.array([0.0, 1.0]), np.array([1.0, 1.0]), 2.0)
    with pytest.raises(MeasureError):
        window_mean(np.array([0.0, 1.0]), np.array([1.0, np.nan]), 0.5)


# Escape from a forced state

def test_escape_time_of_a_ramp():
    time = np.linspace(0.0, 10e-6, 1001)
    signal = np.clip(time / 4e-6, 0, 1) * 5e-6
    assert escape_time(time, signal, 5e-6, 999e-6) == pytest.approx(3.6e-6, rel=1e-3)


def test_escape_time_of_a_stuck_output_is_never():
    time = np.linspace(0.0, 40e-6, 401)
    stuck = np.full_like(time, 1e-9)
    assert escape_time(time, stuck, 5e-6, 999e-6) == 999e-6


def test_escape_time_of_an_output_that_falls_back_is_never():
    time = np.linspace(0.0, 40e-6, 401)
    pulse = np.where((time > 5e-6) & (time < 10e-6), 5e-6, 0.0)
    assert escape_time(time, pulse, 5e-6, 999e-6) == 999e-6


def test_escape_time_rejects_garbled_input():
    time = np.linspace(0.0, 1.0, 5)
    with pytest.raises(MeasureError):
        escape_time(time, [0, 1, NAN, 1, 1], 1.0, 99.0)
    with pytest.raises(MeasureError):
        escape_time(time, np.ones(5), 0.0, 99.0)


# Sweep span

def test_sweep_span_keeps_the_points_inside():
    scale = np.array([2.6, 2.7, 4.0, 5.5, 5.6])
    assert sweep_span(scale, 2.7, 5.5).tolist() == [False, True, True, True, False]
    assert sweep_span(scale[::-1], 2.7, 5.5).tolist() == [False, True, True, True, False]


@pytest.mark.parametrize("scale", [[2.8, 4.0, 5.5], [2.7, 4.0, 5.4]])
def test_sweep_span_rejects_a_sweep_short_at_either_end(scale):
    with pytest.raises(MeasureError):
        sweep_span(np.array(scale), 2.7, 5.5)


def test_sweep_span_rejects_garbled_input():
    with pytest.raises(MeasureError):
        sweep_span(np.array([2.7, np.nan, 5.5]), 2.7, 5.5)


# Rail ramps

def rail_ramp():
    """Rail held at 2.7 V while the signal settles, ramped to 5.5 V, then held again."""
    time = np.arange(0.0, 321.0)
    rail = np.interp(time, [0.0, 20.0, 300.0, 320.0], [2.7, 2.7, 5.5, 5.5])
    signal = 2 * rail + 1
    signal[time < 20] *= 1 - np.exp(-time[time < 20])
    return rail, signal


def test_along_rail_reads_the_ramp_at_its_points():
    rail, signal = rail_ramp()
    points = np.array([2.7, 3.05, 4.1, 5.5])
    assert along_rail(rail, signal, points) == pytest.approx(2 * points + 1, rel=1e-8)


def test_along_rail_takes_the_settled_end_of_a_hold():
    rail, signal = rail_ramp()
    signal[rail >= 5.5] = 20.0
    values = along_rail(rail, signal, [2.7, 5.5])
    assert values[0] == pytest.approx(6.4, rel=1e-8)
    assert values[1] == 20.0


def test_along_rail_rejects_a_falling_rail():
    rail, signal = rail_ramp()
    with pytest.raises(MeasureError, match="falls"):
        along_rail(rail[::-1], signal[::-1], [2.7, 5.5])


@pytest.mark.parametrize("points", [[2.6, 4.0], [4.0, 5.6]])
def test_along_rail_rejects_points_off_the_ramp(points):
    rail, signal = rail_ramp()
    with pytest.raises(MeasureError, match="covers"):
        along_rail(rail, signal, points)


def test_along_rail_rejects_garbled_input():
    rail, signal = rail_ramp()
    with pytest.raises(MeasureError):
        along_rail(rail, signal[:-1], [3.0])
    with pytest.raises(MeasureError):
        along_rail(rail, np.where(rail > 4, NAN, signal), [3.0])
    with pytest.raises(MeasureError):
        along_rail(None, signal, [3.0])
    with pytest.raises(MeasureError):
        along_rail(rail, signal, [])


# Transient windows

from toprailbias.measure import (  # noqa: E402
    crossing_after, settle_after, shares_while_high, time_low_while_valid)


def pulse_record():
    """bg high from 2 to 6 s; out0 dips to 0.5 at 3 s, out1 peaks at 1.3 at 5 s."""
    time = np.arange(0.0, 10.5, 0.5)
    bg = np.where((time >= 2) & (time <= 6), 3.0, 0.0)
    out0 = np.full(time.size, 2.0)
    out0[time == 3] = 1.0
    out1 = np.full(time.size, 4.0)
    out1[time == 5] = 5.2
    return time, [out0, out1], [2.0, 4.0], bg


def test_shares_while_high_known():
    time, outputs, finals, bg = pulse_record()
    least, greatest = shares_while_high(time, outputs, finals, bg, 1.5, 0.0)
    assert least == pytest.approx(0.5)
    assert greatest == pytest.approx(1.3)


def test_shares_while_high_either_order():
    time, outputs, finals, bg = pulse_record()
    swapped = shares_while_high(time, outputs[::-1], finals[::-1], bg, 1.5, 0.0)
    assert swapped == pytest.approx((0.5, 1.3))


def test_shares_while_high_window_and_low_bg():
    time, outputs, finals, bg = pulse_record()
    assert shares_while_high(time, outputs, finals, bg, 1.5, 3.5, 10.0) == pytest.approx((1.0, 1.3))
    assert shares_while_high(time, outputs, finals, bg, 1.5, 7.0, 10.0) == (None, None)


@pytest.mark.parametrize("finals", [[2.0], [2.0, 0.0], [2.0, NAN]])
def test_shares_while_high_bad_finals(finals):
    time, outputs, _, bg = pulse_record()
    with pytest.raises(MeasureError):
        shares_while_high(time, outputs, finals, bg, 1.5, 0.0)


def test_shares_while_high_window_outside_record():
    time, outputs, finals, bg = pulse_record()
    with pytest.raises(MeasureError):
        shares_while_high(time, outputs, finals, bg, 1.5, 5.0, 20.0)


def test_crossing_after_rise_and_fall():
    time = np.linspace(0.0, 10.0, 11)
    signal = np.array([0, 0, 4, 4, 4, 0, 0, 4, 4, 4, 4], dtype=float)
    assert crossing_after(time, signal, 2.0, 0.0) == pytest.approx(1.5)
    assert crossing_after(time, signal, 2.0, 3.0, falling=True) == pytest.approx(4.5)
    assert crossing_after(time, signal, 2.0, 5.0) == pytest.approx(6.5)
    assert crossing_after(time, signal, 2.0, 8.0) == pytest.approx(8.0)
    assert crossing_after(time, signal, 2.0, 8.0, falling=True) is None


def test_crossing_after_past_the_record():
    with pytest.raises(MeasureError):
        crossing_after([0.0, 1.0, 2.0], [0.0, 1.0, 2.0], 1.0, 5.0)


def test_settle_after_exponential():
    time, signal = exponential()
    delayed = np.concatenate((np.zeros(500), signal[:-500]))
    start = time[500]
    assert settle_after(time, delayed, 4.5e-6, start, time[-1]) == pytest.approx(
        1e-6 * math.log(10.0), rel=1e-3)


def test_settle_after_never_or_at_once():
    time = np.linspace(0.0, 4.0, 5)
    assert settle_after(time, [0, 0, 0, 0, 0.5], 1.0, 0.0, 4.0) is None
    assert settle_after(time, [2, 2, 2, 2, 2], 1.0, 1.0, 4.0) == 0.0


def test_time_low_while_valid_known():
    time = np.arange(0.0, 11.0, 1.0)
    bg = np.array([0, 0, 0, 3, 3, 0, 0, 3, 3, 3, 3], dtype=float)
    out = np.array([0.0, 0.5, 1.0, 1.0, 1.0, 1.05, 1.5, 1.0, 1.0, 1.0, 1.0])
    # Valid and low at 2 and 5 only; 0, 1 and 6 are out of the band
    assert time_low_while_valid(time, [out], [1.0], bg, 1.5, 0.1, 0.0) == pytest.approx(2.0)
    assert time_low_while_valid(time, [out], [1.0], bg, 1.5, 0.1, 3.0) == pytest.approx(1.0)


def test_time_low_while_valid_needs_every_output():
    time = np.arange(0.0, 5.0, 1.0)
    bg = np.zeros(5)
    good, bad = np.ones(5), np.array([1.0, 1.0, 0.5, 1.0, 1.0])
    assert time_low_while_valid(time, [good, bad], [1.0, 1.0], bg, 1.5, 0.1, 0.0) == pytest.approx(3.0)
    assert time_low_while_valid(time, [bad, good], [1.0, 1.0], bg, 1.5, 0.1, 0.0) == pytest.approx(3.0)


@pytest.mark.parametrize("band", [0.0, 1.0, NAN])
def test_time_low_while_valid_bad_band(band):
    time = np.arange(0.0, 5.0, 1.0)
    with pytest.raises(MeasureError):
        time_low_while_valid(time, [np.ones(5)], [1.0], np.zeros(5), 1.5, band, 0.0)


# Window peak

from toprailbias.measure import (  # noqa: E402
    settle_band, thresholds, time_high_outside, window_peak)

US = 1e-6


def pulses(*shapes, stop=6.0):
    """Square pulses of (start, width, height) in us on zero, with 0.1 ns edges."""
    points = [(0.0, 0.0)]
    for start, width, height in shapes:
        points += [(start, 0.0), (start + 1e-4, height), (start + width, height),
                   (start + width + 1e-4, 0.0)]
    points.append((stop, 0.0))
    time, signal = zip(*points)
    return np.array(time) * US, np.array(signal)


@pytest.mark.parametrize("width, expected", [(0.5, 5.0), (0.25, 2.5), (2.0, 10.0)])
def test_window_peak_of_a_square_pulse(width, expected):
    time, signal = pulses((2.0, width, 10.0))
    assert window_peak(time, signal, 1 * US) == pytest.approx(expected, rel=1e-3)


def test_window_peak_takes_the_greater_pulse_in_either_order():
    # A 4 high pulse 1.5 us wide beats a 6 high pulse 0.5 us wide
    time, signal = pulses((1.0, 1.5, 4.0), (4.0, 0.5, 6.0), stop=6.0)
    assert window_peak(time, signal, 1 * US) == pytest.approx(4.0, rel=1e-3)
    time, signal = pulses((1.0, 0.5, 6.0), (3.0, 1.5, 4.0), stop=6.0)
    assert window_peak(time, signal, 1 * US) == pytest.approx(4.0, rel=1e-3)


def test_window_peak_counts_a_spike_by_its_share_of_the_window():
    # A 0.1 us spike 50 above a baseline of 1 adds 5 to the 1 us mean
    time = np.array([0.0, 1.0, 1.0001, 1.1, 1.1001, 3.0]) * US
    signal = np.array([1.0, 1.0, 51.0, 51.0, 1.0, 1.0])
    assert window_peak(time, signal, 1 * US) == pytest.approx(6.0, rel=1e-2)


def test_window_peak_of_a_record_exactly_one_window_long():
    time = np.linspace(0.0, 1.0, 11) * US
    assert window_peak(time, np.full(11, 3.0), 1 * US) == pytest.approx(3.0)


@pytest.mark.parametrize("centre", [0.5, 0.505, 0.5033])
def test_window_peak_counts_a_spike_shorter_than_its_grid_by_its_charge(centre):
    # A 1 ns triangle of 1 mA holds 0.5 pC, so its 1 us mean is 0.5 uA wherever it lies
    time = np.array([0.0, centre - 5e-4, centre, centre + 5e-4, 2.0]) * US
    signal = np.array([0.0, 0.0, 1e-3, 0.0, 0.0])
    assert window_peak(time, signal, 1 * US) == pytest.approx(0.5e-6, rel=0.05)


@pytest.mark.parametrize("time, signal, window", [
    pytest.param([], [], 1.0, id="empty"),
    pytest.param([0.0, 1.0, 2.0], [1.0, 1.0], 1.0, id="length"),
    pytest.param([0.0, 1.0, 2.0], [1.0, NAN, 1.0], 1.0, id="nan"),
    pytest.param([0.0, 2.0, 1.0], [1.0, 1.0, 1.0], 1.0, id="time-order"),
    pytest.param([0.0, 1.0, 2.0], [1.0, 1.0, 1.0], 2.5, id="longer-than-record"),
    pytest.param([0.0, 1.0, 2.0], [1.0, 1.0, 1.0], 0.0, id="zero-window"),
    pytest.param([0.0, 1.0, 2.0], [1.0, 1.0, 1.0], -1.0, id="negative-window"),
    pytest.param([0.0, 1.0, 2.0], [1.0, 1.0, 1.0], NAN, id="nan-window"),
    pytest.param([0.0, 1.0, 2.0], [1.0, 1.0, 1.0], None, id="no-window"),
])
def test_window_peak_bad_input(time, signal, window):
    with pytest.raises(MeasureError):
        window_peak(time, signal, window)


# Pin thresholds

def hysteretic(down_first):
    """A 3.3 V pin ramped over 100 us and back, and an output that switches at 2.0 V up and 1.2 V down."""
    time = np.linspace(0.0, 200.0, 20001)
    ramp = np.where(time <= 100.0, time / 100.0, 2.0 - time / 100.0)
    pin = 3.3 * (1.0 - ramp if down_first else ramp)
    if down_first:
        falls, rises = 100.0 * (1.0 - 1.2 / 3.3), 100.0 + 100.0 * 2.0 / 3.3
        points = [(0.0, 3.3), (falls - 0.05, 3.3), (falls + 0.05, 0.0), (rises - 0.05, 0.0),
                  (rises + 0.05, 3.3), (200.0, 3.3)]
    else:
        rises, falls = 100.0 * 2.0 / 3.3, 100.0 + 100.0 * (1.0 - 1.2 / 3.3)
        points = [(0.0, 0.0), (rises - 0.05, 0.0), (rises + 0.05, 3.3), (falls - 0.05, 3.3),
                  (falls + 0.05, 0.0), (200.0, 0.0)]
    xs, ys = zip(*points)
    return time * US, pin, np.interp(time, xs, ys)


@pytest.mark.parametrize("down_first", [False, True])
def test_thresholds_in_either_time_order(down_first):
    time, pin, output = hysteretic(down_first)
    rising, falling = thresholds(time, pin, output, 1.65)
    assert rising == pytest.approx(2.0, abs=1e-3)
    assert falling == pytest.approx(1.2, abs=1e-3)


def test_thresholds_take_the_first_crossing_each_way():
    time = np.arange(9.0)
    pin = np.array([0.0, 1.0, 2.0, 3.0, 4.0, 5.0, 6.0, 7.0, 8.0])
    output = np.array([0.0, 2.0, 2.0, 0.0, 0.0, 2.0, 2.0, 0.0, 0.0])
    assert thresholds(time, pin, output, 1.0) == pytest.approx((0.5, 2.5))


@pytest.mark.parametrize("pin, output, level", [
    pytest.param([0.0, 1.0, 2.0, 3.0], [0.0, 0.0, 0.0, 0.0], 1.0, id="never-switches"),
    pytest.param([0.0, 1.0, 2.0, 3.0], [0.0, 2.0, 2.0, 2.0], 1.0, id="never-falls"),
    pytest.param([3.0, 2.0, 1.0, 0.0], [2.0, 0.0, 0.0, 0.0], 1.0, id="never-rises"),
    pytest.param([0.0, 1.0, 2.0], [0.0, 2.0, 0.0, 0.0], 1.0, id="pin-length"),
    pytest.param([0.0, 1.0, 2.0, 3.0], [0.0, 2.0, 0.0], 1.0, id="output-length"),
    pytest.param([0.0, NAN, 2.0, 3.0], [0.0, 2.0, 0.0, 0.0], 1.0, id="nan-pin"),
    pytest.param([0.0, 1.0, 2.0, 3.0], [0.0, 2.0, NAN, 0.0], 1.0, id="nan-output"),
    pytest.param([0.0, 1.0, 2.0, 3.0], [0.0, 2.0, 0.0, 0.0], NAN, id="nan-level"),
    pytest.param([], [], 1.0, id="empty"),
])
def test_thresholds_bad_input(pin, output, level):
    with pytest.raises(MeasureError):
        thresholds(np.arange(4.0), pin, output, level)


# Time high outside a band

OUTSIDE_TIME = np.arange(0.0, 11.0)
# bg is high from 3 on, and exactly at the threshold at 8
OUTSIDE_BG = np.array([0, 0, 0, 3, 3, 3, 3, 3, 1.5, 3, 3], dtype=float)
# out0 has the band 0.9 to 1.1 and leaves it at 2, 3 and 8
OUT0 = np.array([1.0, 1.0, 0.8, 1.2, 1.1, 1.0, 1.0, 1.0, 0.5, 0.9, 1.0])
# out1 has the band 1.8 to 2.2 and leaves it at 6 only
OUT1 = np.array([2.0, 2.0, 2.0, 2.0, 2.0, 2.0, 2.3, 1.8, 2.0, 2.2, 2.0])


def test_time_high_outside_with_unequal_bands_in_either_order():
    # Counted intervals start at 3, 6 and 8
    counted = time_high_outside(OUTSIDE_TIME, [OUT0, OUT1], [0.9, 1.8], [1.1, 2.2], OUTSIDE_BG,
                                1.5, 0.0)
    assert counted == pytest.approx(3.0)
    swapped = time_high_outside(OUTSIDE_TIME, [OUT1, OUT0], [1.8, 0.9], [2.2, 1.1], OUTSIDE_BG,
                                1.5, 0.0)
    assert swapped == pytest.approx(3.0)


def test_time_high_outside_uses_each_output_its_own_band():
    # Swapped bands put out0 outside throughout, so all seven intervals while bg is high count
    counted = time_high_outside(OUTSIDE_TIME, [OUT0, OUT1], [1.8, 0.9], [2.2, 1.1], OUTSIDE_BG,
                                1.5, 0.0)
    assert counted == pytest.approx(7.0)


def test_time_high_outside_counts_from_the_bg_edge_and_inside_the_window():
    time = np.linspace(0.0, 10.0, 101)
    out = np.where((time >= 2.0) & (time < 6.0), 3.0, 1.0)
    bg = np.where(time >= 4.5, 3.0, 0.0)
    assert time_high_outside(time, [out], [0.9], [1.1], bg, 1.5, 0.0) == pytest.approx(1.5)
    assert time_high_outside(time, [out], [0.9], [1.1], bg, 1.5, 5.0, 10.0) == pytest.approx(1.0)
    assert time_high_outside(time, [out], [0.9], [1.1], bg, 1.5, 0.0, 4.0) == 0.0


@pytest.mark.parametrize("outputs, lows, highs", [
    pytest.param([OUT0], [1.1], [0.9], id="inverted-band"),
    pytest.param([OUT0, OUT1], [0.9], [1.1, 2.2], id="missing-low"),
    pytest.param([OUT0, OUT1], [0.9, 1.8], [1.1], id="missing-high"),
    pytest.param([OUT0], None, [1.1], id="no-lows"),
    pytest.param([OUT0], [NAN], [1.1], id="nan-low"),
    pytest.param([OUT0[:-1]], [0.9], [1.1], id="length"),
    pytest.param([np.where(OUTSIDE_TIME == 4, NAN, OUT0)], [0.9], [1.1], id="nan-output"),
    pytest.param([], [], [], id="no-outputs"),
    pytest.param(None, [0.9], [1.1], id="outputs-none"),
])
def test_time_high_outside_bad_input(outputs, lows, highs):
    with pytest.raises(MeasureError):
        time_high_outside(OUTSIDE_TIME, outputs, lows, highs, OUTSIDE_BG, 1.5, 0.0)


@pytest.mark.parametrize("start, stop", [(5.0, 20.0), (-1.0, 5.0), (6.0, 6.0), (6.0, 2.0)])
def test_time_high_outside_rejects_a_window_off_the_record(start, stop):
    with pytest.raises(MeasureError):
        time_high_outside(OUTSIDE_TIME, [OUT0], [0.9], [1.1], OUTSIDE_BG, 1.5, start, stop)


# Settling into a band

def settling(final=5.0, tau=0.5, start=2.0, overshoot=False):
    """From start the signal approaches final with the given time constant, in us."""
    time = np.linspace(0.0, 12.0, 12001)
    decay = np.exp(-np.clip(time - start, 0.0, None) / tau)
    signal = final * (1.0 + 0.5 * decay) if overshoot else final * (1.0 - decay)
    return time * US, signal


@pytest.mark.parametrize("final, overshoot, expected", [
    (5.0, False, math.log(100.0)),
    (-5.0, False, math.log(100.0)),
    (5.0, True, math.log(50.0)),
])
def test_settle_band_of_an_exponential(final, overshoot, expected):
    time, signal = settling(final=final, overshoot=overshoot)
    settled = settle_band(time, signal, final, 0.01, 2 * US, 12 * US)
    assert settled == pytest.approx(0.5 * expected * US, rel=1e-3)


def test_settle_band_wider_band_is_sooner():
    time, signal = settling()
    settled = settle_band(time, signal, 5.0, 0.1, 2 * US, 12 * US)
    assert settled == pytest.approx(0.5 * math.log(10.0) * US, rel=1e-3)


def test_settle_band_within_from_the_start_or_never():
    time, signal = settling()
    assert settle_band(time, signal, 5.0, 0.01, 8 * US, 12 * US) == 0.0
    assert settle_band(time, signal, 5.0, 0.01, 0.0, 3 * US) is None


def test_settle_band_interpolates_the_last_entry():
    # The error is 2% at 2 s and 0 at 3 s, so it enters the 1% band at 2.5 s
    time = np.arange(5.0)
    assert settle_band(time, [0.0, 5.0, 4.9, 5.0, 5.0], 5.0, 0.01, 0.0, 4.0) == pytest.approx(2.5)
    assert settle_band(time, [0.0, 5.0, 4.9, 5.0, 5.0], 5.0, 0.01, 1.0, 4.0) == pytest.approx(1.5)


def test_settle_band_counts_a_late_excursion():
    time, signal = settling()
    signal = np.where((time > 9 * US) & (time < 9.5 * US), 4.0, signal)
    settled = settle_band(time, signal, 5.0, 0.01, 2 * US, 12 * US)
    assert settled == pytest.approx(7.5 * US, abs=2e-9)


@pytest.mark.parametrize("final, band", [
    pytest.param(0.0, 0.01, id="zero-final"),
    pytest.param(NAN, 0.01, id="nan-final"),
    pytest.param(None, 0.01, id="no-final"),
    pytest.param(5.0, 0.0, id="zero-band"),
    pytest.param(5.0, 1.0, id="unit-band"),
    pytest.param(5.0, -0.01, id="negative-band"),
    pytest.param(5.0, 1.5, id="wide-band"),
    pytest.param(5.0, NAN, id="nan-band"),
])
def test_settle_band_bad_final_or_band(final, band):
    time, signal = settling()
    with pytest.raises(MeasureError):
        settle_band(time, signal, final, band, 2 * US, 12 * US)


@pytest.mark.parametrize("time, signal, start, stop", [
    pytest.param([], [], 0.0, 1.0, id="empty"),
    pytest.param([0.0, 1.0, 2.0], [5.0, 5.0], 0.0, 2.0, id="length"),
    pytest.param([0.0, 1.0, 2.0], [5.0, NAN, 5.0], 0.0, 2.0, id="nan"),
    pytest.param([0.0, 1.0, 2.0], [5.0, 5.0, 5.0], 1.0, 3.0, id="past-the-end"),
    pytest.param([0.0, 1.0, 2.0], [5.0, 5.0, 5.0], 1.5, 1.0, id="inverted-window"),
])
def test_settle_band_bad_record(time, signal, start, stop):
    with pytest.raises(MeasureError):
        settle_band(time, signal, 5.0, 0.01, start, stop)


# Deviation from a final value

from toprailbias.measure import deviation, peak_to_peak_pct, time_below, whole_periods  # noqa: E402

DEVIATION_TIME = np.arange(0.0, 11.0)
# out0 dips to 0.7 of its final value at 3, out1 rises to 1.25 of its own at 6
DIPPING = np.array([2.0, 2.0, 2.0, 1.4, 2.0, 2.0, 2.0, 2.0, 2.0, 2.0, 2.0])
RISING = np.array([4.0, 4.0, 4.0, 4.0, 4.0, 4.0, 5.0, 4.0, 4.0, 4.0, 4.0])


def test_deviation_takes_the_dip_or_the_rise_whichever_is_greater():
    assert deviation(DEVIATION_TIME, [DIPPING, RISING], [2.0, 4.0], 0.0) == pytest.approx(0.3)
    assert deviation(DEVIATION_TIME, [RISING, DIPPING], [4.0, 2.0], 0.0) == pytest.approx(0.3)

    # A rise to 1.4 outweighs a dip to 0.8, in either order
    rising = np.where(DEVIATION_TIME == 6, 5.6, 4.0)
    dipping = np.where(DEVIATION_TIME == 3, 1.6, 2.0)
    assert deviation(DEVIATION_TIME, [dipping, rising], [2.0, 4.0], 0.0) == pytest.approx(0.4)
    assert deviation(DEVIATION_TIME, [rising, dipping], [4.0, 2.0], 0.0) == pytest.approx(0.4)


def test_deviation_keeps_to_its_window_and_its_own_finals():
    assert deviation(DEVIATION_TIME, [DIPPING, RISING], [2.0, 4.0], 4.0, 10.0) == pytest.approx(0.25)
    assert deviation(DEVIATION_TIME, [DIPPING, RISING], [2.0, 4.0], 7.0) == pytest.approx(0.0)
    # Swapped finals read each output against the other's value
    assert deviation(DEVIATION_TIME, [DIPPING, RISING], [4.0, 2.0], 7.0) == pytest.approx(1.0)


@pytest.mark.parametrize("outputs, finals, start, stop", [
    pytest.param([DIPPING], [2.0, 4.0], 0.0, None, id="finals-count"),
    pytest.param([DIPPING], [0.0], 0.0, None, id="zero-final"),
    pytest.param([DIPPING], [NAN], 0.0, None, id="nan-final"),
    pytest.param([DIPPING[:-1]], [2.0], 0.0, None, id="length"),
    pytest.param([np.where(DEVIATION_TIME == 5, NAN, DIPPING)], [2.0], 0.0, None, id="nan-output"),
    pytest.param(None, [2.0], 0.0, None, id="no-outputs"),
    pytest.param([DIPPING], [2.0], 5.0, 20.0, id="past-the-record"),
    pytest.param([DIPPING], [2.0], 6.0, 6.0, id="empty-window"),
])
def test_deviation_bad_input(outputs, finals, start, stop):
    with pytest.raises(MeasureError):
        deviation(DEVIATION_TIME, outputs, finals, start, stop)


# Time below a level

def test_time_below_counts_each_interval_by_its_start():
    time = np.arange(0.0, 11.0)
    signal = np.array([1, -1, -1, 1, 1, -2, 1, 1, 1, -1, 1], dtype=float)
    assert time_below(time, signal, 0.0, 0.0) == pytest.approx(4.0)
    assert time_below(time, signal, 0.0, 3.0, 8.0) == pytest.approx(1.0)
    assert time_below(time, signal, -1.5, 0.0) == pytest.approx(1.0)
    assert time_below(time, signal, -3.0, 0.0) == 0.0


@pytest.mark.parametrize("signal, start, stop", [
    ([1.0, 2.0], 0.0, None),
    ([1.0, NAN, 1.0], 0.0, None),
    ([1.0, 1.0, 1.0], 1.0, 5.0),
    (None, 0.0, None),
])
def test_time_below_bad_input(signal, start, stop):
    with pytest.raises(MeasureError):
        time_below([0.0, 1.0, 2.0], signal, 0.0, start, stop)


# Ripple over whole periods

@pytest.mark.parametrize("start, stop, frequency, expected", [
    (60e-6, 110e-6, 1e5, (110e-6, 5)),
    (60e-6, 110e-6, 1e6, (110e-6, 50)),
    (60e-6, 108e-6, 1e5, (100e-6, 4)),
    (0.0, 1.0, 3.0, (1.0, 3)),
])
def test_whole_periods_known(start, stop, frequency, expected):
    end, count = whole_periods(start, stop, frequency)
    assert count == expected[1]
    assert end == pytest.approx(expected[0], rel=1e-12)


@pytest.mark.parametrize("start, stop, frequency, least", [
    (60e-6, 108e-6, 1e5, 5),
    (60e-6, 61e-6, 1e5, 1),
    (60e-6, 110e-6, 0.0, 1),
    (60e-6, 110e-6, -1e5, 1),
    (60e-6, 110e-6, NAN, 1),
    (60e-6, 110e-6, None, 1),
    (60e-6, "x", 1e5, 1),
])
def test_whole_periods_bad_input(start, stop, frequency, least):
    with pytest.raises(MeasureError):
        whole_periods(start, stop, frequency, least)


def ripple_signal(mean=5.0, amplitude=0.05, frequency=1e6, step=1e-8):
    time = np.round(np.arange(0.0, 10e-6 + step / 2, step) / step) * step
    return time, mean + amplitude * np.sin(2 * np.pi * frequency * time)


def test_peak_to_peak_of_a_sine():
    time, signal = ripple_signal()
    assert peak_to_peak_pct(time, signal, 2e-6, 7e-6) == pytest.approx(2.0, rel=1e-9)
    time, signal = ripple_signal(mean=2.5, amplitude=0.1)
    assert peak_to_peak_pct(time, signal, 2e-6, 7e-6) == pytest.approx(8.0, rel=1e-9)


def test_peak_to_peak_keeps_to_its_window():
    # A spike before the window and a step after it count for nothing
    time, signal = ripple_signal()
    signal = np.where((time > 0.95e-6) & (time < 1.05e-6), 9.0, signal)
    signal = np.where(time > 8.5e-6, 1.0, signal)
    assert peak_to_peak_pct(time, signal, 2e-6, 7e-6) == pytest.approx(2.0, rel=1e-9)


def test_peak_to_peak_takes_the_mean_by_time():
    # 4 for 1 s and 6 for 3 s, sampled unevenly: the time-weighted mean is 5.5, the sample mean 5
    time = np.array([0.0, 1.0, 1.0, 1.5, 2.0, 4.0])
    signal = np.array([4.0, 4.0, 6.0, 6.0, 6.0, 6.0])
    assert peak_to_peak_pct(time, signal, 0.0, 4.0) == pytest.approx(2.0 / 5.5 * 100)


def test_peak_to_peak_reads_the_window_ends_between_samples():
    time = np.array([0.0, 1.0, 2.0, 3.0])
    signal = np.array([4.0, 6.0, 6.0, 4.0])
    # From 0.5 to 2.5 the signal runs 5, 6, 6, 5 with a mean of 5.75
    assert peak_to_peak_pct(time, signal, 0.5, 2.5) == pytest.approx(1.0 / 5.75 * 100)


@pytest.mark.parametrize("signal, start, stop", [
    pytest.param(-ripple_signal()[1], 2e-6, 7e-6, id="negative-mean"),
    pytest.param(np.where(ripple_signal()[0] > 5e-6, NAN, ripple_signal()[1]), 2e-6, 7e-6,
                 id="nan"),
    pytest.param(ripple_signal()[1][:-1], 2e-6, 7e-6, id="length"),
    pytest.param(ripple_signal()[1], 2e-6, 20e-6, id="past-the-record"),
    pytest.param(ripple_signal()[1], 7e-6, 2e-6, id="reversed-window"),
])
def test_peak_to_peak_bad_input(signal, start, stop):
    with pytest.raises(MeasureError):
        peak_to_peak_pct(ripple_signal()[0], signal, start, stop)


# Rises through a level

from toprailbias.measure import rise_times  # noqa: E402

# bg rises at 1.5, falls at 3.5, rises for a sample at 5.5, and rises for good at 8.5
RISES_TIME = np.arange(0.0, 11.0)
RISES_BG = np.array([0, 0, 3, 3, 0, 0, 3, 0, 0, 3, 3], dtype=float)


def test_rise_times_of_each_rising_crossing():
    assert rise_times(RISES_TIME, RISES_BG, 1.5, 0.0) == pytest.approx([1.5, 5.5, 8.5])
    assert rise_times(RISES_TIME, RISES_BG, 1.5, 4.0, 10.0) == pytest.approx([5.5, 8.5])
    assert rise_times(RISES_TIME, RISES_BG, 1.5, 6.0, 10.0) == pytest.approx([8.5])


def test_rise_times_ignore_falls_and_a_signal_high_from_the_start():
    # Inverted, the signal rises where bg fell, and starts high at 2
    assert rise_times(RISES_TIME, 3.0 - RISES_BG, 1.5, 0.0) == pytest.approx([3.5, 6.5])
    assert rise_times(RISES_TIME, RISES_BG, 1.5, 2.0, 4.0) == []


def test_rise_times_take_the_level_given():
    # A pulse to 1 crosses 0.5 and not 1.5, and the step to 3 crosses 1.5 a sixth of the way
    signal = np.array([0, 1, 0, 0, 3, 3, 3, 3, 3, 3, 3], dtype=float)
    assert rise_times(RISES_TIME, signal, 0.5, 0.0) == pytest.approx([0.5, 3.0 + 1 / 6])
    assert rise_times(RISES_TIME, signal, 1.5, 0.0) == pytest.approx([3.5])


@pytest.mark.parametrize("time, signal, start, stop", [
    pytest.param(RISES_TIME, RISES_BG[:-1], 0.0, None, id="length"),
    pytest.param(RISES_TIME, np.where(RISES_TIME == 5, NAN, RISES_BG), 0.0, None, id="nan"),
    pytest.param(RISES_TIME, None, 0.0, None, id="missing"),
    pytest.param(RISES_TIME[::-1], RISES_BG, 0.0, None, id="time-backwards"),
    pytest.param(RISES_TIME, RISES_BG, 5.0, 20.0, id="window-off-record"),
    pytest.param(RISES_TIME, RISES_BG, 6.0, 6.0, id="empty-window"),
])
def test_rise_times_bad_input(time, signal, start, stop):
    with pytest.raises(MeasureError):
        rise_times(time, signal, 1.5, start, stop)
