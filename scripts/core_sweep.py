#!/usr/bin/env python3
"""Core current sweeps."""

import os
from pathlib import Path
import sys
import time

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from toprailbias import measure, ngspice  # noqa: E402
from model import toprailbias as model  # noqa: E402

CIRCUITS = ROOT / "circuits"
RUN_DIR = ROOT / "build" / "core_sweep"

RAILS = (2.7, 3.6, 5.5)
NOMINAL_RAIL = 3.6
TEMPERATURES = (-40, 125, 5)
SUPPLY = (2.4, 6.0, 0.05)
SPREAD_RANGE = (2.7, 5.5)
ROOM = 27
KNEE_VOLTS = 1.5

# Process, resistor and capacitor corner of each named corner
CORNERS = {
    "tt": ("tt", "nom", "nom"),
    "slow_cold": ("ss", "high", "high"),
    "fast_hot": ("ff", "low", "low"),
}

BRANCH_TEMPERATURES = (-40, 27, 125)

# Branches against the rail, swept in fine steps and tabulated in coarse ones
BRANCH_SWEEP = (2.7, 5.5, 0.05)
BRANCH_RAILS = (2.7, 2.9, 3.1, 3.3, 3.6, 3.9, 4.2, 4.5, 4.8, 5.1, 5.5)
RAIL_BRANCHES = ("b1_ua", "b2_ua", "b3_ua", "b4_ua", "sum_ua", "m1_ua")

SHARES = ("core_ua", "nagata_ua", "ctat_ua")
VECTORS = SHARES + ("impact_ua",)
LABELS = {"core_ua": "core", "nagata_ua": "nagata share", "ctat_ua": "ctat share"}

SPICEINIT = """\
set num_threads=1
set ng_nomodcheck
set ngbehavior=hsa
"""

NAGATA = "@m.xcore.xsumming.xci.msky130_fd_pr__pfet_g5v0d10v5"
COPY = "@m.xcore.xsumming.xcc.msky130_fd_pr__pfet_g5v0d10v5"
SINK = "@m.xcore.xctat.xm.msky130_fd_pr__nfet_g5v0d10v5"

FEED = "@m.xcore.xsumming.xcf.msky130_fd_pr__pfet_g5v0d10v5"
DIODE = "@m.xcore.xctat.xd.msky130_fd_pr__nfet_g5v0d10v5"
CASCODE = "@m.xcore.xnagata.xmcas.msky130_fd_pr__nfet_g5v0d10v5"
BRANCH_DEVICES = {
    "m1_ua": "xm1",
    "b1_ua": "xb1",
    "b2_ua": "xb2",
    "b3_ua": "xb3",
    "b4_ua": "xb4",
}
BRANCH_LABELS = {
    "m1_ua": "M1 (I_IN)",
    **{f"b{index + 1}_ua": f"B{index + 1} (tap {tap}, {units} unit{'s' if units > 1 else ''})"
       for index, (tap, units) in enumerate(zip(model.TAP_UNITS, model.BRANCH_UNITS))},
    "sum_ua": "nagata sum",
    "feed_ua": "ctat feed",
    "diode_ua": "ctat diode",
    "copy_ua": "copy into is",
    "sink_ua": "ctat sink",
    "nagata_ua": "nagata share",
    "ctat_ua": "ctat share",
    "core_ua": "core",
}

# Largest gap allowed between the ammeter and the shares plus impact current
SUM_TOLERANCE = 1e-3

# Largest gap allowed between the branches and their shared cascode
BRANCH_TOLERANCE = 1e-2


def progress(message):
    print(message, flush=True)


