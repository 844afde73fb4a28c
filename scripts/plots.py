#!/usr/bin/env python3
"""Core and output plots."""

from concurrent.futures import ThreadPoolExecutor
from pathlib import Path
import sys
import threading
import time

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(ROOT / "benches"))
from toprailbias import fixture, measure, ngspice  # noqa: E402
from toprailbias.trim import bits, search  # noqa: E402
import core_sweep  # noqa: E402
import startup as startup_bench  # noqa: E402

PLOT_DIR = ROOT / "doc" / "plots"
SWEEP_DIR = core_sweep.RUN_DIR
RUN_DIR = ROOT / "build" / "plots"

SIZE = (6.4, 4.2)
DPI = 100
SIZE_LIMIT = 80_000

MODEL_SET = "combined continuous models"
CODE = 14
OUTPUT_CORNERS = ("tt", "slow_cold", "fast_hot")
CELLS = ("core", "trim_mirror", "output_legs", "biasgood", "pin_input", "pull_down", "pull_up", "toprailbias")
NETLIST = [core_sweep.CIRCUITS / f"{cell}.spice" for cell in CELLS]
OUTPUTS = ("out0", "out1", "out2", "out3")
COLORS = {"tt": "tab:blue", "slow_cold": "tab:green", "fast_hot": "tab:red"}
RAIL_COLORS = {2.7: "tab:green", 3.6: "tab:blue", 5.5: "tab:red"}
WORKERS = 3

# Trim and transfer
TRIM_RAIL = 3.6
TRIM_TEMP = 27
CODES = tuple(range(32))
FIXED_UNITS = 28

# Start-up, as benches/startup.sp runs it at each corner's own temperature
STARTUP_RAIL = 2.7
RAMP_US = 10
STOP_US = 40
STEP_NS = 10
CORNER_TEMPS = {"tt": 27, "slow_cold": -40, "fast_hot": 125}

PRINT_LOCK = threading.Lock()


def progress(message):
    with PRINT_LOCK:
        print(message, flush=True)


def caption(text):
    return f"schematic, {MODEL_SET}, {text}"


def figure(rows=1):
    return plt.subplots(rows, 1, figsize=SIZE, dpi=DPI, sharex=True, squeeze=False)


def shade_range(axis):
    low, high = core_sweep.SPREAD_RANGE
    axis.axvspan(low, high, color="0.93", zorder=0)


def finish(fig, text, name):
    fig.text(0.99, 0.01, text, ha="right", va="bottom", fontsize=7, color="0.35")
    fig.tight_layout(rect=(0, 0.03, 1, 1))
    path = PLOT_DIR / name
    fig.savefig(path, dpi=DPI)
    plt.close(fig)

    # Keep the plots small enough for the repository
    size = path.stat().st_size
    if size > SIZE_LIMIT:
        raise OSError(f"{path} is {size} bytes, above {SIZE_LIMIT}")
    progress(f"  wrote {path.relative_to(ROOT)} ({size / 1000:.1f} kB)")


def sweep_file(name):
    path = SWEEP_DIR / name
    if not path.is_file():
        raise OSError(f"{path} is missing; run scripts/core_sweep.py first")
    return core_sweep.read_shares(path)


def core_rail():
    rail, shares = sweep_file("rail.txt")
    nominal = int(np.argmin(np.abs(rail - core_sweep.NOMINAL_RAIL)))
    fig, ((top,), (bottom,)) = figure(2)

    # Draw the currents and their change from the nominal rail
    styles = {"core_ua": "k", "nagata_ua": "tab:orange", "ctat_ua": "tab:purple"}
    for share, color in styles.items():
        label = core_sweep.LABELS[share]
        top.plot(rail, shares[share], color=color, label=label)
        bottom.plot(rail, (shares[share] - shares[share][nominal]) * 1e3, color=color)
    impact = shares["impact_ua"]
    bottom.plot(rail, (impact - impact[nominal]) * 1e3, color="0.4", linestyle=":",
                label="cascode impact current")
    bottom.legend(fontsize=7, loc="upper center")
    for axis in (top, bottom):
        shade_range(axis)
        axis.grid(True, color="0.85", linewidth=0.6)
    top.set_ylabel("current (uA)")
    top.set_ylim(0, None)
    top.set_title("Core current and its shares against the rail", fontsize=10)
    top.legend(fontsize=8, loc="center right", ncol=3)
    bottom.set_ylabel(f"change from {core_sweep.NOMINAL_RAIL:g} V (nA)")
    bottom.set_xlabel("rail (V)")
    bottom.set_xlim(rail.min(), rail.max())
    low, high = core_sweep.SPREAD_RANGE
    finish(fig, caption(f"tt, {core_sweep.ROOM} C, core_sweep; "
           f"shaded: {low:g} to {high:g} V"), "core_rail.png")


