"""Noise measurement and model tests."""

import ast
import math
from pathlib import Path

import numpy as np
import pytest

from model import noise as model
from toprailbias import fixture, noise

GRID = np.logspace(-1, 6, 141)
MOS = "msky130_fd_pr__nfet_g5v0d10v5"


def device(path):
    return f"m.{path}.{MOS}"


# Band integral

def test_flat_density_integral():
    level = 4e-24
    assert noise.integrate(GRID, np.full(GRID.size, level), 0.1, 1e4) == pytest.approx(
        level * (1e4 - 0.1), rel=1e-9)


def test_one_over_f_integral():
    corner = 1e-20
    density = corner / GRID
    assert noise.integrate(GRID, density, 0.1, 1e4) == pytest.approx(
        corner * math.log(1e5), rel=1e-9)


def test_power_law_between_grid_points():
    density = 1e-22 * GRID ** -2
    exact = 1e-22 * (1 / 3.3 - 1 / 7.7e3)
    assert noise.integrate(GRID, density, 3.3, 7.7e3) == pytest.approx(exact, rel=1e-9)


def test_band_edges_off_grid():
    # Edges inside a segment must cut it, not round to the nearest point
    level = 1e-24
    assert noise.integrate(GRID, np.full(GRID.size, level), 1.5, 2.5) == pytest.approx(
        level * 1.0, rel=1e-9)


def test_integral_is_power_so_a_factor_two_fails():
    level = (1e-12) ** 2
    value = noise.rms(GRID, np.full(GRID.size, level), 1.0, 1e4 + 1.0)
    assert value == pytest.approx(1e-10, rel=1e-9)
    assert value != pytest.approx(2e-10, rel=0.1)
    assert value != pytest.approx(0.5e-10, rel=0.1)
    assert noise.rms(GRID, np.full(GRID.size, 4 * level), 1.0, 1e4 + 1.0) == pytest.approx(
        2 * value, rel=1e-9)


@pytest.mark.parametrize("band", [(0.05, 1e4), (0.1, 2e6), (10.0, 1.0), (5.0, 5.0)])
def test_band_outside_table_or_empty(band):
    with pytest.raises(noise.NoiseError):
        noise.integrate(GRID, np.full(GRID.size, 1e-24), *band)


def test_density_at_interpolates_power_law():
    density = 1e-20 / GRID
    assert noise.density_at(GRID, density, 37.0) == pytest.approx(1e-20 / 37.0, rel=1e-9)
    with pytest.raises(noise.NoiseError, match="outside"):
        noise.density_at(GRID, density, 2e6)


@pytest.mark.parametrize("density", [np.zeros(141), np.full(141, -1e-24), np.full(141, np.nan)])
def test_density_must_be_positive_and_finite(density):
    with pytest.raises(noise.NoiseError):
        noise.integrate(GRID, density, 1.0, 10.0)


def test_frequencies_must_rise():
    with pytest.raises(noise.NoiseError, match="rising"):
        noise.integrate(GRID[::-1], np.full(141, 1e-24), 1.0, 10.0)


# Density tables

def write(path, text):
    path.write_text(text)
    return path


def test_read_density(tmp_path):
    path = write(tmp_path / "density.txt",
                 " frequency onoise_spectrum switches\n 1 2e-20 -1e-25\n 10 2e-21 -1e-25\n")
    frequency, table = noise.read_density(path)
    assert list(frequency) == [1.0, 10.0]
    assert list(table["onoise_spectrum"]) == [2e-20, 2e-21]
    assert list(table["switches"]) == [-1e-25, -1e-25]


def test_read_density_missing(tmp_path):
    with pytest.raises(noise.NoiseError, match="missing"):
        noise.read_density(tmp_path / "density.txt")


