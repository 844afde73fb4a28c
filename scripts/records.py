#!/usr/bin/env python3
"""Model records of the whole circuit."""

from collections import namedtuple
from concurrent.futures import ThreadPoolExecutor
import csv
import os
from pathlib import Path
import sys
import threading
import time

# Hold OpenBLAS to one thread, because the fits run beside three ngspice runs on shared cores
os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")

import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(Path(__file__).resolve().parent))
import core_sweep  # noqa: E402
from model import blocks  # noqa: E402
from model import toprailbias as model  # noqa: E402
from toprailbias import fixture, measure, ngspice  # noqa: E402
from toprailbias.trim import search  # noqa: E402

RUN_DIR = ROOT / "build" / "records"
CIRCUITS = ROOT / "circuits"
CELLS = ("core", "trim_mirror", "output_legs", "biasgood", "pin_input", "pull_down", "pull_up", "toprailbias")
NETLIST = [CIRCUITS / f"{cell}.spice" for cell in CELLS]
BLOCK_NETLIST = [CIRCUITS / "trim_mirror.spice", CIRCUITS / "output_legs.spice"]
MODEL_SET = "combined continuous models"
CORNERS = ("tt", "slow_cold", "fast_hot")
WORKERS = 3

UNTRIMMED = model.UNTRIMMED_CODE
ROOM = 27
ERROR_LIMIT_PCT = 2

# Trim transfer
TRIM_RAIL = 3.6
TARGET_UA = 5.0
CODES = tuple(range(32))
TRANSFER_CHECKS = (0, UNTRIMMED, 31)

# Box drift at the model's trimmed code
DRIFT_RAILS = (2.7, 5.5)
DRIFT_TEMPS = tuple(range(-40, 126, 5))
DRIFT_CHECKS = (-40, ROOM, 125)

# Supply spread at the untrimmed code
SPREAD_TEMPS = (-40, 125)
SPREAD_RAILS = (2.7, 5.5, 0.05)
SPREAD_CHECKS = (2.7, 4.1, 5.5)

# Block runs at code 14 for the trim transfer and the spread, then at the trimmed code
ROOM_TEMPS = (ROOM,) + SPREAD_TEMPS
GRID_TEMPS = DRIFT_TEMPS + (ROOM,)

RECORDS = {
    "transfer": f"Trim transfer at {TRIM_RAIL:g} V and {ROOM} C",
    "drift": f"Box drift from {DRIFT_TEMPS[0]} to {DRIFT_TEMPS[-1]} C, trimmed at "
             f"{TRIM_RAIL:g} V and {ROOM} C",
    "spread": f"Supply spread from {SPREAD_RAILS[0]:g} to {SPREAD_RAILS[1]:g} V, "
              f"code {UNTRIMMED}",
}
OUTPUT_FILES = ("records.txt", "records.csv", "spot_checks.csv")

Check = namedtuple("Check", ["record", "corner", "code", "rail", "temp", "model", "schematic",
                             "output", "error"])

PRINT_LOCK = threading.Lock()


def progress(message):
    with PRINT_LOCK:
        print(message, flush=True)


# Measurements

def _finite(value, name):
    if value is None:
        raise measure.MeasureError(f"{name} is missing")
    try:
        number = float(value)
    except (TypeError, ValueError):
        raise measure.MeasureError(f"{name} {value!r} is not a number") from None
    if not np.isfinite(number):
        raise measure.MeasureError(f"{name} {number} is not finite")
    return number


def _current(value, name):
    number = _finite(value, name)
    if number <= 0:
        raise measure.MeasureError(f"{name} {number:.4g} must be positive")
    return number


def error_pct(modelled, circuit):
    """Model error as a percentage of the circuit's current, positive when the model reads high."""
    return (_current(modelled, "model current") / _current(circuit, "circuit current") - 1) * 100


def spot_error(modelled, outputs):
    """Index, current and error of the output farthest from the model."""
    if outputs is None or len(outputs) == 0:
        raise measure.MeasureError("no circuit outputs given")
    errors = [(index, _current(current, f"output {index}"), error_pct(modelled, current))
              for index, current in enumerate(outputs)]
    return measure.worst(errors, key=lambda item: abs(item[2]))


def worst_check(checks):
    """The spot check with the largest model error of either sign."""
    return measure.worst(checks, key=lambda check: abs(_finite(check.error, "model error")))


