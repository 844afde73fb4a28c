"""Testbench harness around the top cell."""

import os
from pathlib import Path
import re
import sys

import numpy as np

from toprailbias import ngspice
from toprailbias.measure import MeasureError, along_rail
from toprailbias.trim import bits, search

OUTPUTS = ("out0", "out1", "out2", "out3")
CURRENTS = tuple(f"{output}_ua" for output in OUTPUTS)
TRIM_PINS = ("trim4", "trim3", "trim2", "trim1", "trim0")
RANGE_PINS = ("rng1", "rng0")
NOMINAL_RANGE = 1
TEMPERATURES = (-40, 125, 5)
SUPPLY = (2.7, 5.5, 0.05)
RAMP_US = 10
STOP_US = 60

# Supply ramp
# The supply decks ramp the rail in a transient, because under ngbehavior=hsa every point of a
# .dc runs the whole operating-point search. The currents lag the ramp in proportion to its
# rate, and at 0.05 V/ms they read within 0.001% of the .dc ones at every corner. The run time
# follows the step count, not the ramp's length.
SUPPLY_HOLD_US = 20
SUPPLY_RAMP_US = 56000
SUPPLY_STEP_US = 200

SPICEINIT = """\
set num_threads=1
set ng_nomodcheck
set ngbehavior=hsa
set numdgt=10
"""

TRANSIENT_OP = re.compile(r"transient op", re.IGNORECASE)
TOP_SUBCIRCUIT = re.compile(r"^\s*\.subckt\s+toprailbias\s", re.IGNORECASE | re.MULTILINE)
TOP_NETLIST = Path(__file__).resolve().parent.parent / "circuits" / "toprailbias.spice"


class BenchError(RuntimeError):
    pass


# Deck text

def _number(value):
    return f"{float(value):.6g}"


def rail_source(vdd=None, ramp_us=None):
    """Source value of the rail, the header's {vdd} when vdd is None."""
    level = "{vdd}" if vdd is None else _number(vdd)
    if ramp_us is None:
        return level
    if float(ramp_us) <= 0:
        raise ValueError(f"rail ramp of {ramp_us} us must be positive")
    return f"PWL(0 0 {_number(ramp_us)}u {level})"


def supply_ramp():
    """Source value of the supply decks' rail, held at 2.7 V, ramped to 5.5 V and held."""
    low, high, _ = SUPPLY
    top = SUPPLY_HOLD_US + SUPPLY_RAMP_US
    return f"PWL(0 {_number(low)} {SUPPLY_HOLD_US}u {_number(low)} {top}u {_number(high)})"


def harness(code, vdd=None, ramp_us=None, range_code=NOMINAL_RANGE, pd="0", follow_rail=False,
            rail=None):
    """Supply, pin drive, loads and bias-good inverter around xdut.

    pd is the source value of the pd drive, or None to leave the pin open. With follow_rail
    the set pins follow vin through a unity VCVS, so they track a sweep or ramp of Vrail.
    rail, when given, is the whole source value of Vrail in place of vdd and ramp_us.
    """
    rail = rail_source(vdd, ramp_us) if rail is None else rail

    def drive(name, node, level):
        if not level:
            return f"V{name} {node} 0 0"
        return f"E{name} {node} 0 vin 0 1" if follow_rail else f"V{name} {node} 0 {rail}"

    lines = [
        "* Rail through its source resistance",
        f"Vrail vin 0 {rail}",
        "Rrail vin vdd 10",
        "",
        f"xdut vdd 0 pd {' '.join(RANGE_PINS)} {' '.join(TRIM_PINS)} {' '.join(OUTPUTS)} bg "
        "toprailbias",
        "",
        f"* Trim code {code}",
    ]
    for pin, level in zip(TRIM_PINS, bits(code)):
        index = pin[-1]
        lines.append(drive(f"trim{index}", f"pin{index}", level))
        lines.append(f"Rtrim{index} pin{index} {pin} 1k")

    lines += ["", f"* Range code {range_code}"]
    for pin, level in zip(RANGE_PINS, bits(range_code, len(RANGE_PINS))):
        lines.append(drive(pin, f"p{pin}", level))
        lines.append(f"R{pin} p{pin} {pin} 1k")

    if pd is None:
        lines += ["", "* pd left open"]
    else:
        lines += ["", "* Power-down", f"Vpd ppd 0 {pd}", "Rpd ppd pd 1k"]

    lines += ["", "* Output loads"]
    for index, output in enumerate(OUTPUTS):
        lines.append(f"Vmeas{index} {output} load{index} 0")
        lines.append(f"Xload{index} load{index} load{index} 0 0 sky130_fd_pr__nfet_01v8 "
                     "w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58")

    lines += [
        "",
        "* Bias-good load",
        "Xbgp bgn bg vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58",
        "Xbgn bgn bg 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58",
    ]
    return "\n".join(lines) + "\n"


