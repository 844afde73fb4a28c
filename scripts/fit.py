#!/usr/bin/env python3
"""Refit search of the core."""

import argparse
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field, replace
import hashlib
import math
import os
from pathlib import Path
import sys
import threading
import time

# Hold OpenBLAS to one thread, because the fits run beside two ngspice runs on shared cores
os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")

import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(Path(__file__).resolve().parent))
import core_sweep  # noqa: E402
import crossings  # noqa: E402
from model import blocks  # noqa: E402
from model import toprailbias as model  # noqa: E402
from toprailbias import fixture, measure, ngspice  # noqa: E402
from toprailbias.trim import TrimRangeError  # noqa: E402

RUN_DIR = ROOT / "build" / "fit"
CIRCUITS = ROOT / "circuits"
BLOCK_NETLIST = [CIRCUITS / "trim_mirror.spice", CIRCUITS / "output_legs.spice"]
WORKERS = 2

# The six process and sheet combinations of the crossings, in the order the fit reports them
COMBINATIONS = {name: crossings.COMBINATIONS[name]
                for name in ("tt_high", "tt_low", "ss_high", "ss_low", "ff_high", "ff_low")}

ROOM = 27.0
TRIM_RAIL = 3.6
TARGET = 5.0e-6
GRID_TEMPS = tuple(float(temp) for temp in range(-40, 126, 15))
TEMPS = tuple(sorted(GRID_TEMPS + (ROOM,)))
HOT = 125.0
HIGH_RAIL = 5.5

# Grids of the printed figures and of the search, the search's hot and low rail first
FULL_RAILS = tuple(float(rail) for rail in np.round(np.arange(2.7, 5.5 + 0.05, 0.1), 6))
FULL_TEMPS = TEMPS
SEARCH_RAILS = (2.7, 3.1, 3.6, 4.1, 4.6, 5.0, 5.5)
SEARCH_TEMPS = (125.0, 95.0, 65.0, 27.0, -10.0, -40.0)
SPREAD_TEMPS = (-40.0, 27.0, 125.0)
DRIFT_RAILS = (2.7, 3.6, 5.5)
MISMATCH_COMBINATIONS = ("tt_high", "tt_low")

# Budgets of the figure of merit (%, and uA for the part's supply current)
BUDGET = {"box": 8.0, "shape": 6.6, "spread": 3.0, "drift": 3.5, "supply": 120.0}
TIE_WEIGHT = 0.05
HEADROOM = 0.25
MISMATCH_LIMIT = 0.04

# Codes kept free at either end of the trim, as many as today's design keeps
TRIM_MARGIN = 5

# Rail current of the part outside the core, per uA of output: four outputs, the sense leg
# at a fifth of one, and itrim
LEG_CURRENTS = 5.2

PRINT_LOCK = threading.Lock()


def progress(message):
    with PRINT_LOCK:
        print(message, flush=True)


# Block tables

def write_header(name):
    """Model header of one combination, through the core sweep's model lines."""
    key = f"fit_{name}"
    core_sweep.CORNERS.setdefault(key, COMBINATIONS[name])
    folder = RUN_DIR / "headers"
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / f"{name}.spice"
    lines = [f"* {name}"] + core_sweep.models(key) + [
        f".temp {ROOM:g}", f".param vdd={TRIM_RAIL:g}", ".option rshunt=1e12"]
    path.write_text("\n".join(lines) + "\n")
    return path


def stamp(header):
    """Hash of everything a block table depends on."""
    digest = hashlib.sha256()
    digest.update(Path(header).read_bytes())
    digest.update(repr(TEMPS).encode())
    for path in [ROOT / "model" / "blocks.py"] + BLOCK_NETLIST:
        digest.update(path.read_bytes())
    return digest.hexdigest()


