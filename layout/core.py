#!/usr/bin/env python3
"""Core layout."""

import sys
from pathlib import Path

import klayout.db as db

# Layers of the kit
NWELL = (64, 20)
DIFF = (65, 20)
TAP = (65, 44)
POLY = (66, 20)
POLY_RES = (66, 13)
LICON = (66, 44)
LI = (67, 20)
MCON = (67, 44)
MET1 = (68, 20)
VIA1 = (68, 44)
MET2 = (69, 20)
MET2_LABEL = (69, 5)
NSDM = (93, 44)
PSDM = (94, 20)
NPC = (95, 20)
RPM = (86, 20)
HVI = (75, 20)
HVNTM = (125, 20)
BOUNDARY = (235, 4)

GRID = 0.005
CONTACT = 0.17
CONTACT_PITCH = 0.34
MCON_PITCH = 0.36
PAD = 0.32
TRACK_PITCH = 0.6
SPINE_PITCH = 0.6
MOS_END = 0.29
MOS_GAP = 1.2
RES_GAP = 1.0
HEAD = 2.08
ROW_MARGIN = 0.5

PORTS = ("vdd", "vss", "pd", "pdb", "is", "knee", "refa", "hdrm")


def snap(value):
    return round(value / GRID) * GRID


class Drawing:
    """Shapes of one cell, in um."""

    def __init__(self, layout, cell):
        self.layout, self.cell = layout, cell
        self.layers = {}

    def box(self, layer, x0, y0, x1, y1):
        if layer not in self.layers:
            self.layers[layer] = self.layout.layer(*layer)
        x0, x1 = sorted((snap(x0), snap(x1)))
        y0, y1 = sorted((snap(y0), snap(y1)))
        self.cell.shapes(self.layers[layer]).insert(db.DBox(x0, y0, x1, y1))

    def label(self, layer, text, x, y):
        if layer not in self.layers:
            self.layers[layer] = self.layout.layer(*layer)
        self.cell.shapes(self.layers[layer]).insert(db.DText(text, snap(x), snap(y)))

    def squares(self, layer, x0, y0, x1, y1, size=CONTACT, pitch=CONTACT_PITCH):
        """Centred array of contact squares inside a box."""
        columns = max(int((x1 - x0 - size) / pitch + 1e-6) + 1, 1)
        rows = max(int((y1 - y0 - size) / pitch + 1e-6) + 1, 1)
        left = snap((x0 + x1 - (columns - 1) * pitch - size) / 2)
        bottom = snap((y0 + y1 - (rows - 1) * pitch - size) / 2)
        for column in range(columns):
            for row in range(rows):
                x, y = left + column * pitch, bottom + row * pitch
                self.box(layer, x, y, x + size, y + size)

    def via(self, x, y):
        """Via stack from met1 to met2 at one point."""
        half = PAD / 2
        self.box(MET1, x - half, y - half, x + half, y + half)
        self.box(VIA1, x - 0.075, y - 0.075, x + 0.075, y + 0.075)
        self.box(MET2, x - half, y - half, x + half, y + half)

    def contact_stack(self, x0, y0, x1, y1):
        """Licon, li, mcon and met1 over a contacted strip."""
        self.squares(LICON, x0, y0, x1, y1)
        self.box(LI, x0 - 0.08, y0 - 0.08, x1 + 0.08, y1 + 0.08)
        self.squares(MCON, x0, y0, x1, y1, pitch=MCON_PITCH)
        self.box(MET1, x0 - 0.06, y0 - 0.06, x1 + 0.06, y1 + 0.06)


# Units
# Each unit draws itself at (x, y), its lower left corner, and returns the
# points where its terminals meet a strap, as (net, x, y, direction).

