#!/usr/bin/env python3
"""Pin ramps: driver current, rail current, thresholds and bias-good."""

import os
from pathlib import Path
import sys

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from toprailbias import measure, post, swing  # noqa: E402

US = 1e-6

# Events of benches/pins.sp
PINS = ("pd", "rng1", "rng0", "trim4", "trim3", "trim2", "trim1", "trim0")
OUTPUTS = {"pd": 0, "rng1": 1, "rng0": 2}
BEFORE = (25.0, 30.0)
PLATEAU = (135.0, 140.0)
RAMPS = (30.0, 250.0)
STOP = 250.0
WINDOW_US = 1.0
SWING_FROM_US = 12.0
BAND = (0.8, 1.2)
COLUMNS = 7 + 2 * len(PINS) + len(OUTPUTS)


def ramped_pin(environment=os.environ):
    """Index of the ramped pin from the bench's ramp parameter."""
    text = environment.get("SIGNOFF_RAMP")
    if text is None:
        raise measure.MeasureError("SIGNOFF_RAMP is not set; run the bench through signoff")
    try:
        index = round(float(text))
    except ValueError:
        raise measure.MeasureError(f"ramp {text!r} is not a number") from None
    if not 0 <= index < len(PINS) or abs(index - float(text)) > 1e-9:
        raise measure.MeasureError(f"ramp {text} names no pin")
    return index


def settled(time, outputs, window):
    part = time <= window[1] * US
    return [measure.window_mean(time[part], output[part], window[0] * US) for output in outputs]


def figures(folder, environment=os.environ):
    index = ramped_pin(environment)
    pin = PINS[index]
    time, columns = post.transient(folder / "pins.txt", COLUMNS, STOP)
    outputs = [column * 1e6 for column in columns[:4]]
    bg, rail = columns[4], columns[5]
    rail_current = -columns[6] * 1e6
    drive = columns[7 + index] * 1e6
    level = columns[7 + len(PINS) + index]
    margin = bg - rail / 2
    inside = (time >= RAMPS[0] * US) & (time <= RAMPS[1] * US)

    # Bound each output by its values at the two codes, or by its running value for pd
    before = settled(time, outputs, BEFORE)
    after = before if pin == "pd" else settled(time, outputs, PLATEAU)
    lows = [BAND[0] * min(first, second) for first, second in zip(before, after)]
    highs = [BAND[1] * max(first, second) for first, second in zip(before, after)]
    high_outside = measure.time_high_outside(time, outputs, lows, highs, margin, 0.0,
                                             RAMPS[0] * US, RAMPS[1] * US)

    # Take the greatest 1 us means of the driver's and the rail's current through the ramps
    pull = measure.window_peak(time[inside], abs(drive[inside]), WINDOW_US * US)
    edge = measure.window_peak(time[inside], rail_current[inside], WINDOW_US * US)
    result = [("pull_ua", pull), ("edge_idd_ua", edge), ("edge_bg_us", high_outside / US)]

    # Read the thresholds where the pin has an input with hysteresis
    if pin in OUTPUTS:
        output = columns[7 + 2 * len(PINS) + OUTPUTS[pin]]
        rising, falling = measure.thresholds(time[inside], level[inside], output[inside],
                                             float(rail[-1]) / 2)
        result += [("rising_v", rising), ("falling_v", falling),
                   ("hysteresis_v", rising - falling)]

    # Take the largest node excursion beyond the rails once the rail is up
    peak, probe = swing.worst(folder / "pins_swing.txt", SWING_FROM_US * US)
    print(f"pins: {pin} ramped, largest swing {peak:.3f} V at {probe}", file=sys.stderr)
    return result + [("swing_v", peak)]


if __name__ == "__main__":
    post.main("pins", figures)