def block_tables(name, header):
    """Blocks of one combination at every temperature, reused when nothing they depend on moved."""
    folder = RUN_DIR / "blocks" / name
    mark = folder / "stamp.txt"
    key = stamp(header)
    if mark.is_file() and mark.read_text().strip() == key:
        try:
            tables = blocks.read(folder, TEMPS, model.UNTRIMMED_CODE)
        except blocks.BlockTableError as error:
            progress(f"{name}: stored block tables unusable ({error}), running them again")
        else:
            progress(f"{name}: block tables reused from {folder.relative_to(ROOT)}")
            return tables
    mark.unlink(missing_ok=True)
    progress(f"{name}: block runs at {len(TEMPS)} temperatures")
    started = time.monotonic()
    tables = blocks.simulate(header, BLOCK_NETLIST, folder, TEMPS, model.UNTRIMMED_CODE)
    mark.write_text(key + "\n")
    progress(f"{name}: block runs done in {time.monotonic() - started:.1f} s")
    return tables


def all_tables():
    headers = {name: write_header(name) for name in COMBINATIONS}
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        jobs = {name: pool.submit(block_tables, name, headers[name]) for name in COMBINATIONS}
        return headers, {name: job.result() for name, job in jobs.items()}


# Candidate netlists

CHAIN_UNIT = "sky130_fd_pr__res_high_po_1p41 l=1.715"
CHAIN_GROUPS = ("a", "b", "d", "e")
TAP_NODES = ("tap1", "tap2", "tap3", "bottom")


def chain_lines(design):
    """R_c from casc to refa, then the tap chain down to M1's drain, one drawn unit a segment."""
    lines = []

    def segment(prefix, start, stop, units):
        nodes = [start] + [f"{prefix}_{index}" for index in range(1, units)] + [stop]
        for index in range(units):
            lines.append(f"XR{prefix}{index + 1} {nodes[index]} {nodes[index + 1]} vss "
                         f"{CHAIN_UNIT}")

    segment("c", "casc", "refa", design.cascode)
    starts = ("refa",) + TAP_NODES[:-1]
    for prefix, start, stop, units in zip(CHAIN_GROUPS, starts, TAP_NODES,
                                          np.diff((0,) + tuple(design.taps))):
        segment(prefix, start, stop, int(units))
    return lines


def with_units(line, units):
    """An instance line with its m and mult set to units."""
    fields = line.split()
    fields = [f"m={units}" if field.startswith("m=") else
              f"mult={units}" if field.startswith("mult=") else field for field in fields]
    if not any(field.startswith("m=") for field in fields):
        fields += [f"m={units}", f"mult={units}"]
    return " ".join(fields)


def with_length(line, length):
    return " ".join(f"l={length:g}" if field.startswith("l=") else field for field in line.split())


def element_lines(text):
    return [" ".join(line.split()) for line in text.splitlines()
            if line.strip() and not line.startswith("*")]


def nagata_netlist(design, source=CIRCUITS / "nagata.spice"):
    """The drawn nagata with the design's R_IN length, chain, M1 and branch counts."""
    lines = source.read_text().splitlines()
    out = [lines[0]]
    chain_done = False
    branch_units = dict(zip(("XB1", "XB2", "XB3", "XB4"), design.branches))
    for line in element_lines("\n".join(lines[1:])):
        name = line.split()[0]
        if name.startswith(("XRc", "XRa", "XRb", "XRd", "XRe")):
            if not chain_done:
                out += chain_lines(design)
                chain_done = True
            continue
        if name.startswith("XRin"):
            line = with_length(line, design.input_length)
        elif name == "XM1":
            line = with_units(line, design.m1)
        elif name in branch_units:
            line = with_units(line, branch_units[name])
        out.append(line)
    if not chain_done:
        raise ValueError(f"{source} holds no tap chain")
    return "\n".join(out) + "\n"


def ctat_netlist(design, source=CIRCUITS / "ctat.spice"):
    lines = source.read_text().splitlines()
    out = [lines[0]]
    for line in element_lines("\n".join(lines[1:])):
        if line.split()[0].startswith("XRv"):
            line = with_length(line, design.rv_length)
        out.append(line)
    return "\n".join(out) + "\n"