def deck_text(title, header, netlist, temp, body, control):
    lines = [f"* {title}", f".include {header}"]

    # Place the override after the header, because the last .temp wins
    if temp is not None:
        lines.append(f".temp {_number(temp)}")
    netlists = [netlist] if isinstance(netlist, (str, os.PathLike)) else list(netlist)
    lines += [f".include {path}" for path in netlists]
    lines += ["", body.rstrip("\n"), "", ".control"]
    lines += control
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def _currents():
    return [f"let {name} = i(vmeas{index})*1e6" for index, name in enumerate(CURRENTS)]


def _saves():
    return "save " + " ".join(f"i(vmeas{index})" for index in range(len(OUTPUTS)))


def operating_deck(header, netlist, code, vdd, temp=None, range_code=NOMINAL_RANGE):
    """Operating point that prints out0_ua..out3_ua and idd_ua."""
    control = [_saves() + " i(vrail)", "op"] + _currents() + [
        "let idd_ua = -i(vrail)*1e6",
        f"print {' '.join(CURRENTS)} idd_ua",
    ]
    return deck_text(f"toprailbias operating point, code {code}, range {range_code}", header,
                     netlist, temp, harness(code, vdd, range_code=range_code), control)


def temperature_deck(header, netlist, code, vdd, data="temperature.txt", range_code=NOMINAL_RANGE,
                     temperatures=TEMPERATURES):
    """Temperature sweep that writes out0_ua..out3_ua to data."""
    start, stop, step = temperatures
    control = [
        "set wr_singlescale",
        "set wr_vecnames",
        _saves(),
        f"dc temp {start} {stop} {step}",
    ] + _currents() + [f"wrdata {data} {' '.join(CURRENTS)}"]
    return deck_text(f"toprailbias temperature sweep, code {code}, range {range_code}", header,
                     netlist, None, harness(code, vdd, range_code=range_code), control)


def supply_deck(header, netlist, code, temp, range_code=NOMINAL_RANGE, data="supply.txt"):
    """Slow rail ramp from 2.7 to 5.5 V that writes the rail and out0_ua..out3_ua to data."""
    stop = 2 * SUPPLY_HOLD_US + SUPPLY_RAMP_US
    control = [
        "set wr_singlescale",
        "set wr_vecnames",
        _saves() + " v(vin)",
        f"tran {SUPPLY_STEP_US}u {stop}u 0 {SUPPLY_STEP_US}u",
    ] + _currents() + [
        "let rail = v(vin)",
        f"wrdata {data} rail {' '.join(CURRENTS)}",
    ]

    # Integrate with Gear, because trapezoidal steps far longer than the circuit's time
    # constants can ring
    body = harness(code, range_code=range_code, follow_rail=True, rail=supply_ramp())
    body += "\n.option method=gear\n"
    return deck_text(f"toprailbias rail ramp, code {code}, range {range_code}", header, netlist,
                     temp, body, control)


def grid(start, stop, step):
    """Points from start to stop in steps, both ends included."""
    return np.round(np.arange(start, stop + step / 2, step), 6)


def supply_currents(path, points):
    """Outputs of a supply deck's ramp read at the given rails, in uA, one row an output."""
    time, rail, *outputs = ngspice.read_table(path, single_scale=True)
    if len(outputs) != len(OUTPUTS):
        raise MeasureError(f"{path} holds {len(outputs)} outputs, expected {len(OUTPUTS)}")

    # Check the run reached the end of its last hold
    stop = (2 * SUPPLY_HOLD_US + SUPPLY_RAMP_US) * 1e-6
    if time[-1] < stop * (1 - 1e-6):
        raise MeasureError(f"{path} ends at {time[-1] * 1e6:.4g} us, before {stop * 1e6:.4g} us")
    return np.array([along_rail(rail, output, points) for output in outputs])


