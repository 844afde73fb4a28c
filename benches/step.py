#!/usr/bin/env python3
"""Rail step figures."""

from pathlib import Path
import sys

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from toprailbias import measure, post, swing  # noqa: E402

US = 1e-6

# Plateaus of benches/step.sp: each starts at a step (the first at the end of the ramp) and ends
# at the next, and each output's value is taken over its last microseconds
PLATEAUS = ((15.0, 40.0), (40.0, 70.0), (70.0, 100.0), (100.0, 130.0), (130.0, 160.0))
DOWN = (1, 3)
SETTLED_US = 5
BAND = 0.1
SWING_FROM_US = 12.0


def figures(folder):
    time, columns = post.transient(folder / "step.txt", 6, PLATEAUS[-1][-1])
    outputs = [column * 1e6 for column in columns[:4]]
    margin = columns[4] - columns[5] / 2

    # Judge each plateau against its own settled values
    low_down, low_up, least, greatest, lows, highs = 0.0, 0.0, [], [], [], []
    for index, (start, stop) in enumerate(PLATEAUS):
        before = time <= stop * US
        finals = [measure.window_mean(time[before], output[before], (stop - SETTLED_US) * US)
                  for output in outputs]

        # Count the time bg is low while every output is within 10% of its value
        if index:
            low = measure.time_low_while_valid(time, outputs, finals, margin, 0.0, BAND,
                                               start * US, stop * US)
            if index in DOWN:
                low_down += low
            else:
                low_up += low

        # Take the extreme outputs and the extreme outputs while bg is high
        inside = (time >= start * US) & (time <= stop * US)
        shares = [output[inside] / final for output, final in zip(outputs, finals)]
        least.append(min(float(share.min()) for share in shares))
        greatest.append(max(float(share.max()) for share in shares))
        low_share, high_share = measure.shares_while_high(time, outputs, finals, margin, 0.0,
                                                          start * US, stop * US)
        if low_share is not None:
            lows.append(low_share)
            highs.append(high_share)
    if not lows:
        raise measure.MeasureError("bg is never high through the steps")

    peak, probe = swing.worst(folder / "step_swing.txt", SWING_FROM_US * US)
    print(f"step: largest swing {peak:.3f} V at {probe}", file=sys.stderr)
    return [("bg_low_us", low_down / US), ("bg_low_up_us", low_up / US),
            ("step_least", min(least[1:])), ("step_greatest", max(greatest[1:])),
            ("bg_level", min(lows)), ("bg_over", max(highs)), ("swing_v", peak)]


if __name__ == "__main__":
    post.main("step", figures)
