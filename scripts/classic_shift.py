#!/usr/bin/env python3
"""Classic library shift."""

from concurrent.futures import ThreadPoolExecutor
import math
import os
from pathlib import Path
import re
import sys
import time

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(Path(__file__).resolve().parent))
import core_sweep  # noqa: E402
from toprailbias import fixture, measure, ngspice  # noqa: E402

RUN_DIR = ROOT / "build" / "classic_shift"
REPORT = ROOT / "build" / "classic_shift.txt"
CELLS = ("core", "trim_mirror", "output_legs", "biasgood", "pin_input", "pull_down", "pull_up", "toprailbias")
NETLIST = [core_sweep.CIRCUITS / f"{cell}.spice" for cell in CELLS]

CORNER = "tt"
CODE = 14
RAIL = 3.6
TEMP = 27
FIGURES = fixture.CURRENTS + ("idd_ua",)
OPTIONS = ".option seed=1 rshunt=1e12"

KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A" / "libs.tech"
CLASSIC = KIT / "ngspice" / "sky130.lib.spice"
SECTION = "tt"

# Fixed-width resistors and the width each stands for
FIXED_WIDTHS = {"sky130_fd_pr__res_high_po_1p41": 1.41, "sky130_fd_pr__res_high_po_0p69": 0.69}
GENERIC = "sky130_fd_pr__res_high_po"

DEVICE = re.compile(r"\bsky130_fd_pr__\w+")
LIBRARY_START = re.compile(r"^\s*\.lib\s+(\S+)\s*$", re.IGNORECASE)
LIBRARY_END = re.compile(r"^\s*\.endl\b", re.IGNORECASE)


def progress(message):
    print(message, flush=True)


# Library check

def section_lines(path, section):
    """Lines of one .lib section of a library file."""
    lines, inside, found = [], False, False
    for line in read_model(path).splitlines():
        start = LIBRARY_START.match(line)
        if start and start.group(1).lower() == section.lower():
            inside = found = True
            continue
        if inside and LIBRARY_END.match(line):
            inside = False
            continue
        if inside:
            lines.append(line)
    if not found:
        raise OSError(f"{path} has no section {section}")
    return lines


def read_model(path):
    if not Path(path).is_file():
        raise OSError(f"model file {path} is missing")
    return Path(path).read_text(errors="replace")


def defined_names(path, section):
    """Subcircuit and model names that a library section defines, through every include."""
    names, seen = set(), set()

    def follow(source, lines):
        for line in lines:
            fields = line.split()
            if len(fields) < 2:
                continue
            keyword = fields[0].lower()
            if keyword in (".subckt", ".model"):
                names.add(fields[1].lower())
            elif keyword in (".include", ".inc", ".lib"):
                target = (source.parent / fields[1].strip("'\"")).resolve()
                if keyword == ".lib" and len(fields) > 2:
                    follow(target, section_lines(target, fields[2]))
                elif target not in seen:
                    seen.add(target)
                    follow(target, read_model(target).splitlines())

    follow(Path(path), section_lines(path, section))
    return names


def used_devices(body):
    """Kit device names that the circuits and the harness instantiate."""
    texts = [path.read_text() for path in sorted(core_sweep.CIRCUITS.glob("*.spice"))] + [body]
    names = set()
    for text in texts:
        for line in text.splitlines():
            if line.strip().lower().startswith("x"):
                names.update(name.lower() for name in DEVICE.findall(line))
    return names


# Runs

def write_header(name, lines):
    RUN_DIR.mkdir(parents=True, exist_ok=True)
    path = RUN_DIR / f"{name}.spice"
    path.write_text("\n".join([f"* {name} models, {CORNER}"] + lines + [OPTIONS]) + "\n")
    return path


def mapped_netlist():
    """Copies of the circuits with every fixed-width resistor given as the generic one of its width."""
    folder = RUN_DIR / "mapped_circuits"
    folder.mkdir(parents=True, exist_ok=True)
    pattern = re.compile(r"\b(" + "|".join(FIXED_WIDTHS) + r")\b", re.IGNORECASE)
    count = 0
    for path in sorted(core_sweep.CIRCUITS.glob("*.spice")):
        text, found = pattern.subn(
            lambda match: f"{GENERIC} w={FIXED_WIDTHS[match.group(1).lower()]:g}", path.read_text())
        (folder / path.name).write_text(text)
        count += found
    if count == 0:
        raise OSError(f"no fixed-width resistor found in {core_sweep.CIRCUITS}")
    progress(f"  {count} fixed-width resistors mapped to {GENERIC}")
    return [folder / f"{cell}.spice" for cell in CELLS]