def core_temperature():
    fig, ((axis,),) = figure()

    # Draw one curve for each rail, with its box drift
    for rail in core_sweep.RAILS:
        temps, shares = sweep_file(f"temperature_{core_sweep.rail_name(rail)}.txt")
        drift = measure.box_drift_ppm(temps, shares["core_ua"])
        axis.plot(temps, shares["core_ua"], color=RAIL_COLORS[rail], marker="o", markersize=2.5,
                  label=f"{rail:g} V, {drift:.0f} ppm/C")
    axis.grid(True, color="0.85", linewidth=0.6)
    axis.set_xlabel("temperature (C)")
    axis.set_ylabel("core current (uA)")
    axis.set_xlim(core_sweep.TEMPERATURES[0], core_sweep.TEMPERATURES[1])
    axis.set_title("Core current against temperature", fontsize=10)
    axis.legend(fontsize=8, title="rail, box drift", title_fontsize=8)
    finish(fig, caption("tt, core_sweep"), "core_temperature.png")


def output_deck(corner):
    low, high, step = core_sweep.SUPPLY
    pins = "".join(str(level) for level in bits(CODE))
    lines = [f"* toprailbias outputs against the rail, code {CODE}, {corner}"]
    lines += core_sweep.models(corner)
    lines += [f".temp {core_sweep.ROOM}"]
    lines += [f".include {core_sweep.CIRCUITS / f'{cell}.spice'}" for cell in CELLS]
    lines += [
        "",
        f"* Rail, trim code {pins} and loads",
        f"Vrail vin 0 {core_sweep.NOMINAL_RAIL:g}",
        f".include {ROOT / 'benches' / 'harness.inc'}",
        f".include {ROOT / 'benches' / 'range01.inc'}",
        f".include {ROOT / 'benches' / 'pd_low.inc'}",
        "",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        "save " + " ".join(f"i(vmeas{index})" for index in range(len(OUTPUTS))),
        f"dc vrail {low:g} {high:g} {step:g}",
    ]
    lines += [f"let {output}_ua = i(vmeas{index})*1e6" for index, output in enumerate(OUTPUTS)]
    lines += ["wrdata output.txt " + " ".join(f"{output}_ua" for output in OUTPUTS),
              ".endc", ".end"]
    return "\n".join(lines) + "\n"


def output_rail():
    fig, ((axis,),) = figure()
    low, high = core_sweep.SPREAD_RANGE

    for corner in OUTPUT_CORNERS:
        # Sweep the whole circuit at this corner
        folder = RUN_DIR / corner
        progress(f"output rail sweep at {corner}, code {CODE}")

        # Add the repository to the source path, because harness.inc names
        # loads.inc relative to the repository root
        core_sweep.write_spiceinit(folder, [f"setcs sourcepath = ( $sourcepath '{ROOT}' )"])
        core_sweep.simulate(output_deck(corner), folder, "output")
        rail, *outputs = ngspice.read_table(folder / "output.txt", single_scale=True)
        if len(outputs) != len(OUTPUTS):
            raise ngspice.ReadError(f"{folder / 'output.txt'} has {len(outputs)} outputs")

        # Draw every output with the worst spread over the rail range
        span = core_sweep.window(rail, low, high)
        spread = max(measure.spread_pct(output[span]) for output in outputs)
        progress(f"  worst output spread {low:g} to {high:g} V: {spread:.2f}%")
        for index, output in enumerate(outputs):
            axis.plot(rail, output, color=COLORS[corner], linewidth=1.2,
                      label=f"{corner}, spread {spread:.1f}%" if index == 0 else None)

    shade_range(axis)
    axis.grid(True, color="0.85", linewidth=0.6)
    axis.set_xlabel("rail (V)")
    axis.set_ylabel("output current (uA)")
    axis.set_xlim(core_sweep.SUPPLY[0], core_sweep.SUPPLY[1])
    axis.set_title(f"Outputs against the rail at the untrimmed code {CODE}", fontsize=10)
    axis.legend(fontsize=8, title=f"out0 to out3, spread {low:g} to {high:g} V",
                title_fontsize=8)
    finish(fig, caption(f"tt, slow_cold and fast_hot at {core_sweep.ROOM} C, plots; "
           f"shaded: {low:g} to {high:g} V"), "output_rail.png")