class Mos:
    """One g5v0d10v5 transistor, channel along y, gate contacted on the right."""

    def __init__(self, kind, w, l, source, gate, drain):
        self.kind, self.w, self.l = kind, w, l
        self.nets = (source, gate, drain)
        self.width = w + MOS_GAP
        self.height = l + 2 * MOS_END

    def draw(self, drawing, x, y):
        w, l, end = self.w, self.l, MOS_END
        source, gate, drain = self.nets
        drawing.box(DIFF, x, y, x + w, y + l + 2 * end)
        drawing.box(POLY, x - 0.13, y + end, x + w + 0.54, y + end + l)

        # Gate contacts beside the channel
        drawing.squares(LICON, x + w + 0.29, y + end + 0.05, x + w + 0.46, y + end + l - 0.05,
                        size=CONTACT)
        drawing.box(NPC, x + w + 0.19, y + end - 0.05, x + w + 0.56, y + end + l + 0.05)
        drawing.box(LI, x + w + 0.21, y + end - 0.03, x + w + 0.54, y + end + l + 0.03)
        drawing.squares(MCON, x + w + 0.29, y + end + 0.05, x + w + 0.46, y + end + l - 0.05,
                        pitch=MCON_PITCH)
        drawing.box(MET1, x + w + 0.215, y + end - 0.01, x + w + 0.535, y + end + l + 0.01)

        # Source and drain contacts
        drawing.contact_stack(x + 0.06, y + 0.06, x + w - 0.06, y + end - 0.06)
        top = y + end + l
        drawing.contact_stack(x + 0.06, top + 0.06, x + w - 0.06, top + end - 0.06)

        middle = x + w / 2
        return [(source, middle, y + end / 2, "down"),
                (gate, x + w + 0.375, top - 0.16, "up"),
                (drain, middle, top + end / 2, "up")]

    def terminals(self):
        source, gate, drain = self.nets
        return [(source, "down"), (gate, "up"), (drain, "up")]

    def implants(self):
        if self.kind == "n":
            return [(NSDM, 0.125), (HVNTM, 0.185)]
        return [(PSDM, 0.125)]


class Resistor:
    """One res_high_po unit, current along y, with a head at each end."""

    def __init__(self, w, l, bottom, top):
        self.w, self.l = w, l
        self.nets = (bottom, top)
        self.bridge = None
        self.group = None
        self.width = w + RES_GAP
        self.height = l + 2 * HEAD

    def draw(self, drawing, x, y):
        w, l = self.w, self.l
        middle = x + w / 2
        drawing.box(POLY, x, y, x + w, y + l + 2 * HEAD)
        drawing.box(POLY_RES, x, y + HEAD, x + w, y + HEAD + l)

        # Heads, each contacted over 2 um from the body edge outwards
        slots = (middle - 0.095,) if w < 1 else (middle - 0.45, middle + 0.26)
        for edge, out in ((y + HEAD, -1), (y + HEAD + l, 1)):
            far = edge + out * 2.0
            for left in slots:
                drawing.box(LICON, left, edge, left + 0.19, far)
            drawing.box(LI, x, edge - out * 0.08, x + w, edge + out * HEAD)
            drawing.squares(MCON, x + 0.085, min(edge, far) + 0.01, x + w - 0.085,
                            max(edge, far) - 0.01, pitch=MCON_PITCH)
            drawing.box(MET1, x + 0.05, edge - out * 0.055, x + w - 0.05, edge + out * 2.05)

        bottom, top = self.nets
        points = []
        if bottom is not None:
            points.append((bottom, middle, y + 1.0, "down"))
        if top is not None:
            points.append((top, middle, y + l + 2 * HEAD - 1.0, "up"))
        return points

    def join(self, drawing, x, y, next_x):
        """Met1 strap from one head of this unit to the same head of the next."""
        low = y + 0.5 if self.bridge == "bottom" else y + self.l + HEAD + 0.5
        drawing.box(MET1, x + self.w / 2, low, next_x + self.w / 2, low + 1.0)

    def terminals(self):
        bottom, top = self.nets
        return [(net, side) for net, side in ((bottom, "down"), (top, "up")) if net is not None]

    def implants(self):
        return [(RPM, 0.2), (PSDM, 0.11), (NPC, 0.095)]


class Gap:
    def __init__(self, width):
        self.width, self.height = width, 0

    def terminals(self):
        return []


def serpentine(count, w, l, first, last, group):
    """Units of one resistor piece in series, joined head to head."""
    units = [Resistor(w, l, None, None) for _ in range(count)]
    for unit in units:
        unit.group = group
    units[0].nets = (first, None)
    for index in range(count - 1):
        units[index].bridge = "top" if index % 2 == 0 else "bottom"
    end = units[-1]
    end.nets = (end.nets[0], last) if count % 2 else (last, None)
    if count == 1:
        end.nets = (first, last)
    return units


