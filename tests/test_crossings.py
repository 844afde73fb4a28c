"""Crossing script tests."""

from functools import partial

import numpy as np
import pytest

from loading import load
from toprailbias.measure import MeasureError, least_share_while_high

CROSSINGS = load("scripts/crossings.py")

# A rail ramped to 5.5 V over ten samples, and bg that follows it once the rail passes 2 V
TIME = np.arange(12.0)
RAIL = np.minimum(TIME * 0.55, 5.5)
BG = np.where(RAIL > 2.0, RAIL, 0.0)
# Output at 0.5 of its final value where the share of bg crosses a half (t = 3.5)
OUTPUT = np.clip((TIME - 1) * 0.2, 0.0, 1.0) * 5.0


def test_rail_share_of_a_known_ramp():
    share = CROSSINGS.rail_share(BG, RAIL)
    assert share[:4] == pytest.approx([0.0, 0.0, 0.0, 0.0])
    assert share[4:] == pytest.approx(np.ones(8))


def test_rail_share_counts_a_rail_at_the_floor_as_low():
    rail = np.array([0.0, 1e-12, 0.05, 1.0])
    bg = np.array([0.0, 1e-9, 0.05, 0.2])
    assert CROSSINGS.rail_share(bg, rail) == pytest.approx([0.0, 0.0, 0.0, 0.2])


def test_rail_share_finds_an_early_assertion_that_half_the_final_rail_misses():
    # Against half the final rail (2.75 V) bg counts as high only from t = 5, at 0.8
    late = least_share_while_high(TIME, [OUTPUT], [5.0], BG, 2.75)
    share = least_share_while_high(TIME, [OUTPUT], [5.0], CROSSINGS.rail_share(BG, RAIL),
                                   CROSSINGS.BG_HIGH_SHARE)
    assert late == pytest.approx(0.8)
    assert share == pytest.approx(0.5)


@pytest.mark.parametrize("bg, rail", [
    (BG[:-1], RAIL),
    (np.where(TIME == 3.0, np.nan, BG), RAIL),
    (BG, np.where(TIME == 3.0, np.inf, RAIL)),
    (np.array([]), np.array([])),
])
def test_rail_share_rejects_garbled_input(bg, rail):
    with pytest.raises(MeasureError):
        CROSSINGS.rail_share(bg, rail)


# Modes from the bench decks

def test_bench_source_sets_the_rail():
    rail = CROSSINGS.bench_source("dip", "Vrail", 2.7)
    assert rail.startswith("PWL(0 0 10u 2.7 40u 2.7 40.1u 1.6")
    assert "{vdd}" not in rail
    assert "5.5 " in CROSSINGS.bench_source("powerdown", "Vpd", 5.5)


def test_bench_source_missing_element():
    with pytest.raises(CROSSINGS.RunError):
        CROSSINGS.bench_source("dip", "Vpd", 2.7)


def test_bench_control_keeps_the_analysis():
    control = CROSSINGS.bench_control("step")
    assert any(line.startswith("tran ") for line in control)
    assert any(line.startswith("wrdata step.txt") for line in control)


def test_mode_limits_cover_every_judged_figure():
    judged = {"dip_bg_level", "dip_tbg_us", "bg_over", "bg_low_us", "wake_t90_us", "wake_tbg_us",
              "wake_bg_level", "shutdown_tbg_us", "shutdown_lead_us", "idle_na", "out_na"}
    assert set(CROSSINGS.MODE_LIMITS) == judged


# Bench decks run whole at the sheet extremes

HEADERS = {name: CROSSINGS.RUN_DIR / "headers" / f"{name}.spice" for name in CROSSINGS.COMBINATIONS}
EXTREMES = (("ss_low", -40), ("ss_low", 125), ("ff_high", -40), ("ff_high", 125))
TOP = ".include circuits/toprailbias.spice"


def deck_source(name):
    return (CROSSINGS.ROOT / "benches" / f"{name}.sp").read_text()


