"""Model equation tests."""

from pathlib import Path
import importlib.util
import math

import numpy as np
import pytest
from scipy.optimize import minimize_scalar

from model import blocks
from model import toprailbias as model

ROOT = Path(__file__).resolve().parent.parent


def load_bench():
    spec = importlib.util.spec_from_file_location("model_bench", ROOT / "benches" / "model.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


class FixedCascode:
    """A cascode whose source sits at a fixed drop below its gate."""

    def __init__(self, drop=0.3, gm=1.0):
        self.drop, self.gm = drop, gm

    def current(self, vg, vs, offset=0.0):
        return self.gm * (vg - offset - self.drop - vs)


def square_parameters(k_unit, vt, r_unit, r_in):
    """Model parameters with square-law nagata devices and ideal resistors."""
    return model.Parameters(
        temp=27.0, unit=model.square_law(k_unit, vt), cascode=FixedCascode(), ctat=None,
        r_unit=r_unit, r_in=r_in, r_v=None, copies=None, pmos_gate=None, trim=None,
        trim_input=None, trim_gate=None, legs=None, legs_drop=None, legs_gate=None, load=None)


def branch_peak(parameters, index, rails, offsets=model.NO_OFFSETS):
    """I_IN at which branch index peaks, from a coarse rail sweep refined by a bounded search."""
    def branch(rail):
        return model.nagata(parameters, rail, offsets).branches[index]

    values = [branch(rail) for rail in rails]
    best = int(np.argmax(values))
    low, high = rails[max(best - 1, 0)], rails[min(best + 1, len(rails) - 1)]
    found = minimize_scalar(lambda rail: -branch(rail), bounds=(low, high), method="bounded",
                            options={"xatol": 1e-7})
    return model.nagata(parameters, found.x, offsets).i_in


# Nagata branches

K_UNIT = 2e-5
VT = 0.8
R_UNIT = 700.0
R_IN = 90e3
RAILS = np.linspace(0.9, 9.0, 200)


@pytest.mark.parametrize("index", [0, 1, 2])
def test_square_law_branch_peaks_at_textbook_current(index):
    print(f"branch B{index + 1}: square law, K1 = 16 K, peak at 1/(4 R_k^2 K1)")
    parameters = square_parameters(K_UNIT, VT, R_UNIT, R_IN)
    r_k = model.TAP_UNITS[index] * R_UNIT
    expected = 1 / (4 * r_k ** 2 * model.M1_UNITS * K_UNIT)
    peak = branch_peak(parameters, index, RAILS)
    assert peak == pytest.approx(expected, rel=0.01)


def test_doubled_tap_drop_moves_the_peak():
    print("a tap drop twice as large must move the peak by a factor of four")
    parameters = square_parameters(K_UNIT, VT, R_UNIT, R_IN)
    r_k = model.TAP_UNITS[0] * R_UNIT
    textbook = 1 / (4 * r_k ** 2 * model.M1_UNITS * K_UNIT)
    doubled = square_parameters(K_UNIT, VT, 2 * R_UNIT, R_IN)
    peak = branch_peak(doubled, 0, RAILS)
    assert peak != pytest.approx(textbook, rel=0.1)
    assert peak == pytest.approx(textbook / 4, rel=0.02)


def test_tap_drop_of_the_wrong_sign_is_caught():
    print("a tap that raised the gate would never peak at the textbook current")
    parameters = square_parameters(K_UNIT, VT, R_UNIT, R_IN)
    point = model.nagata(parameters, 3.6)
    unit = point.i_in / model.M1_UNITS
    for units, branch in zip(model.BRANCH_UNITS, point.branches):
        assert branch < units * unit

    # Swap the sign of the chain and the branch rises with the rail to the end of the sweep
    r_k = model.TAP_UNITS[0] * R_UNIT
    textbook = 1 / (4 * r_k ** 2 * model.M1_UNITS * K_UNIT)
    flipped = model.Offsets(resistor={name: -2.0 for name in model.CHAIN_GROUPS})
    assert branch_peak(parameters, 0, RAILS, flipped) > 2 * textbook


def test_m1_carries_i_in():
    print("M1's sixteen units carry exactly the current through R_IN")
    parameters = square_parameters(K_UNIT, VT, R_UNIT, R_IN)
    point = model.nagata(parameters, 3.6)
    r_c = model.CASC_UNITS * R_UNIT
    assert point.i_in == pytest.approx((3.6 - point.v_refa) / (R_IN + r_c), rel=1e-9)
    overdrive = point.v_refa - VT
    assert model.M1_UNITS * K_UNIT * overdrive ** 2 == pytest.approx(point.i_in, rel=1e-6)


def test_tap_resistances_accumulate():
    print("tap resistances follow the 8, 11, 24 and 31 unit taps")
    assert model.tap_resistances(100.0) == pytest.approx((800.0, 1100.0, 2400.0, 3100.0))
    offsets = model.Offsets(resistor={"chain_b": 0.1})
    assert model.tap_resistances(100.0, offsets) == pytest.approx((800.0, 1130.0, 2430.0, 3130.0))


# EKV law

def test_ekv_interpolation_limits():
    print("EKV interpolation: exponential in weak inversion, square in strong")
    assert model.ekv_interpolation(-20) == pytest.approx(math.exp(-20), rel=1e-3)
    assert model.ekv_interpolation(40) == pytest.approx(400, rel=1e-3)


def test_fit_recovers_an_ekv_surface():
    print("fitting a surface made by the EKV equation recovers its parameters")
    gate = np.linspace(0.3, 2.0, 60)
    drain = np.linspace(0.05, 1.5, 20)
    gates, drains = np.meshgrid(gate, drain, indexing="ij")
    ut = model.thermal_voltage(27)
    surface = model.ekv_current(gates, 0.0, drains, 2e-7, 0.85, 1.4, 0.03, ut)
    law = model.fit_law(gate, drain, surface, 27)
    assert law.vt0 == pytest.approx(0.85, abs=2e-3)
    assert law.slope == pytest.approx(1.4, rel=1e-2)
    check = law.current(1.1, 0.7) / model.ekv_current(1.1, 0.0, 0.7, 2e-7, 0.85, 1.4, 0.03, ut)
    assert check == pytest.approx(1.0, rel=1e-4)


def test_fit_residual_follows_a_surface_off_the_ekv_form():
    print("the residual spline carries what the EKV core misses")
    gate = np.linspace(0.3, 2.0, 120)
    drain = np.linspace(0.05, 1.5, 20)
    gates, drains = np.meshgrid(gate, drain, indexing="ij")
    ut = model.thermal_voltage(27)
    surface = model.ekv_current(gates, 0.0, drains, 2e-7, 0.85, 1.4, 0.03, ut) * (
        1 + 0.2 * np.sin(3 * gates))
    law = model.fit_law(gate, drain, surface, 27)
    expected = model.ekv_current(1.23, 0.0, 0.62, 2e-7, 0.85, 1.4, 0.03, ut) * (
        1 + 0.2 * math.sin(3 * 1.23))
    assert law.current(1.23, 0.62) == pytest.approx(expected, rel=1e-3)


def test_fit_rejects_a_garbled_surface():
    gate = np.linspace(0.3, 2.0, 10)
    drain = np.linspace(0.05, 1.5, 5)
    with pytest.raises(model.ModelError, match="shape"):
        model.fit_law(gate, drain, np.ones((5, 10)), 27)
    surface = np.ones((10, 5))
    surface[3, 2] = np.nan
    with pytest.raises(model.ModelError, match="NaN"):
        model.fit_law(gate, drain, surface, 27)


def test_threshold_offset_lowers_the_current():
    law = model.square_law(1e-6, 0.8)
    assert law.current(1.2, 1.0, offset=0.01) < law.current(1.2, 1.0)


# Stages and characteristics

def test_stage_gain_and_conductance():
    print("a stage with 1% per volt of output conductance")
    inputs = np.linspace(1e-6, 5e-6, 5)
    outputs = np.linspace(0.5, 5.0, 10)
    table = 0.8 * inputs[:, None] * (1 + 0.01 * (outputs[None, :] - 1))
    stage = model.stage(inputs, outputs[::-1], table[:, ::-1], 0.8)
    assert stage.gain(3e-6, 1.0) == pytest.approx(0.8, rel=1e-6)
    assert stage.gain(3e-6, 3.0) == pytest.approx(0.8 * 1.02, rel=1e-6)
    assert stage.conductance(3e-6, 3.0) == pytest.approx(0.01 / 1.02, rel=1e-3)


def test_stage_rejects_a_dead_output():
    inputs = np.linspace(1e-6, 5e-6, 5)
    outputs = np.linspace(0.5, 5.0, 10)
    with pytest.raises(model.ModelError, match="not positive"):
        model.stage(inputs, outputs, np.zeros((5, 10)), 1.0)


def test_curve_inverse_and_slope():
    print("a diode with VGS = 1 + 0.1 ln(I/1uA) has gm/I of 10 per volt")
    currents = np.linspace(1e-6, 10e-6, 200)
    curve = model.Curve(currents, 1 + 0.1 * np.log(currents / 1e-6))
    assert curve.inverse(curve(4e-6)) == pytest.approx(4e-6, rel=1e-3)
    assert curve.log_slope(4e-6) == pytest.approx(10.0, rel=1e-2)
    with pytest.raises(model.ModelError, match="monotonic"):
        model.Curve([1, 2, 3, 4], [1, 3, 2, 4])


def test_trim_gain_steps():
    assert model.trim_gain(14) == pytest.approx(42 / 43)
    assert model.trim_gain(0) == pytest.approx(28 / 43)
    assert model.trim_gain(31) == pytest.approx(59 / 43)
    for code in (-1, 32, 14.0, True):
        with pytest.raises(model.ModelError):
            model.trim_gain(code)


def test_spread_and_drift():
    assert model.spread_pct([4.9, 5.0, 5.1]) == pytest.approx(4.0)
    assert model.box_drift_ppm([-40, 125], [4.95, 5.05]) == pytest.approx(0.1 / 5 / 165 * 1e6)


def test_resistor_sigma_halves_with_four_times_the_units():
    one = model.resistor_sigma(1.41, 1.715, 1, 0.3)
    assert model.resistor_sigma(1.41, 1.715, 4, 0.3) == pytest.approx(one / 2)
    assert model.vt_sigma(8.2e-3, 1, 4, 16) == pytest.approx(8.2e-3 / 8)


# Block tables

def write_table(path, columns):
    rows = np.column_stack([np.arange(len(columns[0]))] + list(columns))
    path.write_text("index " + " ".join(f"v{index}" for index in range(len(columns))) + "\n"
                    + "\n".join(" ".join(f"{value:.9e}" for value in row) for row in rows) + "\n")


def test_missing_block_table_fails(tmp_path):
    with pytest.raises(blocks.BlockTableError, match="missing"):
        blocks.read(tmp_path, [27.0], 14)


def test_garbled_block_table_fails(tmp_path):
    (tmp_path / "unit_t00.txt").write_text("index v0\n0 1.0e-6\n1 nonsense\n")
    with pytest.raises(blocks.BlockTableError, match="unreadable"):
        blocks.read(tmp_path, [27.0], 14)


def test_short_block_table_fails(tmp_path):
    write_table(tmp_path / "unit_t00.txt", [np.ones(17)])
    with pytest.raises(blocks.BlockTableError, match="points, expected"):
        blocks.read(tmp_path, [27.0], 14)


def test_block_deck_sweeps_every_temperature():
    deck = blocks.deck(Path("header.spice"), [Path("cells.spice")], "trim", [-40.0, 27.0], 14)
    assert deck.count("set temp=") == 2
    assert "set temp=-40" in deck and "set temp=27" in deck
    assert ".include cells.spice" in deck
    assert "Rt_trim4 t_trim4 0 1k" in deck and "Rt_trim3 t_trim3 t_vdd 1k" in deck
    unit = blocks.deck(Path("header.spice"), [Path("cells.spice")], "unit", [27.0], 14)
    assert "cells.spice" not in unit


# Bench measurement

def test_agreement_picks_the_worst_point_in_either_order():
    bench = load_bench()
    modelled = np.array([5.0, 5.0, 5.0])
    first = np.array([[5.0, 4.9, 5.05], [5.0, 5.0, 5.0]])
    assert bench.agreement_pct(modelled, first) == pytest.approx((5.0 / 4.9 - 1) * 100)
    assert bench.agreement_pct(modelled, first[::-1, ::-1]) == pytest.approx((5.0 / 4.9 - 1) * 100)
    assert bench.agreement_pct(modelled * 2, first) > 90


def test_agreement_rejects_bad_input():
    bench = load_bench()
    with pytest.raises(ValueError):
        bench.agreement_pct(np.ones(3), np.ones((4, 2)))
    with pytest.raises(ValueError):
        bench.agreement_pct(np.ones(2), np.array([[1.0, 0.0]]))


# Design as an argument

def test_drawn_design_is_the_drawn_core():
    drawn = model.DRAWN
    assert drawn.taps == (8, 11, 24, 31) and drawn.branches == (1, 1, 4, 5)
    assert (drawn.m1, drawn.cascode, drawn.share, drawn.feed, drawn.copy) == (16, 15, 4, 29, 29)
    assert (drawn.input_length, drawn.rv_length) == (67.945, 42.41)


def test_design_rejects_taps_that_do_not_rise_and_empty_counts():
    with pytest.raises(model.ModelError, match="rise"):
        model.Design(taps=(8, 8, 22, 32))
    with pytest.raises(model.ModelError, match="four"):
        model.Design(taps=(8, 12, 22))
    with pytest.raises(model.ModelError, match="count"):
        model.Design(branches=(1, 0, 4, 3))
    with pytest.raises(model.ModelError, match="length"):
        model.Design(rv_length=0.0)


@pytest.mark.parametrize("m1", [8, 24])
def test_design_m1_moves_the_textbook_peak(m1):
    print(f"with {m1} M1 units the first branch peaks at 1/(4 R_1^2 {m1} K)")
    parameters = square_parameters(K_UNIT, VT, R_UNIT, R_IN)
    design = model.Design(m1=m1)
    r_k = model.TAP_UNITS[0] * R_UNIT
    expected = 1 / (4 * r_k ** 2 * m1 * K_UNIT)

    def branch(rail):
        return model.nagata(parameters, rail, design=design).branches[0]

    values = [branch(rail) for rail in RAILS]
    best = int(np.argmax(values))
    found = minimize_scalar(lambda rail: -branch(rail), bounds=(RAILS[best - 1], RAILS[best + 1]),
                            method="bounded", options={"xatol": 1e-7})
    peak = model.nagata(parameters, found.x, design=design).i_in
    assert peak == pytest.approx(expected, rel=0.01)


def test_design_taps_and_counts_reach_the_branches():
    print("a first tap twice as deep quarters the first branch's peak current")
    parameters = square_parameters(K_UNIT, VT, R_UNIT, R_IN)
    deeper = model.Design(taps=(16, 20, 24, 32), branches=(2, 1, 4, 3))
    expected = 1 / (4 * (16 * R_UNIT) ** 2 * model.M1_UNITS * K_UNIT)

    def branch(rail):
        return model.nagata(parameters, rail, design=deeper).branches[0]

    values = [branch(rail) for rail in RAILS]
    best = int(np.argmax(values))
    found = minimize_scalar(lambda rail: -branch(rail), bounds=(RAILS[best - 1], RAILS[best + 1]),
                            method="bounded", options={"xatol": 1e-7})
    assert model.nagata(parameters, found.x, design=deeper).i_in == pytest.approx(expected,
                                                                                  rel=0.01)

    # Two units on the first tap carry twice one unit's current at the same gate
    point = model.nagata(parameters, 2.0, design=deeper)
    gate = point.v_refa - 16 * R_UNIT * point.i_in
    assert gate > VT + 0.05
    assert point.branches[0] == pytest.approx(2 * K_UNIT * (gate - VT) ** 2, rel=1e-9)
    assert model.tap_resistances(100.0, taps=deeper.taps) == pytest.approx((1600, 2000, 2400, 3200))


def test_design_cascode_and_input_length_reach_i_in():
    print("R_IN grows by eight units times the body per um, and R_c by its units")
    parameters = square_parameters(K_UNIT, VT, R_UNIT, R_IN)
    parameters.input_per_length = 2000.0
    design = model.Design(cascode=4, input_length=model.INPUT_LENGTH + 1.5)
    assert model.input_resistance(parameters, design) == pytest.approx(R_IN + 8 * 2000.0 * 1.5)
    assert model.input_resistance(parameters) == R_IN
    point = model.nagata(parameters, 3.6, design=design)
    total = R_IN + 8 * 2000.0 * 1.5 + 4 * R_UNIT
    assert point.i_in == pytest.approx((3.6 - point.v_refa) / total, rel=1e-9)


def test_rv_resistance_grows_with_its_length():
    parameters = square_parameters(K_UNIT, VT, R_UNIT, R_IN)
    parameters.r_v, parameters.rv_per_length = 200e3, 500.0
    assert model.rv_resistance(parameters) == 200e3
    design = model.Design(rv_length=model.RV_LENGTH - 4.0)
    assert model.rv_resistance(parameters, design) == pytest.approx(200e3 - 10 * 500.0 * 4.0)


class Copy:
    ratio = 29 / 5


def test_copy_scale_is_one_for_the_drawn_counts_and_follows_the_design():
    parameters = square_parameters(K_UNIT, VT, R_UNIT, R_IN)
    parameters.copies = {"feed": Copy(), "copy": Copy()}
    assert model.copy_scale(parameters, "feed") == 1.0
    assert model.copy_scale(parameters, "copy", model.Design(copy=24)) == pytest.approx(24 / 29)
    assert model.copy_scale(parameters, "feed", model.Design(feed=40)) == pytest.approx(40 / 29)


def test_mismatch_devices_follow_the_design():
    parameters = square_parameters(K_UNIT, VT, R_UNIT, R_IN)
    parameters.r_v, parameters.rv_per_length, parameters.input_per_length = 2e5, 500.0, 2000.0
    parameters.head_share, parameters.input_head_share = 0.3, 0.02
    drawn = model.mismatch_devices(parameters)
    design = model.Design(m1=4, branches=(4, 1, 4, 3), feed=8, taps=(2, 12, 22, 32))
    moved = model.mismatch_devices(parameters, design=design)
    print("a quarter of the units doubles the threshold sigma")
    assert moved["M1"][1] == pytest.approx(2 * drawn["M1"][1])
    assert moved["B1"][1] == pytest.approx(drawn["B1"][1] / 2)
    assert moved["Mf"][1] == pytest.approx((29 / 8) ** 0.5 * drawn["Mf"][1])
    assert moved["chain_a"][1] == pytest.approx(2 * drawn["chain_a"][1])
    assert moved["Mc"][1] == drawn["Mc"][1]


class FlatLaw:
    gate_range, second_range = (0.2, 2.2), (0.02, 2.0)

    def current(self, vg, second, offset=0.0):
        return 1e-6


def test_check_ranges_passes_inside_and_names_what_lies_outside():
    ranges = dict(gate_range=(0.3, 2.8), second_range=(0.0, 1.4))
    stage = type("Stage", (), {"input_range": (1e-7, 5e-6), "output_range": (0.1, 5.5)})
    trim = type("Stage", (), {"input_range": (1e-6, 12e-6)})
    parameters = model.Parameters(
        temp=27.0, unit=FlatLaw(), cascode=type("Law", (), ranges), ctat=FlatLaw(),
        r_unit=700.0, r_in=R_IN, r_v=2e5, copies={"feed": stage}, pmos_gate=None, trim=trim,
        trim_input=None, trim_gate=None, legs=trim, legs_drop=None, legs_gate=None, load=None)

    def point(v_refa=1.1, i_in=20e-6, v_drain=0.4, total=1e-6, v_feed=0.8, v_is=1.1):
        core = model.Nagata(i_in=i_in, v_refa=v_refa, v_drain=v_drain, branches=(), total=total)
        return model.Point(vdd=3.6, code=14, nagata=core, feed=0, v_feed=v_feed, ctat_sink=0,
                           share=0, copy=0, i_is=5e-6, v_is=v_is, i_trim=5e-6, v_itrim=2.0,
                           output=5e-6, v_output=0.7)

    model.check_ranges(parameters, point())
    print("a deepest tap at 1.1 V - 32 x 700 ohm x 45 uA = 0.092 V is below the unit's 0.2 V gate")
    with pytest.raises(model.ModelError, match="nagata unit gate"):
        model.check_ranges(parameters, point(i_in=45e-6))
    with pytest.raises(model.ModelError, match="summing mirror sum"):
        model.check_ranges(parameters, point(total=6e-6))
    with pytest.raises(model.ModelError, match="ctat gate"):
        model.check_ranges(parameters, point(v_feed=0.1))


def test_core_supply_adds_i_in_the_replica_the_diode_and_every_copy():
    print("20 uA of I_IN, 1 uA of replica, a 1 uA sum with its knee fifth, 0.8 + 6.4 + 6.4 uA")
    parameters = square_parameters(K_UNIT, VT, R_UNIT, R_IN)
    parameters.unit = FlatLaw()
    core = model.Nagata(i_in=20e-6, v_refa=1.1, v_drain=0.4, branches=(), total=1e-6)
    point = model.Point(vdd=5.5, code=14, nagata=core, feed=6.4e-6, v_feed=0.8, ctat_sink=3e-6,
                        share=0.8e-6, copy=6.4e-6, i_is=5e-6, v_is=1.1, i_trim=5e-6,
                        v_itrim=2.0, output=5e-6, v_output=0.7)
    assert model.core_supply(parameters, point) == pytest.approx(35.8e-6)
    point.copy = 3.2e-6
    assert model.core_supply(parameters, point) == pytest.approx(32.6e-6)