def transient_deck(header, netlist, code, vdd, temp=None, ramp_us=RAMP_US, stop_us=STOP_US,
                   data="transient.txt"):
    """Rail ramp that writes the outputs, bg, the rail and idd_ua to data."""
    if float(stop_us) <= float(ramp_us):
        raise ValueError(f"transient of {stop_us} us ends before the {ramp_us} us ramp")

    # Cap the step so the ramp and the bg edge are resolved
    step = _number(float(ramp_us) / 100)
    control = [
        "set wr_singlescale",
        "set wr_vecnames",
        _saves() + " i(vrail) v(bg) v(vdd)",
        f"tran {step}u {_number(stop_us)}u 0 {step}u",
    ] + _currents() + [
        "let idd_ua = -i(vrail)*1e6",
        "let rail = v(vdd)",
        "let bias_good = v(bg)",
        f"wrdata {data} {' '.join(CURRENTS)} bias_good rail idd_ua",
    ]
    return deck_text(f"toprailbias rail ramp, code {code}", header, netlist, temp,
                 harness(code, vdd, ramp_us), control)


# Runs

def progress(message):
    print(message, file=sys.stderr, flush=True)


def environment():
    """Header, netlist, run folder and corner settings of a command bench."""
    names = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_CORNER",
             "SIGNOFF_VDD", "SIGNOFF_TEMP")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise BenchError(f"{', '.join(missing)} not set; run the bench through signoff")
    settings = {name[len("SIGNOFF_"):].lower(): os.environ[name] for name in names}
    for name in ("header", "netlist"):
        path = Path(settings[name])
        if not path.is_file():
            raise BenchError(f"{name} file {path} is missing")
        settings[name] = path.resolve()
    settings["dir"] = Path(settings["dir"])

    # Add the top netlist when signoff supplies the leaf cells alone
    settings["netlist"] = [settings["netlist"]]
    if not TOP_SUBCIRCUIT.search(settings["netlist"][0].read_text(errors="replace")):
        if not TOP_NETLIST.is_file():
            raise BenchError(f"top netlist {TOP_NETLIST} is missing")
        settings["netlist"].append(TOP_NETLIST)
    for name in ("vdd", "temp"):
        try:
            settings[name] = float(settings[name])
        except ValueError:
            raise BenchError(f"SIGNOFF_{name.upper()} {settings[name]!r} is not a number") from None
    return settings


def run(deck_text, workdir, name):
    """Run one deck on one thread and reject a transient operating point."""
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    (workdir / ".spiceinit").write_text(SPICEINIT)
    log = ngspice.run(deck_text, workdir, name)

    # A failed operating point falls back to a transient one without an error
    fallback = [line.strip() for line in log.splitlines() if TRANSIENT_OP.search(line)]
    if fallback:
        raise ngspice.SimulationError(
            f"{workdir / name}.log fell back to a transient operating point: {fallback[0]}")
    return log


def trim(header, netlist, workdir, vdd, temp):
    """Trim search with one operating point a code, each in its own folder."""
    progress(f"trim search at {_number(vdd)} V and {_number(temp)} C")

    def measure(code):
        folder = Path(workdir) / f"code{code:02d}"
        log = run(operating_deck(header, netlist, code, vdd, temp), folder, "operating")
        values = ngspice.read_prints(log, CURRENTS)
        currents = [values[name] for name in CURRENTS]
        progress(f"  code {code:2d}: " + " ".join(f"{current:.4f}" for current in currents) + " uA")
        return currents

    result = search(measure)
    progress(f"code {result.code} chosen, worst output {result.deviation:.4f} uA from target")
    return result


def main(bench):
    """Run a bench body and exit non-zero with a message on any failure."""
    try:
        figures = bench(environment())
    except (BenchError, ngspice.SimulationError, ValueError, OSError) as error:
        progress(f"{Path(sys.argv[0]).stem}: {type(error).__name__}: {error}")
        sys.exit(1)

    # Print only once every figure is in hand
    for name, value in figures:
        print(f"{name} = {value}" if isinstance(value, int) else f"{name} = {value:.6g}")