def summing_netlist(design, source=CIRCUITS / "summing_mirror.spice"):
    lines = source.read_text().splitlines()
    out = [lines[0]]
    units = {"XMi": design.share, "XCi": design.share, "XMf": design.feed, "XCf": design.feed,
             "XMc": design.copy, "XCc": design.copy}
    for line in element_lines("\n".join(lines[1:])):
        name = line.split()[0]
        if name in units:
            line = with_units(line, units[name])
        out.append(line)
    return "\n".join(out) + "\n"


def write_core(design, folder):
    """The candidate's core netlists in folder; core.spice includes the other three from there."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "nagata.spice").write_text(nagata_netlist(design))
    (folder / "ctat.spice").write_text(ctat_netlist(design))
    (folder / "summing_mirror.spice").write_text(summing_netlist(design))
    core = CIRCUITS / "core.spice"
    (folder / "core.spice").write_text(core.read_text())
    return folder / "core.spice"


# Figures of one design on the model

class Rejected(Exception):
    pass


class Dropped(Rejected):
    pass


# Figures of one combination trimmed at 3.6 V and 27 C, in percent, ppm/C and uA
@dataclass
class Figures:
    code: int = 0
    reference: float = 0.0
    outputs: dict = field(default_factory=dict)     # (temp, rail) -> uA
    core_supply: float = 0.0
    part_supply: float = 0.0
    i_in: float = 0.0
    least_drain: float = math.inf
    mismatch: float = None

    def values(self, temp=None, rail=None):
        return np.array([value for (point_temp, point_rail), value in self.outputs.items()
                         if (temp is None or point_temp == temp)
                         and (rail is None or point_rail == rail)])

    @property
    def box(self):
        return float(np.max(np.abs(self.values() / (TARGET * 1e6) - 1)) * 100)

    @property
    def shape(self):
        return float(np.max(np.abs(self.values() / self.reference - 1)) * 100)

    def spread(self, temp):
        values = self.values(temp=temp)
        return measure.spread_pct(values) if values.size > 1 else 0.0

    # Drift over the temperatures held, as a share of the mean
    def drift(self, rail):
        values = self.values(rail=rail)
        return float((values.max() - values.min()) / values.mean() * 100) if values.size > 1 \
            else 0.0

    def drift_ppm(self, rail):
        temps = [temp for temp, point_rail in self.outputs if point_rail == rail]
        return measure.box_drift_ppm(temps, self.values(rail=rail))

    # Each figure over its budget, the spread and drift at their worst temperature and rail
    def ratios(self):
        temps = {temp for temp, _ in self.outputs}
        rails = {rail for _, rail in self.outputs}
        return [self.box / BUDGET["box"], self.shape / BUDGET["shape"],
                max(self.spread(temp) for temp in temps) / BUDGET["spread"],
                max(self.drift(rail) for rail in rails) / BUDGET["drift"],
                self.part_supply / BUDGET["supply"]]


# Worst ratio of a figure to its budget, and a little of the mean ratio to break ties
def merit(figures):
    ratios = [ratio for combination in figures.values() for ratio in combination.ratios()]
    return max(ratios) + TIE_WEIGHT * sum(ratios) / len(ratios)


# Today's I_IN and the part's rail current outside the core and legs, by combination (uA)
@dataclass
class Limits:
    i_in: dict
    rest: dict


# A checked solution of the model; strict False lets a low drain pass
def solved(fit, rail, code, design, strict=True):
    try:
        # A sum beyond the mirror's table has no gate slope, which check_ranges then reports
        with np.errstate(divide="ignore", invalid="ignore"):
            point = model.solve(fit, rail, code, design=design)
        model.check_ranges(fit, point, design)
    except (model.ModelError, ValueError) as error:
        raise Rejected(f"{rail:g} V, {fit.temp:g} C: {error}") from None
    if not math.isfinite(point.output):
        raise Rejected(f"{rail:g} V, {fit.temp:g} C: output is not finite")
    if strict and point.nagata.v_drain < HEADROOM:
        raise Rejected(f"shared drain at {point.nagata.v_drain:.3f} V, {rail:g} V, "
                       f"{fit.temp:g} C")
    return point


# Trim at 3.6 V and 27 C and the hot supply point; strict False lets a low drain and an end code
# pass
def start(fits, design, name, limits=None, strict=True):
    try:
        with np.errstate(divide="ignore", invalid="ignore"):
            code = model.trim(fits[ROOM], TRIM_RAIL, TARGET, design)
    except (TrimRangeError, model.ModelError, ValueError) as error:
        raise Rejected(f"trim: {error}") from None
    if strict and min(code, 31 - code) < TRIM_MARGIN:
        raise Rejected(f"trim code {code} at {name} is within {TRIM_MARGIN} codes of its end")
    figures = Figures(code=code)
    reference = solved(fits[ROOM], TRIM_RAIL, code, design, strict)
    figures.reference = reference.output * 1e6
    hot = solved(fits[HOT], HIGH_RAIL, code, design, strict)
    figures.i_in = hot.nagata.i_in * 1e6
    figures.core_supply = model.core_supply(fits[HOT], hot, design) * 1e6
    if limits is not None:
        if figures.i_in > limits.i_in[name] * (1 + 1e-6):
            raise Rejected(f"I_IN at {HIGH_RAIL:g} V and {HOT:g} C rises to {figures.i_in:.3f} uA")
        figures.part_supply = (figures.core_supply + LEG_CURRENTS * hot.output * 1e6
                               + limits.rest[name])
    return figures


def add_point(figures, fit, rail, design, strict=True):
    point = solved(fit, rail, figures.code, design, strict)
    figures.outputs[(fit.temp, rail)] = point.output * 1e6
    figures.least_drain = min(figures.least_drain, point.nagata.v_drain)


# Figures of every combination, dropped once the figures so far reach threshold
def evaluate(design, fits, rails, temps, limits, threshold=math.inf, order=None):
    figures = {}
    for name in order or COMBINATIONS:
        figures[name] = start(fits[name], design, name, limits)
        for temp in temps:
            for rail in rails:
                add_point(figures[name], fits[name][temp], rail, design)
            if merit(figures) >= threshold:
                raise Dropped(f"merit over {merit(figures):.4f} at {name}, {temp:g} C")
    return figures


# Figures of every combination on the whole grid, a low drain or an end code let pass
def full_figures(design, fits, limits):
    figures = {}
    for name in COMBINATIONS:
        figures[name] = start(fits[name], design, name, limits, strict=False)
        for temp in FULL_TEMPS:
            for rail in FULL_RAILS:
                add_point(figures[name], fits[name][temp], rail, design, strict=False)
    return figures


# Mismatch at 3.6 V and 27 C at both tt combinations
def with_mismatch(figures, fits, design, limit=True):
    for name in MISMATCH_COMBINATIONS:
        try:
            with np.errstate(divide="ignore", invalid="ignore"):
                sigma, _ = model.mismatch(fits[name][ROOM], TRIM_RAIL, model.UNTRIMMED_CODE,
                                          design)
        except (model.ModelError, ValueError) as error:
            raise Rejected(f"mismatch at {name}: {error}") from None
        figures[name].mismatch = sigma
        if limit and sigma >= MISMATCH_LIMIT:
            raise Rejected(f"mismatch {sigma:.4f} at {name}")
    return figures


# Search

SEEDS = (1, 2, 3)
WALK_STEPS = 900
WALK_TEMPERATURES = (0.05, 0.002)
PASSES = 10
KEPT = 3

# Steps of single sizes, the deepest hump (lowest x) first
STEPS = (("taps", 3, 1), ("branches", 3, 1), ("taps", 2, 1), ("branches", 2, 1),
         ("taps", 1, 1), ("branches", 1, 1), ("taps", 0, 1), ("branches", 0, 1),
         ("m1", None, 1), ("cascode", None, 1), ("input_length", None, 1.0),
         ("rv_length", None, 0.5), ("share", None, 1), ("feed", None, 1), ("copy", None, 1))

# Moves of the coordinate search: each step alone, then steps taken together, which
# shift every hump, hand a unit to the next branch, or change the feed and copy alike
MOVES = tuple((step,) for step in STEPS) + (
    tuple(("taps", index, 1) for index in range(4)),
    (("branches", 2, -1), ("branches", 3, 1)),
    (("branches", 1, -1), ("branches", 2, 1)),
    (("branches", 0, -1), ("branches", 1, 1)),
    (("feed", None, 1), ("copy", None, 1)),
)

# Ranges of the search: I_IN and the feed and copy never rise above the drawn core's
RANGES = {"taps": (3, 40), "branches": (1, 8), "m1": (8, 24), "cascode": (4, 16),
          "input_length": (model.INPUT_LENGTH, 70.0), "rv_length": (30.0, 60.0),
          "share": (2, 6), "feed": (12, model.FEED_UNITS), "copy": (12, model.COPY_UNITS)}


def allowed(design):
    taps = design.taps
    if any(later <= earlier for earlier, later in zip(taps, taps[1:])):
        return False
    for name, (low, high) in RANGES.items():
        value = getattr(design, name)
        values = value if isinstance(value, tuple) else (value,)
        if any(item < low - 1e-9 or item > high + 1e-9 for item in values):
            return False
    return True


def moved(design, name, index, step):
    value = getattr(design, name)
    if index is None:
        value = round(value + step, 3)
    else:
        value = tuple(item + step if position == index else item
                      for position, item in enumerate(value))
    try:
        candidate = replace(design, **{name: value})
    except model.ModelError:
        return None
    return candidate if allowed(candidate) else None


def moved_together(design, move, sign):
    candidate = design
    for name, index, step in move:
        candidate = moved(candidate, name, index, sign * step) if candidate else None
    return candidate


def describe(design):
    return (f"taps {','.join(map(str, design.taps))} counts {','.join(map(str, design.branches))} "
            f"M1 {design.m1} R_c {design.cascode} R_IN l={design.input_length:g} "
            f"R_V l={design.rv_length:g} share/feed/copy {design.share}/{design.feed}/"
            f"{design.copy}")


# Merit of a candidate on the search grid, None when rejected or dropped over threshold
class Search:
    def __init__(self, fits, limits, temps):
        self.fits, self.limits, self.temps = fits, limits, temps
        self.merits = {}
        self.order = list(COMBINATIONS)
        self.counts = {"evaluated": 0, "dropped": 0, "rejected": 0}

    def __call__(self, design, threshold):
        if design in self.merits:
            return self.merits[design]
        self.counts["evaluated"] += 1
        try:
            figures = evaluate(design, self.fits, SEARCH_RAILS, self.temps, self.limits,
                               threshold, self.order)
            with_mismatch(figures, self.fits, design)
        except Dropped:
            self.counts["dropped"] += 1
            return None
        except Rejected:
            self.counts["rejected"] += 1
            self.merits[design] = None
            return None
        value = merit(figures)
        self.merits[design] = value

        # Try first the combination that bound this candidate, so worse ones drop sooner
        worst = max(figures, key=lambda name: max(figures[name].ratios()))
        self.order.remove(worst)
        self.order.insert(0, worst)
        return value


# Coordinate search: each move in turn, kept when it lowers the merit
def descend(run, design, value):
    for _ in range(PASSES):
        start = value
        for move in MOVES:
            for sign in (-1, 1):
                candidate = moved_together(design, move, sign)
                trial = run(candidate, value) if candidate else None
                if trial is not None and trial < value:
                    value, design = trial, candidate
        if value == start:
            break
    return value, design


# Seeded walk that takes a worse candidate less often as it cools, then a coordinate search
def walk(run, seed):
    rng = np.random.default_rng(seed)
    value = best_value = run(model.DRAWN, math.inf)
    design = best = model.DRAWN
    high, low = WALK_TEMPERATURES
    for step in range(WALK_STEPS):
        temperature = high * (low / high) ** (step / (WALK_STEPS - 1))
        move = MOVES[int(rng.integers(len(MOVES)))]
        candidate = moved_together(design, move, int(rng.choice((-1, 1))))

        # Draw the acceptance first, so a candidate drops as soon as it passes the limit
        limit = value - temperature * math.log(1 - rng.random())
        trial = run(candidate, limit) if candidate else None
        if trial is not None and trial < limit:
            value, design = trial, candidate
        if value < best_value:
            best_value, best = value, design
        if (step + 1) % 150 == 0:
            progress(f"  seed {seed}, step {step + 1}: merit {value:.4f}, best {best_value:.4f}")
    return descend(run, best, best_value)


def search(fits, limits):
    started = time.monotonic()
    run = Search(fits, limits, SEARCH_TEMPS)
    drawn = run(model.DRAWN, math.inf)
    if drawn is None:
        raise Rejected("the drawn core is rejected on the search grid")
    progress(f"search: drawn core merit {drawn:.4f}")
    ends = []
    for seed in SEEDS:
        value, design = walk(run, seed)
        ends.append((value, design))
        progress(f"search: seed {seed} ends at merit {value:.4f}, {describe(design)}")
    progress(f"search: {run.counts['evaluated']} candidates, {run.counts['dropped']} dropped "
             f"early, {run.counts['rejected']} outside the tables, the headroom, the trim's range "
             f"and margin, I_IN or the mismatch, in {time.monotonic() - started:.0f} s")
    return run, ends


# Whole circuit on transistors

CELLS = ("trim_mirror", "output_legs", "biasgood", "pin_input", "pull_down", "pull_up",
         "toprailbias")
CONFIRM_TEMPS = (-40, 125, 5)


def netlist(core):
    return [Path(core)] + [CIRCUITS / f"{cell}.spice" for cell in CELLS]


def operating(header, cells, folder, code, rail, temp):
    """Outputs and rail current of the whole circuit at one point (uA)."""
    log = fixture.run(fixture.operating_deck(header, cells, code, rail, temp), folder,
                      "operating")
    values = ngspice.read_prints(log, list(fixture.CURRENTS) + ["idd_ua"])
    return [values[name] for name in fixture.CURRENTS], values["idd_ua"]


def transistor_trim(header, cells, folder):
    """The trim search at 3.6 V and 27 C, one operating point a code."""
    from toprailbias.trim import search as trim_search

    def measure_code(code):
        outputs, _ = operating(header, cells, Path(folder) / f"code{code:02d}", code, TRIM_RAIL,
                               ROOM)
        return outputs

    return trim_search(measure_code)


def confirm(label, core, name, header):
    """Transistor figures of one design at one combination, trimmed at 3.6 V and 27 C."""
    folder = RUN_DIR / "confirm" / label / name
    cells = netlist(core)
    started = time.monotonic()
    trimmed = transistor_trim(header, cells, folder / "trim")
    code = trimmed.code
    reference = np.array(trimmed.currents)
    figures = {"code": code, "reference": reference, "rails": {}, "temps": {}}

    # Rail ramps at three temperatures, read every 0.1 V
    for temp in SPREAD_TEMPS:
        workdir = folder / f"rail_{temp:g}"
        fixture.run(fixture.supply_deck(header, cells, code, temp, data="rail.txt"), workdir,
                    "rail")
        figures["rails"][temp] = fixture.supply_currents(workdir / "rail.txt", FULL_RAILS)

    # Temperature sweeps at three rails
    for rail in DRIFT_RAILS:
        workdir = folder / f"temperature_{rail:g}"
        fixture.run(fixture.temperature_deck(header, cells, code, rail, data="temperature.txt",
                                             temperatures=CONFIRM_TEMPS), workdir, "temperature")
        temps, *outputs = ngspice.read_table(workdir / "temperature.txt", single_scale=True)
        if len(outputs) != len(fixture.OUTPUTS):
            raise measure.MeasureError(f"{workdir} holds {len(outputs)} outputs")
        figures["temps"][rail] = (temps, np.array(outputs))

    # Rail current hot at the top of the rail
    _, figures["supply"] = operating(header, cells, folder / "supply", code, HIGH_RAIL, HOT)
    progress(f"  {label} {name}: code {code}, schematic runs done in "
             f"{time.monotonic() - started:.0f} s")
    return figures


def transistor_figures(runs):
    """The model's figures from the schematic runs of one combination, worst output each."""
    reference = runs["reference"]
    every = [block for block in runs["rails"].values()] + [
        outputs for _, outputs in runs["temps"].values()]
    box = max(float(np.max(np.abs(block / (TARGET * 1e6) - 1))) for block in every) * 100
    shape = max(float(np.max(np.abs(block / reference[:, None] - 1))) for block in every) * 100
    spreads = {temp: max(measure.spread_pct(output) for output in block)
               for temp, block in runs["rails"].items()}
    drifts = {rail: max(measure.box_drift_ppm(temps, output) for output in outputs)
              for rail, (temps, outputs) in runs["temps"].items()}
    return {"code": runs["code"], "box": box, "shape": shape, "spreads": spreads,
            "drifts": drifts, "supply": runs["supply"]}


