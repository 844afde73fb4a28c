"""Refit search tests."""

import math

import numpy as np
import pytest

from loading import load
from model import toprailbias as model
from toprailbias.measure import MeasureError

FIT = load("scripts/fit.py", "fit_script")


def figures(values, reference=5.0, supply=100.0):
    """Figures of outputs given as {(temp, rail): uA}."""
    result = FIT.Figures(code=14, reference=reference, part_supply=supply)
    result.outputs = dict(values)
    return result


GRID = {(-40.0, 2.7): 5.00, (-40.0, 5.5): 5.10, (27.0, 2.7): 4.95, (27.0, 5.5): 5.05,
        (125.0, 2.7): 5.00, (125.0, 5.5): 5.40}


# Figures of the model

def test_figures_of_known_outputs():
    print("box against 5.00 uA, shape against the trimmed reference, spread and drift of the mean")
    result = figures(GRID, reference=5.0)
    assert result.box == pytest.approx(8.0)
    assert result.shape == pytest.approx(8.0)
    assert figures(GRID, reference=4.95).shape == pytest.approx((5.40 / 4.95 - 1) * 100)
    assert result.spread(125.0) == pytest.approx(0.40 / 5.20 * 100)
    assert result.spread(27.0) == pytest.approx(0.10 / 5.00 * 100)
    assert result.drift(5.5) == pytest.approx(0.35 / (15.55 / 3) * 100)
    assert result.drift_ppm(2.7) == pytest.approx(0.05 / (14.95 / 3) / 165 * 1e6)


def test_ratios_take_the_worst_temperature_and_rail_in_either_order():
    forward = figures(GRID).ratios()
    backward = figures(dict(reversed(list(GRID.items())))).ratios()
    assert forward == pytest.approx(backward)
    box, shape, spread, drift, supply = forward
    assert spread == pytest.approx(0.40 / 5.20 * 100 / 3.0)
    assert drift == pytest.approx(0.35 / (15.55 / 3) * 100 / 3.5)
    assert supply == pytest.approx(100 / 120)
    assert box == pytest.approx(1.0) and shape == pytest.approx(8.0 / 6.6)


def test_merit_is_the_worst_ratio_and_a_twentieth_of_the_mean():
    flat = {key: 5.0 for key in GRID}
    calm, rough = figures(flat, supply=60.0), figures(GRID)
    ratios = calm.ratios() + rough.ratios()
    expected = max(ratios) + 0.05 * sum(ratios) / len(ratios)
    assert FIT.merit({"a": calm, "b": rough}) == pytest.approx(expected)
    assert FIT.merit({"b": rough, "a": calm}) == pytest.approx(expected)
    assert FIT.merit({"a": calm}) == pytest.approx(0.5 + 0.05 * 0.5 / 5)


def test_figures_reject_a_missing_or_garbled_output():
    with pytest.raises(ValueError):
        figures({}).box
    garbled = dict(GRID)
    garbled[(27.0, 2.7)] = math.nan
    with pytest.raises(MeasureError):
        figures(garbled).spread(27.0)


# Figures of the schematic

def runs(scale=(1.0, 1.0, 1.0, 1.0)):
    rails = np.array(FIT.FULL_RAILS)
    temps = np.arange(-40.0, 125.1, 5.0)
    slope = np.array(scale)[:, None]
    ramp = 5.0 * (1 + 0.02 * slope * (rails - 2.7) / 2.8)
    drift = 5.0 * (1 + 0.01 * slope * (temps + 40) / 165)
    return {"code": 12, "reference": np.full(4, 5.0), "supply": 110.0,
            "rails": {temp: ramp for temp in FIT.SPREAD_TEMPS},
            "temps": {rail: (temps, drift) for rail in FIT.DRIFT_RAILS}}


def test_transistor_figures_of_known_ramps():
    print("out2 rises 4% over the rail and 2% over temperature, twice the others")
    result = FIT.transistor_figures(runs((1.0, 1.0, 2.0, 1.0)))
    assert result["box"] == pytest.approx(4.0)
    assert result["shape"] == pytest.approx(4.0)
    assert result["spreads"][125.0] == pytest.approx(4 / 102 * 100)
    assert result["drifts"][5.5] == pytest.approx(0.02 / 1.01 / 165 * 1e6)
    assert result["supply"] == 110.0 and result["code"] == 12


def test_transistor_figures_pick_the_worst_output_in_either_order():
    first = FIT.transistor_figures(runs((2.0, 1.0, 1.0, 1.0)))
    last = FIT.transistor_figures(runs((1.0, 1.0, 1.0, 2.0)))
    assert first["spreads"] == pytest.approx(last["spreads"])
    assert first["drifts"] == pytest.approx(last["drifts"])
    assert first["box"] == pytest.approx(last["box"])