@pytest.mark.parametrize("text, message", [
    ("", "empty"),
    (" frequency onoise_spectrum\n 1 2e-20\n", "no column switches"),
    (" 1 2e-20 0\n 10 2e-21 0\n", "no frequency heading"),
    (" frequency onoise_spectrum switches\n 1 2e-20 0\n 10 garbled 0\n", "not numeric"),
    (" frequency onoise_spectrum switches\n 1 2e-20 0\n 10 2e-21\n", "columns"),
    (" frequency onoise_spectrum switches\n 1 nan 0\n", "NaN"),
    (" frequency onoise_spectrum switches\n", "no data"),
])
def test_read_density_garbled(tmp_path, text, message):
    with pytest.raises(noise.NoiseError, match=message):
        noise.read_density(write(tmp_path / "density.txt", text))


def test_written_table_round_trip(tmp_path):
    result = {
        "frequency": GRID, "model": GRID * 3, "core": GRID * 4, "trim": GRID * 5,
        "legs": GRID * 6,
        "outputs": {0: {"density": GRID * 1, "switch_density": -GRID * 2}},
    }
    noise.write_table(result, tmp_path / "out0_noise.txt")
    columns = noise.read_written(tmp_path / "out0_noise.txt")
    assert list(columns) == ["frequency", "out0", "switches", "model", "is", "trim", "legs"]
    assert columns["model"] == pytest.approx(GRID * 3, rel=1e-8)
    with pytest.raises(noise.NoiseError, match="missing"):
        noise.read_written(tmp_path / "none.txt")


# Device totals

def totals():
    return {
        "onoise_total": 10.0,
        f"onoise_total.{device('xdut.xtrim.xmin')}": 7.0,
        f"onoise_total.{device('xdut.xtrim.xmin')}.id": 5.0,
        f"onoise_total.{device('xdut.xtrim.xmin')}.1overf": 2.0,
        f"onoise_total.{device('xdut.xtrim.xsin')}": -1.0,
        f"onoise_total.{device('xdut.xtrim.xsin')}.id": -1.0,
        "onoise_total_r.xdut.xtrim.xrb.rbody": 4.0,
        "onoise_total_r.xdut.xtrim.xrb.rbody_thermal": 4.0,
        "inoise_total": 99.0,
    }


def test_device_totals_drop_generators():
    devices, total = noise.device_totals(totals())
    assert total == 10.0
    assert devices == {device("xdut.xtrim.xmin"): 7.0, device("xdut.xtrim.xsin"): -1.0,
                       "r.xdut.xtrim.xrb.rbody": 4.0}


def test_device_totals_generators_must_add_up():
    values = totals()
    values[f"onoise_total.{device('xdut.xtrim.xmin')}.id"] = 6.0
    with pytest.raises(noise.NoiseError, match="generators"):
        noise.device_totals(values)


def test_device_totals_must_reach_total():
    values = totals()
    values["onoise_total"] = 20.0
    with pytest.raises(noise.NoiseError, match="not the total"):
        noise.device_totals(values)


def test_device_totals_need_summary():
    with pytest.raises(noise.NoiseError, match="pts_per_summary"):
        noise.device_totals({"onoise_total": 1.0})
    with pytest.raises(noise.NoiseError, match="no onoise_total"):
        noise.device_totals({"inoise_total": 1.0})


# Switch exclusion

@pytest.mark.parametrize("code, names", [
    (14, ("xsin", "xsfix", "xs1", "xs2", "xs3")),
    (0, ("xsin", "xsfix")),
    (1, ("xsin", "xsfix", "xs0")),
    (16, ("xsin", "xsfix", "xs4")),
    (31, ("xsin", "xsfix", "xs0", "xs1", "xs2", "xs3", "xs4")),
])
def test_switch_names(code, names):
    assert noise.switch_names(code) == names


def test_select_switches_exactly():
    devices = {device(f"xdut.xtrim.{name}"): -float(index + 1)
               for index, name in enumerate(("xsin", "xsfix", "xs0", "xs1", "xs2", "xs3", "xs4"))}
    devices.update({
        device("xdut.xtrim.xmin"): 5.0,
        device("xdut.xtrim.xsin2"): -9.0,
        device("xdut.xcore.xsin"): -9.0,
        device("xtrim.xs1"): -9.0,
        "r.xdut.xtrim.xs1": -9.0,
    })
    assert noise.select_switches(devices, 14) == {
        "xsin": -1.0, "xsfix": -2.0, "xs1": -4.0, "xs2": -5.0, "xs3": -6.0}
    with pytest.raises(noise.NoiseError, match="xs0, xsfix, xsin"):
        noise.select_switches(devices, 1, path="xtrim")


