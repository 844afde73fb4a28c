#!/usr/bin/env python3
"""Rail step figures."""

from pathlib import Path
import sys

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from toprailbias import measure, post, steps, swing  # noqa: E402

US = 1e-6
BAND = 0.1
OUTSIDE_BAND = 0.2
SWING_FROM_US = 12.0


def figures(folder):
    time, outputs, margin = steps.record(folder / "step.txt")
    plateau_finals = steps.finals(time, outputs)

    # Judge each plateau against its own settled values
    low_down, low_up, least, greatest, lows, highs = 0.0, 0.0, [], [], [], []
    for index, ((start, stop), finals) in enumerate(zip(steps.PLATEAUS, plateau_finals)):

        # Count the time bg is low while every output is within 10% of its value
        if index:
            low = measure.time_low_while_valid(time, outputs, finals, margin, 0.0, BAND,
                                               start * US, stop * US)
            if index in steps.DOWN:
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

    # Take the deviation from each step on and the time bg is high outside the wider band
    deviation = steps.deviation(time, outputs, plateau_finals)
    outside = steps.high_outside(time, outputs, plateau_finals, margin, OUTSIDE_BAND)

    peak, probe = swing.worst(folder / "step_swing.txt", SWING_FROM_US * US)
    print(f"step: largest swing {peak:.3f} V at {probe}", file=sys.stderr)
    return [("bg_low_us", low_down / US), ("bg_low_up_us", low_up / US),
            ("step_least", min(least[1:])), ("step_greatest", max(greatest[1:])),
            ("bg_level", min(lows)), ("bg_over", max(highs)), ("swing_v", peak),
            ("deviation", deviation), ("bg_outside_us", outside / US)]


if __name__ == "__main__":
    post.main("step", figures)
