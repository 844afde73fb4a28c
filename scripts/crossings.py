#!/usr/bin/env python3
"""Corner crossings of the whole circuit."""

from collections import namedtuple
from concurrent.futures import ThreadPoolExecutor
from functools import partial
import csv
import importlib.util
import os
from pathlib import Path
import re
import sys
import threading
import time

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(Path(__file__).resolve().parent))
import core_sweep  # noqa: E402
from toprailbias import fixture, measure, ngspice  # noqa: E402
from toprailbias.trim import TrimRangeError  # noqa: E402

RUN_DIR = ROOT / "build" / "crossings"
CELLS = ("core", "trim_mirror", "output_legs", "biasgood", "pin_input", "pull_down", "pull_up", "toprailbias")
NETLIST = [ROOT / "circuits" / f"{cell}.spice" for cell in CELLS]
WORKERS = int(os.environ.get("CROSSINGS_WORKERS", "2"))

UNTRIMMED = 14
NOMINAL_RAIL = 3.6
LOW_RAIL = 2.7
HIGH_RAIL = 5.5
ROOM = 27
TEMPERATURES = (-40, 27, 125)
OUTPUT_COUNT = len(fixture.OUTPUTS)

# Process, resistor and capacitor corner of each combination
COMBINATIONS = {
    "tt": ("tt", "nom", "nom"),
    "ss_high": ("ss", "high", "high"),
    "ff_low": ("ff", "low", "low"),
    "ss_low": ("ss", "low", "low"),
    "ff_high": ("ff", "high", "high"),
    "ss_nom": ("ss", "nom", "nom"),
    "ff_nom": ("ff", "nom", "nom"),
    "tt_high": ("tt", "high", "high"),
    "tt_low": ("tt", "low", "low"),
}

# Sheet crossings
SPREAD_STEP = 0.05
UNTRIMMED_LIMITS = (3.5, 6.5)
SPREAD_LIMIT = 6

# Trimmed crossings
TRIMMED_LIMITS = (4.17, 5.83)
TRIM_LIMITS = (4.8, 5.2)
WINDOW_US = 5
TRIMMED_POINTS = {
    "ff_low": ((LOW_RAIL, 125),),
    "ss_high": ((HIGH_RAIL, -40),),
    "ss_low": ((LOW_RAIL, 125), (HIGH_RAIL, -40)),
    "ff_high": ((LOW_RAIL, 125), (HIGH_RAIL, -40)),
}

# Rail ramps from zero, each with its time step and length
RAMPS_US = {
    1: (0.01, 40),
    1000: (1, 2000),
}
RAMP_RAILS = (LOW_RAIL, HIGH_RAIL)
RAMP_CASES = (
    ("tt", ROOM), ("tt_high", ROOM), ("tt_low", ROOM),
    ("ss_high", -40), ("ss_high", 125), ("ss_low", -40), ("ss_low", 125),
    ("ff_low", -40), ("ff_low", 125), ("ff_high", -40), ("ff_high", 125),
)
SHARE_LIMIT = 0.8
RAIL_FLOOR = 0.1

# Rising rail
RISE_STEP = 0.01

# Ripple
RIPPLE_RAMP_US = 10
RIPPLE_START_US = 40
RIPPLE_STOP_US = 90
RIPPLE_VOLTS = 0.05
RIPPLE_FREQUENCIES = (100e3, 1e6)
STEPS_PER_PERIOD = 50
BG_HIGH_SHARE = 0.5

# Rail dips
DIP_START_US = 40
DIP_HOLD_US = 10
DIP_STOP_US = 80
DIP_STEP_US = 0.02
DIPS = ((1.6, 0.1), (1.2, 0.1), (1.6, 2.0))
DIP_CASES = (("tt", ROOM), ("ff_low", 125), ("ss_high", -40))

# Modes at the sheet extremes
# Each bench deck's rail and pd waveforms and its control lines are run at every range
MODE_BENCHES = ("dip", "step", "powerdown")
MODE_CASES = (("ss_low", -40), ("ss_low", 125), ("ff_high", -40), ("ff_high", 125))
MODE_RANGES = (0, 1, 2, 3)
MODE_RAILS = {"dip": (LOW_RAIL,), "step": (LOW_RAIL,), "powerdown": (LOW_RAIL, HIGH_RAIL)}
MODE_LIMITS = {
    "dip_bg_level": (0.8, None), "dip_tbg_us": (None, 20), "bg_over": (None, 1.2),
    "bg_low_us": (None, 0), "wake_t90_us": (None, 20), "wake_tbg_us": (None, 20),
    "wake_bg_level": (0.8, None), "shutdown_tbg_us": (None, 0.2), "shutdown_lead_us": (0, None),
    "idle_na": (None, 1000), "out_na": (None, 1),
}

# Bench decks run whole at the sheet extremes
DECK_BENCHES = ("pins", "pd_pulse", "range_change")
DECK_RAILS = {"pins": (LOW_RAIL, HIGH_RAIL), "pd_pulse": (LOW_RAIL, HIGH_RAIL),
              "range_change": (NOMINAL_RAIL,)}
PIN_RAMPS = tuple(range(8))
DECK_LIMITS = {
    "pins": {"pull_ua": (None, 2), "edge_idd_ua": (None, 120), "edge_bg_us": (None, 0),
             "hysteresis_v": (0.2, None), "swing_v": (None, 0.3)},
    "pd_pulse": {"pulse_bg_level": (0.8, None), "swing_v": (None, 0.3)},
    "range_change": {"settle_us": (None, 2), "edge_bg_us": (None, 0), "swing_v": (None, 0.3)},
}

# Rail steps and ripple of the step, rail_step and ripple benches at the sheet extremes
RIPPLE_RAIL = 2.8
TIME_RUNS = (
    ("step", {"vdd": LOW_RAIL}),
    ("rail_step", {"vdd": LOW_RAIL}),
    ("ripple", {"vdd": RIPPLE_RAIL, "freq": 1e5}),
    ("ripple", {"vdd": RIPPLE_RAIL, "freq": 1e6}),
)
TIME_LIMITS = {
    "step": {"deviation": (None, 0.2), "bg_outside_us": (None, 0)},
    "rail_step": {"deviation": (None, 0.1)},
    "ripple": {"pp_pct": (None, 1), "bg_low_us": (None, 0)},
}

