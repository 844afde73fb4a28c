"""ngspice helper tests."""

import shutil
import stat
from pathlib import Path

import numpy as np
import pytest

from toprailbias.ngspice import (
    ReadError, SimulationError, check_log, read_named, read_prints, read_table, run)

CASES = Path(__file__).parent / "cases" / "ngspice"


# Tables

def test_read_table_pairs():
    sweep, middle, supply = read_table(CASES / "divider_pairs.txt")
    np.testing.assert_allclose(sweep, [0.0, 0.6, 1.2, 1.8])
    np.testing.assert_allclose(middle, [0.0, 0.4, 0.8, 1.2])
    np.testing.assert_allclose(supply, [0.0, 0.6, 1.2, 1.8])


def test_read_table_header():
    sweep, middle, supply = read_table(CASES / "divider_header.txt")
    np.testing.assert_allclose(sweep, [0.0, 0.5, 1.0])
    np.testing.assert_allclose(middle, [0.0, 0.25, 0.5])
    np.testing.assert_allclose(supply, [0.0, 0.5, 1.0])


def test_read_table_single_scale(tmp_path):
    path = tmp_path / "single.txt"
    path.write_text(" 0.0 1.0 2.0\n 1e-9 1.5 2.5\n")
    time, first, second = read_table(path, single_scale=True)
    np.testing.assert_allclose(time, [0.0, 1e-9])
    np.testing.assert_allclose(first, [1.0, 1.5])
    np.testing.assert_allclose(second, [2.0, 2.5])


@pytest.mark.parametrize("name", ["divider_truncated.txt", "divider_nan.txt"])
def test_read_table_bad_case(name):
    with pytest.raises(ReadError):
        read_table(CASES / name)


@pytest.mark.parametrize("text", [
    pytest.param("", id="empty"),
    pytest.param("\n  \n", id="blank"),
    pytest.param("time i(vout)\n", id="header-only"),
    pytest.param(" 0.0 1.0 0.0 2.0\n 1.0 1.0 1.0 2x0\n", id="text-field"),
    pytest.param(" 0.0 1.0 0.0 2.0\n 1.0 1.0 1.5 2.0\n", id="scale-mismatch"),
    pytest.param(" 0.0 1.0 2.0\n 1.0 1.0 2.0\n", id="odd-columns"),
    pytest.param(" 0.0 1.0\n 1.0 inf\n", id="infinite"),
    pytest.param(" 0.0 abc 1.0\n 1.0 1.0\n", id="mixed-first-row"),
])
def test_read_table_garbled(tmp_path, text):
    path = tmp_path / "bad.txt"
    path.write_text(text)
    with pytest.raises(ReadError):
        read_table(path)


def test_read_table_missing_file(tmp_path):
    with pytest.raises(OSError):
        read_table(tmp_path / "absent.txt")


# Named tables

NAMED = """\
 time            swing_xa        Swing_XB        time            v1#branch       vdd
 0.00000000e+00  1.00000000e-01 -2.00000000e-01  5.00000000e+00 -1.00000000e-06  0.00000000e+00
 1.00000000e-06  3.00000000e-01 -4.00000000e-01  6.00000000e+00 -2.00000000e-06  2.70000000e+00
"""


def test_read_named_known_values(tmp_path):
    path = tmp_path / "named.txt"
    path.write_text(NAMED)
    vectors = read_named(path)
    assert list(vectors) == ["time", "swing_xa", "swing_xb", "v1#branch", "vdd"]
    np.testing.assert_allclose(vectors["swing_xa"], [0.1, 0.3])
    np.testing.assert_allclose(vectors["swing_xb"], [-0.2, -0.4])
    np.testing.assert_allclose(vectors["vdd"], [0.0, 2.7])


def test_read_named_keeps_the_first_of_a_repeated_name(tmp_path):
    path = tmp_path / "named.txt"
    path.write_text(NAMED)
    np.testing.assert_allclose(read_named(path)["time"], [0.0, 1e-6])


@pytest.mark.parametrize("text", [
    pytest.param("", id="empty"),
    pytest.param("\n \n", id="blank"),
    pytest.param("time swing_xa\n", id="header-only"),
    pytest.param(" 0.0 0.1\n 1e-6 0.3\n", id="no-header"),
    pytest.param("time 1e-6\n 0.0 0.1\n", id="numeric-name"),
    pytest.param("time swing_xa\n 0.0 0.1\n 1e-6\n", id="short-row"),
    pytest.param("time swing_xa\n 0.0 0.1 0.2\n", id="long-row"),
    pytest.param("time swing_xa\n 0.0 0.1\n 1e-6 0.3x\n", id="text-field"),
    pytest.param("time swing_xa\n 0.0 0.1\n 1e-6 nan\n", id="nan"),
    pytest.param("time swing_xa\n 0.0 -inf\n", id="infinite"),
])
def test_read_named_garbled(tmp_path, text):
    path = tmp_path / "bad.txt"
    path.write_text(text)
    with pytest.raises(ReadError):
        read_named(path)