def verdict(error):
    """met when the model is within the limit of the circuit, MISSED otherwise."""
    return "met" if abs(_finite(error, "model error")) <= ERROR_LIMIT_PCT else "MISSED"


def transfer_steps(codes, currents):
    """Current step from each code to the next, with the lower code of each step."""
    codes = measure.series(codes, "codes")
    currents = measure.series(currents, "currents")
    if codes.size != currents.size:
        raise measure.MeasureError(f"{currents.size} currents for {codes.size} codes")
    if codes.size < 2 or np.any(np.diff(codes) != 1):
        raise measure.MeasureError("codes must run up one at a time over two codes or more")
    return codes[:-1].astype(int), np.diff(currents)


def step_extremes(codes, currents):
    """Least and greatest step, each as its lower code and size; the first on a tie."""
    lower, sizes = transfer_steps(codes, currents)
    least, greatest = int(np.argmin(sizes)), int(np.argmax(sizes))
    return (int(lower[least]), float(sizes[least])), (int(lower[greatest]), float(sizes[greatest]))


def falling_steps(codes, currents):
    """Lower code of every step that does not rise, so an empty list means a rising transfer."""
    lower, sizes = transfer_steps(codes, currents)
    return [int(code) for code, size in zip(lower, sizes) if size <= 0]


def rail_points(start, stop, step):
    """Rails from start to stop in equal steps, both ends included."""
    if not 0 < step <= stop - start:
        raise measure.MeasureError(f"rail step {step:g} V does not fit {start:g} to {stop:g} V")
    count = round((stop - start) / step)
    if abs(count * step - (stop - start)) > 1e-9:
        raise measure.MeasureError(f"{start:g} to {stop:g} V is not a whole number of "
                                   f"{step:g} V steps")
    return np.round(start + step * np.arange(count + 1), 9)


# Runs

def temp_label(temp):
    return f"m{-temp:g}" if temp < 0 else f"{temp:g}"


def rail_label(rail):
    return f"{rail:g}".replace(".", "v")


def write_header(corner):
    folder = RUN_DIR / "headers"
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / f"{corner}.spice"
    lines = [f"* {corner}"] + core_sweep.models(corner) + [
        f".temp {ROOM}", f".param vdd={TRIM_RAIL:g}", ".option rshunt=1e12"]
    path.write_text("\n".join(lines) + "\n")
    return path


def block_run(header, corner, name, temps, code):
    progress(f"{corner}: block runs at {len(temps)} temperatures, code {code}")
    started = time.monotonic()
    tables = blocks.simulate(header, BLOCK_NETLIST, RUN_DIR / corner / name, temps, code)
    progress(f"{corner}: block runs at code {code} done in {time.monotonic() - started:.1f} s")
    return {block.temp: block for block in tables}


def trim_run(header, corner, base, code):
    folder = RUN_DIR / corner / "trim" / f"code{code:02d}"
    (block,) = blocks.simulate_trim(header, BLOCK_NETLIST, folder, [base], code)
    return block


def operating_point(header, corner, record, code, rail, temp):
    case = f"{record}_code{code:02d}_{rail_label(rail)}_{temp_label(temp)}"
    deck = fixture.operating_deck(header, NETLIST, code, rail, temp)
    log = fixture.run(deck, RUN_DIR / corner / "checks" / case, "operating")
    values = ngspice.read_prints(log, fixture.CURRENTS)
    currents = [values[name] for name in fixture.CURRENTS]
    progress(f"  {corner} schematic, code {code}, {rail:g} V, {temp:g} C: "
             + " ".join(f"{value:.4f}" for value in currents) + " uA")
    return currents