# Rail rejection of out0, 1 V of AC on the rail about each rail's operating point
REJECTION_RAILS = (LOW_RAIL, NOMINAL_RAIL, HIGH_RAIL)
REJECTION_CASES = (("tt", ROOM), ("ss_high", -40), ("ff_low", 125)) + MODE_CASES
REJECTION_DECADE = 10
REJECTION_SPAN = (10, 100e6)
REJECTION_POINTS = (1e3, 1e5, 1e6)
REJECTION_CSV = RUN_DIR / "rejection" / "rail_rejection.csv"
REJECTION_FIELDS = ("combination", "process", "sheet", "temp_c", "rail_v", "frequency_hz",
                    "out0_pct_per_v")

TOP_INCLUDE = re.compile(r"\s*\.inc\w*\s+([\"']?)circuits/toprailbias\.spice\1\s*",
                         re.IGNORECASE)

# Branch tracking
NAGATA = "xdut.xcore.xnagata"
BRANCH_DEVICES = ("xm1", "xb1", "xb2", "xb3", "xb4", "xmcas")
BRANCHES = ("xb1", "xb2", "xb3", "xb4")
TRACKING_LIMIT = 1

SECTIONS = {
    "sheet": "Sheet crossings at code 14, outputs at 3.6 V and spread from 2.7 to 5.5 V",
    "trimmed": "Trimmed at 3.6 V and 27 C at the crossing's own process and sheet, "
               "then a 10 us ramp to the crossing's rail, mean of the last 5 us",
    "startup": "Start-up from rail ramps of 1 us and 1 ms from 0 to 2.7 and 5.5 V at code 14, "
               "bg high above half the rail at each instant",
    "rising": "Rail swept from 0 to 2.7 V in 10 mV steps at code 14",
    "ripple": "Ripple of 50 mV peak to peak on a 2.7 V rail, 40 to 90 us, code 14",
    "dip": "Rail dips from 2.7 V at 40 us, held 10 us, after a 10 us ramp, code 14, "
           "bg high above half the rail at each instant",
    "modes": "Rail dips and steps and pd toggles of the benches dip, step and powerdown at the "
             "sheet extremes, code 14, every range",
    "pins": "Pin ramps, pd pulses and range changes of the benches pins, pd_pulse and "
            "range_change at the sheet extremes (schematic)",
    "tracking": "Nagata branch tracking at 3.6 V, 27 C and code 14, nominal sheet resistance",
    "time": "Rail steps with 0.1 and 1 us edges and 100 mV of ripple on 2.8 V of the benches "
            "step, rail_step and ripple at the sheet extremes (schematic)",
    "rejection": "Rail rejection of out0 from 10 Hz to 100 MHz at code 14, 1 V of AC on the "
                 "rail at 2.7, 3.6 and 5.5 V (schematic)",
}

Row = namedtuple("Row", ["case", "figure", "value", "limit", "verdict"])
Job = namedtuple("Job", ["section", "case", "work"])

PRINT_LOCK = threading.Lock()


class RunError(RuntimeError):
    pass


def progress(message):
    with PRINT_LOCK:
        print(message, flush=True)


# Cases and limits

def label(combination):
    process, res, _ = COMBINATIONS[combination]
    return process if combination == "tt" else f"{process}, {res} R"


def temp_label(temp):
    return f"{temp:g} C"


def temp_folder(temp):
    return f"m{-temp:g}" if temp < 0 else f"{temp:g}"


def frequency_label(frequency):
    return f"{frequency / 1e3:g} kHz" if frequency < 1e6 else f"{frequency / 1e6:g} MHz"


def limit_text(low, high, unit):
    suffix = f" {unit}" if unit else ""
    if low is not None and high is not None:
        return f"{low:g} to {high:g}{suffix}"
    if low is not None:
        return f"at least {low:g}{suffix}"
    if high is not None:
        return f"at most {high:g}{suffix}"
    return "none"


def figure_row(case, figure, values, digits, low=None, high=None, unit=""):
    """One table row, judged on every value against the limits."""
    values = np.atleast_1d(np.asarray(values, dtype=float))
    text = " ".join(f"{value:.{digits}f}" for value in values)
    if low is None and high is None:
        verdict = "-"
    else:
        inside = np.ones(values.shape, dtype=bool)
        if low is not None:
            inside &= values >= low
        if high is not None:
            inside &= values <= high
        verdict = "met" if inside.all() else "MISSED"
    return Row(case, figure, text, limit_text(low, high, unit), verdict)


# Decks

def write_headers():
    """Model header of every combination, through the core sweep's model lines."""
    folder = RUN_DIR / "headers"
    folder.mkdir(parents=True, exist_ok=True)
    headers = {}
    for name, corner in COMBINATIONS.items():
        key = f"crossing_{name}"
        core_sweep.CORNERS.setdefault(key, corner)
        path = folder / f"{name}.spice"
        lines = [f"* {name}"] + core_sweep.models(key) + [".option seed=1 rshunt=1e12 method=gear"]
        path.write_text("\n".join(lines) + "\n")
        headers[name] = path
    return headers