def test_pins_section_lists_every_case_rail_and_ramp():
    listed = [job for job in CROSSINGS.jobs(HEADERS) if job.section == "pins"]
    expected = []
    for name, rails in (("pins", (2.7, 5.5)), ("pd_pulse", (2.7, 5.5)), ("range_change", (3.6,))):
        for combination, temp in EXTREMES:
            for vdd in rails:
                for ramp in range(8) if name == "pins" else (None,):
                    expected.append((HEADERS[combination], name, combination, temp, vdd, ramp))
    assert "pins" in CROSSINGS.SECTIONS
    assert all(job.work.func is CROSSINGS.deck_run for job in listed)
    assert [job.work.args for job in listed] == expected
    assert len({job.case for job in listed}) == len(expected) == 76


@pytest.mark.parametrize("name, parameters", [
    ("pins", {"vdd": 2.7, "ramp": 3}),
    ("pd_pulse", {"vdd": 5.5}),
    ("range_change", {"vdd": 3.6}),
])
def test_bench_deck_holds_the_crossing_and_the_deck_body(name, parameters):
    source = deck_source(name).splitlines()
    header = HEADERS["ss_low"]
    lines = CROSSINGS.bench_deck(deck_source(name), header, -40, parameters).splitlines()
    body = [line for line in source[1:] if line != TOP]
    assert len(body) == len(source) - 2
    head = lines[:len(lines) - len(body)]
    assert lines[len(head):] == body
    assert head[0] == source[0]
    assert head[1] == f".include {header}"
    assert ".temp -40" in head
    for key, value in parameters.items():
        assert f".param {key}={value:g}" in head
    assert head[-len(CROSSINGS.NETLIST):] == [f".include {path}" for path in CROSSINGS.NETLIST]
    assert TOP not in lines


@pytest.mark.parametrize("count", [0, 2])
def test_bench_deck_needs_one_top_include(count):
    source = "toprailbias test deck\n" + f"{TOP}\n" * count + "Vrail vin 0 {vdd}\n.end\n"
    with pytest.raises(CROSSINGS.RunError):
        CROSSINGS.bench_deck(source, HEADERS["ff_high"], 125, {"vdd": 2.7})


def test_bench_deck_failure_shows_as_failed(capsys):
    work = partial(CROSSINGS.bench_deck, "toprailbias test deck\n.end\n", HEADERS["tt"], 27,
                   {"vdd": 2.7})
    rows, failed = CROSSINGS.execute(CROSSINGS.Job("pins", "no top include", work), 1, 1)
    assert failed
    assert [row.verdict for row in rows] == ["FAILED"]
    assert "FAILED" in capsys.readouterr().out


def test_deck_limits_cover_every_judged_figure():
    assert CROSSINGS.DECK_LIMITS == {
        "pins": {"pull_ua": (None, 2), "edge_idd_ua": (None, 120), "edge_bg_us": (None, 0),
                 "hysteresis_v": (0.2, None), "swing_v": (None, 0.3)},
        "pd_pulse": {"pulse_bg_level": (0.8, None), "swing_v": (None, 0.3)},
        "range_change": {"settle_us": (None, 2), "edge_bg_us": (None, 0), "swing_v": (None, 0.3)},
    }


@pytest.mark.parametrize("parameters, expected", [
    ({"vdd": 2.7}, {}),
    ({"vdd": 2.7, "ramp": 3}, {"SIGNOFF_RAMP": "3"}),
    ({"vdd": 2.8, "freq": 1e6}, {"SIGNOFF_FREQ": "1e+06"}),
])
def test_parameter_environment_passes_all_but_the_rail(parameters, expected):
    assert CROSSINGS.parameter_environment(parameters) == expected


# Rail steps and ripple at the sheet extremes

def test_time_section_lists_every_bench_and_case():
    listed = [job for job in CROSSINGS.jobs(HEADERS) if job.section == "time"]
    expected = []
    for name, parameters in (("step", {"vdd": 2.7}), ("rail_step", {"vdd": 2.7}),
                             ("ripple", {"vdd": 2.8, "freq": 1e5}),
                             ("ripple", {"vdd": 2.8, "freq": 1e6})):
        for combination, temp in EXTREMES:
            expected.append((HEADERS[combination], name, combination, temp, parameters))
    assert "time" in CROSSINGS.SECTIONS
    assert all(job.work.func is CROSSINGS.time_run for job in listed)
    assert [job.work.args for job in listed] == expected
    assert len({job.case for job in listed}) == len(expected) == 16


