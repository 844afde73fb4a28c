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