class TapRow:
    """Tap strip across a band, strapped to its supply every few microns."""

    kind_implant = {"p": PSDM, "n": NSDM}

    def __init__(self, kind, net, direction, span):
        self.kind, self.net, self.direction, self.span = kind, net, direction, span
        self.height = 0.41

    def terminals(self):
        return [(self.net, self.direction)]

    def draw(self, drawing, y, spine=None):
        x0, x1 = self.span
        drawing.box(TAP, x0, y, x1, y + self.height)
        drawing.box(self.kind_implant[self.kind], x0 - 0.125, y - 0.125, x1 + 0.125,
                    y + self.height + 0.125)
        drawing.squares(LICON, x0 + 0.12, y + 0.12, x1 - 0.12, y + 0.29)
        drawing.box(LI, x0 + 0.04, y + 0.04, x1 - 0.04, y + 0.37)
        points = []
        count = max(int((x1 - x0) / 12), 1)
        for index in range(count + 1):
            x = snap(x0 + 1 + index * (x1 - x0 - 2) / count)

            # Skip the spine, where a strap would land on another net's column
            if spine and spine[0] - 1 < x < spine[1] + 1:
                continue
            drawing.box(MCON, x - 0.085, y + 0.12, x + 0.085, y + 0.29)
            points.append((self.net, x, y + 0.205, self.direction))
        return points


def place(row, drawing, centre, y):
    """Units of one row side by side about centre, bottoms at y."""
    width = sum(unit.width for unit in row) - (row[-1].width - getattr(row[-1], "w", 0))
    x = centre - width / 2
    points, segment = [], []
    segments = [segment]
    for index, unit in enumerate(row):
        if isinstance(unit, Gap):
            segment = []
            segments.append(segment)
            x += unit.width
            continue
        points += unit.draw(drawing, x, y)
        if isinstance(unit, Resistor) and unit.bridge:
            unit.join(drawing, x, y, x + unit.width)
        segment.append((unit, x))
        x += unit.width

    # Implants over each segment of like units
    for segment in segments:
        if not segment:
            continue
        left = segment[0][1]
        right = max(x + unit.w for unit, x in segment)
        top = y + max(unit.height for unit, _ in segment)
        for layer, margin in segment[0][0].implants():
            drawing.box(layer, left - margin, y - margin, right + margin, top + margin)
    return points, (centre - width / 2, centre + width / 2)


# Nets that sit a gate voltage below vdd or switch with it; the rest sit on the vss side
VDD_SIDE = {"vdd", "pdb", "in_0", "hdrm", "sum", "gate", "mid_d", "mid_i", "mid_f", "mid_c", "mid_k"}


def track_order(lower, upper):
    """Tracks of a channel: nets from below first, then from above.

    A track on the vdd side beside one on the vss side would couple a PMOS gate to a node that
    a rail step leaves behind, so each group keeps its vdd-side nets next to the other group's
    and a vdd shield parts the two sides inside a group.
    """
    def sides(nets, vdd_last):
        vss_side = sorted(net for net in nets if net not in VDD_SIDE)
        vdd_side = sorted(net for net in nets if net in VDD_SIDE)
        vss_side.sort(key=lambda net: net == "vss")
        vdd_side.sort(key=lambda net: net != "vdd")
        if not vdd_last:
            vss_side.reverse()
            vdd_side.reverse()
        first, second = (vss_side, vdd_side) if vdd_last else (vdd_side, vss_side)
        shield = [] if not first or not second or "vdd" in nets else [("vdd", "shield")]
        return first, shield, second

    below_first, below_shield, below_second = sides(lower, True)
    above_first, above_shield, above_second = sides(upper, False)
    return ([(net, "below") for net in below_first] + below_shield
            + [(net, "below") for net in below_second]
            + [(net, "above") for net in above_first] + above_shield
            + [(net, "above") for net in above_second])


def channel(drawing, y, below, above, spine):
    """Straps between two rows: nets reached from below first, then from above."""
    order = track_order({net for net, *_ in below}, {net for net, *_ in above})
    points = {"below": below, "above": above}
    edge = max([x for _, x, _, _ in below + above], default=spine.right)
    height = max(len(order) * TRACK_PITCH + 2 * ROW_MARGIN, 1.6)
    for index, (net, source) in enumerate(order):
        level = y + ROW_MARGIN + (index + 0.5) * TRACK_PITCH
        column = spine.column(net, level)
        reached = [p for p in points.get(source, []) if p[0] == net]
        right = max([x for _, x, _, _ in reached], default=edge)
        drawing.box(MET1, column - PAD / 2, level - PAD / 2, right + PAD / 2, level + PAD / 2)
        drawing.via(column, level)
        for _, x, start, _ in reached:
            drawing.via(x, start)
            drawing.via(x, level)
            drawing.box(MET2, x - PAD / 2, min(start, level), x + PAD / 2, max(start, level))
    return height


