"""Trim search tests."""

import pytest

from toprailbias.trim import TrimRangeError, bits, search

GAINS = (0.997, 1.0, 1.002, 1.004)


class Table:
    """Synthetic monotone trim table that records every code measured."""

    def __init__(self, currents):
        self.currents = currents
        self.calls = []

    def __call__(self, code):
        self.calls.append(code)
        return self.currents(code)


def gain_table(base, gains=GAINS):
    return Table(lambda code: [base * gain * (28 + code) / 43.4 for gain in gains])


def base_for(position, target=5.0, gains=GAINS):
    # Scale base so the mean output equals the target at a fractional code
    mean_gain = sum(gains) / len(gains)
    return target * 43.4 / (mean_gain * (28 + position))


def worst_deviation(currents, target):
    return max(abs(current - target) for current in currents)


def assert_single_calls(table):
    assert len(table.calls) == len(set(table.calls))


def assert_single_measurements(table, result):
    assert_single_calls(table)
    assert [code for code, _ in result.tried] == table.calls


# Nearest code

@pytest.mark.parametrize("code", [0, 7, 14, 15, 21, 30])
@pytest.mark.parametrize("fraction, offset", [(0.3, 0), (0.7, 1)])
def test_nearest_code(code, fraction, offset):
    table = gain_table(base_for(code + fraction))
    result = search(table)
    assert result.code == code + offset

    # Cross-check against every code
    deviations = [worst_deviation(table.currents(candidate), 5.0) for candidate in range(32)]
    assert result.code == deviations.index(min(deviations))
    assert result.deviation == pytest.approx(deviations[result.code], abs=1e-12)
    assert result.currents == tuple(table.currents(result.code))
    assert_single_measurements(table, result)


@pytest.mark.parametrize("offsets, expected", [
    ((-0.07, -0.07, -0.07, 0.20), 11),
    ((0.03, 0.03, 0.03, -0.20), 13),
])
def test_worst_output_decides(offsets, expected):
    # Code 12 has the mean nearest 5 uA, but one skewed output makes a neighbour better
    table = Table(lambda code: [5.0 + 0.1 * (code - 12) + offset for offset in offsets])
    result = search(table)
    assert result.code == expected
    assert 12 in table.calls
    assert_single_measurements(table, result)


def test_tie_keeps_search_code():
    table = Table(lambda code: [float(code)] * 4)
    result = search(table, target=10.5)
    assert result.code == 10
    assert result.deviation == 0.5


def test_target_on_a_code():
    table = Table(lambda code: [float(code)] * 4)
    assert search(table, target=17.0).code == 17
    assert search(Table(lambda code: [float(code)] * 4), target=31.0).code == 31
    assert search(Table(lambda code: [float(code)] * 4), target=0.0).code == 0


def test_exact_hit_keeps_bit():
    # A mean exactly on the target keeps the bit, so code 16 is final after five trials
    table = Table(lambda code: [float(code)] * 4)
    result = search(table, target=16.0)
    assert result.code == 16
    assert [code for code, _ in result.tried] == [16, 24, 20, 18, 17, 15]


def test_tried_order():
    table = gain_table(base_for(21.3))
    result = search(table)
    codes = [code for code, _ in result.tried]
    assert codes[:5] == [16, 24, 20, 22, 21]
    assert set(codes) == {16, 24, 20, 22, 21}
    assert all(currents == tuple(table.currents(code)) for code, currents in result.tried)


# Out of range

def test_target_above_range():
    table = Table(lambda code: [4.0 + 0.01 * code] * 4)
    with pytest.raises(TrimRangeError, match=r"code 31 .*4\.31 uA.*below.*5 uA"):
        search(table)
    assert_single_calls(table)


def test_target_below_range():
    table = Table(lambda code: [5.5 + 0.01 * code] * 4)
    with pytest.raises(TrimRangeError, match=r"code 0 .*5\.5 uA.*above.*5 uA"):
        search(table)
    assert_single_calls(table)


def test_range_error_is_value_error():
    assert issubclass(TrimRangeError, ValueError)


# Bad measurements

@pytest.mark.parametrize("reading", [[], None, [5.0, float("nan"), 5.0, 5.0]])
def test_bad_measurement(reading):
    with pytest.raises(ValueError):
        search(lambda code: reading)


# Trim pins

@pytest.mark.parametrize("code, pins", [
    (0, (0, 0, 0, 0, 0)),
    (1, (0, 0, 0, 0, 1)),
    (16, (1, 0, 0, 0, 0)),
    (22, (1, 0, 1, 1, 0)),
    (31, (1, 1, 1, 1, 1)),
])
def test_bits(code, pins):
    assert bits(code) == pins


@pytest.mark.parametrize("code", [-1, 32, 3.0, None])
def test_bits_out_of_range(code):
    with pytest.raises(ValueError):
        bits(code)