def run_jobs(headers):
    """Every block run and operating point, at most WORKERS ngspice runs at a time."""
    pool = ThreadPoolExecutor(max_workers=WORKERS)
    try:
        # Start the blocks at code 14 and the checks that need no trim code
        rooms = {corner: pool.submit(block_run, headers[corner], corner, "blocks_room",
                                     ROOM_TEMPS, UNTRIMMED) for corner in CORNERS}
        transfer_jobs = {(corner, code): pool.submit(operating_point, headers[corner], corner,
                                                     "transfer", code, TRIM_RAIL, ROOM)
                         for corner in CORNERS for code in TRANSFER_CHECKS}
        spread_jobs = {(corner, temp, rail): pool.submit(operating_point, headers[corner], corner,
                                                         "spread", UNTRIMMED, rail, temp)
                       for corner in CORNERS for temp in SPREAD_TEMPS for rail in SPREAD_CHECKS}

        # Rerun the trim mirror at every code on the 27 C blocks
        room_blocks = {corner: rooms[corner].result() for corner in CORNERS}
        trim_jobs = {corner: [pool.submit(trim_run, headers[corner], corner,
                                          room_blocks[corner][float(ROOM)], code)
                              for code in CODES] for corner in CORNERS}

        # Fit every code, trim, then run the drift grid at the trimmed code
        transfer_fits, trimmed, grids, drift_jobs = {}, {}, {}, {}
        for corner in CORNERS:
            transfer_fits[corner] = [model.parameters(job.result()) for job in trim_jobs[corner]]
            code = trim_code(corner, transfer_fits[corner])
            trimmed[corner] = code
            grids[corner] = pool.submit(block_run, headers[corner], corner, "blocks_grid",
                                        GRID_TEMPS, code)
            for rail in DRIFT_RAILS:
                for temp in DRIFT_CHECKS:
                    drift_jobs[(corner, rail, temp)] = pool.submit(
                        operating_point, headers[corner], corner, "drift", code, rail, temp)

        grid_blocks = {corner: grids[corner].result() for corner in CORNERS}
        checks = {"transfer": {key: job.result() for key, job in transfer_jobs.items()},
                  "drift": {key: job.result() for key, job in drift_jobs.items()},
                  "spread": {key: job.result() for key, job in spread_jobs.items()}}
    except BaseException:
        pool.shutdown(wait=True, cancel_futures=True)
        raise
    pool.shutdown()
    return room_blocks, transfer_fits, trimmed, grid_blocks, checks


def trim_code(corner, fits):
    """The trim search on the model, each code on its own trim mirror run."""
    result = search(lambda code: [model.output(fits[code], TRIM_RAIL, code) * 1e6],
                    target=TARGET_UA)
    progress(f"{corner}: model trims to code {result.code}, {result.currents[0]:.4f} uA")

    # Note a code that the code 14 fit alone would not choose
    alone = model.trim(fits[UNTRIMMED], TRIM_RAIL, TARGET_UA * 1e-6)
    if alone != result.code:
        progress(f"{corner}: the code {UNTRIMMED} trim mirror fit alone would choose code {alone}")
    return result.code


# Records

def spot_check(record, corner, code, rail, temp, modelled, outputs):
    index, current, error = spot_error(modelled, outputs)
    check = Check(record, corner, code, rail, temp, modelled, current, fixture.OUTPUTS[index],
                  error)
    progress(f"  {corner} {record} check, code {code}, {rail:g} V, {temp:g} C: model "
             f"{modelled:.4f} uA, schematic {current:.4f} uA ({check.output}), error "
             f"{error:+.3f}% {verdict(error)}")
    return check


def transfer_record(corner, fits, outputs):
    currents = np.array([model.output(fits[code], TRIM_RAIL, code) * 1e6 for code in CODES])
    checks = [spot_check("transfer", corner, code, TRIM_RAIL, ROOM, currents[code],
                         outputs[(corner, code)]) for code in TRANSFER_CHECKS]
    least, greatest = step_extremes(CODES, currents)
    return {"currents": currents, "least": least, "greatest": greatest,
            "falls": falling_steps(CODES, currents), "checks": checks}


def drift_record(corner, code, tables, outputs):
    fits = {temp: model.parameters(block) for temp, block in tables.items()}
    rails = {}
    for rail in DRIFT_RAILS:
        currents = np.array([model.output(fits[float(temp)], rail, code) * 1e6
                             for temp in DRIFT_TEMPS])
        checks = [spot_check("drift", corner, code, rail, temp,
                             model.output(fits[float(temp)], rail, code) * 1e6,
                             outputs[(corner, rail, temp)]) for temp in DRIFT_CHECKS]
        rails[rail] = {"currents": currents, "checks": checks,
                       "drift": measure.box_drift_ppm(DRIFT_TEMPS, currents)}
    return rails


def spread_record(corner, tables, outputs):
    rails = rail_points(*SPREAD_RAILS)
    temps = {}
    for temp in SPREAD_TEMPS:
        fit = model.parameters(tables[float(temp)])
        currents = model.rail_sweep(fit, rails, UNTRIMMED) * 1e6
        checks = [spot_check("spread", corner, UNTRIMMED, rail, temp,
                             model.output(fit, rail, UNTRIMMED) * 1e6,
                             outputs[(corner, temp, rail)]) for rail in SPREAD_CHECKS]
        temps[temp] = {"rails": rails, "currents": currents, "checks": checks,
                       "spread": measure.spread_pct(currents)}
    return temps