def test_read_named_missing_file(tmp_path):
    with pytest.raises(OSError):
        read_named(tmp_path / "absent.txt")


# Printed values

LOG = """
Circuit: divider test

Doing analysis at TEMP = 27.000000 and TNOM = 27.000000

No. of Data Rows : 1
v(mid) = 1.200000e+00
ratio = 6.666667e-01
iout0 = -5.012000e-06
"""


def test_read_prints_all():
    values = read_prints(LOG)
    assert values == {"v(mid)": 1.2, "ratio": pytest.approx(0.6666667), "iout0": -5.012e-06}


def test_read_prints_named():
    values = read_prints(LOG, ["ratio", "IOUT0"])
    assert values == {"ratio": pytest.approx(0.6666667), "IOUT0": -5.012e-06}


@pytest.mark.parametrize("text, names, message", [
    pytest.param("iout0 = 5.0x\niout0 = 5.0\n", ["iout0"], "no readable number", id="garbled-number"),
    pytest.param("iout0 =\n", ["iout0"], "no readable number", id="no-number"),
    pytest.param("iout0 = 1.0,0.0\n", ["iout0"], "no readable number", id="complex"),
    pytest.param("iout0 = nan\n", ["iout0"], "not finite", id="nan-named"),
    pytest.param("iout0 = nan\n", None, "not finite", id="nan-any"),
    pytest.param("iout0 = 1.0\niout0 = 2.0\n", ["iout0"], "more than once", id="repeated"),
    pytest.param(LOG, ["ratio", "iout1"], "no value for iout1", id="missing"),
])
def test_read_prints_garbled(text, names, message):
    with pytest.raises(ReadError, match=message):
        read_prints(text, names)


def test_read_prints_ignores_unknown_garble():
    assert read_prints("other = ???\nratio = 0.5\n", ["ratio"]) == {"ratio": 0.5}


# Log checks

@pytest.mark.parametrize("line", [
    "Error on line 4 or its substitute:",
    "Error: incomplete or empty netlist",
    "ERROR: no such vector i(vout0)",
    'doAnalyses: TRAN:  Timestep too small; time = 1.2e-06, timestep = 1.25e-22: trouble with node "bg"',
    "DC operating point: no convergence",
    "tran simulation(s) aborted",
])
def test_check_log_failures(line):
    with pytest.raises(SimulationError, match="failure"):
        check_log(LOG + line + "\n")


def test_check_log_clean():
    check_log(LOG + "warning, can't find model 'x' from line\n")


# Batch runs

def fake_ngspice(directory, body):
    program = directory / "ngspice"
    program.write_text("#!/bin/sh\n" + body + "\n")
    program.chmod(program.stat().st_mode | stat.S_IXUSR)
    return directory


@pytest.mark.parametrize("body, message", [
    ('echo "arguments $@"; exit 1', "exited with 1"),
    ('echo "arguments $@"; echo "Error: no such vector"', "failure"),
])
def test_run_failures(tmp_path, monkeypatch, body, message):
    bin_dir = fake_ngspice(tmp_path, body)
    monkeypatch.setenv("PATH", str(bin_dir))
    work = tmp_path / "work"
    with pytest.raises(SimulationError, match=message):
        run("fake deck\n.end", work, "fake")
    assert (work / "fake.sp").read_text() == "fake deck\n.end\n"
    assert "arguments -b fake.sp" in (work / "fake.log").read_text()


def test_run_missing_program(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(SimulationError, match="not on PATH"):
        run("deck\n.end\n", tmp_path, "deck")


DIVIDER = """\
resistor divider
V1 in 0 DC 1.8
R1 in mid 1k
R2 mid 0 2k
.control
op
print v(mid)
dc V1 0 1.8 0.6
wrdata divider.txt v(mid)
.endc
.end
"""


def test_run_divider(tmp_path):
    assert shutil.which("ngspice"), "ngspice must be installed for this test"
    log = run(DIVIDER, tmp_path, "divider")
    assert read_prints(log, ["v(mid)"])["v(mid)"] == pytest.approx(1.2, rel=1e-6)
    supply, middle = read_table(tmp_path / "divider.txt")
    np.testing.assert_allclose(supply, [0.0, 0.6, 1.2, 1.8], atol=1e-12)
    np.testing.assert_allclose(middle, supply * 2.0 / 3.0, rtol=1e-6, atol=1e-12)