class Spine:
    """Met2 column for each net, left of the bands, joining its straps."""

    def __init__(self, nets, left):
        self.x = {net: left + index * SPINE_PITCH for index, net in enumerate(nets)}
        self.levels = {net: [] for net in nets}

    def column(self, net, level):
        self.levels[net].append(level)
        return self.x[net]

    def draw(self, drawing):
        for net, levels in self.levels.items():
            if not levels:
                continue
            x = self.x[net]
            drawing.box(MET2, x - PAD / 2, min(levels) - PAD / 2, x + PAD / 2, max(levels) + PAD / 2)
            if net in PORTS:
                drawing.label(MET2_LABEL, net, x, max(levels))

    @property
    def right(self):
        return max(self.x.values())


# Floorplan
# Resistor units: the chain and casc unit, R_IN's unit, R_V's unit and Rb's unit
CHAIN = (1.41, 1.715)
INPUT = (1.41, 67.945)
DIVIDER = (0.69, 42.41)
RB = (0.69, 43.41)

# Spine columns: the nets on the vss side, then vss and vdd, then the nets that sit on vdd, so
# that no column of a PMOS gate runs beside a column that a rail step leaves behind
NETS = ("is", "knee", "refa", "feed", "casc", "tap1", "tap2", "tap3", "bottom", "drain", "rep_b",
        "rc_mid", "a_mid", "b_mid", "d_mid", "e_mid", "v_mid", "rin_mid", "pd", "vss", "vdd", "pdb",
        "in_0", "hdrm", "sum", "gate", "mid_d", "mid_i", "mid_f", "mid_c", "mid_k")


def dummy_resistor(unit):
    return Resistor(*unit, "vss", "vss")


def chain_rows():
    """Two rows of chain units, each group split in halves that mirror about the centre.

    A group of odd count puts its extra unit in the lower row or the upper one by turns, so that
    the centroids of the groups stay within about a unit of the centre.
    """
    groups = [("casc", "rc_mid", "refa", 15), ("refa", "a_mid", "tap1", 8),
              ("tap1", "b_mid", "tap2", 3), ("tap2", "d_mid", "tap3", 13),
              ("tap3", "e_mid", "bottom", 7)]
    lower = [dummy_resistor(CHAIN)]
    upper = [dummy_resistor(CHAIN)]
    halves, extra_below = [], True
    for first, middle, last, count in groups:
        below = count // 2 + (count % 2 if extra_below else 0)
        extra_below ^= bool(count % 2)
        halves.append((first, middle, last, below, count - below))
    for first, middle, last, below, _ in halves:
        lower += serpentine(below, *CHAIN, first, middle, (first, last))
    for first, middle, last, _, above in reversed(halves):
        upper += serpentine(above, *CHAIN, middle, last, (first, last))
    return lower + [dummy_resistor(CHAIN)], upper + [dummy_resistor(CHAIN)]


def long_rows():
    """R_IN halves beside the R_V pieces, mirrored about the centre."""
    divider_width = 7 * (DIVIDER[0] + RES_GAP)
    input_width = 6 * (INPUT[0] + RES_GAP)
    gap = Gap(3.0)
    r_in, r_v = ("in_0", "casc"), ("feed", "vss")
    lower_input = [dummy_resistor(INPUT)] + serpentine(4, *INPUT, "in_0", "rin_mid", r_in) + [
        dummy_resistor(INPUT)]
    upper_input = [dummy_resistor(INPUT)] + serpentine(4, *INPUT, "rin_mid", "casc", r_in) + [
        dummy_resistor(INPUT)]
    lower_divider = ([dummy_resistor(DIVIDER)] + serpentine(5, *DIVIDER, "feed", "v_mid", r_v)
                     + [dummy_resistor(DIVIDER)])
    upper_divider = ([dummy_resistor(DIVIDER)] + serpentine(5, *DIVIDER, "v_mid", "vss", r_v)
                     + [dummy_resistor(DIVIDER)])
    assert abs(divider_width - sum(unit.width for unit in lower_divider)) < 1e-9
    assert abs(input_width - sum(unit.width for unit in lower_input)) < 1e-9
    return (lower_input + [gap] + lower_divider, upper_divider + [gap] + upper_input)


def nmos(w, l, source, gate, drain):
    return Mos("n", w, l, source, gate, drain)


def pmos(w, l, source, gate, drain):
    return Mos("p", w, l, source, gate, drain)