def model_row(figures):
    return {"code": figures.code, "box": figures.box, "shape": figures.shape,
            "spreads": {temp: figures.spread(temp) for temp in SPREAD_TEMPS},
            "drifts": {rail: figures.drift_ppm(rail) for rail in DRIFT_RAILS},
            "core": figures.core_supply, "supply": figures.part_supply,
            "drain": figures.least_drain, "mismatch": figures.mismatch}


# Tables

def table(headings, rows):
    widths = [max(len(text) for text in column) for column in zip(headings, *rows)]
    return ["  " + "  ".join(text.ljust(width) if index < 2 else text.rjust(width)
                             for index, (text, width) in enumerate(zip(line, widths))).rstrip()
            for line in [headings] + rows]


def row_text(name, source, row):
    spreads = "/".join(f"{row['spreads'][temp]:.2f}" for temp in SPREAD_TEMPS)
    drifts = "/".join(f"{row['drifts'][rail]:.0f}" for rail in DRIFT_RAILS)
    core = f"{row['core']:.1f}" if row.get("core") is not None else "-"
    drain = f"{row['drain']:.3f}" if row.get("drain") is not None else "-"
    mismatch = f"{row['mismatch']:.4f}" if row.get("mismatch") is not None else "-"
    return [name, source, f"{row['code']}", f"{row['box']:.2f}", f"{row['shape']:.2f}", spreads,
            drifts, core, f"{row['supply']:.1f}", drain, mismatch]


