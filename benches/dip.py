#!/usr/bin/env python3
"""Rail dip figures."""

from pathlib import Path
import sys

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from toprailbias import measure, post, swing  # noqa: E402

US = 1e-6

# Events of benches/dip.sp: settled window before the first dip, then each dip's start, the
# rail's return and the end of its window
SETTLED = (35.0, 40.0)
DIPS = ((40.0, 50.2, 80.0), (80.0, 90.2, 120.0))
SWING_FROM_US = 12.0


def figures(folder):
    time, columns = post.transient(folder / "dip.txt", 6, DIPS[-1][-1])
    outputs = [column * 1e6 for column in columns[:4]]
    margin = columns[4] - columns[5] / 2

    # Take each output's value at 2.7 V before the first dip
    before = time <= SETTLED[1] * US
    finals = [measure.window_mean(time[before], output[before], SETTLED[0] * US)
              for output in outputs]

    # Judge bg through each dip and its recovery
    lows, back, dips = [], 0.0, []
    for start, back_at, stop in DIPS:
        low, _ = measure.shares_while_high(time, outputs, finals, margin, 0.0, start * US,
                                           stop * US)
        if low is None:
            raise measure.MeasureError(f"bg is never high from {start:g} to {stop:g} us")
        lows.append(low)
        settle = measure.settle_after(time, margin, 0.0, back_at * US, stop * US)
        back = max(back, stop - back_at if settle is None else settle / US)
        inside = (time >= start * US) & (time <= stop * US)
        dips.append(min(float(output[inside].min()) / final
                        for output, final in zip(outputs, finals)))

    # Take the greatest share while bg is high from its first assertion on
    first = measure.first_rise(time, margin, 0.0)
    _, greatest = measure.shares_while_high(time, outputs, finals, margin, 0.0, first)
    peak, probe = swing.worst(folder / "dip_swing.txt", SWING_FROM_US * US)
    print(f"dip: largest swing {peak:.3f} V at {probe}", file=sys.stderr)
    return [("dip_bg_level", min(lows)), ("dip_tbg_us", back), ("bg_over", greatest),
            ("dip16_least", dips[0]), ("dip12_least", dips[1]), ("swing_v", peak)]


if __name__ == "__main__":
    post.main("dip", figures)