def bench(code, vdd, ramp_us=None, ripple=None, dip=None):
    """The fixture harness, with the set pins following the rail and optional ripple.

    The set pins follow vin through a unity VCVS, so they track a DC sweep of
    Vrail and carry the same ripple as the rail.
    """
    text = fixture.harness(code, vdd, ramp_us, follow_rail=True)
    if ripple is not None:
        frequency, start_us = ripple
        text, count = re.subn(r"^Vrail vin 0 ", "Vrail ramp 0 ", text, flags=re.MULTILINE)
        if count != 1:
            raise RunError("harness has no rail source to put the ripple on")
        text += ("\n* Ripple in series with the rail source\n"
                 f"Vripple vin ramp SIN(0 {RIPPLE_VOLTS / 2:g} {frequency:g} {start_us:g}u)\n")
    if dip is not None:
        low, edge_us = dip
        text, count = re.subn(r"^Vrail vin 0 ", "Vrail ramp 0 ", text, flags=re.MULTILINE)
        if count != 1:
            raise RunError("harness has no rail source to put the dip on")
        depth, fall, rise = low - vdd, DIP_START_US + edge_us, DIP_START_US + DIP_HOLD_US
        text += ("\n* Dip in series with the rail source\n"
                 f"Vdip vin ramp PWL(0 0 {DIP_START_US:g}u 0 {fall:g}u {depth:g} {rise:g}u {depth:g} "
                 f"{rise + edge_us:g}u 0)\n")
    return text


def saves():
    return "save " + " ".join(f"i(vmeas{index})" for index in range(OUTPUT_COUNT))


def currents():
    return [f"let {name} = i(vmeas{index})*1e6" for index, name in enumerate(fixture.CURRENTS)]


def analysis_control(extra_saves, *analyses):
    """Control lines that save the outputs and run the analyses."""
    return ["set wr_singlescale", "set wr_vecnames", saves() + extra_saves, *analyses]


def deck(title, header, temp, body, control):
    return fixture.deck_text(title, header, NETLIST, temp, body, control)


def read(path, columns):
    scale, *vectors = ngspice.read_table(path, single_scale=True)
    if len(vectors) != columns:
        raise ngspice.ReadError(f"{path} has {len(vectors)} vectors, expected {columns}")
    return scale, vectors


def check_end(time_axis, stop_us):
    stop = stop_us * 1e-6
    if abs(time_axis[-1] - stop) > 1e-3 * stop:
        raise measure.MeasureError(f"transient ends at {time_axis[-1]:.4g} s, not {stop:.4g} s")


# Sheet crossings

def sheet(header, combination, temp):
    case = f"{label(combination)}, {temp_label(temp)}"
    folder = RUN_DIR / "sheet" / f"{combination}_{temp_folder(temp)}"
    control = analysis_control("", "op") + currents() + [
        f"print {' '.join(fixture.CURRENTS)}",
        f"dc vrail {LOW_RAIL:g} {HIGH_RAIL:g} {SPREAD_STEP:g}",
    ] + currents() + [f"wrdata supply.txt {' '.join(fixture.CURRENTS)}"]
    log = fixture.run(deck(f"toprailbias sheet crossing {case}", header, temp,
                           bench(UNTRIMMED, NOMINAL_RAIL), control), folder, "sheet")

    # Read the untrimmed outputs at the nominal rail
    values = ngspice.read_prints(log, fixture.CURRENTS)
    untrimmed = [values[name] for name in fixture.CURRENTS]

    # Take the worst spread over the rail
    rail, outputs = read(folder / "supply.txt", OUTPUT_COUNT)
    if rail.min() > LOW_RAIL + 1e-6 or rail.max() < HIGH_RAIL - 1e-6:
        raise measure.MeasureError(f"sweep covers {rail.min():.3g} to {rail.max():.3g} V")
    spread = max(measure.spread_pct(output) for output in outputs)
    return [
        figure_row(case, "untrimmed at 3.6 V, out0..out3 (uA)", untrimmed, 3,
                   *UNTRIMMED_LIMITS, "uA"),
        figure_row(case, "supply spread, worst output (%)", spread, 2, high=SPREAD_LIMIT,
                   unit="%"),
    ]


# Trimmed crossings

def trimmed(header, combination):
    folder = RUN_DIR / "trimmed" / combination
    result = fixture.trim(header, NETLIST, folder / "trim", NOMINAL_RAIL, ROOM)
    rows = [figure_row(f"{label(combination)}, 3.6 V, 27 C",
                       f"trimmed to code {result.code}, out0..out3 (uA)", result.currents, 3,
                       *TRIM_LIMITS, "uA")]

    # Ramp to each rail and temperature of the crossing
    for vdd, temp in TRIMMED_POINTS[combination]:
        case = f"{label(combination)}, {vdd:g} V, {temp_label(temp)}"
        progress(f"  trimmed {case}, code {result.code}")
        workdir = folder / f"{vdd:g}v_{temp_folder(temp)}"
        fixture.run(fixture.transient_deck(header, NETLIST, result.code, vdd, temp),
                    workdir, "transient")
        time_axis, columns = read(workdir / "transient.txt", OUTPUT_COUNT + 3)
        check_end(time_axis, fixture.STOP_US)
        start = time_axis[-1] - WINDOW_US * 1e-6
        settled = [measure.window_mean(time_axis, column, start)
                   for column in columns[:OUTPUT_COUNT]]
        rows.append(figure_row(case, f"code {result.code}, out0..out3 (uA)", settled, 3,
                               *TRIMMED_LIMITS, "uA"))
    return rows


# Rail ramps

def rail_share(bg, rail):
    """bg as a share of the rail at each sample.

    A rail at or below RAIL_FLOOR counts as a share of zero, because bg over a
    rail of picovolts at the start of a ramp is numerical noise.
    """
    bg = np.asarray(bg, dtype=float)
    rail = np.asarray(rail, dtype=float)
    if bg.shape != rail.shape or bg.ndim != 1 or bg.size == 0:
        raise measure.MeasureError(f"bg has shape {bg.shape} but the rail has {rail.shape}")
    if not (np.all(np.isfinite(bg)) and np.all(np.isfinite(rail))):
        raise measure.MeasureError("bg or the rail holds NaN or infinite values")
    share = np.zeros_like(bg)
    np.divide(bg, rail, out=share, where=rail > RAIL_FLOOR)
    return share


def ramp_label(ramp_us):
    return f"{ramp_us / 1000:g} ms ramp" if ramp_us >= 1000 else f"{ramp_us:g} us ramp"


