"""Measurement tests."""

import math

import numpy as np
import pytest

from toprailbias.measure import (
    MeasureError, along_rail, box_drift_ppm, first_rise, least_share_while_high,
    settle_time, spread_pct, sweep_span, t90, window_mean, worst, escape_time)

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
