"""Classic library shift tests."""

import math

import pytest

from loading import load
from toprailbias.measure import MeasureError

CLASSIC_SHIFT = load("scripts/classic_shift.py")


def library(folder):
    """A library whose tt section reaches one subcircuit through an include and one through .lib."""
    (folder / "corners").mkdir()
    (folder / "corners" / "tt.spice").write_text(
        '.include "../models/res.spice"\n.model nokit_diode d\n')
    (folder / "models").mkdir()
    (folder / "models" / "res.spice").write_text(".subckt  Nokit_Res r0 r1 b\n.ends\n")
    (folder / "extra.spice").write_text(".lib cap\n.subckt nokit_cap a b\n.ends\n.endl cap\n"
                                        ".lib other\n.subckt nokit_other a\n.ends\n.endl other\n")
    path = folder / "nokit.lib.spice"
    path.write_text(".lib tt\n.include 'corners/tt.spice'\n.lib extra.spice cap\n.endl tt\n"
                    ".lib ff\n.subckt nokit_fast a\n.ends\n.endl ff\n")
    return path


# Library scan

def test_defined_names_follow_includes_and_sections(tmp_path):
    names = CLASSIC_SHIFT.defined_names(library(tmp_path), "tt")
    assert names == {"nokit_res", "nokit_diode", "nokit_cap"}


def test_defined_names_of_another_section(tmp_path):
    assert CLASSIC_SHIFT.defined_names(library(tmp_path), "ff") == {"nokit_fast"}


def test_defined_names_reject_a_missing_section(tmp_path):
    with pytest.raises(OSError, match="no section"):
        CLASSIC_SHIFT.defined_names(library(tmp_path), "ss")


def test_defined_names_reject_a_missing_include(tmp_path):
    path = library(tmp_path)
    (tmp_path / "models" / "res.spice").unlink()
    with pytest.raises(OSError, match="missing"):
        CLASSIC_SHIFT.defined_names(path, "tt")


def test_defined_names_reject_a_missing_library(tmp_path):
    with pytest.raises(OSError, match="missing"):
        CLASSIC_SHIFT.defined_names(tmp_path / "nokit.lib.spice", "tt")


def test_used_devices_of_the_circuits_take_instances_alone():
    names = CLASSIC_SHIFT.used_devices("* sky130_fd_pr__nokit in a comment\n")
    assert "sky130_fd_pr__res_high_po_1p41" in names
    assert "sky130_fd_pr__res_high_po_0p69" in names
    assert "sky130_fd_pr__nokit" not in names


# Shift

@pytest.mark.parametrize("reference, value, expected", [
    (5.0, 4.5, -10.0),
    (4.5, 5.0, 100 / 9),
    (70.0, 70.0, 0.0),
])
def test_shift_pct_of_known_pairs(reference, value, expected):
    assert CLASSIC_SHIFT.shift_pct(reference, value) == pytest.approx(expected)


@pytest.mark.parametrize("reference, value", [
    (0.0, 4.5), (-5.0, 4.5), (None, 4.5), (5.0, "garbled"), (5.0, math.nan), (math.inf, 4.5),
])
def test_shift_pct_rejects_bad_input(reference, value):
    with pytest.raises(MeasureError):
        CLASSIC_SHIFT.shift_pct(reference, value)