# Measurements

def final_shares(time, outputs, start):
    """Each output over its time-weighted mean from start to the end of the record."""
    if outputs is None or len(outputs) == 0:
        raise measure.MeasureError("no outputs given")
    shares = []
    for number, output in enumerate(outputs):
        final = measure.window_mean(time, output, start)
        if final <= 0:
            raise measure.MeasureError(f"output {number} settles at {final:.4g}, not above zero")
        shares.append(measure.series(output, f"output {number}") / final)
    return shares


def ideal_transfer(codes, reference):
    """(28 + c)/43 of the core current, scaled so the untrimmed code gives reference."""
    codes = measure.series(codes, "codes")
    try:
        reference = float(reference)
    except (TypeError, ValueError):
        raise measure.MeasureError(f"reference {reference!r} is not a number") from None
    if not reference > 0 or not np.isfinite(reference):
        raise measure.MeasureError(f"reference {reference:.4g} must be positive and finite")
    return reference * (FIXED_UNITS + codes) / (FIXED_UNITS + CODE)


def transfer_steps(codes, currents, reference):
    """Each step from one code to the next, over the ideal step of the untrimmed current."""
    codes = measure.series(codes, "codes")
    currents = measure.series(currents, "currents")
    if codes.size != currents.size:
        raise measure.MeasureError(f"{currents.size} currents for {codes.size} codes")
    if codes.size < 2 or np.any(np.diff(codes) != 1):
        raise measure.MeasureError("codes must run up one at a time over two codes or more")
    ideal = ideal_transfer(codes, reference)
    return np.diff(currents) / np.diff(ideal)


def worst_step(codes, currents, reference):
    """Upper code and size, in ideal steps, of the step farthest from one ideal step."""
    steps = transfer_steps(codes, currents, reference)
    uppers = measure.series(codes, "codes")[1:]
    code, size = measure.worst(list(zip(uppers, steps)), key=lambda item: abs(item[1] - 1))
    return int(code), float(size)


# Whole-circuit runs

def write_header(corner):
    folder = RUN_DIR / "headers"
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / f"{corner}.spice"
    lines = [f"* {corner}"] + core_sweep.models(corner) + [".option seed=1 rshunt=1e12"]
    path.write_text("\n".join(lines) + "\n")
    return path


def operating_point(header, corner, code):
    folder = RUN_DIR / corner / "transfer" / f"code{code:02d}"
    log = fixture.run(fixture.operating_deck(header, NETLIST, code, TRIM_RAIL, TRIM_TEMP),
                      folder, "operating")
    values = ngspice.read_prints(log, fixture.CURRENTS)
    currents = [values[name] for name in fixture.CURRENTS]
    progress(f"  {corner} code {code:2d}: " + " ".join(f"{value:.4f}" for value in currents)
             + " uA")
    return currents


def trim_code(corner, transfer):
    """Trim search over the transfer, whose operating points are the decks that fixture.trim runs."""
    result = search(lambda code: transfer[code])
    progress(f"{corner}: code {result.code} chosen at {TRIM_RAIL:g} V and {TRIM_TEMP} C, "
             f"worst output {result.deviation:.4f} uA from target")
    return result


def temperature_run(header, corner, code):
    start, stop, step = fixture.TEMPERATURES
    progress(f"temperature sweep {start} to {stop} C at {TRIM_RAIL:g} V, {corner}, code {code}")
    folder = RUN_DIR / corner / "temperature"
    fixture.run(fixture.temperature_deck(header, NETLIST, code, TRIM_RAIL), folder, "temperature")
    temps, *outputs = ngspice.read_table(folder / "temperature.txt", single_scale=True)
    if len(outputs) != len(OUTPUTS):
        raise ngspice.ReadError(f"{folder / 'temperature.txt'} has {len(outputs)} outputs")

    # Check the sweep covered the whole range
    expected = np.arange(start, stop + step / 2, step)
    if temps.size != expected.size or not np.allclose(temps, expected, atol=1e-6):
        raise measure.MeasureError(
            f"{corner} sweep holds {temps.size} points from {temps[0]:g} to {temps[-1]:g} C, "
            f"expected {expected.size} from {start} to {stop} C")
    drifts = [measure.box_drift_ppm(temps, output) for output in outputs]
    progress(f"  {corner} drift: " + " ".join(f"{drift:.1f}" for drift in drifts) + " ppm/C")
    return temps, outputs, drifts


