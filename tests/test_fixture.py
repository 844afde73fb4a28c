"""Testbench harness tests."""

import numpy as np
import pytest

from toprailbias import fixture, ngspice
from toprailbias.measure import MeasureError

PINS = {"trim4": 4, "trim3": 3, "trim2": 2, "trim1": 1, "trim0": 0}


def elements(text):
    """Map each element name to its fields, skipping comments and controls."""
    table = {}
    for line in text.splitlines():
        fields = line.split()
        if not fields or fields[0][0] in "*.":
            continue
        table[fields[0].lower()] = fields
    return table


def trim_levels(text):
    table = elements(text)
    return {pin: " ".join(table[f"vtrim{index}"][3:]) for pin, index in PINS.items()}


# Supply

def test_rail_through_ten_ohm():
    table = elements(fixture.harness(14, vdd=3.6))
    assert table["vrail"] == ["Vrail", "vin", "0", "3.6"]
    assert table["rrail"] == ["Rrail", "vin", "vdd", "10"]


def test_rail_defaults_to_header_parameter():
    table = elements(fixture.harness(14))
    assert table["vrail"][3:] == ["{vdd}"]


def test_rail_ramp():
    table = elements(fixture.harness(14, vdd=2.7, ramp_us=10))
    assert " ".join(table["vrail"][3:]) == "PWL(0 0 10u 2.7)"


def test_ramp_must_be_positive():
    with pytest.raises(ValueError):
        fixture.harness(14, vdd=2.7, ramp_us=0)


# Trim pins

def test_trim_resistors():
    table = elements(fixture.harness(0b10010, vdd=3.6))
    for pin, index in PINS.items():
        assert table[f"rtrim{index}"] == [f"Rtrim{index}", f"pin{index}", pin, "1k"]
        assert table[f"vtrim{index}"][1:3] == [f"pin{index}", "0"]


@pytest.mark.parametrize("code, high", [
    pytest.param(0b10010, {"trim4", "trim1"}, id="10010"),
    pytest.param(0b01101, {"trim3", "trim2", "trim0"}, id="01101"),
])
def test_trim_levels(code, high):
    levels = trim_levels(fixture.harness(code, vdd=3.6))
    assert {pin for pin, level in levels.items() if level == "3.6"} == high
    assert {pin for pin, level in levels.items() if level == "0"} == set(PINS) - high


def test_trim_codes_are_complements():
    first = trim_levels(fixture.harness(0b10010, vdd=5.5))
    second = trim_levels(fixture.harness(0b01101, vdd=5.5))
    for pin in PINS:
        assert {first[pin], second[pin]} == {"5.5", "0"}


def test_trim_follows_ramp():
    rail = fixture.rail_source(2.7, 10)
    levels = trim_levels(fixture.harness(0b00001, vdd=2.7, ramp_us=10))
    assert levels["trim0"] == rail
    assert all(levels[pin] == "0" for pin in ("trim4", "trim3", "trim2", "trim1"))


@pytest.mark.parametrize("code", [-1, 32, 3.0])
def test_trim_code_out_of_range(code):
    with pytest.raises(ValueError):
        fixture.harness(code, vdd=3.6)


# Loads

def test_dut_ports():
    table = elements(fixture.harness(14, vdd=3.6))
    assert table["xdut"] == [
        "xdut", "vdd", "0", "pd", "rng1", "rng0", "trim4", "trim3", "trim2", "trim1", "trim0",
        "out0", "out1", "out2", "out3", "bg", "toprailbias"]


# Range and power-down pins

def test_nominal_range_is_01():
    table = elements(fixture.harness(14, vdd=3.6))
    assert table["vrng1"] == ["Vrng1", "prng1", "0", "0"]
    assert table["vrng0"] == ["Vrng0", "prng0", "0", "3.6"]
    assert table["rrng1"] == ["Rrng1", "prng1", "rng1", "1k"]
    assert table["rrng0"] == ["Rrng0", "prng0", "rng0", "1k"]