def transient_control(step_us, stop_us, data):
    return analysis_control(" v(bg) v(vdd)", f"tran {step_us:g}u {stop_us:g}u 0 {step_us:g}u") + currents() + [
        "let bias_good = v(bg)",
        "let rail = v(vdd)",
        f"wrdata {data} {' '.join(fixture.CURRENTS)} bias_good rail",
    ]


def startup(header, combination, temp, ramp_us, vdd):
    case = f"{label(combination)}, {temp_label(temp)}, {ramp_label(ramp_us)} to {vdd:g} V"
    rail_text = f"{vdd:g}".replace(".", "v")
    folder = RUN_DIR / "startup" / f"{combination}_{temp_folder(temp)}_{ramp_us:g}us_{rail_text}"
    step_us, stop_us = RAMPS_US[ramp_us]
    control = transient_control(step_us, stop_us, "startup.txt")
    fixture.run(deck(f"toprailbias {ramp_label(ramp_us)} {case}", header, temp,
                     bench(UNTRIMMED, vdd, ramp_us), control), folder, "startup")
    time_axis, columns = read(folder / "startup.txt", OUTPUT_COUNT + 2)
    check_end(time_axis, stop_us)
    outputs, bg, rail = columns[:OUTPUT_COUNT], columns[OUTPUT_COUNT], columns[OUTPUT_COUNT + 1]

    # Time the outputs and bg from t = 0 against the settled tail
    # Take bg against the rail of the moment, as a supervisor on the same rail reads it, because
    # against half the final rail a ramp to 5.5 V would count bg as high only from 2.75 V on.
    start = time_axis[-1] - WINDOW_US * 1e-6
    finals = [measure.window_mean(time_axis, output, start) for output in outputs]
    settle = [measure.t90(time_axis, output, final) * 1e6 for output, final in zip(outputs, finals)]
    bg_share = rail_share(bg, rail)
    asserted = measure.first_rise(time_axis, bg_share, BG_HIGH_SHARE) * 1e6
    share = measure.least_share_while_high(time_axis, outputs, finals, bg_share, BG_HIGH_SHARE)
    return [
        figure_row(case, "t90 from t = 0, out0..out3 (us)", settle, 1),
        figure_row(case, "bg asserted (us)", asserted, 1),
        figure_row(case, "least output share while bg high", share, 3, low=SHARE_LIMIT),
    ]


# Rising rail

def rising(header, combination, temp):
    case = f"{label(combination)}, {temp_label(temp)}"
    folder = RUN_DIR / "rising" / f"{combination}_{temp_folder(temp)}"
    control = analysis_control(" v(bg) v(vdd)", f"dc vrail 0 {LOW_RAIL:g} {RISE_STEP:g}") + currents() + [
        "let bias_good = v(bg)",
        "let rail = v(vdd)",
        f"wrdata rising.txt {' '.join(fixture.CURRENTS)} bias_good rail",
    ]
    fixture.run(deck(f"toprailbias rising rail {case}", header, temp,
                     bench(UNTRIMMED, LOW_RAIL), control), folder, "rising")
    setting, columns = read(folder / "rising.txt", OUTPUT_COUNT + 2)
    if setting.min() > 1e-6 or setting.max() < LOW_RAIL - 1e-6:
        raise measure.MeasureError(f"sweep covers {setting.min():.3g} to {setting.max():.3g} V")
    outputs = np.array(columns[:OUTPUT_COUNT])
    bg, rail = columns[OUTPUT_COUNT], columns[OUTPUT_COUNT + 1]

    # Find the rail at the first rise of bg through half the rail
    # Count the 0 V point as low, because bg and half the rail are both zero there and
    # their order is numerical noise.
    margin = bg - rail / 2
    high = margin > 0
    high[setting < RISE_STEP / 2] = False
    edges = np.flatnonzero(~high[:-1] & high[1:])
    first = None
    if edges.size:
        index = edges[0]
        fraction = -margin[index] / (margin[index + 1] - margin[index])
        first = float(rail[index] + fraction * (rail[index + 1] - rail[index]))

    # Take the output shares wherever bg is high
    finals = outputs[:, -1]
    if np.any(finals <= 0):
        raise measure.MeasureError(f"outputs at {LOW_RAIL:g} V are not all positive: {finals}")
    least = float((outputs[:, high] / finals[:, None]).min()) if high.any() else None

    rows = [figure_row(case, "bg at 2.7 V (share of rail)", bg[-1] / rail[-1], 3,
                       low=BG_HIGH_SHARE)]
    if first is None:
        rows.append(Row(case, "rail at first bg rise (V)", "never", "none", "-"))
        rows.append(Row(case, "least output share while bg high", "bg never high",
                        limit_text(SHARE_LIMIT, None, ""), "MISSED"))
        return rows
    falls = int(np.count_nonzero(high[:-1] & ~high[1:]))
    rows.append(figure_row(case, "rail at first bg rise (V)" +
                           (f", {falls} later falls" if falls else ""), first, 3))
    rows.append(figure_row(case, "least output share while bg high", least, 3, low=SHARE_LIMIT))
    return rows


# Ripple