def startup_run(header, corner):
    temp = CORNER_TEMPS[corner]
    progress(f"start-up from a {RAMP_US} us ramp to {STARTUP_RAIL:g} V, {corner}, {temp} C")
    folder = RUN_DIR / corner / "startup"
    signals = " ".join(f"i(vmeas{index})" for index in range(len(OUTPUTS)))
    signals += " v(bg) i(vrail) v(vdd)"
    control = [f"save {signals}", f"tran {STEP_NS}n {STOP_US}u", f"wrdata startup.txt {signals}"]
    deck = fixture.deck_text(f"toprailbias start-up from a {RAMP_US} us rail ramp, {corner}",
                             header, NETLIST, temp,
                             fixture.harness(CODE, STARTUP_RAIL, RAMP_US), control)
    fixture.run(deck, folder, "startup")

    # Check the run reached its end
    time_axis, *columns = ngspice.read_table(folder / "startup.txt")
    if len(columns) != len(OUTPUTS) + 3:
        raise ngspice.ReadError(f"{folder / 'startup.txt'} has {len(columns)} vectors")
    stop = STOP_US * 1e-6
    if abs(time_axis[-1] - stop) > 1e-3 * stop:
        raise measure.MeasureError(f"{corner} transient ends at {time_axis[-1]:.4g} s")

    # Time the outputs and bg as the start-up bench does
    figures = startup_bench.figures(folder)
    settle = [value for name, value in figures if name == "t90_us"]
    asserted = [value for name, value in figures if name == "tbg_us"]
    if len(settle) != len(OUTPUTS) or len(asserted) != 1:
        raise measure.MeasureError(f"start-up bench gave {len(settle)} t90 and "
                                   f"{len(asserted)} bg figures")
    start = time_axis[-1] - startup_bench.SETTLED_US * 1e-6
    shares = final_shares(time_axis, columns[:len(OUTPUTS)], start)
    progress(f"  {corner} t90 {max(settle):.2f} us, bg asserted {asserted[0]:.2f} us")
    return {"time": time_axis, "shares": shares, "bg": columns[len(OUTPUTS)],
            "rail": columns[len(OUTPUTS) + 2], "t90_us": max(settle), "tbg_us": asserted[0]}


def run_jobs(headers):
    """Transfer and start-up at every corner, then the temperature sweeps at the trimmed codes."""
    pool = ThreadPoolExecutor(max_workers=WORKERS)
    try:
        progress(f"operating points at {TRIM_RAIL:g} V and {TRIM_TEMP} C, codes 0 to "
                 f"{CODES[-1]}, and start-up, {WORKERS} runs at a time")
        points = {corner: [pool.submit(operating_point, headers[corner], corner, code)
                           for code in CODES] for corner in OUTPUT_CORNERS}
        ramps = {corner: pool.submit(startup_run, headers[corner], corner)
                 for corner in OUTPUT_CORNERS}
        transfers = {corner: [job.result() for job in jobs] for corner, jobs in points.items()}
        trims = {corner: trim_code(corner, transfers[corner]) for corner in OUTPUT_CORNERS}
        sweeps = {corner: pool.submit(temperature_run, headers[corner], corner, trims[corner].code)
                  for corner in OUTPUT_CORNERS}
        startups = {corner: job.result() for corner, job in ramps.items()}
        temperatures = {corner: job.result() for corner, job in sweeps.items()}
    except BaseException:
        pool.shutdown(wait=True, cancel_futures=True)
        raise
    pool.shutdown()
    return transfers, trims, temperatures, startups


# Datasheet plots