def nagata_row():
    """M1 and the four branches in one row of the W=1 L=4 unit, B1 in the centre slot.

    M1 and B3 mirror about the centre; B2 and one unit of B4 flank B1, so a gradient along the
    row moves the largest branch least.
    """
    devices = {
        "M": ("vss", "refa", "bottom"), "1": ("vss", "tap1", "drain"),
        "2": ("vss", "tap2", "drain"), "3": ("vss", "tap3", "drain"),
        "4": ("vss", "bottom", "drain"), "d": ("vss", "vss", "vss"),
    }
    order = "dd" + "MMM4M3MM4M3M4" + "1" + "2M3M4MM3M4MMM" + "dd"
    assert [order.count(key) for key in "M1234"] == [16, 1, 1, 4, 5]
    return [nmos(1, 4, *devices[key]) for key in order]


def ctat_rows():
    """Ctat diode and its mirror interdigitated, the second row mirrored."""
    devices = {"D": ("vss", "feed", "feed"), "M": ("vss", "feed", "is"), "d": ("vss", "vss", "vss")}
    return [[nmos(6.75, 4, *devices[key]) for key in order]
            for order in ("dDMMDDMMDd", "dMDDMMDDMd")]


def cascode_row():
    return [nmos(10, 1, "drain", "casc", "sum"), nmos(4, 1, "rep_b", "hdrm", "hdrm"),
            nmos(1, 4, "vss", "refa", "rep_b"), nmos(0.42, 0.5, "vss", "pd", "refa")]


def decap_row():
    """Rb in the n-well, so that its body follows vdd, beside the decoupling of gate and sum."""
    return (serpentine(12, *RB, "gate", "sum", ("gate", "sum")) + [Gap(3.0)]
            + [pmos(20, 10, "vdd", net, "vdd") for net in ("gate", "sum", "sum", "gate")])


def switch_row():
    """Two PMOS clamps beside the three fingers of R_IN's head switch."""
    return ([pmos(0.42, 0.5, "vdd", "pdb", "hdrm"), pmos(0.42, 0.5, "vdd", "pdb", "gate")]
            + [pmos(20, 0.5, "vdd", "pd", "in_0") for _ in range(3)])


