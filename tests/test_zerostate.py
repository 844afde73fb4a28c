"""Zero-state bench deck tests."""

import os
from pathlib import Path
import re
import subprocess
import sys

import pytest

from loading import load
from toprailbias.netlist import NetlistError

ROOT = Path(__file__).resolve().parents[1]
CIRCUITS = ROOT / "circuits"
FLAT_CORE = Path(__file__).resolve().parent / "cases" / "core_flat.spice"
BLOCKS = [CIRCUITS / f"{name}.spice" for name in ("trim_mirror", "output_legs", "biasgood", "pin_input",
                                                   "pull_down", "pull_up", "toprailbias")]


def zerostate():
    return load("benches/zerostate.py")


def forced(deck):
    line = next(line for line in deck.splitlines() if line.startswith(".ic "))
    return dict(re.findall(r"v\(([^)]+)\)=(\S+)", line))


def core_without_mid_k(tmp_path):
    text = FLAT_CORE.read_text()
    kept = [line for line in text.splitlines() if "xsumming_mid_k" not in line]
    path = tmp_path / "core_flat.spice"
    path.write_text("\n".join(kept) + "\n")
    return path


def test_schematic_deck_forces_the_schematic_names(tmp_path):
    bench = zerostate()
    deck = bench.forced_deck(tmp_path / "header.spice", [CIRCUITS / "core.spice"] + BLOCKS, 2.7)
    assert forced(deck) == {node: "2.7" for node in bench.RAIL_NODES}


def test_flat_core_deck_forces_the_flat_names(tmp_path):
    deck = zerostate().forced_deck(tmp_path / "header.spice", [FLAT_CORE] + BLOCKS, 2.7)
    nodes = forced(deck)
    assert nodes["xdut.xcore.xsumming_gate"] == "2.7"
    assert nodes["xdut.xcore.xsumming_mid_k"] == "2.7"
    assert nodes["xdut.xlegs.gate"] == "2.7"
    assert not [node for node in nodes if "xsumming." in node]


def test_deck_fails_on_a_missing_forced_node(tmp_path):
    with pytest.raises(NetlistError, match=r"xdut\.xcore\.xsumming\.mid_k"):
        zerostate().forced_deck(tmp_path / "header.spice", [core_without_mid_k(tmp_path)] + BLOCKS, 2.7)


def test_bench_exits_non_zero_on_a_missing_forced_node(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* empty header\n")
    cells = tmp_path / "cells.spice"
    includes = [core_without_mid_k(tmp_path)] + BLOCKS[:-1]
    cells.write_text("* cells\n" + "".join(f".include {path}\n" for path in includes))
    environment = dict(os.environ, SIGNOFF_HEADER=str(header), SIGNOFF_NETLIST=str(cells),
                       SIGNOFF_DIR=str(tmp_path / "run"), SIGNOFF_CORNER="tt",
                       SIGNOFF_VDD="2.7", SIGNOFF_TEMP="27")
    result = subprocess.run([sys.executable, str(ROOT / "benches" / "zerostate.py")], cwd=ROOT,
                            env=environment, capture_output=True, text=True)
    assert result.returncode == 1
    assert "xdut.xcore.xsumming.mid_k" in result.stderr
    assert "t90_us" not in result.stdout
    assert not (tmp_path / "run" / "reference").exists()