HEADINGS = ["combination", "source", "code", "box (%)", "shape (%)",
            "spread -40/27/125 C (%)", "drift 2.7/3.6/5.5 V (ppm/C)", "core (uA)",
            "part (uA)", "least drain (V)", "mismatch"]


def design_text(title, design, figures, value, transistors=None):
    lines = [f"{title}: {describe(design)}",
             f"  merit {value:.4f} on the search grid" if value is not None else
             "  merit not met on the search grid (rejected)", ""]
    rows = []
    for name in COMBINATIONS:
        rows.append(row_text(name, "model", model_row(figures[name])))
        if transistors is not None:
            rows.append(row_text(name, "schematic", transistor_figures(transistors[name])))
    return "\n".join(lines + table(HEADINGS, rows)) + "\n"


def worst_text(figures):
    """The combination and figure with the largest ratio to its budget."""
    names = ("box", "shape", "spread", "drift", "part supply")
    worst = max(((ratio, name, figure) for name in COMBINATIONS
                 for ratio, figure in zip(figures[name].ratios(), names)))
    return f"worst figure: {worst[2]} at {worst[1]}, {worst[0]:.3f} of its budget"


# Runs

def parameters_of(tables):
    started = time.monotonic()
    fits = {name: {block.temp: model.parameters(block) for block in blocks_of}
            for name, blocks_of in tables.items()}
    progress(f"model fitted at {len(TEMPS)} temperatures of {len(fits)} combinations in "
             f"{time.monotonic() - started:.0f} s")
    return fits