def main_array():
    """Summing mirror and replica units in a common-centroid array, dummies at the row ends."""
    columns, rows = 27, 3
    centre = (columns // 2, rows // 2)
    slots = [(c, r) for r in range(rows) for c in range(columns)]
    pairs = sorted({tuple(sorted([slot, (columns - 1 - slot[0], rows - 1 - slot[1])]))
                    for slot in slots if slot != centre},
                   key=lambda pair: ((pair[0][0] - centre[0]) ** 2 + 4 * (pair[0][1] - centre[1]) ** 2,
                                     pair))
    groups = ["d"] * 2 + ["i"] * 2 + ["r"] * 2 + ["kr"] + ["fc"] + ["f", "c"] * 14 + ["x"] * 4
    assert len(groups) == len(pairs)
    grid = {centre: "d"}
    for pair, group in zip(pairs, groups):
        grid[pair[0]], grid[pair[1]] = (group[0], group[-1])
    devices = {
        "d": ("vdd", "gate", "mid_d"), "i": ("vdd", "gate", "mid_i"), "f": ("vdd", "gate", "mid_f"),
        "c": ("vdd", "gate", "mid_c"), "k": ("vdd", "gate", "mid_k"), "r": ("vdd", "hdrm", "hdrm"),
        "x": ("vdd", "vdd", "vdd"),
    }
    counts = {key: list(grid.values()).count(key) for key in devices}
    assert counts == {"d": 5, "i": 4, "f": 29, "c": 29, "k": 1, "r": 5, "x": 8}, counts
    return [[pmos(1, 8, *devices["x"])] + [pmos(1, 8, *devices[grid[(c, r)]]) for c in range(columns)]
            + [pmos(1, 8, *devices["x"])] for r in range(rows)]


def cascode_array():
    """Summing mirror cascodes, each group spread evenly over four rows."""
    groups = {"f": (29, ("mid_f", "sum", "feed")), "c": (29, ("mid_c", "sum", "is")),
              "d": (5, ("mid_d", "sum", "gate")), "i": (4, ("mid_i", "sum", "is")),
              "k": (1, ("mid_k", "sum", "knee")), "x": (8, ("vdd", "vdd", "vdd"))}
    keys = [key for _, key in sorted(((index + 0.5) / count, key) for key, (count, _)
                                     in groups.items() for index in range(count))]
    assert len(keys) == 76
    units = [pmos(2, 1, *groups[key][1]) for key in keys]
    return [units[index * 19:(index + 1) * 19] for index in range(4)]


def floorplan(left, right, well_left, well_right):
    """Rows and tap strips from the bottom up."""
    ground = ("p", "vss", "down", (left, right + 0.41))
    well = ("n", "vdd", "down", (well_left, well_right + 0.41))
    chain_lower, chain_upper = chain_rows()
    input_lower, input_upper = long_rows()
    ctat_lower, ctat_upper = ctat_rows()
    mains = main_array()
    cascodes = cascode_array()
    return [
        ("p", "vss", "up", (left, right + 0.41)),
        input_lower, chain_lower, chain_upper, input_upper,
        ground, cascode_row(), ground, ctat_lower, ground, ctat_upper, ground, nagata_row(), ground,
        well, decap_row(), well, switch_row(), well, cascodes[0], cascodes[1], well, cascodes[2], cascodes[3], well,
        mains[0], well, mains[1], well, mains[2], well,
        ground,
    ]


def build(path):
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("core")
    drawing = Drawing(layout, cell)

    # Spine and band edges
    spine = Spine(NETS, 0.0)
    band_left = spine.right + 3.0
    widest = 0
    rows = [item for item in floorplan(0, 0, 0, 0) if isinstance(item, list)]
    for row in rows:
        widest = max(widest, sum(unit.width for unit in row))
    centre = band_left + widest / 2
    left, right = -3.0, band_left + widest + 4.0
    well_left, well_right = band_left - 1.6, band_left + widest + 1.0
    items = floorplan(left, right, well_left, well_right)

    # Stack the items with a channel under each and one over the last
    def nets(item, direction):
        if isinstance(item, tuple):
            return {item[1]} if item[2] == direction else set()
        return {net for unit in item for net, side in unit.terminals() if side == direction}

    def height(below, above):
        order = track_order(nets(below, "up") if below else set(),
                            nets(above, "down") if above else set())
        return max(len(order) * TRACK_PITCH + 2 * ROW_MARGIN, 1.6)

    y, placed = 0.0, []
    for index, item in enumerate(items):
        y += height(items[index - 1] if index else None, item)
        placed.append((item, y))
        y += 0.41 if isinstance(item, tuple) else max(unit.height for unit in item)

    # Draw rows and tap strips
    points = []
    for item, y in placed:
        if isinstance(item, tuple):
            kind, net, direction, span = item
            points.append(TapRow(kind, net, direction, span).draw(drawing, y, (0.0, spine.right)))
        else:
            points.append(place(item, drawing, centre, y)[0])

    # Draw the channels
    previous_top = 0.0
    for index, (item, y) in enumerate(placed):
        below = [p for p in points[index - 1] if p[3] == "up"] if index else []
        above = [p for p in points[index] if p[3] == "down"]
        channel(drawing, previous_top, below, above, spine)
        previous_top = y + (0.41 if isinstance(item, tuple) else max(u.height for u in item))
    channel(drawing, previous_top, [p for p in points[-1] if p[3] == "up"], [], spine)
    spine.draw(drawing)
    top = previous_top + height(items[-1], None)

    # Ring sides, contacted through the strips they join
    bottom_strip, top_strip = placed[0][1], placed[-1][1]
    for x in (left, right):
        drawing.box(TAP, x, bottom_strip, x + 0.41, top_strip + 0.41)
        drawing.box(PSDM, x - 0.125, bottom_strip - 0.125, x + 0.535, top_strip + 0.535)
    wells = [y for item, y in placed if isinstance(item, tuple) and item[0] == "n"]
    for x in (well_left, well_right):
        drawing.box(TAP, x, wells[0], x + 0.41, wells[-1] + 0.41)
        drawing.box(NSDM, x - 0.125, wells[0] - 0.125, x + 0.535, wells[-1] + 0.535)

    # Well and thick-oxide marker
    drawing.box(NWELL, well_left - 0.5, wells[0] - 0.5, well_right + 0.91, wells[-1] + 0.91)
    drawing.box(HVI, left - 1.0, -1.0, right + 1.41, top + 1.0)
    drawing.box(BOUNDARY, left - 1.0, -1.0, right + 1.41, top + 1.0)

    path.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(path))
    print(f"core: {right - left + 2.41:.1f} x {top + 2.0:.1f} um written to {path}")


if __name__ == "__main__":
    build(Path(sys.argv[1]) if len(sys.argv) > 1 else Path("build/layout/core.gds"))