# Text and tables

def table(headings, rows):
    widths = [max(len(text) for text in column) for column in zip(headings, *rows)]
    return ["  " + "  ".join(text.ljust(width) if index == 0 else text.rjust(width)
                             for index, (text, width) in enumerate(zip(line, widths))).rstrip()
            for line in [headings] + rows]


def worst_text(checks):
    check = worst_check(checks)
    misses = sum(verdict(item.error) == "MISSED" for item in checks)
    return f"{check.error:+.2f}", f"{misses} of {len(checks)}"


def summary_text(transfers, trimmed, drifts, spreads, elapsed):
    lines = [
        "toprailbias records from make records (scripts/records.py)",
        "",
        "The model figures come from the model fitted to block runs of the schematic's devices",
        "at every temperature it is used at. The spot checks are operating points of the whole",
        "circuit from the schematic netlists, and the model must lie within "
        f"{ERROR_LIMIT_PCT}% of the output",
        f"(out0..out3) farthest from it. Both run on the {MODEL_SET}.",
        "",
        f"{RECORDS['transfer']}, every code on its own trim mirror run (model)",
        "",
    ]
    rows = []
    for corner in CORNERS:
        record = transfers[corner]
        currents = record["currents"]
        (low_code, low), (high_code, high) = record["least"], record["greatest"]
        rows.append([corner, f"{currents[0]:.4f}", f"{currents[UNTRIMMED]:.4f}",
                     f"{currents[-1]:.4f}", f"{low * 1e3:.1f} ({low_code} to {low_code + 1})",
                     f"{high * 1e3:.1f} ({high_code} to {high_code + 1})",
                     "yes" if not record["falls"] else
                     "no, " + " ".join(f"{code} to {code + 1}" for code in record["falls"]),
                     f"{trimmed[corner]} ({currents[trimmed[corner]]:.4f})",
                     *worst_text(record["checks"])])
    lines += table(["corner", "code 0 (uA)", f"code {UNTRIMMED} (uA)", f"code {CODES[-1]} (uA)",
                    "least step (nA)", "greatest step (nA)", "rises at every code",
                    "trim code (uA)", "worst check (%)", "misses"], rows)

    lines += ["", f"{RECORDS['drift']} by the model, in {DRIFT_TEMPS[1] - DRIFT_TEMPS[0]} C steps "
              "(model)", ""]
    rows = []
    for corner in CORNERS:
        for rail in DRIFT_RAILS:
            record = drifts[corner][rail]
            currents = record["currents"]
            rows.append([corner, f"{trimmed[corner]}", f"{rail:g}", f"{currents.min():.4f}",
                         f"{currents.max():.4f}", f"{record['drift']:.1f}",
                         *worst_text(record["checks"])])
    lines += table(["corner", "code", "rail (V)", "least (uA)", "greatest (uA)",
                    "box drift (ppm/C)", "worst check (%)", "misses"], rows)

    lines += ["", f"{RECORDS['spread']}, in {SPREAD_RAILS[2]:g} V steps (model)", ""]
    rows = []
    for corner in CORNERS:
        for temp in SPREAD_TEMPS:
            record = spreads[corner][temp]
            currents = record["currents"]
            rows.append([corner, f"{temp:g}", f"{currents[0]:.4f}", f"{currents[-1]:.4f}",
                         f"{record['spread']:.2f}", *worst_text(record["checks"])])
    lines += table(["corner", "temp (C)", f"at {SPREAD_RAILS[0]:g} V (uA)",
                    f"at {SPREAD_RAILS[1]:g} V (uA)", "spread (%)", "worst check (%)", "misses"],
                   rows)

    # List every spot check
    checks = all_checks(transfers, drifts, spreads)
    lines += ["", "Spot checks, model against the schematic", ""]
    rows = [[check.record, check.corner, f"{check.code}", f"{check.rail:g}", f"{check.temp:g}",
             f"{check.model:.4f}", f"{check.schematic:.4f}", check.output, f"{check.error:+.3f}",
             verdict(check.error)] for check in checks]
    lines += table(["record", "corner", "code", "rail (V)", "temp (C)", "model (uA)",
                    "schematic (uA)", "output", "error (%)", "verdict"], rows)

    lines += ["", f"{RECORDS['transfer']}, every code (model, uA)", ""]
    rows = [[f"{code}"] + [f"{transfers[corner]['currents'][code]:.4f}" for corner in CORNERS]
            for code in CODES]
    lines += table(["code"] + list(CORNERS), rows)

    misses = sum(verdict(check.error) == "MISSED" for check in checks)
    lines += ["", f"{len(checks)} spot checks, {len(checks) - misses} met, {misses} MISSED, "
              f"{elapsed:.0f} s"]
    return "\n".join(lines) + "\n"