def calibrate(headers, fits):
    """Today's rail current at 5.5 V and 125 C on transistors, for the part outside the core."""
    cells = netlist(CIRCUITS / "core.spice")
    codes = {name: model.trim(fits[name][ROOM], TRIM_RAIL, TARGET) for name in COMBINATIONS}
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        jobs = {name: pool.submit(operating, headers[name], cells,
                                  RUN_DIR / "calibrate" / name, codes[name], HIGH_RAIL, HOT)
                for name in COMBINATIONS}
        measured = {name: job.result()[1] for name, job in jobs.items()}
    i_in, rest = {}, {}
    for name in COMBINATIONS:
        figures = start(fits[name], model.DRAWN, name, strict=False)
        point = model.solve(fits[name][HOT], HIGH_RAIL, codes[name])
        i_in[name] = figures.i_in
        rest[name] = measured[name] - figures.core_supply - LEG_CURRENTS * point.output * 1e6
        progress(f"  {name}: today's part draws {measured[name]:.2f} uA at {HIGH_RAIL:g} V and "
                 f"{HOT:g} C on the schematic (code {codes[name]}), the model's core "
                 f"{figures.core_supply:.2f} uA, the rest {rest[name]:.2f} uA")
    return Limits(i_in=i_in, rest=rest)