@pytest.mark.parametrize("code, rng1, rng0", [(0, "0", "0"), (2, "5.5", "0"), (3, "5.5", "5.5")])
def test_range_levels(code, rng1, rng0):
    table = elements(fixture.harness(14, vdd=5.5, range_code=code))
    assert table["vrng1"][3] == rng1
    assert table["vrng0"][3] == rng0


def test_range_follows_ramp():
    table = elements(fixture.harness(14, vdd=2.7, ramp_us=10, range_code=2))
    assert " ".join(table["vrng1"][3:]) == fixture.rail_source(2.7, 10)
    assert table["vrng0"][3] == "0"


@pytest.mark.parametrize("code", [-1, 4, 1.0])
def test_range_code_out_of_range(code):
    with pytest.raises(ValueError):
        fixture.harness(14, vdd=3.6, range_code=code)


def test_power_down_held_low_through_1k():
    table = elements(fixture.harness(14, vdd=3.6))
    assert table["vpd"] == ["Vpd", "ppd", "0", "0"]
    assert table["rpd"] == ["Rpd", "ppd", "pd", "1k"]


def test_power_down_drive_and_open():
    table = elements(fixture.harness(14, vdd=3.6, pd="PWL(0 3.6 20u 3.6 20.01u 0)"))
    assert " ".join(table["vpd"][3:]) == "PWL(0 3.6 20u 3.6 20.01u 0)"
    table = elements(fixture.harness(14, vdd=3.6, pd=None))
    assert "vpd" not in table and "rpd" not in table


def test_output_loads():
    table = elements(fixture.harness(14, vdd=3.6))
    for index in range(4):
        assert table[f"vmeas{index}"] == [f"Vmeas{index}", f"out{index}", f"load{index}", "0"]
        load = table[f"xload{index}"]
        assert load[1:6] == [f"load{index}", f"load{index}", "0", "0", "sky130_fd_pr__nfet_01v8"]
        assert load[6:8] == ["w=2", "l=1"]
        assert {"ad=0.58", "as=0.58", "pd=4.58", "ps=4.58"} <= set(load)
    assert "vmeas4" not in table


def test_bias_good_inverter():
    table = elements(fixture.harness(14, vdd=3.6))
    assert table["xbgp"][1:6] == ["bgn", "bg", "vdd", "vdd", "sky130_fd_pr__pfet_g5v0d10v5"]
    assert table["xbgp"][6:8] == ["w=2", "l=0.5"]
    assert table["xbgn"][1:6] == ["bgn", "bg", "0", "0", "sky130_fd_pr__nfet_g5v0d10v5"]
    assert table["xbgn"][6:8] == ["w=1", "l=0.5"]


# Decks

def test_operating_deck_overrides_temperature():
    text = fixture.operating_deck("/kit/header.spice", ["/run/cells.spice", "/top.spice"],
                                  14, 3.6, temp=27)
    lines = text.splitlines()
    assert lines[0].startswith("*")
    assert lines.index(".temp 27") == lines.index(".include /kit/header.spice") + 1
    assert lines.index(".include /top.spice") > lines.index(".include /run/cells.spice")
    assert "op" in lines
    assert any(line.startswith("print out0_ua out1_ua out2_ua out3_ua") for line in lines)
    assert "let out2_ua = i(vmeas2)*1e6" in lines


def test_operating_deck_keeps_header_temperature():
    text = fixture.operating_deck("/kit/header.spice", "/run/cells.spice", 14, 3.6)
    assert ".temp" not in text
    assert ".include /run/cells.spice" in text.splitlines()


def test_temperature_deck():
    lines = fixture.temperature_deck("h.spice", "n.spice", 14, 3.6).splitlines()
    assert "dc temp -40 125 5" in lines
    assert "wrdata temperature.txt out0_ua out1_ua out2_ua out3_ua" in lines


def test_temperature_deck_on_another_grid():
    lines = fixture.temperature_deck("h.spice", "n.spice", 14, 3.6,
                                     temperatures=(-40, 125, 15)).splitlines()
    assert "dc temp -40 125 15" in lines