def all_checks(transfers, drifts, spreads):
    checks = []
    for corner in CORNERS:
        checks += transfers[corner]["checks"]
    for corner in CORNERS:
        for rail in DRIFT_RAILS:
            checks += drifts[corner][rail]["checks"]
    for corner in CORNERS:
        for temp in SPREAD_TEMPS:
            checks += spreads[corner][temp]["checks"]
    return checks


def write_csv(transfers, trimmed, drifts, spreads):
    with open(RUN_DIR / "records.csv", "w", newline="") as stream:
        writer = csv.writer(stream)
        writer.writerow(["record", "corner", "code", "rail_v", "temp_c", "model_ua"])
        for corner in CORNERS:
            for code, current in zip(CODES, transfers[corner]["currents"]):
                writer.writerow(["transfer", corner, code, f"{TRIM_RAIL:g}", ROOM,
                                 f"{current:.6f}"])
        for corner in CORNERS:
            for rail in DRIFT_RAILS:
                for temp, current in zip(DRIFT_TEMPS, drifts[corner][rail]["currents"]):
                    writer.writerow(["drift", corner, trimmed[corner], f"{rail:g}", temp,
                                     f"{current:.6f}"])
        for corner in CORNERS:
            for temp in SPREAD_TEMPS:
                record = spreads[corner][temp]
                for rail, current in zip(record["rails"], record["currents"]):
                    writer.writerow(["spread", corner, UNTRIMMED, f"{rail:g}", temp,
                                     f"{current:.6f}"])

    with open(RUN_DIR / "spot_checks.csv", "w", newline="") as stream:
        writer = csv.writer(stream)
        writer.writerow(["record", "corner", "code", "rail_v", "temp_c", "model_ua",
                         "schematic_ua", "output", "error_pct", "verdict"])
        for check in all_checks(transfers, drifts, spreads):
            writer.writerow([check.record, check.corner, check.code, f"{check.rail:g}",
                             f"{check.temp:g}", f"{check.model:.6f}", f"{check.schematic:.6f}",
                             check.output, f"{check.error:.4f}", verdict(check.error)])


def main():
    started = time.monotonic()

    # Clear the last run's records, so a failed run leaves none behind
    RUN_DIR.mkdir(parents=True, exist_ok=True)
    for name in OUTPUT_FILES:
        (RUN_DIR / name).unlink(missing_ok=True)

    headers = {corner: write_header(corner) for corner in CORNERS}
    progress(f"records at {', '.join(CORNERS)}, {WORKERS} ngspice runs at a time, "
             f"runs under {RUN_DIR.relative_to(ROOT)}")
    room_blocks, transfer_fits, trimmed, grid_blocks, checks = run_jobs(headers)

    # Build the records from the fits and the checks
    progress("model records and spot checks")
    transfers = {corner: transfer_record(corner, transfer_fits[corner], checks["transfer"])
                 for corner in CORNERS}
    drifts = {corner: drift_record(corner, trimmed[corner], grid_blocks[corner], checks["drift"])
              for corner in CORNERS}
    spreads = {corner: spread_record(corner, room_blocks[corner], checks["spread"])
               for corner in CORNERS}

    text = summary_text(transfers, trimmed, drifts, spreads, time.monotonic() - started)
    (RUN_DIR / "records.txt").write_text(text)
    write_csv(transfers, trimmed, drifts, spreads)
    progress(f"records done in {time.monotonic() - started:.1f} s, in "
             f"{(RUN_DIR / 'records.txt').relative_to(ROOT)}")
    print()
    print(text, end="")


if __name__ == "__main__":
    try:
        main()
    except (ngspice.SimulationError, ValueError, OSError) as error:
        sys.exit(f"records: {error}")