def operating_point(name, header, netlist):
    started = time.monotonic()
    log = fixture.run(fixture.operating_deck(header, netlist, CODE, RAIL, TEMP), RUN_DIR / name,
                      "operating")
    values = ngspice.read_prints(log, FIGURES)
    progress(f"  {name} done in {time.monotonic() - started:.1f} s")
    return values


def shift_pct(reference, value):
    """Change from reference to value in percent of reference."""
    try:
        reference, value = float(reference), float(value)
    except (TypeError, ValueError):
        raise measure.MeasureError(f"{reference!r} and {value!r} are not both numbers") from None
    if not (math.isfinite(reference) and math.isfinite(value)):
        raise measure.MeasureError(f"{reference!r} and {value!r} are not both finite")
    if reference <= 0:
        raise measure.MeasureError(f"reference {reference:.4g} must be positive")
    return (value / reference - 1) * 100


def report(values):
    headings = ["current", "combined (uA)", "classic (uA)", "shift (%)", "classic, mapped (uA)",
                "shift (%)"]
    rows = []
    for name in FIGURES:
        label = "supply" if name == "idd_ua" else name[:-len("_ua")]
        row = [label, f"{values['combined'][name]:.4f}"]
        for run in ("classic", "mapped"):
            row += [f"{values[run][name]:.4f}",
                    f"{shift_pct(values['combined'][name], values[run][name]):+.2f}"]
        rows.append(row)
    widths = [max(len(text) for text in column) for column in zip(headings, *rows)]
    table = ["  ".join(text.ljust(width) if index == 0 else text.rjust(width)
                       for index, (text, width) in enumerate(zip(line, widths)))
             for line in [headings] + rows]
    lines = [
        f"Whole circuit at {CORNER}, {RAIL:g} V, {TEMP} C, code {CODE}, schematic, operating point",
        f"combined: {KIT / 'combined'}, continuous set, as the project simulates",
        f"classic: {CLASSIC}, .lib {SECTION}, with the library's own fixed-width res_high_po models",
        f"classic, mapped: the same library with {' and '.join(FIXED_WIDTHS)} replaced by "
        f"{GENERIC} of w={' and '.join(f'{width:g}' for width in FIXED_WIDTHS.values())} "
        "and the same l",
        "",
    ]
    return "\n".join(lines + table) + "\n"


def main():
    started = time.monotonic()
    body = fixture.harness(CODE, RAIL)

    # Check the classic library defines every device in use
    progress(f"reading {CLASSIC}, section {SECTION}")
    missing = sorted(used_devices(body) - defined_names(CLASSIC, SECTION))
    if missing:
        raise OSError(f"{CLASSIC} section {SECTION} lacks {', '.join(missing)}")

    # Run both model sets, and the classic one with the fixed-width resistors mapped
    classic = write_header("classic", [f".lib {CLASSIC} {SECTION}"])
    runs = {
        "combined": (write_header("combined", core_sweep.models(CORNER)), NETLIST),
        "classic": (classic, NETLIST),
        "mapped": (classic, mapped_netlist()),
    }
    progress(f"operating point at {CORNER}, {RAIL:g} V, {TEMP} C, code {CODE} in each run")
    with ThreadPoolExecutor(max_workers=len(runs)) as pool:
        jobs = {name: pool.submit(operating_point, name, *run) for name, run in runs.items()}
        values = {name: job.result() for name, job in jobs.items()}

    # Tabulate the shift
    text = report(values)
    REPORT.write_text(text)
    progress(f"done in {time.monotonic() - started:.1f} s, written to {REPORT.relative_to(ROOT)}")
    print()
    print(text, end="")


if __name__ == "__main__":
    try:
        main()
    except (ngspice.SimulationError, ValueError, OSError) as error:
        sys.exit(f"classic_shift: {error}")
