"""Node swing tests."""

import shutil

import numpy as np
import pytest

from loading import ROOT, load
from toprailbias import swing
from toprailbias.measure import MeasureError
from toprailbias.netlist import NetlistError
from toprailbias.ngspice import ReadError, run

US = 1e-6


def write_named(path, time, vectors):
    """A wrdata file as ngspice writes it with wr_singlescale and wr_vecnames."""
    names = ["time", *vectors, "time", "vdd"]
    columns = [time, *vectors.values(), time, np.full_like(time, 2.7)]
    np.savetxt(path, np.column_stack(columns), header=" ".join(names), comments="")


def probes(first, second):
    time = np.linspace(0.0, 40.0, 401) * US
    return time, {"swing_xbiasgood": np.interp(time, [0.0, 30 * US, 40 * US], first),
                  "v(out0)": np.full_like(time, 5.0),
                  "swing_xpin_pd": np.interp(time, [0.0, 30 * US, 40 * US], second)}


# Worst probe

@pytest.mark.parametrize("first, second, expected", [
    ([-1.0, 0.25, -1.0], [-1.0, 0.1, -1.0], (0.25, "xbiasgood")),
    ([-1.0, 0.1, -1.0], [-1.0, 0.25, -1.0], (0.25, "xpin_pd")),
])
def test_worst_picks_the_largest_probe_in_either_order(tmp_path, first, second, expected):
    time, vectors = probes(first, second)
    write_named(tmp_path / "swing.txt", time, vectors)
    peak, probe = swing.worst(tmp_path / "swing.txt")
    assert peak == pytest.approx(expected[0], rel=1e-9)
    assert probe == expected[1]


def test_worst_ignores_other_vectors(tmp_path):
    # v(out0) is larger than every probe but is no swing probe
    time, vectors = probes([-1.0, -0.5, -1.0], [-1.0, -0.2, -1.0])
    write_named(tmp_path / "swing.txt", time, vectors)
    assert swing.worst(tmp_path / "swing.txt") == (pytest.approx(-0.2), "xpin_pd")


def test_worst_respects_the_start_time(tmp_path):
    # A 1 V excursion during the rail ramp at 5 us is left out from 12 us on
    time, vectors = probes([-1.0, 0.1, -1.0], [-1.0, -0.5, -1.0])
    vectors["swing_xpin_pd"] = np.where(np.isclose(time, 5 * US), 1.0, vectors["swing_xpin_pd"])
    write_named(tmp_path / "swing.txt", time, vectors)
    assert swing.worst(tmp_path / "swing.txt") == (pytest.approx(1.0), "xpin_pd")
    assert swing.worst(tmp_path / "swing.txt", 12 * US) == (pytest.approx(0.1), "xbiasgood")
    late = swing.worst(tmp_path / "swing.txt", 35 * US)
    assert late == (pytest.approx(-0.45, abs=1e-9), "xbiasgood")


def test_worst_rejects_a_start_past_the_end(tmp_path):
    time, vectors = probes([-1.0, 0.1, -1.0], [-1.0, -0.5, -1.0])
    write_named(tmp_path / "swing.txt", time, vectors)
    with pytest.raises(MeasureError):
        swing.worst(tmp_path / "swing.txt", 40 * US)


def test_worst_rejects_a_file_without_probes(tmp_path):
    time = np.linspace(0.0, 1e-6, 11)
    write_named(tmp_path / "swing.txt", time, {"v(out0)": np.ones_like(time)})
    with pytest.raises(MeasureError, match="no swing probe"):
        swing.worst(tmp_path / "swing.txt")


def test_worst_rejects_a_file_without_time(tmp_path):
    (tmp_path / "swing.txt").write_text("sweep swing_xa\n 0.0 0.1\n 1.0 0.2\n")
    with pytest.raises(MeasureError, match="no time"):
        swing.worst(tmp_path / "swing.txt")


@pytest.mark.parametrize("text", [
    pytest.param(" 0.0 0.1\n 1e-6 0.2\n", id="no-header"),
    pytest.param("time swing_xa\n 0.0 0.1\n 1e-6 0.2y\n", id="garbled"),
    pytest.param("time swing_xa\n 0.0 0.1\n 1e-6\n", id="short-row"),
    pytest.param("time swing_xa\n", id="header-only"),
])
def test_worst_rejects_garbled_input(tmp_path, text):
    (tmp_path / "swing.txt").write_text(text)
    with pytest.raises(ReadError):
        swing.worst(tmp_path / "swing.txt")


def test_worst_rejects_a_missing_file(tmp_path):
    with pytest.raises(OSError):
        swing.worst(tmp_path / "absent.txt")


PROBED = """\
swing probes through ngspice
V1 vdd 0 PWL(0 0 0.2u 2 0.5u 2 0.6u 1 1u 1)
Ekick kick 0 vdd 0 1.1
Vneg neg 0 -0.05
Bswing_up swing_up 0 V=max(v(kick)-v(vdd),0-v(kick))
Bswing_down swing_down 0 V=max(v(neg)-v(vdd),0-v(neg))
.save v(swing_up) v(swing_down)
.control
save v(vdd)
tran 10n 1u
set wr_singlescale
set wr_vecnames
wrdata swing.txt all
.endc
.end
"""


def test_worst_reads_what_ngspice_writes(tmp_path):
    assert shutil.which("ngspice"), "ngspice must be installed for this test"
    run(PROBED, tmp_path, "probed")
    assert swing.worst(tmp_path / "swing.txt") == (pytest.approx(0.2, abs=1e-6), "up")
    assert swing.worst(tmp_path / "swing.txt", 0.7 * US) == (pytest.approx(0.1, abs=1e-6), "up")


# Generated probes

def test_probe_line_of_two_nodes():
    probes_script = load("scripts/swing_probes.py")
    line = probes_script.probe_line("xa", ["n1", "xdut.n2"])
    assert line == ("Bswing_xa swing_xa 0 V=max(max(v(n1)-v(vdd),0-v(n1)),"
                    "max(v(xdut.n2)-v(vdd),0-v(xdut.n2)))")


def test_probe_line_of_one_node_and_of_none():
    probes_script = load("scripts/swing_probes.py")
    assert probes_script.probe_line("xb", ["n1"]) == "Bswing_xb swing_xb 0 V=max(v(n1)-v(vdd),0-v(n1))"
    with pytest.raises(NetlistError):
        probes_script.probe_line("xb", [])


def test_swing_include_matches_the_netlists():
    generated = load("scripts/swing_probes.py").generate()
    committed = (ROOT / "benches" / "swing.inc").read_text()
    assert generated == committed, "benches/swing.inc is stale; run scripts/swing_probes.py"