def test_time_limits_hold_the_row_limits():
    assert CROSSINGS.TIME_LIMITS == {
        "step": {"deviation": (None, 0.2), "bg_outside_us": (None, 0)},
        "rail_step": {"deviation": (None, 0.1)},
        "ripple": {"pp_pct": (None, 1), "bg_low_us": (None, 0)},
    }


def test_time_figures_are_judged_against_their_limits():
    found = [("deviation", 0.25), ("bg_outside_us", 0.0), ("step_least", 0.4)]
    rows = CROSSINGS.judged("ss, low R, -40 C, 2.7 V", "step", found, CROSSINGS.TIME_LIMITS["step"])
    assert [row.verdict for row in rows] == ["MISSED", "met", "-"]
    assert [row.figure for row in rows] == ["step.deviation", "step.bg_outside_us", "step.step_least"]


@pytest.mark.parametrize("name, parameters", [
    ("step", {"vdd": 2.7}),
    ("rail_step", {"vdd": 2.7}),
    ("ripple", {"vdd": 2.8, "freq": 1e5}),
])
def test_time_decks_take_their_parameters(name, parameters):
    lines = CROSSINGS.bench_deck(deck_source(name), HEADERS["ff_high"], 125, parameters).splitlines()
    for key, value in parameters.items():
        assert f".param {key}={value:g}" in lines
    assert any(line.startswith("tran ") for line in lines)
    assert TOP not in lines


# Rail rejection

def test_rejection_section_lists_every_condition_and_rail():
    listed = [job for job in CROSSINGS.jobs(HEADERS) if job.section == "rejection"]
    conditions = (("tt", 27), ("ss_high", -40), ("ff_low", 125)) + EXTREMES
    expected = [(HEADERS[combination], combination, temp, vdd)
                for combination, temp in conditions for vdd in (2.7, 3.6, 5.5)]
    assert all(job.work.func is CROSSINGS.rejection for job in listed)
    assert [job.work.args for job in listed] == expected
    assert len({job.case for job in listed}) == 21


def test_rejection_pct_of_a_known_magnitude():
    # 50 nA for each volt on a 5 uA output is 1 %/V, and 0.1 uA on 2.5 uA is 4 %/V
    frequency = np.array([10.0, 100.0, 1000.0])
    values = CROSSINGS.rejection_pct(frequency, [50e-9, 100e-9, 25e-9], 5.0)
    assert values == pytest.approx([1.0, 2.0, 0.5])
    assert CROSSINGS.rejection_pct(frequency, [0.1e-6] * 3, 2.5) == pytest.approx([4.0] * 3)


@pytest.mark.parametrize("frequency, magnitude, operating", [
    pytest.param([10.0, 100.0], [1e-8], 5.0, id="length"),
    pytest.param([100.0, 10.0], [1e-8, 1e-8], 5.0, id="falling"),
    pytest.param([0.0, 10.0], [1e-8, 1e-8], 5.0, id="zero-frequency"),
    pytest.param([10.0, 100.0], [1e-8, np.nan], 5.0, id="nan"),
    pytest.param([10.0, 100.0], [1e-8, -1e-8], 5.0, id="negative"),
    pytest.param([10.0, 100.0], [1e-8, 1e-8], 0.0, id="dead-output"),
    pytest.param([10.0, 100.0], [1e-8, 1e-8], -5.0, id="reversed-output"),
    pytest.param([10.0, 100.0], [1e-8, 1e-8], np.nan, id="nan-output"),
    pytest.param([10.0, 100.0], [1e-8, 1e-8], None, id="no-output"),
    pytest.param(None, [1e-8, 1e-8], 5.0, id="missing"),
])
def test_rejection_pct_rejects_garbled_input(frequency, magnitude, operating):
    with pytest.raises(MeasureError):
        CROSSINGS.rejection_pct(frequency, magnitude, operating)