def test_select_switches_missing():
    devices = {device("xdut.xtrim.xsin"): -1.0, device("xdut.xtrim.xsfix"): -1.0}
    with pytest.raises(noise.NoiseError, match="xs1, xs2, xs3"):
        noise.select_switches(devices, 14)


@pytest.mark.parametrize("terms", [{"a": -3.0, "b": 1.0}, {"b": 1.0, "a": -3.0}])
def test_worst_by_magnitude_either_order(terms):
    assert noise.worst(terms) == ("a", -3.0)


def test_worst_of_nothing():
    with pytest.raises(noise.NoiseError):
        noise.worst({})


@pytest.mark.parametrize("devices", [
    {"sw": -5.0, "small": -1e-12, "big": -2e-6, "good": 1.0},
    {"good": 1.0, "big": -2e-6, "small": -1e-12, "sw": -5.0},
])
def test_stray_negative_either_order(devices):
    with pytest.raises(noise.NoiseError, match="big"):
        noise.stray_negative(devices, {"sw"}, total=1.0)
    tolerated = {name: value for name, value in devices.items() if name != "big"}
    assert noise.stray_negative(tolerated, {"sw"}, total=1.0) == {"small": -1e-12}


def test_signed_root():
    assert noise.signed_root(-4.0) == -2.0
    assert noise.signed_root(9.0) == 3.0


# Decks

def test_rail_becomes_noise_input():
    body = noise.rail_with_ac(fixture.harness(14, 3.6))
    assert "Vrail vin 0 DC 3.6 AC 1" in body.splitlines()
    with pytest.raises(noise.NoiseError, match="Vrail"):
        noise.rail_with_ac(body)


def test_klu_log_rejected():
    noise.check_solver("Using SPARSE 1.3 as Direct Linear Solver\n", "sparse.log")
    with pytest.raises(noise.NoiseError, match="KLU"):
        noise.check_solver("Circuit: x\nUsing KLU as Direct Linear Solver\n", "klu.log")


def test_pins_follow_code():
    assert noise.pin_sources(14, 3.6) == [
        "Vpin_trim4 trim4 0 0", "Vpin_trim3 trim3 0 3.6", "Vpin_trim2 trim2 0 3.6",
        "Vpin_trim1 trim1 0 3.6", "Vpin_trim0 trim0 0 0"]


# Model

def test_trim_gain():
    assert model.trim_gain(14) == pytest.approx(42 / 43)
    assert model.trim_gain(0) == pytest.approx(28 / 43)
    for code in (-1, 32, 14.0, True):
        with pytest.raises(model.ModelError):
            model.trim_gain(code)


def test_output_density_composition():
    core, trim, legs = np.array([4.0, 8.0]), np.array([1.0, 2.0]), np.array([0.5, 0.25])
    expected = (42 / 43) ** 2 * core + trim + legs
    assert model.output_density(core, trim, legs, 14) == pytest.approx(expected, rel=1e-12)


def test_output_density_scales():
    core, trim, legs = np.array([4.0]), np.array([1.0]), np.array([0.5])
    g_trim, g_legs = 42 / 43 * 1.01, 1.0 * 0.98
    expected = (g_trim * g_legs) ** 2 * 4.0 + g_legs ** 2 * 1.0 + 0.5
    assert model.output_density(core, trim, legs, 14, 1.01, 0.98) == pytest.approx(
        [expected], rel=1e-12)


@pytest.mark.parametrize("arguments", [
    ([1.0, 2.0], [1.0], [1.0], 14, 1.0, 1.0),
    ([-1.0], [1.0], [1.0], 14, 1.0, 1.0),
    ([np.nan], [1.0], [1.0], 14, 1.0, 1.0),
    ([1.0], [1.0], [1.0], 14, 2.5, 1.0),
    ([1.0], [1.0], [1.0], 14, 1.0, 0.0),
    ([], [], [], 14, 1.0, 1.0),
])
def test_output_density_rejects(arguments):
    with pytest.raises(model.ModelError):
        model.output_density(*arguments)