def test_supply_deck_ramps_the_rail():
    text = fixture.supply_deck("h.spice", "n.spice", 14, 27)
    lines = text.splitlines()
    table = elements(text)
    hold, top = fixture.SUPPLY_HOLD_US, fixture.SUPPLY_HOLD_US + fixture.SUPPLY_RAMP_US
    assert " ".join(table["vrail"][3:]) == f"PWL(0 2.7 {hold}u 2.7 {top}u 5.5)"
    assert table["etrim3"][3:] == ["vin", "0", "1"]
    assert not any(line.startswith("dc ") for line in lines)
    assert any(line.startswith("tran ") and f" {top + hold}u " in line for line in lines)
    assert "wrdata supply.txt rail out0_ua out1_ua out2_ua out3_ua" in lines


def supply_table(path, stop_us, count=4):
    """A supply deck's record: rail held at 2.7 V, ramped to 5.5 V and held, out_k = (k + 1) x rail."""
    hold = fixture.SUPPLY_HOLD_US
    time = np.linspace(0, stop_us, 1001)
    rail = np.interp(time, [0, hold, stop_us - hold, stop_us], [2.7, 2.7, 5.5, 5.5])
    columns = [(index + 1) * rail for index in range(count)]
    header = "time rail " + " ".join(fixture.CURRENTS[:count])
    np.savetxt(path, np.column_stack([time * 1e-6, rail] + columns), header=header, comments="")


def test_supply_currents_read_the_ramp(tmp_path):
    stop = 2 * fixture.SUPPLY_HOLD_US + fixture.SUPPLY_RAMP_US
    supply_table(tmp_path / "supply.txt", stop)
    rails = fixture.grid(*fixture.SUPPLY)
    currents = fixture.supply_currents(tmp_path / "supply.txt", rails)
    assert rails.size == 57
    assert currents.shape == (4, 57)
    assert currents[0] == pytest.approx(rails, rel=1e-9)
    assert currents[3] == pytest.approx(4 * rails, rel=1e-9)


@pytest.mark.parametrize("shorten, count", [(10, 4), (0, 3)])
def test_supply_currents_reject_a_short_record(tmp_path, shorten, count):
    stop = 2 * fixture.SUPPLY_HOLD_US + fixture.SUPPLY_RAMP_US - shorten
    supply_table(tmp_path / "supply.txt", stop, count)
    with pytest.raises(MeasureError):
        fixture.supply_currents(tmp_path / "supply.txt", fixture.grid(*fixture.SUPPLY))


def test_transient_deck():
    text = fixture.transient_deck("h.spice", "n.spice", 14, 2.7)
    lines = text.splitlines()
    assert any(line.startswith("tran ") and " 60u " in line for line in lines)
    assert "Vrail vin 0 PWL(0 0 10u 2.7)" in lines
    assert "let idd_ua = -i(vrail)*1e6" in lines


def test_transient_must_outlast_ramp():
    with pytest.raises(ValueError):
        fixture.transient_deck("h.spice", "n.spice", 14, 2.7, ramp_us=10, stop_us=10)


# Runs

def test_run_rejects_transient_operating_point(tmp_path, monkeypatch):
    log = "Warning: source stepping failed\nNote: Transient op started\nout0_ua = 5.0\n"
    monkeypatch.setattr(ngspice, "run", lambda *args, **kwargs: log)
    with pytest.raises(ngspice.SimulationError):
        fixture.run("* deck\n.end\n", tmp_path, "operating")
    assert "num_threads=1" in (tmp_path / ".spiceinit").read_text()


def test_run_passes_plain_log(tmp_path, monkeypatch):
    log = "Doing analysis at TEMP = 27\nout0_ua = 5.0\n"
    monkeypatch.setattr(ngspice, "run", lambda *args, **kwargs: log)
    assert fixture.run("* deck\n.end\n", tmp_path, "operating") == log
    assert "ngbehavior=hsa" in (tmp_path / ".spiceinit").read_text()


def test_environment_requires_signoff(monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    with pytest.raises(fixture.BenchError):
        fixture.environment()