def test_value_at_interpolates_on_a_log_axis():
    frequency = np.array([10.0, 100.0, 1e4, 1e6])
    values = np.array([1.0, 1.0, 3.0, 7.0])
    read = CROSSINGS.value_at(frequency, values, [1e3, 1e4, 1e5, 10.0, 1e6])
    assert read == pytest.approx([2.0, 3.0, 5.0, 1.0, 7.0])


@pytest.mark.parametrize("points", [[5.0], [1e7], [1e3, np.nan]])
def test_value_at_rejects_points_off_the_sweep(points):
    with pytest.raises(MeasureError):
        CROSSINGS.value_at([10.0, 1e6], [1.0, 2.0], points)


FREQUENCY = np.logspace(1, 8, 71)


def curves():
    return [("tt", "tt", "nom", 27, 3.6, FREQUENCY, np.linspace(1.0, 8.0, 71)),
            ("ss_low", "ss", "low", -40, 2.7, FREQUENCY, np.linspace(2.0, 9.0, 71))]


def test_rejection_csv_reads_back_what_was_written(tmp_path):
    path = tmp_path / "rail_rejection.csv"
    CROSSINGS.write_rejection(curves(), path)
    read = CROSSINGS.read_rejection(path)
    assert list(read) == [("tt", 27.0, 3.6), ("ss_low", -40.0, 2.7)]
    frequency, values = read[("ss_low", -40.0, 2.7)]
    assert frequency == pytest.approx(FREQUENCY, rel=1e-6)
    assert values == pytest.approx(np.linspace(2.0, 9.0, 71), rel=1e-6)


@pytest.mark.parametrize("change", [
    pytest.param(lambda lines: lines[:1], id="no-curve"),
    pytest.param(lambda lines: ["frequency,value"] + lines[1:], id="header"),
    pytest.param(lambda lines: lines + ["tt,tt,nom,27,3.6,1e9"], id="short-line"),
    pytest.param(lambda lines: lines + ["tt,tt,nom,27,3.6,1e9,x"], id="not-numeric"),
    pytest.param(lambda lines: lines + ["tt,ss,nom,27,3.6,1e9,1.0"], id="wrong-process"),
    pytest.param(lambda lines: lines + ["tt,tt,nom,27,3.6,1e3,1.0"], id="falling"),
    pytest.param(lambda lines: lines + ["tt,tt,nom,27,3.6,1e9,nan"], id="nan"),
])
def test_rejection_csv_rejects_a_garbled_file(tmp_path, change):
    path = tmp_path / "rail_rejection.csv"
    CROSSINGS.write_rejection(curves()[:1], path)
    path.write_text("\n".join(change(path.read_text().splitlines())) + "\n")
    with pytest.raises(MeasureError):
        CROSSINGS.read_rejection(path)


def test_rejection_csv_missing_fails(tmp_path):
    with pytest.raises(OSError, match="crossings.py rejection"):
        CROSSINGS.read_rejection(tmp_path / "rail_rejection.csv")


def test_gather_rejection_joins_every_case_and_needs_each(tmp_path, monkeypatch):
    monkeypatch.setattr(CROSSINGS, "RUN_DIR", tmp_path)
    monkeypatch.setattr(CROSSINGS, "ROOT", tmp_path)
    monkeypatch.setattr(CROSSINGS, "REJECTION_CSV", tmp_path / "rejection" / "rail_rejection.csv")
    for curve in curves():
        combination, _, _, temp, vdd = curve[:5]
        CROSSINGS.write_rejection([curve], CROSSINGS.rejection_folder(combination, temp, vdd) /
                                  "curve.csv")
    CROSSINGS.gather_rejection([("tt", 27, 3.6), ("ss_low", -40, 2.7)])
    read = CROSSINGS.read_rejection(CROSSINGS.REJECTION_CSV)
    assert list(read) == [("tt", 27.0, 3.6), ("ss_low", -40.0, 2.7)]
    with pytest.raises(OSError):
        CROSSINGS.gather_rejection([("tt", 27, 3.6), ("ff_high", 125, 5.5)])