def confirm_all(designs, headers):
    """Schematic runs of every design at every combination, two ngspice runs at a time."""
    cores = {}
    for label, design in designs.items():
        cores[label] = (CIRCUITS / "core.spice" if design == model.DRAWN
                        else write_core(design, RUN_DIR / "confirm" / label / "core"))
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        jobs = {(label, name): pool.submit(confirm, label, cores[label], name, headers[name])
                for label in designs for name in COMBINATIONS}
        return {label: {name: jobs[(label, name)].result() for name in COMBINATIONS}
                for label in designs}


def main():
    parser = argparse.ArgumentParser(description="Refit search of the core on the model")
    parser.add_argument("--confirm", type=int, default=KEPT, metavar="COUNT",
                        help=f"candidates run on the schematic beside today's design (default "
                             f"{KEPT}, 0 for none)")
    options = parser.parse_args()
    started = time.monotonic()

    headers, tables = all_tables()
    fits = parameters_of(tables)
    progress("today's part at the top of the rail, hot, on the schematic")
    limits = calibrate(headers, fits)

    # Today's design through the printed figures
    progress("today's design on the whole grid")
    today = with_mismatch(full_figures(model.DRAWN, fits, limits), fits, model.DRAWN, limit=False)
    try:
        value = merit(evaluate(model.DRAWN, fits, SEARCH_RAILS, SEARCH_TEMPS, limits))
    except Rejected as reason:
        value = None
        progress(f"today's design is rejected on the search grid: {reason}")
    texts = {"today": (model.DRAWN, today, value)}
    print()
    print(design_text("today", model.DRAWN, today, value))
    print(worst_text(today))
    print()

    run, ends = search(fits, limits)

    # The end of each walk through the same figures, best first
    kept = sorted({design: value for value, design in ends if design != model.DRAWN}.items(),
                  key=lambda item: item[1])
    kept = [(value, design) for design, value in kept]
    for rank, (value, design) in enumerate(kept[:KEPT]):
        label = f"candidate {rank + 1}"
        figures = with_mismatch(full_figures(design, fits, limits), fits, design, limit=False)
        texts[label] = (design, figures, value)
        print()
        print(design_text(label, design, figures, value))
        print(worst_text(figures))

    # Schematic runs of today's design and the first candidates
    if options.confirm > 0:
        chosen = ["today"] + [label for label in texts if label != "today"][:options.confirm]
        designs = {label.replace(" ", "_"): texts[label][0] for label in chosen}
        progress(f"schematic runs of {len(designs)} designs at {len(COMBINATIONS)} "
                 f"combinations, {WORKERS} ngspice runs at a time")
        transistors = confirm_all(designs, headers)
        for label in chosen:
            design, figures, value = texts[label]
            print()
            print(design_text(f"{label}, model beside the schematic", design, figures, value,
                              transistors[label.replace(" ", "_")]))
    print()
    print(f"make fit done in {time.monotonic() - started:.0f} s")


if __name__ == "__main__":
    try:
        main()
    except (ngspice.SimulationError, ngspice.ReadError, blocks.BlockTableError,
            measure.MeasureError, model.ModelError, Rejected, OSError) as error:
        sys.exit(f"fit: {error}")