def models(corner="tt"):
    """Model lines of a corner, as the sign-off header loads them."""
    process, res, cap = CORNERS[corner]
    kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A" / "libs.tech" / "combined"
    rescap = "res_typical__cap_typical" if res == "nom" else f"res_{res}__cap_{cap}"
    files = [
        f"continuous/parameters_fet_{process}.spice",
        f"continuous/parameters_res_{res}.spice",
        f"continuous/parameters_cap_{cap}.spice",
        "continuous/models_global.spice",
        "continuous/models_fet.spice",
        "continuous/models_bjt.spice",
        "continuous/models_diodes.spice",
        "continuous/models_resistors.spice",
        "continuous/models_capacitors.spice",
        f"corners/{process}.spice",
        f"corners/{process}/specialized_cells.spice",
        f"rescap/{rescap}.spice",
        f"rescap/{rescap}__lin.spice",
    ]
    missing = [name for name in files if not (kit / name).is_file()]
    if missing:
        raise OSError(f"model files missing under {kit}: {', '.join(missing)}")

    lines = [
        ".param MC_MM_SWITCH=0",
        ".param MC_PR_SWITCH=0",
        ".param corner_factor=1",
        ".param process_mc_factor=1",
        ".param mismatch_factor=1",
    ]
    lines += [f".include {kit / name}" for name in files]
    return lines


def write_spiceinit(folder, extra=()):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT + "".join(f"{line}\n" for line in extra))


