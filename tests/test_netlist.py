"""Netlist reader tests."""

from pathlib import Path

import pytest

from toprailbias import netlist
from toprailbias.netlist import NetlistError

ROOT = Path(__file__).resolve().parents[1]
CIRCUITS = ROOT / "circuits"
FLAT_CORE = Path(__file__).resolve().parent / "cases" / "core_flat.spice"
TOP_LINE = "xdut vdd 0 t4 t3 t2 t1 t0 o0 o1 o2 o3 bg toprailbias\n"


def schematic():
    return netlist.read([CIRCUITS / "core.spice", CIRCUITS / "toprailbias.spice"], TOP_LINE)


def flat():
    return netlist.read([FLAT_CORE, CIRCUITS / "toprailbias.spice"], TOP_LINE)


# Hierarchical netlist

def test_schematic_path_resolves_unchanged_through_includes():
    assert schematic().resolve("xdut.xcore.xsumming.gate") == "xdut.xcore.xsumming.gate"
    assert schematic().resolve("xdut.xcore.xnagata.casc") == "xdut.xcore.xnagata.casc"


def test_port_is_named_by_the_net_above():
    assert schematic().resolve("xdut.xcore.xsumming.sum") == "xdut.xcore.sum"
    assert schematic().resolve("xdut.xcore.xsumming.copy") == "xdut.is"


def test_top_level_net_of_the_deck():
    assert schematic().resolve("t3") == "t3"
    with pytest.raises(NetlistError, match="node t5"):
        schematic().resolve("t5")


# Flat netlist

def test_flat_core_joins_the_rest_of_the_path():
    assert flat().resolve("xdut.xcore.xsumming.gate") == "xdut.xcore.xsumming_gate"
    assert flat().resolve("xdut.xcore.xsumming.mid_k") == "xdut.xcore.xsumming_mid_k"
    assert flat().resolve("xdut.xcore.sum") == "xdut.xcore.sum"


def test_case_is_ignored():
    assert flat().resolve("XDUT.XCore.XSumming.Gate") == "xdut.xcore.xsumming_gate"


def test_missing_node_raises_naming_it():
    with pytest.raises(NetlistError, match=r"xdut\.xcore\.xsumming\.mid_z.*xsumming_mid_z.*core"):
        flat().resolve("xdut.xcore.xsumming.mid_z")


def test_resolve_all_names_every_missing_node():
    with pytest.raises(NetlistError, match=r"2 forced.*xdut\.xcore\.nope.*xdut\.xlegs\.nope"):
        netlist.resolve_all(flat(), ["xdut.xcore.sum", "xdut.xcore.nope", "xdut.xlegs.nope"])


# Line forms

def test_continuation_line_carries_nodes(tmp_path):
    path = tmp_path / "cell.spice"
    path.write_text(".subckt cell a b\nX1 a inner\n+ b sky130_fd_pr__nfet_g5v0d10v5\n+ w=1 l=1\n.ends\n")
    cell = netlist.read([path], "xtop p q cell\n")
    assert cell.resolve("xtop.inner") == "xtop.inner"
    assert cell.resolve("xtop.b") == "q"


def test_comments_and_parameters_are_not_nets(tmp_path):
    path = tmp_path / "cell.spice"
    path.write_text(".subckt cell a b\n* X9 a ghost b sub\nR1 a b 1k ; ghost\n"
                    "X1 a b mid sub w=ghost\n.ends cell\n")
    cell = netlist.read([path], "xtop p q cell\n")
    assert cell.resolve("xtop.mid") == "xtop.mid"
    for name in ("ghost", "sub", "1k"):
        with pytest.raises(NetlistError, match=f"xtop.{name}"):
            cell.resolve(f"xtop.{name}")


def test_missing_include_fails(tmp_path):
    path = tmp_path / "cell.spice"
    path.write_text(".include absent.spice\n")
    with pytest.raises(NetlistError, match="absent.spice"):
        netlist.read([path])


def test_unterminated_subcircuit_fails(tmp_path):
    path = tmp_path / "cell.spice"
    path.write_text(".subckt cell a b\nR1 a b 1k\n")
    with pytest.raises(NetlistError, match="cell has no .ends"):
        netlist.read([path])