def ripple(header, combination, temp, frequency):
    case = f"{label(combination)}, {temp_label(temp)}, {frequency_label(frequency)}"
    folder = RUN_DIR / "ripple" / f"{combination}_{temp_folder(temp)}_{frequency:.0f}"
    step_us = 1e6 / frequency / STEPS_PER_PERIOD
    control = transient_control(step_us, RIPPLE_STOP_US, "ripple.txt")
    body = bench(UNTRIMMED, LOW_RAIL, RIPPLE_RAMP_US, (frequency, RIPPLE_START_US))
    fixture.run(deck(f"toprailbias rail ripple {case}", header, temp, body, control),
                folder, "ripple")
    time_axis, columns = read(folder / "ripple.txt", OUTPUT_COUNT + 2)
    check_end(time_axis, RIPPLE_STOP_US)
    outputs, bg, rail = columns[:OUTPUT_COUNT], columns[OUTPUT_COUNT], columns[OUTPUT_COUNT + 1]

    # Judge the ripple window alone
    start = RIPPLE_START_US * 1e-6
    inside = time_axis >= start
    if np.count_nonzero(inside) < STEPS_PER_PERIOD:
        raise measure.MeasureError(f"only {np.count_nonzero(inside)} samples in the ripple window")
    swing = float(rail[inside].max() - rail[inside].min())
    lowest = float((bg[inside] / rail[inside]).min())
    ripples = []
    for output in outputs:
        mean = measure.window_mean(time_axis, output, start)
        if mean <= 0:
            raise measure.MeasureError(f"output mean {mean:.4g} uA is not positive")
        ripples.append((output[inside].max() - output[inside].min()) / mean * 100)
    return [
        figure_row(case, "rail swing at vdd (mV pk-pk)", swing * 1e3, 1),
        figure_row(case, "least bg during ripple (share of rail)", lowest, 3, low=BG_HIGH_SHARE),
        figure_row(case, "output pk-pk, out0..out3 (% of mean)", ripples, 2),
    ]


# Rail dips

def dip(header, combination, temp, low, edge_us):
    case = f"{label(combination)}, {temp_label(temp)}, to {low:g} V with {edge_us:g} us edges"
    folder = RUN_DIR / "dip" / f"{combination}_{temp_folder(temp)}_{low:g}v_{edge_us:g}us"
    control = transient_control(DIP_STEP_US, DIP_STOP_US, "dip.txt")
    body = bench(UNTRIMMED, LOW_RAIL, RIPPLE_RAMP_US, dip=(low, edge_us))
    fixture.run(deck(f"toprailbias rail dip {case}", header, temp, body, control), folder, "dip")
    time_axis, columns = read(folder / "dip.txt", OUTPUT_COUNT + 2)
    check_end(time_axis, DIP_STOP_US)
    outputs, bg, rail = columns[:OUTPUT_COUNT], columns[OUTPUT_COUNT], columns[OUTPUT_COUNT + 1]

    # Judge the whole waveform against the tail after the dip
    start = time_axis[-1] - WINDOW_US * 1e-6
    finals = [measure.window_mean(time_axis, output, start) for output in outputs]
    share = measure.least_share_while_high(time_axis, outputs, finals, rail_share(bg, rail),
                                           BG_HIGH_SHARE)
    inside = time_axis >= DIP_START_US * 1e-6
    least = min(float((output[inside] / final).min()) for output, final in zip(outputs, finals))
    return [
        figure_row(case, "least output share in the dip", least, 3),
        figure_row(case, "least output share while bg high", share, 3, low=SHARE_LIMIT),
    ]


# Modes

def bench_source(name, element, vdd):
    """Value of one source line of a bench deck, with its {vdd} set."""
    text = (ROOT / "benches" / f"{name}.sp").read_text()
    found = re.findall(rf"^{element} \S+ 0 (.*)$", text, flags=re.MULTILINE)
    if len(found) != 1:
        raise RunError(f"benches/{name}.sp has {len(found)} {element} lines, expected one")
    return found[0].replace("{vdd}", f"{vdd:g}")


def bench_control(name):
    """Control lines of a bench deck."""
    text = (ROOT / "benches" / f"{name}.sp").read_text()
    match = re.search(r"^\.control\n(.*?)^\.endc", text, flags=re.MULTILINE | re.DOTALL)
    if match is None:
        raise RunError(f"benches/{name}.sp has no control section")
    return match.group(1).strip().splitlines()


