#!/usr/bin/env python3
"""Resistor thermal noise check."""

import math
from pathlib import Path
import sys

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(Path(__file__).resolve().parent))
from toprailbias import ngspice  # noqa: E402
import core_sweep  # noqa: E402

RUN_DIR = ROOT / "build" / "resistor_noise"
TEMP = 27
BIAS = 1e-6
BOLTZMANN = 1.380649e-23
TOLERANCE = 0.01

# One unit of each resistor form in circuits/
RESISTORS = {
    "r_in_unit": "sky130_fd_pr__res_high_po_1p41 l=48.945",
    "r_v_unit": "sky130_fd_pr__res_high_po_0p69 l=43.41",
    "trim_rb": "sky130_fd_pr__res_high_po w=0.69 l=127",
}


def progress(message):
    print(message, flush=True)


def deck():
    lines = ["* res_high_po thermal noise at the tt models"] + core_sweep.models("tt")
    lines += [f".temp {TEMP}", ""]
    for name, device in RESISTORS.items():
        lines += [f"I{name} 0 {name} DC {BIAS:g} AC 1", f"X{name} {name} 0 0 {device}"]

    # Open-circuit voltage noise of each unit at 1 Hz and 1 kHz
    control = [".control", "op"]
    control += [f"let {name}_ohm = v({name})/{BIAS:g}" for name in RESISTORS]
    control.append("print " + " ".join(f"{name}_ohm" for name in RESISTORS))
    for index, name in enumerate(RESISTORS):
        control += [
            f"noise v({name}) i{name} dec 10 1 1k",
            f"setplot noise{2 * index + 1}",
            f"let {name}_1hz = onoise_spectrum[0]",
            f"let {name}_1khz = onoise_spectrum[length(onoise_spectrum) - 1]",
            f"print {name}_1hz {name}_1khz",
        ]
    return "\n".join(lines + control + [".endc", ".end"]) + "\n"


def main():
    core_sweep.write_spiceinit(RUN_DIR)
    progress(f"res_high_po noise at tt, {TEMP} C, against 4kTR")
    log = ngspice.run(deck(), RUN_DIR, "resistor_noise")
    names = [f"{name}_{label}" for name in RESISTORS for label in ("ohm", "1hz", "1khz")]
    values = ngspice.read_prints(log, names)
    kelvin = TEMP + 273.15

    failed = []
    for name in RESISTORS:
        resistance = values[f"{name}_ohm"]
        expected = math.sqrt(4 * BOLTZMANN * kelvin * resistance)
        for label in ("1hz", "1khz"):
            density = values[f"{name}_{label}"]
            ratio = density / expected
            progress(f"  {name:10s} {resistance / 1e3:8.3f} kohm  {label:4s} "
                     f"{density * 1e9:7.3f} nV/sqrt(Hz), 4kTR gives {expected * 1e9:7.3f}, "
                     f"ratio {ratio:.4f}")
            if abs(ratio - 1) > TOLERANCE:
                failed.append(f"{name} at {label}")
    if failed:
        sys.exit(f"resistor_noise: {', '.join(failed)} off 4kTR by more than "
                 f"{TOLERANCE * 100:g}%")
    progress(f"every unit within {TOLERANCE * 100:g}% of 4kTR; deck and log in "
             f"{RUN_DIR.relative_to(ROOT)}")


if __name__ == "__main__":
    try:
        main()
    except (ngspice.SimulationError, ngspice.ReadError, OSError) as error:
        sys.exit(f"resistor_noise: {error}")