def test_transistor_figures_reject_a_garbled_sweep():
    bad = runs()
    temps, outputs = bad["temps"][3.6]
    outputs = outputs.copy()
    outputs[1, 3] = math.nan
    bad["temps"][3.6] = (temps, outputs)
    with pytest.raises(MeasureError):
        FIT.transistor_figures(bad)
    missing = runs()
    del missing["rails"][27.0]
    with pytest.raises(KeyError):
        FIT.row_text("tt_high", "schematic", FIT.transistor_figures(missing))


# Candidate netlists

def test_drawn_design_gives_the_drawn_netlists():
    for make, name in ((FIT.nagata_netlist, "nagata"), (FIT.ctat_netlist, "ctat"),
                       (FIT.summing_netlist, "summing_mirror")):
        drawn = FIT.element_lines((FIT.CIRCUITS / f"{name}.spice").read_text())
        assert FIT.element_lines(make(model.DRAWN)) == drawn


def chain_units(text, start, stop):
    """Resistor units on the path from start to stop in a chain netlist."""
    edges = {}
    for line in FIT.element_lines(text):
        fields = line.split()
        if fields[0].startswith(("XRc", "XRa", "XRb", "XRd", "XRe")):
            edges[fields[1]] = fields[2]
    node, count = start, 0
    while node != stop:
        node = edges[node]
        count += 1
    return count


def test_candidate_nagata_has_its_taps_counts_and_lengths():
    design = model.Design(taps=(6, 11, 20, 30), branches=(2, 1, 3, 5), m1=14, cascode=7,
                          input_length=52.5)
    text = FIT.nagata_netlist(design)
    assert chain_units(text, "casc", "refa") == 7
    assert [chain_units(text, "refa", node) for node in FIT.TAP_NODES] == [6, 11, 20, 30]
    lines = {line.split()[0]: line for line in FIT.element_lines(text)}
    assert "m=14 mult=14" in lines["XM1"] and "m=5 mult=5" in lines["XB4"]
    assert "m=2 mult=2" in lines["XB1"] and lines["XB4"].split()[2] == "bottom"
    rin = [line for name, line in lines.items() if name.startswith("XRin")]
    assert len(rin) == 8 and all(line.endswith("l=52.5") for line in rin)


def test_candidate_mirror_and_ctat_take_their_counts_and_length():
    design = model.Design(share=5, feed=28, copy=26, rv_length=40.0)
    mirror = {line.split()[0]: line for line in FIT.element_lines(FIT.summing_netlist(design))}
    assert "m=5 mult=5" in mirror["XMi"] and "m=5 mult=5" in mirror["XCi"]
    assert "m=28 mult=28" in mirror["XCf"] and "m=26 mult=26" in mirror["XMc"]
    assert "m=5 mult=5" in mirror["XMd"] and "m=1 mult=1" in mirror["XMk"]
    ctat = [line for line in FIT.element_lines(FIT.ctat_netlist(design)) if line.startswith("XRv")]
    assert len(ctat) == 10 and all(line.endswith("l=40") for line in ctat)


def test_write_core_keeps_the_includes_beside_it(tmp_path):
    core = FIT.write_core(model.Design(feed=24), tmp_path)
    assert sorted(path.name for path in tmp_path.iterdir()) == [
        "core.spice", "ctat.spice", "nagata.spice", "summing_mirror.spice"]
    assert ".include nagata.spice" in core.read_text()


def test_nagata_without_a_chain_fails(tmp_path):
    source = tmp_path / "nagata.spice"
    source.write_text("* title\n.subckt nagata vdd vss pd sum refa\nXM1 a b c d nfet m=16 mult=16\n"
                      ".ends nagata\n")
    with pytest.raises(ValueError, match="chain"):
        FIT.nagata_netlist(model.DRAWN, source)


# Search moves

def test_moves_stay_inside_the_ranges():
    assert FIT.moved(model.DRAWN, "taps", 0, 1).taps == (9, 11, 24, 31)
    assert FIT.moved(model.DRAWN, "taps", 0, 4) is None
    assert FIT.moved(model.DRAWN, "feed", None, 1) is None
    assert FIT.moved(model.DRAWN, "input_length", None, -1.0) is None
    assert FIT.moved(model.DRAWN, "input_length", None, 1.0).input_length == pytest.approx(68.945)
    assert FIT.moved(model.DRAWN, "branches", 0, -1) is None


def test_moves_taken_together_shift_every_tap_or_hand_a_unit_on():
    shifted = FIT.moved_together(model.DRAWN, FIT.MOVES[len(FIT.STEPS)], -1)
    assert shifted.taps == (7, 10, 23, 30)
    handed = FIT.moved_together(model.DRAWN, (("branches", 2, -1), ("branches", 3, 1)), 1)
    assert handed.branches == (1, 1, 3, 6)
    assert FIT.moved_together(model.DRAWN, (("feed", None, 1), ("copy", None, 1)), 1) is None
    lowered = FIT.moved_together(model.DRAWN, (("feed", None, 1), ("copy", None, 1)), -1)
    assert (lowered.feed, lowered.copy) == (28, 28)