def bench_module(name):
    """A bench's post script, loaded as a module."""
    path = ROOT / "benches" / f"{name}.py"
    spec = importlib.util.spec_from_file_location(f"bench_{name}", path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def bench_figures(name):
    """The figures function of a bench's post script."""
    return bench_module(name).figures


def mode(header, name, combination, temp, range_code, vdd):
    case = f"{label(combination)}, {temp_label(temp)}, range {range_code:02b}, {vdd:g} V"
    folder = (RUN_DIR / "modes" /
              f"{name}_{combination}_{temp_folder(temp)}_r{range_code}_{vdd:g}".replace(".", "v"))
    pd = bench_source(name, "Vpd", vdd) if name == "powerdown" else "0"
    body = fixture.harness(UNTRIMMED, vdd, range_code=range_code, pd=pd, follow_rail=True)
    body, count = re.subn(r"^Vrail vin 0 .*$", f"Vrail vin 0 {bench_source(name, 'Vrail', vdd)}",
                          body, flags=re.MULTILINE)
    if count != 1:
        raise RunError("harness has no rail source")
    fixture.run(deck(f"toprailbias {name} {case}", header, temp, body, bench_control(name)),
                folder, name)
    rows = []
    for figure, value in bench_figures(name)(folder):
        low, high = MODE_LIMITS.get(figure, (None, None))
        rows.append(figure_row(case, f"{name}.{figure}", value, 3, low, high))
    return rows


# Bench decks

def bench_deck(source, header, temp, parameters):
    """A bench deck's own text at one crossing, with the cell netlists in place of the top one."""
    title, *body = source.splitlines()
    tops = [number for number, line in enumerate(body) if TOP_INCLUDE.fullmatch(line)]
    if len(tops) != 1:
        raise RunError(f"deck '{title}' has {len(tops)} includes of circuits/toprailbias.spice, "
                       "expected one")
    del body[tops[0]]

    # Integrate with Gear, as sign-off does, because the trapezoidal rule rings on the nodes
    # between two devices in series that are both off and puts them volts beyond the rails
    lines = [title, f".include {header}", f".temp {temp:g}"]
    lines += [f".param {name}={value:g}" for name, value in parameters.items()]
    lines += [f".include {path}" for path in NETLIST]
    return "\n".join(lines + body) + "\n"


def whole_deck(header, name, temp, parameters, folder):
    """Run a bench deck whole at one crossing and return its post script's figures."""
    module = bench_module(name)
    text = bench_deck((ROOT / "benches" / f"{name}.sp").read_text(), header, temp, parameters)

    # Link the benches into the run folder, because the decks and their includes name
    # benches/*.inc from the project root and ngspice runs in the folder
    folder.mkdir(parents=True, exist_ok=True)
    link = folder / "benches"
    if link.is_symlink():
        link.unlink()
    link.symlink_to(ROOT / "benches", target_is_directory=True)
    fixture.run(text, folder, name)

    environment = parameter_environment(parameters)
    return module.figures(folder, environment) if environment else module.figures(folder)


def parameter_environment(parameters):
    """Every parameter but vdd as the environment signoff gives a post script."""
    return {f"SIGNOFF_{key.upper()}": f"{value:g}" for key, value in parameters.items()
            if key != "vdd"}


def judged(case, name, found, limits):
    """Table rows of a bench's figures against the crossing limits."""
    rows = []
    for figure, value in found:
        low, high = limits.get(figure, (None, None))
        rows.append(figure_row(case, f"{name}.{figure}", value, 3, low, high))
    return rows


def deck_run(header, name, combination, temp, vdd, ramp=None):
    case = f"{label(combination)}, {temp_label(temp)}, {vdd:g} V"
    folder_name = f"{name}_{combination}_{temp_folder(temp)}_{vdd:g}"
    parameters = {"vdd": vdd}
    if ramp is not None:
        case += f", ramp {ramp} ({bench_module(name).PINS[ramp]})"
        folder_name += f"_ramp{ramp}"
        parameters["ramp"] = ramp
    folder = RUN_DIR / "pins" / folder_name.replace(".", "v")
    found = whole_deck(header, name, temp, parameters, folder)
    return judged(case, name, found, DECK_LIMITS[name])


# Rail steps and ripple

def time_case(name, combination, temp, parameters):
    case = f"{name}, {label(combination)}, {temp_label(temp)}, {parameters['vdd']:g} V"
    if "freq" in parameters:
        case += f", {frequency_label(parameters['freq'])}"
    return case


def time_run(header, name, combination, temp, parameters):
    folder_name = f"{name}_{combination}_{temp_folder(temp)}_{parameters['vdd']:g}"
    if "freq" in parameters:
        folder_name += f"_{parameters['freq']:.0f}"
    folder = RUN_DIR / "time" / folder_name.replace(".", "v")
    found = whole_deck(header, name, temp, parameters, folder)
    return judged(time_case(name, combination, temp, parameters), name, found, TIME_LIMITS[name])


# Rail rejection

def rejection_pct(frequency, magnitude, operating):
    """Rail rejection in percent of the output per volt of rail.

    magnitude is the output's AC current in A for 1 V on the rail, operating its DC value in uA.
    """
    frequency, magnitude = sweep(frequency, magnitude)
    if magnitude.min() < 0:
        raise measure.MeasureError("a magnitude is negative")
    try:
        operating = float(operating)
    except (TypeError, ValueError):
        raise measure.MeasureError(f"operating current {operating!r} is not a number") from None
    if not np.isfinite(operating) or operating <= 0:
        raise measure.MeasureError(f"operating current {operating:.4g} uA must be positive")
    return magnitude * 1e6 / operating * 100


def sweep(frequency, values):
    """Frequencies and values of one sweep, checked for length, order and finite values."""
    frequency = measure.series(frequency, "frequency")
    values = measure.series(values, "values")
    if frequency.size != values.size:
        raise measure.MeasureError(f"{values.size} values but {frequency.size} frequencies")
    if frequency.min() <= 0 or np.any(np.diff(frequency) <= 0):
        raise measure.MeasureError("frequencies must be positive and rising")
    return frequency, values


def value_at(frequency, values, points):
    """Values read at the given frequencies, interpolated on a log frequency axis."""
    frequency, values = sweep(frequency, values)
    points = measure.series(points, "points")
    if points.min() < frequency[0] * (1 - 1e-9) or points.max() > frequency[-1] * (1 + 1e-9):
        raise measure.MeasureError(f"sweep covers {frequency[0]:.4g} to {frequency[-1]:.4g} Hz, "
                                   f"not {points.min():.4g} to {points.max():.4g} Hz")
    return np.interp(np.log10(points), np.log10(frequency), values)


def rejection_folder(combination, temp, vdd):
    return RUN_DIR / "rejection" / f"{combination}_{temp_folder(temp)}_{vdd:g}".replace(".", "v")


def rejection(header, combination, temp, vdd):
    case = f"{label(combination)}, {temp_label(temp)}, {vdd:g} V"
    folder = rejection_folder(combination, temp, vdd)
    curve = folder / "curve.csv"
    curve.unlink(missing_ok=True)

    # Read out0 at the operating point, then its AC current for 1 V on the rail
    start, stop = REJECTION_SPAN
    control = analysis_control("", "op", "let out0_ua = i(vmeas0)*1e6", "print out0_ua",
                               f"ac dec {REJECTION_DECADE} {start:g} {stop:g}",
                               "let magnitude = mag(i(vmeas0))", "wrdata rejection.txt magnitude")
    body = fixture.harness(UNTRIMMED, follow_rail=True, rail=f"DC {vdd:g} AC 1")
    log = fixture.run(deck(f"toprailbias rail rejection {case}", header, temp, body, control),
                      folder, "rejection")
    operating = ngspice.read_prints(log, ["out0_ua"])["out0_ua"]
    frequency, (magnitude,) = read(folder / "rejection.txt", 1)
    if frequency[0] > start * (1 + 1e-9) or frequency[-1] < stop * (1 - 1e-9):
        raise measure.MeasureError(f"sweep covers {frequency[0]:.4g} to {frequency[-1]:.4g} Hz")
    values = rejection_pct(frequency, magnitude, operating)

    # Keep the curve for the file of every case
    process, sheet, _ = COMBINATIONS[combination]
    write_rejection([(combination, process, sheet, temp, vdd, frequency, values)], curve)
    return [
        figure_row(case, "out0 at the operating point (uA)", operating, 3),
        figure_row(case, "rail rejection at 1 kHz, 100 kHz, 1 MHz (%/V)",
                   value_at(frequency, values, REJECTION_POINTS), 4),
    ]


def write_rejection(curves, path):
    """Write rail rejection curves as CSV, one row a case and frequency."""
    path.parent.mkdir(parents=True, exist_ok=True)
    with open(path, "w", newline="") as stream:
        writer = csv.writer(stream)
        writer.writerow(REJECTION_FIELDS)
        for combination, process, sheet, temp, vdd, frequency, values in curves:
            for hertz, value in zip(frequency, values):
                writer.writerow([combination, process, sheet, f"{temp:g}", f"{vdd:g}",
                                 f"{hertz:.6e}", f"{value:.6e}"])


def read_rejection(path):
    """Curves of a rail rejection CSV, keyed by (combination, temp, rail), in file order."""
    path = Path(path)
    if not path.is_file():
        raise OSError(f"{path} is missing; run python scripts/crossings.py rejection first")
    with open(path, newline="") as stream:
        rows = list(csv.reader(stream))
    if not rows or tuple(rows[0]) != REJECTION_FIELDS:
        raise measure.MeasureError(f"{path} does not begin with {','.join(REJECTION_FIELDS)}")
    points = {}
    for number, row in enumerate(rows[1:], 2):
        if len(row) != len(REJECTION_FIELDS):
            raise measure.MeasureError(f"{path} line {number} has {len(row)} fields")
        combination, process, sheet, temp, vdd, hertz, value = row
        if COMBINATIONS.get(combination, (None, None))[:2] != (process, sheet):
            raise measure.MeasureError(f"{path} line {number} names no known combination")
        try:
            key = (combination, float(temp), float(vdd))
            point = (float(hertz), float(value))
        except ValueError:
            raise measure.MeasureError(f"{path} line {number} is not numeric") from None
        points.setdefault(key, []).append(point)
    if not points:
        raise measure.MeasureError(f"{path} holds no curve")
    return {key: sweep(*zip(*pairs)) for key, pairs in points.items()}


def gather_rejection(cases):
    """Join the curve of every case into REJECTION_CSV and read it back."""
    lines = []
    for combination, temp, vdd in cases:
        text = (rejection_folder(combination, temp, vdd) / "curve.csv").read_text().splitlines()
        lines += text[1:] if lines else text
    REJECTION_CSV.write_text("\n".join(lines) + "\n")
    read_rejection(REJECTION_CSV)
    progress(f"rail rejection curves in {REJECTION_CSV.relative_to(ROOT)}")


# Branch tracking

def device_vector(device):
    return f"@m.{NAGATA}.{device}.msky130_fd_pr__nfet_g5v0d10v5[id]"


def branch_currents(header, combination):
    folder = RUN_DIR / "tracking" / combination
    names = [f"{device}_ua" for device in BRANCH_DEVICES]
    control = [f"save {' '.join(device_vector(device) for device in BRANCH_DEVICES)}", "op"]
    control += [f"let {name} = abs({device_vector(device)})*1e6"
                for name, device in zip(names, BRANCH_DEVICES)]
    control.append(f"print {' '.join(names)}")
    log = fixture.run(deck(f"toprailbias nagata branches {label(combination)}", header, ROOM,
                           bench(UNTRIMMED, NOMINAL_RAIL), control), folder, "branches")
    values = ngspice.read_prints(log, names)
    found = {device: values[name] for name, device in zip(names, BRANCH_DEVICES)}

    # Check the branches against their shared cascode, which catches a wrong m scaling
    total = sum(found[branch] for branch in BRANCHES)
    if abs(total / found["xmcas"] - 1) > 0.01:
        raise measure.MeasureError(
            f"branches sum to {total:.4f} uA but the cascode carries {found['xmcas']:.4f} uA")
    return found


def tracking(headers):
    found = {combination: branch_currents(headers[combination], combination)
             for combination in ("tt", "ss_nom", "ff_nom")}
    typical = found["tt"]
    rows = [figure_row("tt", "M1, B1..B4 drain current (uA)",
                       [typical[device] for device in ("xm1",) + BRANCHES], 4)]
    worst = 0.0
    for combination in ("ss_nom", "ff_nom"):
        process = COMBINATIONS[combination][0]
        ratios = {device: found[combination][device] / typical[device]
                  for device in ("xm1",) + BRANCHES}
        rows.append(figure_row(process, f"M1 {process}/tt", ratios["xm1"], 4))
        for branch in BRANCHES:
            difference = (ratios[branch] / ratios["xm1"] - 1) * 100
            worst = max(worst, abs(difference))
            rows.append(Row(process, f"{branch[1:].upper()} {process}/tt, then from M1's ratio",
                            f"{ratios[branch]:.4f} {difference:+.2f} %",
                            f"within {TRACKING_LIMIT:g} % of M1",
                            "met" if abs(difference) <= TRACKING_LIMIT else "MISSED"))
    rows.append(figure_row("ss and ff", "largest branch ratio from M1's (%)", worst, 2,
                           high=TRACKING_LIMIT, unit="%"))
    return rows


# Jobs and table

def jobs(headers):
    listed = []
    for combination in ("ss_low", "ff_high"):
        for temp in TEMPERATURES:
            listed.append(Job("sheet", f"{label(combination)}, {temp_label(temp)}",
                              lambda c=combination, t=temp: sheet(headers[c], c, t)))
    for combination in TRIMMED_POINTS:
        listed.append(Job("trimmed", label(combination),
                          lambda c=combination: trimmed(headers[c], c)))
    for vdd in RAMP_RAILS:
        for ramp_us in RAMPS_US:
            for combination, temp in RAMP_CASES:
                listed.append(Job("startup", f"{label(combination)}, {temp_label(temp)}, "
                                             f"{ramp_label(ramp_us)} to {vdd:g} V",
                                  lambda c=combination, t=temp, r=ramp_us, v=vdd:
                                      startup(headers[c], c, t, r, v)))
    for combination in ("tt", "ss_high", "ff_low", "ss_low", "ff_high"):
        for temp in TEMPERATURES:
            listed.append(Job("rising", f"{label(combination)}, {temp_label(temp)}",
                              lambda c=combination, t=temp: rising(headers[c], c, t)))
    for combination, temp in (("ss_high", -40), ("ff_low", 125), ("tt", ROOM)):
        for frequency in RIPPLE_FREQUENCIES:
            listed.append(Job("ripple", f"{label(combination)}, {temp_label(temp)}, "
                                        f"{frequency_label(frequency)}",
                              lambda c=combination, t=temp, f=frequency:
                                  ripple(headers[c], c, t, f)))
    for combination, temp in DIP_CASES:
        for low, edge_us in DIPS:
            listed.append(Job("dip", f"{label(combination)}, {temp_label(temp)}, to {low:g} V, "
                                     f"{edge_us:g} us edges",
                              lambda c=combination, t=temp, v=low, e=edge_us:
                                  dip(headers[c], c, t, v, e)))
    for name in MODE_BENCHES:
        for combination, temp in MODE_CASES:
            for range_code in MODE_RANGES:
                for vdd in MODE_RAILS[name]:
                    listed.append(Job("modes", f"{name}, {label(combination)}, {temp_label(temp)}, "
                                               f"range {range_code:02b}, {vdd:g} V",
                                      lambda n=name, c=combination, t=temp, r=range_code, v=vdd:
                                          mode(headers[c], n, c, t, r, v)))
    for name in DECK_BENCHES:
        for combination, temp in MODE_CASES:
            for vdd in DECK_RAILS[name]:
                ramps = PIN_RAMPS if name == "pins" else (None,)
                for ramp in ramps:
                    case = f"{name}, {label(combination)}, {temp_label(temp)}, {vdd:g} V"
                    if ramp is not None:
                        case += f", ramp {ramp}"
                    listed.append(Job("pins", case, partial(deck_run, headers[combination], name,
                                                            combination, temp, vdd, ramp)))
    listed.append(Job("tracking", "tt, ss, ff", lambda: tracking(headers)))
    for name, parameters in TIME_RUNS:
        for combination, temp in MODE_CASES:
            listed.append(Job("time", time_case(name, combination, temp, parameters),
                              partial(time_run, headers[combination], name, combination, temp,
                                      parameters)))
    for combination, temp in REJECTION_CASES:
        for vdd in REJECTION_RAILS:
            listed.append(Job("rejection", f"{label(combination)}, {temp_label(temp)}, {vdd:g} V",
                              partial(rejection, headers[combination], combination, temp, vdd)))
    return listed


FAILURES = (ngspice.SimulationError, ngspice.ReadError, measure.MeasureError, TrimRangeError,
            RunError, ValueError, OSError)


def execute(job, number, count):
    started = time.monotonic()
    progress(f"[{number}/{count}] {job.section}: {job.case}")
    try:
        rows = job.work()
    except FAILURES as error:
        reason = str(error).splitlines()[0]
        progress(f"[{number}/{count}] {job.section}: {job.case} FAILED: {error}")
        return [Row(job.case, "run", reason, "", "FAILED")], True
    progress(f"[{number}/{count}] {job.section}: {job.case} done in "
             f"{time.monotonic() - started:.1f} s")
    for row in rows:
        progress(f"    {row.case}: {row.figure} = {row.value} [{row.limit}] {row.verdict}")
    return rows, False


def table(rows):
    headings = Row("case", "figure", "value", "limit", "verdict")
    widths = [max(len(text) for text in column) for column in zip(headings, *rows)]
    lines = ["  ".join(text.ljust(width) for text, width in zip(headings, widths)).rstrip()]
    for row in rows:
        lines.append("  ".join(text.ljust(width) for text, width in zip(row, widths)).rstrip())
    return lines


def summary(results, elapsed):
    lines = ["toprailbias crossings, schematic", ""]
    counts = {"met": 0, "MISSED": 0, "FAILED": 0}
    for section, title in SECTIONS.items():
        rows = [row for job, (found, _) in results if job.section == section for row in found]
        if not rows:
            continue
        lines += [title, ""] + ["  " + line for line in table(rows)] + [""]
        for row in rows:
            if row.verdict in counts:
                counts[row.verdict] += 1
    lines.append(f"{counts['met']} met, {counts['MISSED']} MISSED, {counts['FAILED']} failed runs, "
                 f"{elapsed:.0f} s")
    return "\n".join(lines) + "\n"


def main():
    started = time.monotonic()
    RUN_DIR.mkdir(parents=True, exist_ok=True)
    headers = write_headers()
    listed = jobs(headers)
    chosen = set(sys.argv[1:])
    unknown = chosen - set(SECTIONS)
    if unknown:
        sys.exit(f"crossings: unknown section {', '.join(sorted(unknown))}; "
                 f"choose from {', '.join(SECTIONS)}")
    if chosen:
        listed = [job for job in listed if job.section in chosen]
    progress(f"{len(listed)} jobs on {WORKERS} workers, runs under {RUN_DIR}")

    # Run the jobs two at a time
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        futures = [pool.submit(execute, job, number, len(listed))
                   for number, job in enumerate(listed, 1)]
        results = [(job, future.result()) for job, future in zip(listed, futures)]

    # Join the rail rejection curves once every case has one
    rejections = [(job, failed) for job, (_, failed) in results if job.section == "rejection"]
    joined = True
    if rejections and not any(failed for _, failed in rejections):
        try:
            gather_rejection([job.work.args[1:] for job, _ in rejections])
        except FAILURES as error:
            progress(f"rail rejection curves FAILED: {error}")
            joined = False

    # Tabulate
    text = summary(results, time.monotonic() - started)
    (RUN_DIR / "summary.txt").write_text(text)
    print()
    print(text, end="")
    if not joined or any(failed for _, (_, failed) in results):
        sys.exit(1)


if __name__ == "__main__":
    main()
