#!/usr/bin/env python3
"""Zero-state escape bench."""

from pathlib import Path
import sys

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from toprailbias import fixture, measure, netlist as reader  # noqa: E402
from toprailbias.ngspice import read_table  # noqa: E402

UNTRIMMED = 14
STOP_US = 40
WINDOW_US = 5
NEVER_US = 999

# Zero-current state
# PMOS gates and the nodes above them sit at the rail, every other node starts at 0 V.
# The paths are the schematic's and are resolved against the netlist given, which may be flat.
RAIL_NODES = (
    "vin", "vdd", "pin3", "pin2", "pin1", "trim3", "trim2", "trim1",
    "xdut.xcore.sum", "xdut.xcore.xsumming.gate", "xdut.xcore.xsumming.mid_d",
    "xdut.xcore.xsumming.mid_i", "xdut.xcore.xsumming.mid_f", "xdut.xcore.xsumming.mid_c",
    "xdut.xcore.xsumming.mid_k", "xdut.hdrm", "xdut.itrim", "xdut.xlegs.gate",
    "xdut.xlegs.mid_d", "xdut.xlegs.join_d", "xdut.xlegs.mid_s", "xdut.xlegs.join_s",
    "xdut.xlegs.mid_s_r0", "xdut.xlegs.join_s_r0", "xdut.xlegs.mid_s_r1",
    "xdut.xbiasgood.bgn", "xdut.xbiasgood.delay", "xdut.steady", "prng0", "rng0",
) + tuple(f"xdut.xlegs.{node}{leg}" for leg in range(4) for node in ("mid", "join"))
RAIL_NODES += tuple(f"xdut.xlegs.{node}{leg}_r0" for leg in range(4) for node in ("mid", "join"))
RAIL_NODES += tuple(f"xdut.xlegs.mid{leg}_r1" for leg in range(4))

# Pin inputs in their running state at range 01
# late takes the pin level, so a pin read low holds y, fastb and held at the rail, and a pin read
# high holds fast, late and heldb there
PIN_LEVELS = {"pd": 0, "rng1": 0, "rng0": 1}
for pin, level in PIN_LEVELS.items():
    RAIL_NODES += tuple(f"xdut.xpin_{pin}.{node}"
                        for node in (("fast", "late", "heldb") if level else ("y", "fastb", "held")))
RAIL_NODES += ("xdut.on", "xdut.range1b", "xdut.range0")


def forced_nodes(netlist, body):
    """ngspice names of RAIL_NODES in the netlist files and the deck body given."""
    paths = [netlist] if isinstance(netlist, (str, Path)) else list(netlist)
    return reader.resolve_all(reader.read(paths, body), RAIL_NODES)


def forced_deck(header, netlist, vdd):
    """Rail held from t = 0 with every node forced to its zero-current value."""
    body = fixture.harness(UNTRIMMED, vdd)
    conditions = " ".join(f"v({node})={vdd:g}" for node in forced_nodes(netlist, body))
    control = [
        "set wr_singlescale",
        "set wr_vecnames",
        "save " + " ".join(f"i(vmeas{index})" for index in range(len(fixture.OUTPUTS))),
        f"tran 20n {STOP_US}u 0 20n uic",
    ] + [f"let {name} = i(vmeas{index})*1e6" for index, name in enumerate(fixture.CURRENTS)] + [
        f"wrdata forced.txt {' '.join(fixture.CURRENTS)}",
    ]
    body += f".ic {conditions}\n"
    return fixture.deck_text("toprailbias forced zero state", header, netlist, None, body, control)


def bench(settings):
    header, netlist, folder = settings["header"], settings["netlist"], settings["dir"]
    vdd = settings["vdd"]

    # Resolve the forced nodes before any run, so a missing one fails at once
    forced_text = forced_deck(header, netlist, vdd)
    fixture.progress(f"{len(RAIL_NODES)} forced nodes found in the netlist")

    # Take the settled outputs of a normal start-up
    fixture.progress(f"reference start-up to {vdd:g} V")
    reference = folder / "reference"
    fixture.run(fixture.transient_deck(header, netlist, UNTRIMMED, vdd, stop_us=STOP_US),
                reference, "transient")
    time, *columns = read_table(reference / "transient.txt", single_scale=True)
    start = time[-1] - WINDOW_US * 1e-6
    finals = [measure.window_mean(time, column, start) for column in columns[:4]]
    fixture.progress("settled outputs: " + " ".join(f"{final:.4f}" for final in finals) + " uA")

    # Release the forced zero state
    fixture.progress("forced zero state")
    forced = folder / "forced"
    fixture.run(forced_text, forced, "forced")
    time, *columns = read_table(forced / "forced.txt", single_scale=True)
    if abs(time[-1] - STOP_US * 1e-6) > 1e-9:
        raise measure.MeasureError(f"forced run ends at {time[-1]:.4g} s")

    # Report each output's escape time
    figures = []
    for number, (column, final) in enumerate(zip(columns, finals)):
        escape = measure.escape_time(time, column, final, NEVER_US * 1e-6)
        if escape == NEVER_US * 1e-6:
            fixture.progress(f"out{number} never holds 90% of {final:.4f} uA; reported as {NEVER_US} us")
        figures.append(("t90_us", escape * 1e6))
    return figures


if __name__ == "__main__":
    fixture.main(bench)