def output_temperature(trims, temperatures):
    fig, ((axis,),) = figure()

    # Draw every output with the worst box drift of the four
    for corner in OUTPUT_CORNERS:
        temps, outputs, drifts = temperatures[corner]
        for index, output in enumerate(outputs):
            axis.plot(temps, output, color=COLORS[corner], marker="o", markersize=2,
                      linewidth=1.0, label=(f"{corner}, code {trims[corner].code}, "
                                            f"{max(drifts):.0f} ppm/C") if index == 0 else None)
    axis.grid(True, color="0.85", linewidth=0.6)
    axis.set_xlabel("temperature (C)")
    axis.set_ylabel("output current (uA)")
    axis.set_xlim(fixture.TEMPERATURES[0], fixture.TEMPERATURES[1])
    axis.set_title(f"Trimmed outputs against temperature at {TRIM_RAIL:g} V", fontsize=10)
    axis.legend(fontsize=8, title="out0 to out3, code, worst box drift", title_fontsize=8)
    finish(fig, caption(f"tt, slow_cold and fast_hot processes, trimmed at {TRIM_RAIL:g} V and "
                        f"{TRIM_TEMP} C, plots"), "output_temperature.png")


def startup(startups):
    fig, ((top,), (bottom,)) = figure(2)

    # Draw the output shares, then bg over the rail
    for corner in OUTPUT_CORNERS:
        run = startups[corner]
        time_us = run["time"] * 1e6
        for index, share in enumerate(run["shares"]):
            top.plot(time_us, share, color=COLORS[corner], linewidth=1.0,
                     label=(f"{corner}, {CORNER_TEMPS[corner]} C, t90 {run['t90_us']:.1f} us, "
                            f"bg {run['tbg_us']:.1f} us") if index == 0 else None)
        bottom.plot(time_us, run["bg"], color=COLORS[corner], linewidth=1.0, label=f"bg, {corner}")
        bottom.plot(time_us, run["rail"], color=COLORS[corner], linewidth=0.8, linestyle="--",
                    label=f"rail, {corner}")
        top.axvline(run["tbg_us"], color=COLORS[corner], linewidth=0.6, linestyle=":")
    top.axhline(0.9, color="0.4", linewidth=0.6, linestyle=":")
    for axis in (top, bottom):
        axis.grid(True, color="0.85", linewidth=0.6)
    top.set_ylabel("share of final")
    top.set_ylim(-0.05, 1.2)
    top.set_title(f"Start-up from a {RAMP_US} us rail ramp to {STARTUP_RAIL:g} V, code {CODE}",
                  fontsize=10)
    top.legend(fontsize=7, loc="lower right", title="out0 to out3; dotted: bg asserted",
               title_fontsize=7)
    bottom.set_ylabel("voltage (V)")
    bottom.set_xlabel("time (us)")
    bottom.set_xlim(0, STOP_US)
    bottom.legend(fontsize=7, loc="lower right", ncol=3)
    finish(fig, caption("tt, slow_cold and fast_hot at their own temperatures, plots"),
           "startup.png")


def trim_transfer(transfers):
    fig, ((top,), (bottom,)) = figure(2)
    codes = np.array(CODES)

    # Draw out0 against the ideal line through the untrimmed code
    for corner in OUTPUT_CORNERS:
        out0 = np.array([currents[0] for currents in transfers[corner]])
        ideal = ideal_transfer(codes, out0[CODE])
        code, size = worst_step(codes, out0, out0[CODE])
        top.plot(codes, ideal, color=COLORS[corner], linewidth=0.8, linestyle="--")
        top.plot(codes, out0, color=COLORS[corner], marker="o", markersize=2.5, linewidth=0,
                 label=f"{corner}, code {CODE} {out0[CODE]:.3f} uA")
        bottom.plot(codes[1:], transfer_steps(codes, out0, out0[CODE]), color=COLORS[corner],
                    marker="o", markersize=2.5, linewidth=0.8,
                    label=f"{corner}, worst {size:.4f} at {code - 1} to {code}")
    top.axhline(5.0, color="0.4", linewidth=0.6, linestyle=":")
    for axis in (top, bottom):
        axis.grid(True, color="0.85", linewidth=0.6)
    top.set_ylabel("out0 (uA)")
    top.set_title(f"Trim transfer at {TRIM_RAIL:g} V and {TRIM_TEMP} C; dashed: ideal "
                  f"({FIXED_UNITS} + c)/{FIXED_UNITS + CODE} of code {CODE}", fontsize=10)
    top.legend(fontsize=7, loc="upper left")
    bottom.set_ylabel("step / ideal step")
    bottom.set_xlabel("trim code")
    bottom.set_xlim(-0.5, CODES[-1] + 0.5)
    bottom.legend(fontsize=7, loc="lower left")
    finish(fig, caption(f"tt, slow_cold and fast_hot processes at {TRIM_TEMP} C, operating points, "
                        "plots"), "trim_transfer.png")


