#!/usr/bin/env python3
"""Power-down figures from the pd transient."""

from pathlib import Path
import sys

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from toprailbias import measure, post, swing  # noqa: E402

US = 1e-6

# pd edges of benches/powerdown.sp, at the middle of each 10 ns edge
WAKES = ((15.005, 50.0), (51.005, 85.0))
SHUTDOWNS = ((50.005, 51.0), (85.005, 100.0))
SETTLED_US = 5
IDLE = (95.0, 100.0)
SWING_FROM_US = 12.0


def wake(time, outputs, margin, start, stop):
    """t90, bg time, least and greatest share while bg is high, for one wake-up."""
    finals = [measure.window_mean(time[time <= stop * US], output[time <= stop * US],
                                  (stop - SETTLED_US) * US) for output in outputs]
    window = stop - start
    settles = [measure.settle_after(time, output, 0.9 * final, start * US, stop * US)
               for output, final in zip(outputs, finals)]
    t90 = max(window if value is None else value / US for value in settles)
    rise = measure.crossing_after(time, margin, 0.0, start * US)
    tbg = window if rise is None or rise > stop * US else rise / US - start
    least, greatest = measure.shares_while_high(time, outputs, finals, margin, 0.0, start * US,
                                                stop * US)
    return t90, tbg, 0.0 if least is None else least, 0.0 if greatest is None else greatest, finals


def shutdown(time, outputs, finals, margin, start, stop):
    """bg fall time after pd rises, and how long before any output leaves 80% it fell."""
    fall = measure.crossing_after(time, margin, 0.0, start * US, falling=True)
    tbg = stop - start if fall is None or fall > stop * US else fall / US - start
    drops = [measure.crossing_after(time, output, 0.8 * final, start * US, falling=True)
             for output, final in zip(outputs, finals)]
    drops = [drop / US - start for drop in drops if drop is not None and drop <= stop * US]
    first_drop = min(drops) if drops else stop - start
    return tbg, first_drop - tbg


def swing_peak(folder):
    """Largest node excursion beyond the rails once the rail is up."""
    peak, probe = swing.worst(folder / "powerdown_swing.txt", SWING_FROM_US * US)
    print(f"powerdown: largest swing {peak:.3f} V at {probe}", file=sys.stderr)
    return peak


def figures(folder):
    time, columns = post.transient(folder / "powerdown.txt", 16, IDLE[1])
    outputs = [column * 1e6 for column in columns[:4]]
    bg, rail_current, rail = columns[4], columns[5], columns[6]
    margin = bg - rail / 2

    # Wake twice, after a long power-down and after a 1 us pulse
    results = [wake(time, outputs, margin, start, stop) for start, stop in WAKES]
    finals = results[0][4]

    # Shut down after the pulse edge and for good
    downs = [shutdown(time, outputs, finals, margin, start, stop) for start, stop in SHUTDOWNS]

    # Average the idle current and the output leakage at the end, because single samples of
    # nanoamperes carry the solver's own noise
    idle = measure.window_mean(time, rail_current, IDLE[0] * US)
    leakage = [abs(measure.window_mean(time, output, IDLE[0] * US)) * 1e3 for output in outputs]

    # Add what every pin driver supplies, pd held high against its pull-down included
    drivers = [abs(measure.window_mean(time, current, IDLE[0] * US)) for current in columns[8:]]
    total = abs(idle) + sum(drivers)
    return ([("wake_t90_us", max(result[0] for result in results)),
             ("wake_tbg_us", max(result[1] for result in results)),
             ("wake_bg_level", min(result[2] for result in results)),
             ("bg_over", max(result[3] for result in results)),
             ("shutdown_tbg_us", max(down[0] for down in downs)),
             ("shutdown_lead_us", min(down[1] for down in downs)),
             ("idle_na", -idle * 1e9),
             ("idle_total_na", total * 1e9),
             ("pd_pin_na", drivers[0] * 1e9),
             ("swing_v", swing_peak(folder))]
            + [("out_na", value) for value in leakage])


if __name__ == "__main__":
    post.main("powerdown", figures)
