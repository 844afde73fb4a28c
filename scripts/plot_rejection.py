#!/usr/bin/env python3
"""Rail rejection plot."""

from pathlib import Path
import sys

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(Path(__file__).resolve().parent))
from matplotlib.lines import Line2D  # noqa: E402
from toprailbias import measure, ngspice  # noqa: E402
import crossings  # noqa: E402
import plots  # noqa: E402

SIZE = plots.SIZE
STYLES = {2.7: (0, (1, 1.5)), 3.6: (0, (4, 2)), 5.5: "-"}
COLORS = ("tab:blue", "tab:green", "tab:red", "tab:olive", "tab:cyan", "tab:purple", "tab:orange")


def case_label(combination, temp):
    return f"{crossings.label(combination)}, {crossings.temp_label(temp)}"


def draw(curves):
    cases = list(dict.fromkeys((combination, temp) for combination, temp, _ in curves))
    if len(cases) > len(COLORS):
        raise measure.MeasureError(f"{len(cases)} cases but {len(COLORS)} colours")
    colors = dict(zip(cases, COLORS))
    rails = sorted({vdd for _, _, vdd in curves})
    unknown = [vdd for vdd in rails if vdd not in STYLES]
    if unknown:
        raise measure.MeasureError(f"no line style for the rail of {unknown[0]:g} V")

    # Draw one curve a case and rail, coloured by case and dashed by rail
    fig, axis = plots.plt.subplots(figsize=SIZE, dpi=plots.DPI)
    for (combination, temp, vdd), (frequency, values) in curves.items():
        axis.loglog(frequency, values, color=colors[(combination, temp)], linestyle=STYLES[vdd],
                    linewidth=0.9)
    axis.grid(True, which="major", color="0.85", linewidth=0.6)
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("out0 per volt of rail (%/V)")
    axis.set_title("Rail rejection of out0 at the untrimmed code", fontsize=10)

    # Name the cases by colour and the rails by line style
    handles = [Line2D([], [], color=colors[case], label=case_label(*case)) for case in cases]
    handles += [Line2D([], [], color="0.3", linestyle=STYLES[vdd], label=f"{vdd:g} V")
                for vdd in rails]
    axis.legend(handles=handles, fontsize=7, ncol=2, loc="upper left")
    plots.finish(fig, "schematic, 1 V of AC on the rail, make crossings (rejection)",
                 "rail_rejection.png")


def main():
    plots.PLOT_DIR.mkdir(parents=True, exist_ok=True)
    curves = crossings.read_rejection(crossings.REJECTION_CSV)
    plots.progress(f"rail rejection plot from {crossings.REJECTION_CSV.relative_to(ROOT)}, "
                   f"{len(curves)} curves")
    draw(curves)


if __name__ == "__main__":
    try:
        main()
    except (ngspice.ReadError, measure.MeasureError, OSError) as error:
        sys.exit(f"plot_rejection: {error}")
