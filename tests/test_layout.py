"""Core floorplan tests."""

import klayout.db as db
import pytest

from loading import load as load_script


def load():
    return load_script("layout/core.py", "core_layout")


def centroid(rows, select):
    """Mean (column, row) of the units that select picks, columns counted from each row's centre."""
    spots = [(column - (len(row) - 1) / 2, number - (len(rows) - 1) / 2)
             for number, row in enumerate(rows) for column, unit in enumerate(row) if select(unit)]
    assert spots, "no unit selected"
    return (sum(x for x, _ in spots) / len(spots), sum(y for _, y in spots) / len(spots)), len(spots)


# Resistor array

@pytest.mark.parametrize("group, count", [
    (("casc", "refa"), 15), (("refa", "tap1"), 8), (("tap1", "tap2"), 3),
    (("tap2", "tap3"), 13), (("tap3", "bottom"), 7)])
def test_chain_groups_have_their_counts_and_a_centroid_near_the_centre(group, count):
    rows = list(load().chain_rows())
    (x, y), found = centroid(rows, lambda unit: unit.group == group)
    assert found == count
    assert abs(x) <= 1.2
    assert abs(y) == pytest.approx(0.5 / count if count % 2 else 0, abs=1e-9)


def test_odd_chain_groups_take_their_extra_unit_in_turn():
    lower, upper = load().chain_rows()
    rows = {"lower": lower, "upper": upper}
    extra = [name for group in (("casc", "refa"), ("tap1", "tap2"), ("tap2", "tap3"),
                                ("tap3", "bottom"))
             for name, row in rows.items()
             if sum(unit.group == group for unit in row) * 2
             > sum(unit.group == group for r in rows.values() for unit in r)]
    assert extra == ["lower", "upper", "lower", "upper"]


def test_chain_rows_end_in_dummies():
    core = load()
    for row in core.chain_rows():
        assert row[0].nets == ("vss", "vss") and row[-1].nets == ("vss", "vss")
        assert all(unit.group for unit in row[1:-1])


def test_a_serpentine_of_even_and_odd_count_ends_on_the_right_head():
    core = load()
    even = core.serpentine(4, 1.41, 1.715, "in", "out", "g")
    odd = core.serpentine(5, 1.41, 1.715, "in", "out", "g")
    assert even[0].nets == ("in", None) and even[-1].nets == ("out", None)
    assert odd[0].nets == ("in", None) and odd[-1].nets == (None, "out")
    assert [unit.bridge for unit in odd] == ["top", "bottom", "top", "bottom", None]


def test_long_pieces_mirror_about_the_centre():
    core = load()
    lower, upper = core.long_rows()
    widths = [[unit.width for unit in row] for row in (lower, upper)]
    assert widths[0] == widths[1][::-1]
    for group, count in ((("in_0", "casc"), 8), (("feed", "vss"), 10)):
        assert sum(getattr(unit, "group", None) == group for row in (lower, upper) for unit in row) == count


def test_decap_row_holds_rb_and_the_two_decoupling_pairs():
    row = load().decap_row()
    assert sum(getattr(unit, "group", None) == ("gate", "sum") for unit in row) == 12
    caps = [unit for unit in row if getattr(unit, "kind", None) == "p"]
    assert sorted(unit.nets[1] for unit in caps) == ["gate", "gate", "sum", "sum"]
    assert all(unit.nets[0] == unit.nets[2] == "vdd" for unit in caps)


# Channels

def test_track_order_parts_the_two_sides_with_a_vdd_shield():
    order = load().track_order({"is", "gate", "feed"}, set())
    assert order == [("feed", "below"), ("is", "below"), ("vdd", "shield"), ("gate", "below")]


def test_track_order_keeps_the_lower_group_below_the_upper_one():
    order = load().track_order({"sum", "vss"}, {"gate", "is"})
    sources = [source for _, source in order]
    assert sources.index("above") > max(i for i, source in enumerate(sources) if source == "below")
    assert order[:3] == [("vss", "below"), ("vdd", "shield"), ("sum", "below")]
    assert order[3:] == [("gate", "above"), ("vdd", "shield"), ("is", "above")]


def test_track_order_needs_no_shield_when_a_rail_is_already_there():
    order = load().track_order({"vdd", "is", "gate"}, set())
    assert ("vdd", "shield") not in order
    assert [net for net, _ in order] == ["is", "vdd", "gate"]


# Transistor rows

def test_nagata_row_has_the_fitted_counts_and_b1_in_the_centre():
    row = load().nagata_row()
    gates = [unit.nets[1] for unit in row]
    counts = {net: gates.count(net) for net in ("refa", "tap1", "tap2", "tap3", "bottom")}
    assert counts == {"refa": 16, "tap1": 1, "tap2": 1, "tap3": 4, "bottom": 5}
    for gate in ("refa", "tap1", "tap3"):
        (x, _), _ = centroid([row], lambda unit: unit.nets[1] == gate)
        assert x == pytest.approx(0, abs=1e-9)
    (b2, _), _ = centroid([row], lambda unit: unit.nets[1] == "tap2")
    (b4, _), _ = centroid([row], lambda unit: unit.nets[1] == "bottom")
    assert b2 == pytest.approx(1) and b4 == pytest.approx(-0.2)


def test_main_array_groups_centre_on_the_array():
    rows = load().main_array()
    for drain, count in (("mid_d", 5), ("mid_i", 4), ("mid_f", 29), ("mid_c", 29)):
        (x, y), found = centroid(rows, lambda unit: unit.nets[2] == drain)
        assert found == count
        assert (x, y) == pytest.approx((0, 0), abs=0.11 if count % 2 and count > 5 else 1e-9)


def test_ctat_rows_interleave_diode_and_mirror():
    rows = load().ctat_rows()
    for drain in ("feed", "is"):
        (x, y), found = centroid(rows, lambda unit: unit.nets[2] == drain)
        assert found == 8
        assert (x, y) == pytest.approx((0, 0), abs=1e-9)


# Whole cell

def test_build_writes_every_port_label(tmp_path):
    path = tmp_path / "core.gds"
    load().build(path)
    layout = db.Layout()
    layout.read(str(path))
    top = layout.top_cell()
    assert top.name == "core"
    labels = {shape.text.string for shape in top.shapes(layout.layer(69, 5)).each() if shape.is_text()}
    assert labels == {"vdd", "vss", "pd", "pdb", "is", "knee", "refa", "hdrm"}