# Constraints

class Solution:
    def __init__(self, drain=0.4, output=5e-6):
        self.nagata = type("Nagata", (), {"v_drain": drain, "i_in": 30e-6})
        self.output = output


@pytest.fixture
def fake_model(monkeypatch):
    """A model whose trim code and shared drain the test sets."""
    state = {"code": 14, "drain": 0.4}
    monkeypatch.setattr(FIT.model, "trim", lambda *args, **kwargs: state["code"])
    monkeypatch.setattr(FIT.model, "solve",
                        lambda *args, **kwargs: Solution(drain=state["drain"]))
    monkeypatch.setattr(FIT.model, "check_ranges", lambda *args, **kwargs: None)
    monkeypatch.setattr(FIT.model, "core_supply", lambda *args, **kwargs: 60e-6)
    fits = {FIT.ROOM: type("Fit", (), {"temp": FIT.ROOM}),
            FIT.HOT: type("Fit", (), {"temp": FIT.HOT})}
    return state, fits


@pytest.mark.parametrize("code, kept", [(5, True), (4, False), (26, True), (27, False)])
def test_start_keeps_five_codes_free_at_either_end(fake_model, code, kept):
    state, fits = fake_model
    state["code"] = code
    if kept:
        assert FIT.start(fits, model.DRAWN, "tt_high").code == code
    else:
        with pytest.raises(FIT.Rejected, match="trim code"):
            FIT.start(fits, model.DRAWN, "tt_high")
    assert FIT.start(fits, model.DRAWN, "tt_high", strict=False).code == code


def test_start_rejects_a_drain_under_a_quarter_volt_and_a_rise_of_i_in(fake_model):
    state, fits = fake_model
    state["drain"] = 0.249
    with pytest.raises(FIT.Rejected, match="shared drain"):
        FIT.start(fits, model.DRAWN, "tt_high")
    state["drain"] = 0.251
    limits = FIT.Limits(i_in={"tt_high": 29.0}, rest={"tt_high": 8.0})
    with pytest.raises(FIT.Rejected, match="I_IN"):
        FIT.start(fits, model.DRAWN, "tt_high", limits)
    limits.i_in["tt_high"] = 31.0
    figures = FIT.start(fits, model.DRAWN, "tt_high", limits)
    print("the part is the core, 5.2 outputs and the rest: 60 + 26 + 8 uA")
    assert figures.part_supply == pytest.approx(94.0)


# Search

class Bowl:
    """A merit that is least at one design and grows with the steps away from it."""

    def __init__(self, target):
        self.target, self.calls = target, 0

    def __call__(self, design, threshold):
        self.calls += 1
        value = (sum(abs(a - b) for a, b in zip(design.taps, self.target.taps))
                 + abs(design.m1 - self.target.m1) + abs(design.feed - self.target.feed) * 0.5)
        return value if value < threshold else None


def test_descend_reaches_the_least_design_of_a_bowl():
    target = model.Design(taps=(7, 13, 21, 30), m1=15, feed=28)
    run = Bowl(target)
    value, design = FIT.descend(run, model.DRAWN, run(model.DRAWN, math.inf))
    assert value == 0
    assert (design.taps, design.m1, design.feed) == (target.taps, target.m1, target.feed)


def test_walks_repeat_with_their_seed_and_differ_between_seeds(monkeypatch):
    print("every walk ends in the bowl's floor, by its own path")
    monkeypatch.setattr(FIT, "WALK_STEPS", 60)
    target = model.Design(taps=(7, 13, 21, 30), m1=15, feed=28)
    first = FIT.walk(Bowl(target), 1)
    again = FIT.walk(Bowl(target), 1)
    other = FIT.walk(Bowl(target), 2)
    assert first == again and first[0] == 0
    assert first[1] != other[1]


def test_search_caches_a_rejection_but_tries_a_dropped_candidate_again(monkeypatch):
    outcome = {}

    def evaluate(design, fits, rails, temps, limits, threshold, order):
        if outcome["raise"] is not None:
            raise outcome["raise"]("reason")
        return {"tt_high": figures(GRID)}

    monkeypatch.setattr(FIT, "evaluate", evaluate)
    monkeypatch.setattr(FIT, "with_mismatch", lambda figures, fits, design: figures)
    run = FIT.Search({}, None, FIT.SEARCH_TEMPS)
    dropped, rejected = model.Design(m1=15), model.Design(m1=17)
    outcome["raise"] = FIT.Dropped
    assert run(dropped, 1.0) is None and dropped not in run.merits
    outcome["raise"] = FIT.Rejected
    assert run(rejected, 1.0) is None and run.merits[rejected] is None
    outcome["raise"] = None
    assert run(rejected, 1.0) is None
    assert run(dropped, 9.0) == pytest.approx(FIT.merit({"tt_high": figures(GRID)}))
    assert run.counts == {"evaluated": 3, "dropped": 1, "rejected": 1}
