#!/usr/bin/env python3
"""Bias-good through range changes: its rises and the outputs while it is high."""

from pathlib import Path
import sys

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from toprailbias import measure, post  # noqa: E402

US = 1e-6

# Changes of benches/range_bg.sp: start of each in us, the code before and after, and whether both
# pins ramp together over 10 us
CODES = (1, 0, 2, 0, 3, 1, 2, 3, 0, 1, 3, 2, 1)
FAST = tuple((24.0 + 8.0 * index, CODES[index], CODES[index + 1], False)
             for index in range(len(CODES) - 1))
RAMPS = ((120.0, 1, 2, True), (138.0, 2, 1, True))
CHANGES = FAST + RAMPS
STOP = 156.0


def figures(folder):
    time, columns = post.transient(folder / "range_bg.txt", 6, STOP)
    outputs = [column * 1e6 for column in columns[:4]]
    margin = columns[4] - columns[5] / 2

    # Take each code's settled outputs at the end of its segment
    starts = [start for start, *_ in CHANGES]
    stops = starts[1:] + [STOP]
    values = [post.settled(time, outputs, stop) for stop in [starts[0]] + stops]

    # Judge each change from its first edge to the next change
    result = {False: ([], []), True: ([], [])}
    for index, ((start, before_code, after_code, ramp), stop) in enumerate(zip(CHANGES, stops)):
        lesser = [min(first, second) for first, second in zip(values[index], values[index + 1])]
        least, _ = measure.shares_while_high(time, outputs, lesser, margin, 0.0, start * US,
                                             stop * US)
        rises = measure.rise_times(time, margin, 0.0, start * US, stop * US)
        levels, counts = result[ramp]
        levels.append(1.0 if least is None else least)
        counts.append(len(rises))
        shown = "never high" if least is None else f"least share while high {least:.3f}"
        after = ", ".join(f"{rise / US - start:.2f}" for rise in rises)
        risen = f"bg rises at {after} us" if rises else "bg does not rise"
        print(f"range_bg: {before_code:02b} to {after_code:02b}{' on ramps' if ramp else ''}, "
              f"{risen}, {shown}", file=sys.stderr)

    # Print the rises of every change, so that each is judged
    fast_levels, fast_counts = result[False]
    ramp_levels, ramp_counts = result[True]
    return ([("bg_level", min(fast_levels)), ("ramp_bg_level", min(ramp_levels))]
            + [("rises", count) for count in fast_counts]
            + [("ramp_rises", count) for count in ramp_counts])


if __name__ == "__main__":
    post.main("range_bg", figures)