def core_deck(title, rail, temp, analysis, data):
    """Core bench that writes the core current, its shares and the cascode impact current to data."""
    lines = [f"* {title}"]
    lines += models("tt")
    lines += [
        "",
        "* Tighten reltol, because device readings lag the solution by one Newton",
        "* step and make the shares jump by 0.1% between sweep points at the default.",
        "* Shunt every node by 1e12 ohm, as the sign-off configuration does",
        ".option reltol=1e-6 rshunt=1e12",
        f".temp {temp:g}",
        f".include {CIRCUITS / 'core.spice'}",
        "",
        "* Supply",
        f"Vrail vdd 0 {rail:g}",
        "* pd held low and pdb at the rail",
        "xcore vdd 0 0 vdd isn knee refa hdrm core",
        "",
        "* Load is with the trim mirror input diode",
        "Vis isn isl 0",
        "Xload isl isl 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 m=43 mult=43 ad=1 as=1 pd=4 ps=4",
        "",
        "* Hold the knee copy output",
        f"Vknee knee 0 {KNEE_VOLTS:g}",
        "",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        f"save i(vis) {NAGATA}[id] {COPY}[id] {SINK}[id] {NAGATA}[isub] {COPY}[isub]",
        analysis,
        "let core_ua = i(vis)*1e6",
        f"let nagata_ua = abs({NAGATA}[id])*1e6",
        f"let ctat_ua = (abs({COPY}[id]) - abs({SINK}[id]))*1e6",
        f"let impact_ua = (abs({NAGATA}[isub]) + abs({COPY}[isub]))*1e6",
        f"wrdata {data} {' '.join(VECTORS)}",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def branch_vector(device):
    return f"@m.xcore.xnagata.{device}.msky130_fd_pr__nfet_g5v0d10v5"


def branch_deck(title, rail, temp):
    """Operating point of the core that prints every branch, the ctat currents and the shares."""
    deck = core_deck(title, rail, temp, "op", "unused.txt")
    head, _ = deck.split(".control\n")
    vectors = [f"{branch_vector(device)}[id]" for device in BRANCH_DEVICES.values()]
    vectors += [f"{CASCODE}[id]", f"{FEED}[id]", f"{DIODE}[id]", f"{NAGATA}[id]", f"{COPY}[id]",
                f"{SINK}[id]", f"{NAGATA}[isub]", f"{COPY}[isub]", "i(vis)"]
    control = [".control", f"save {' '.join(vectors)}", "op"]
    control += [f"let {name} = abs({branch_vector(device)}[id])*1e6"
                for name, device in BRANCH_DEVICES.items()]
    control += [
        f"let sum_ua = abs({CASCODE}[id])*1e6",
        f"let feed_ua = abs({FEED}[id])*1e6",
        f"let diode_ua = abs({DIODE}[id])*1e6",
        f"let copy_ua = abs({COPY}[id])*1e6",
        f"let sink_ua = abs({SINK}[id])*1e6",
        f"let nagata_ua = abs({NAGATA}[id])*1e6",
        "let ctat_ua = copy_ua - sink_ua",
        f"let impact_ua = (abs({NAGATA}[isub]) + abs({COPY}[isub]))*1e6",
        "let core_ua = i(vis)*1e6",
        f"print {' '.join(BRANCH_LABELS)} impact_ua",
        ".endc",
        ".end",
    ]
    return head + "\n".join(control) + "\n"


def branch_rail_deck(title, temp, data):
    """Rail sweep of the core that writes every branch, their cascode and M1 to data."""
    deck = core_deck(title, NOMINAL_RAIL, temp, "op", "unused.txt")
    head, _ = deck.split(".control\n")
    low, high, step = BRANCH_SWEEP
    vectors = [f"{branch_vector(device)}[id]" for device in BRANCH_DEVICES.values()]
    vectors.append(f"{CASCODE}[id]")
    control = [".control", "set wr_singlescale", "set wr_vecnames", f"save {' '.join(vectors)}",
               f"dc vrail {low:g} {high:g} {step:g}"]
    control += [f"let {name} = abs({branch_vector(device)}[id])*1e6"
                for name, device in BRANCH_DEVICES.items()]
    control += [f"let cascode_ua = abs({CASCODE}[id])*1e6",
                f"wrdata {data} {' '.join(BRANCH_DEVICES)} cascode_ua", ".endc", ".end"]
    return head + "\n".join(control) + "\n"


def read_branch_rail(path):
    """Rail and the branch currents of a branch sweep, the branches checked against their cascode."""
    names = list(BRANCH_DEVICES) + ["cascode_ua"]
    rail, *columns = ngspice.read_table(path, single_scale=True)
    if len(columns) != len(names):
        raise ngspice.ReadError(f"{path} has {len(columns)} vectors, expected {len(names)}")
    currents = dict(zip(names, columns))
    for name, values in currents.items():
        if np.any(values <= 0):
            raise measure.MeasureError(f"{path}: {name} is not positive at every rail")
    currents["sum_ua"] = sum(currents[name] for name in BRANCH_DEVICES if name != "m1_ua")
    gap = float(np.max(np.abs(currents["sum_ua"] / currents["cascode_ua"] - 1)))
    if gap > BRANCH_TOLERANCE:
        raise measure.MeasureError(
            f"{path}: branches miss their cascode's current by {gap * 100:.2f}%")
    return rail, currents


def branch_rail_table(sweeps, rails=BRANCH_RAILS):
    """Each branch, their sum and I_IN at chosen rails, one block of rows a temperature."""
    headings = ["temp (C)", "rail (V)"] + [BRANCH_LABELS[name] for name in RAIL_BRANCHES] + [
        "sum / sum at 3.6 V"]
    rows = []
    for temp in sorted(sweeps):
        rail, currents = sweeps[temp]
        values = {name: measure.along_rail(rail, currents[name], rails) for name in RAIL_BRANCHES}
        nominal = float(measure.along_rail(rail, currents["sum_ua"], [NOMINAL_RAIL])[0])
        for index, point in enumerate(rails):
            rows.append([f"{temp:g}", f"{point:.2f}"]
                        + [f"{values[name][index]:.4f}" for name in RAIL_BRANCHES]
                        + [f"{values['sum_ua'][index] / nominal:.4f}"])

    widths = [max(len(text) for text in column) for column in zip(headings, *rows)]
    lines = [f"Core branches against the rail at tt, schematic, {BRANCH_SWEEP[0]:g} to "
             f"{BRANCH_SWEEP[1]:g} V at each temperature (uA)", ""]
    for row in [headings] + rows:
        lines.append("  ".join(text.rjust(width) for text, width in zip(row, widths)))
    return "\n".join(lines) + "\n"


def read_branches(log, source):
    """Branch and share currents of one operating point, checked for consistency."""
    values = ngspice.read_prints(log, list(BRANCH_LABELS) + ["impact_ua"])
    branches = sum(values[name] for name in BRANCH_DEVICES if name != "m1_ua")
    if abs(branches / values["sum_ua"] - 1) > BRANCH_TOLERANCE:
        raise measure.MeasureError(
            f"{source}: branches sum to {branches:.4f} uA but the cascode carries "
            f"{values['sum_ua']:.4f} uA")
    total = values["nagata_ua"] + values["ctat_ua"] + values["impact_ua"]
    if abs(total / values["core_ua"] - 1) > SUM_TOLERANCE:
        raise measure.MeasureError(
            f"{source}: shares and impact current miss the core current of "
            f"{values['core_ua']:.4f} uA")
    return values


def branch_table(branches):
    """Each branch, the ctat currents and the shares at each temperature."""
    temps = sorted(branches)
    low, high = temps[0], temps[-1]
    headings = ["current"] + [f"{temp:g} C uA" for temp in temps] + [
        f"{high:g}/{low:g} C", "mean ppm/C"]
    rows = []
    for name, text in BRANCH_LABELS.items():
        values = [branches[temp][name] for temp in temps]
        if min(values) <= 0:
            raise measure.MeasureError(f"{text} is not positive at every temperature: {values}")
        ratio = values[-1] / values[0]
        slope = (values[-1] - values[0]) / (np.mean(values) * (high - low)) * 1e6
        rows.append([text] + [f"{value:.4f}" for value in values] + [f"{ratio:.3f}", f"{slope:+.0f}"])
    share = [branches[temp]["ctat_ua"] / branches[temp]["core_ua"] * 100 for temp in temps]
    rows.append(["ctat share of core (%)"] + [f"{value:.1f}" for value in share] + ["", ""])

    widths = [max(len(text) for text in column) for column in zip(headings, *rows)]
    lines = [f"Core branches at tt, schematic, {NOMINAL_RAIL:g} V, operating point at each temperature",
             "", "  ".join(text.ljust(width) if index == 0 else text.rjust(width)
                           for index, (text, width) in enumerate(zip(headings, widths)))]
    for row in rows:
        lines.append("  ".join(text.ljust(width) if index == 0 else text.rjust(width)
                               for index, (text, width) in enumerate(zip(row, widths))))
    return "\n".join(lines) + "\n"


def rail_name(rail):
    return f"{rail:g}".replace(".", "v")


def read_shares(path):
    """Scale and the currents of a sweep file, checked against the ammeter."""
    scale, *columns = ngspice.read_table(path, single_scale=True)
    if len(columns) != len(VECTORS):
        raise ngspice.ReadError(f"{path} has {len(columns)} vectors, expected {len(VECTORS)}")
    shares = dict(zip(VECTORS, columns))

    # Check the shares and the cascode impact current add up to the ammeter
    core = shares["core_ua"]
    if np.any(core <= 0):
        raise measure.MeasureError(f"{path}: core current is not positive everywhere")
    total = shares["nagata_ua"] + shares["ctat_ua"] + shares["impact_ua"]
    gap = float(np.max(np.abs(total - core) / core))
    if gap > SUM_TOLERANCE:
        raise measure.MeasureError(
            f"{path}: shares and impact current miss the core current by {gap * 100:.3f}%")
    return scale, shares


def simulate(deck, folder, name):
    started = time.monotonic()
    ngspice.run(deck, folder, name)
    progress(f"  {name} done in {time.monotonic() - started:.1f} s")


def window(scale, low, high):
    span = (scale >= low - 1e-6) & (scale <= high + 1e-6)
    if scale.min() > low + 1e-6 or scale.max() < high - 1e-6:
        raise measure.MeasureError(
            f"sweep covers {scale.min():.3g} to {scale.max():.3g}, not {low:g} to {high:g}")
    return span


def summary(rail, rail_shares, temperature_shares):
    """Table of supply spread and drift for the core current and each share."""
    spread = window(rail, *SPREAD_RANGE)
    wide = window(rail, SUPPLY[0], SUPPLY[1])
    nominal = int(np.argmin(np.abs(rail - NOMINAL_RAIL)))

    headings = ["current", f"{NOMINAL_RAIL:g} V uA",
                f"spread {SPREAD_RANGE[0]:g}-{SPREAD_RANGE[1]:g} V %",
                f"spread {SUPPLY[0]:g}-{SUPPLY[1]:g} V %"]
    headings += [f"drift {value:g} V ppm/C" for value in RAILS]
    rows = []
    for share in SHARES:
        values = rail_shares[share]
        row = [LABELS[share], f"{values[nominal]:.4f}",
               f"{measure.spread_pct(values[spread]):.3f}",
               f"{measure.spread_pct(values[wide]):.3f}"]
        for value in RAILS:
            temps, shares = temperature_shares[value]
            row.append(f"{measure.box_drift_ppm(temps, shares[share]):.1f}")
        rows.append(row)

    widths = [max(len(text) for text in column) for column in zip(headings, *rows)]
    lines = [
        f"Core at tt, schematic, {ROOM} C for the rail sweep, "
        f"{TEMPERATURES[0]} to {TEMPERATURES[1]} C for drift",
        "",
        "  ".join(text.ljust(width) if index == 0 else text.rjust(width)
                  for index, (text, width) in enumerate(zip(headings, widths))),
    ]
    for row in rows:
        lines.append("  ".join(text.ljust(width) if index == 0 else text.rjust(width)
                               for index, (text, width) in enumerate(zip(row, widths))))

    # Note the impact current, which the shares leave out
    impact = rail_shares["impact_ua"] / rail_shares["core_ua"] * 100
    lines += ["", "The core current also carries the impact-ionization current of the "
              "summing-mirror cascodes, which the shares leave out.",
              f"It is at most {impact[window(rail, *SPREAD_RANGE)].max():.2f}% of the core current "
              f"up to {SPREAD_RANGE[1]:g} V and {impact.max():.2f}% at {SUPPLY[1]:g} V."]
    return "\n".join(lines) + "\n"


def main():
    write_spiceinit(RUN_DIR)
    started = time.monotonic()

    # Sweep temperature at each rail
    start, stop, step = TEMPERATURES
    temperature_shares = {}
    for rail in RAILS:
        name = f"temperature_{rail_name(rail)}"
        progress(f"temperature sweep {start} to {stop} C at {rail:g} V")
        deck = core_deck(f"core temperature sweep at {rail:g} V, tt", rail, ROOM,
                         f"dc temp {start} {stop} {step}", f"{name}.txt")
        simulate(deck, RUN_DIR, name)
        temperature_shares[rail] = read_shares(RUN_DIR / f"{name}.txt")

    # Sweep the rail at room temperature
    low, high, step = SUPPLY
    progress(f"rail sweep {low:g} to {high:g} V at {ROOM} C")
    deck = core_deck(f"core rail sweep at {ROOM} C, tt", NOMINAL_RAIL, ROOM,
                     f"dc vrail {low:g} {high:g} {step:g}", "rail.txt")
    simulate(deck, RUN_DIR, "rail")
    rail, rail_shares = read_shares(RUN_DIR / "rail.txt")

    # Take each branch at three temperatures
    branches = {}
    for temp in BRANCH_TEMPERATURES:
        name = f"branches_{'m' if temp < 0 else ''}{abs(temp):g}"
        progress(f"branch operating point at {NOMINAL_RAIL:g} V and {temp:g} C")
        started_run = time.monotonic()
        log = ngspice.run(branch_deck(f"core branches at {temp:g} C, tt", NOMINAL_RAIL, temp),
                          RUN_DIR, name)
        progress(f"  {name} done in {time.monotonic() - started_run:.1f} s")
        branches[temp] = read_branches(log, RUN_DIR / f"{name}.log")

    # Sweep the branches over the rail at the same temperatures
    sweeps = {}
    for temp in BRANCH_TEMPERATURES:
        name = f"branch_rail_{'m' if temp < 0 else ''}{abs(temp):g}"
        progress(f"branch rail sweep {BRANCH_SWEEP[0]:g} to {BRANCH_SWEEP[1]:g} V at {temp:g} C")
        deck = branch_rail_deck(f"core branches against the rail at {temp:g} C, tt", temp,
                                f"{name}.txt")
        simulate(deck, RUN_DIR, name)
        sweeps[temp] = read_branch_rail(RUN_DIR / f"{name}.txt")

    # Tabulate
    table = (summary(rail, rail_shares, temperature_shares) + "\n" + branch_table(branches)
             + "\n" + branch_rail_table(sweeps))
    (RUN_DIR / "summary.txt").write_text(table)
    progress(f"all runs done in {time.monotonic() - started:.1f} s, data in {RUN_DIR}")
    print()
    print(table, end="")


if __name__ == "__main__":
    try:
        main()
    except (ngspice.SimulationError, ngspice.ReadError, measure.MeasureError, OSError) as error:
        sys.exit(f"core_sweep: {error}")