# Figures

def table(headings, rows):
    widths = [max(len(text) for text in column) for column in zip(headings, *rows)]
    return ["  ".join(text.ljust(width) if index == 0 else text.rjust(width)
                      for index, (text, width) in enumerate(zip(line, widths)))
            for line in [headings] + rows]


def figures_text(transfers, trims, temperatures, startups):
    """The figures that the datasheet plots show, one table a plot."""
    start, stop, _ = fixture.TEMPERATURES
    lines = [f"Datasheet figures from scripts/plots.py, schematic, {MODEL_SET}", "",
             f"Trimmed at {TRIM_RAIL:g} V and {TRIM_TEMP} C, then swept from {start} to {stop} C "
             f"at {TRIM_RAIL:g} V (output_temperature.png)", ""]
    rows = []
    for corner in OUTPUT_CORNERS:
        result = trims[corner]
        drifts = temperatures[corner][2]
        rows.append([corner, f"{result.code}", " ".join(f"{value:.3f}" for value in result.currents),
                     f"{max(drifts):.1f}"])
    lines += table(["corner", "code", "out0..out3 at trim (uA)", "worst box drift (ppm/C)"], rows)

    lines += ["", f"Start-up from a {RAMP_US} us ramp to {STARTUP_RAIL:g} V at code {CODE}, "
              f"each corner at its own temperature (startup.png)", ""]
    rows = [[corner, f"{CORNER_TEMPS[corner]}", f"{startups[corner]['t90_us']:.2f}",
             f"{startups[corner]['tbg_us']:.2f}"] for corner in OUTPUT_CORNERS]
    lines += table(["corner", "temp (C)", "worst t90 (us)", "bg asserted (us)"], rows)

    lines += ["", f"Trim transfer of out0 at {TRIM_RAIL:g} V and {TRIM_TEMP} C, ideal "
              f"({FIXED_UNITS} + c)/{FIXED_UNITS + CODE} of the code {CODE} current "
              "(trim_transfer.png)", ""]
    rows = []
    codes = np.array(CODES)
    for corner in OUTPUT_CORNERS:
        out0 = np.array([currents[0] for currents in transfers[corner]])
        ideal = ideal_transfer(codes, out0[CODE])
        code, size = worst_step(codes, out0, out0[CODE])
        rows.append([corner, f"{out0[CODE]:.4f}", f"{out0[0]:.4f} ({ideal[0]:.4f})",
                     f"{out0[-1]:.4f} ({ideal[-1]:.4f})", f"{code - 1} to {code}", f"{size:.4f}"])
    lines += table(["corner", f"code {CODE} (uA)", "code 0 (ideal) (uA)",
                    f"code {CODES[-1]} (ideal) (uA)", "worst step", "step / ideal"], rows)
    return "\n".join(lines) + "\n"


def main():
    PLOT_DIR.mkdir(parents=True, exist_ok=True)
    started = time.monotonic()

    # Plot the core from the sweep data
    progress(f"core plots from {SWEEP_DIR}")
    core_rail()
    core_temperature()

    # Plot the whole circuit from its own sweeps
    output_rail()

    # Run the datasheet curves at every corner
    headers = {corner: write_header(corner) for corner in OUTPUT_CORNERS}
    transfers, trims, temperatures, startups = run_jobs(headers)
    output_temperature(trims, temperatures)
    startup(startups)
    trim_transfer(transfers)

    # Write the figures that the plots show
    text = figures_text(transfers, trims, temperatures, startups)
    (RUN_DIR / "figures.txt").write_text(text)
    progress(f"plots done in {time.monotonic() - started:.1f} s, figures in "
             f"{(RUN_DIR / 'figures.txt').relative_to(ROOT)}")
    print()
    print(text, end="")


if __name__ == "__main__":
    try:
        main()
    except (ngspice.SimulationError, ValueError, OSError) as error:
        sys.exit(f"plots: {error}")
