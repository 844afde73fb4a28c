#!/usr/bin/env python3
"""Range changes: settling of the outputs and bias-good through them."""

from pathlib import Path
import sys

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from toprailbias import measure, post, swing  # noqa: E402

US = 1e-6

# Changes of benches/range_change.sp, each held for SEGMENT_US
CODES = (1, 0, 2, 0, 3, 1, 2, 3, 0, 1, 3, 2, 1)
FIRST_US = 20.0
SEGMENT_US = 6.0
STOP = FIRST_US + SEGMENT_US * (len(CODES) - 1)
SETTLE_BAND = 0.01
BAND = (0.8, 1.2)
SWING_FROM_US = 12.0


def figures(folder):
    time, columns = post.transient(folder / "range_change.txt", 6, STOP)
    outputs = [column * 1e6 for column in columns[:4]]
    margin = columns[4] - columns[5] / 2

    # Take each code's settled outputs at the end of its segment
    starts = [FIRST_US + SEGMENT_US * index for index in range(len(CODES) - 1)]
    ends = [FIRST_US] + [start + SEGMENT_US for start in starts]
    values = [post.settled(time, outputs, end) for end in ends]

    # Judge every change
    settle, high_outside = 0.0, 0.0
    for index, start in enumerate(starts):
        before, after = values[index], values[index + 1]
        stop = start + SEGMENT_US
        for output, final in zip(outputs, after):
            time_in = measure.settle_band(time, output, final, SETTLE_BAND, start * US, stop * US)
            settle = max(settle, SEGMENT_US if time_in is None else time_in / US)
        lows = [BAND[0] * min(first, second) for first, second in zip(before, after)]
        highs = [BAND[1] * max(first, second) for first, second in zip(before, after)]
        high_outside += measure.time_high_outside(time, outputs, lows, highs, margin, 0.0,
                                                  start * US, stop * US)
        print(f"range_change: {CODES[index]:02b} to {CODES[index + 1]:02b}, out0 "
              f"{before[0]:.3f} to {after[0]:.3f} uA", file=sys.stderr)

    peak, probe = swing.worst(folder / "range_change_swing.txt", SWING_FROM_US * US)
    print(f"range_change: largest swing {peak:.3f} V at {probe}", file=sys.stderr)
    return [("settle_us", settle), ("edge_bg_us", high_outside / US), ("swing_v", peak)]


if __name__ == "__main__":
    post.main("range_change", figures)