def test_switch_bound():
    bound = model.switch_bound(1000.0, 2e-6, 0.5, 27.0)
    assert bound == pytest.approx(4 * 1.380649e-23 * 300.15 * 1000.0 * (1e-6) ** 2, rel=1e-12)
    assert model.switch_bound(1000.0, 2e-6, 0.5, 127.0) > bound
    for arguments in ((0.0, 2e-6, 1.0, 27.0), (1e3, -1e-6, 1.0, 27.0), (1e3, 1e-6, 1.0, -300.0)):
        with pytest.raises(model.ModelError):
            model.switch_bound(*arguments)


def flat_result(model_level):
    level = 1e-24
    return {
        "frequency": GRID,
        "core": np.full(GRID.size, level),
        "trim": np.full(GRID.size, level),
        "legs": np.full(GRID.size, level),
        "model": np.full(GRID.size, model_level),
        "bounds": {"xsin": 4e-26},
        "outputs": {0: {"frequency": GRID, "density": np.full(GRID.size, level),
                        "switches": {"xsin": -1e-26}}},
    }


@pytest.mark.parametrize("model_level", [1.21e-24, 0.81e-24])
def test_model_error_either_side(model_level):
    figures = dict(noise.figures(flat_result(model_level)))
    assert figures["model_error_pct"] == pytest.approx(10.0, rel=1e-6)
    assert figures["out0_rms_pa"] == pytest.approx(1e-12 * math.sqrt(1e4 - 0.1) * 1e12, rel=1e-9)
    assert figures["out0_density_1khz_pa"] == pytest.approx(1.0, rel=1e-9)
    assert figures["switch_terms_pa"] == pytest.approx(-1e-13 * 1e12, rel=1e-9)
    assert figures["switch_bound_pa"] == pytest.approx(2e-13 * 1e12, rel=1e-9)


def test_compose_scales_and_bounds():
    values = {"is_a": 5e-6, "itrim_a": 4.9e-6, "gds_xsin": 1e-3, "gds_xmin": 2e-8,
              "gds_xsfix": 1e-3, "gds_xmfix": 1e-8}
    for bit in (1, 2, 3):
        values[f"gds_xs{bit}"] = 1e-3
        values[f"gds_xm{bit}"] = 1e-9
    core, trim, legs = np.array([4.0]), np.array([1.0]), np.array([0.5])
    result = {"code": 14, "core": core, "trim": trim, "legs": legs,
              "itrim_a": 5e-6 * 42 / 43 * 1.01, "out0_a": 4.9e-6 * 0.98,
              "outputs": {0: {"values": values}}}
    model.compose(result, 27.0)
    assert result["trim_scale"] == pytest.approx(1.01, rel=1e-9)
    assert result["legs_scale"] == pytest.approx(0.98, rel=1e-9)
    g_trim, g_legs = 42 / 43 * 1.01, 0.98
    assert result["model"] == pytest.approx([(g_trim * g_legs) ** 2 * 4 + g_legs ** 2 + 0.5])
    assert set(result["bounds"]) == {"xsin", "xsfix", "xs1", "xs2", "xs3"}
    assert result["bounds"]["xsin"] > result["bounds"]["xsfix"]


def test_compose_needs_a_measured_result():
    with pytest.raises(KeyError):
        model.compose({"code": 14, "outputs": {0: {"values": {}}}}, 27.0)


def test_harness_package_imports_nothing_from_model():
    package = Path(noise.__file__).parent
    for path in package.glob("*.py"):
        for node in ast.walk(ast.parse(path.read_text())):
            names = []
            if isinstance(node, ast.Import):
                names = [alias.name for alias in node.names]
            elif isinstance(node, ast.ImportFrom):
                names = [node.module or ""]
            assert not any(name == "model" or name.startswith("model.") for name in names), path
