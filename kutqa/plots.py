import argparse
import sys
from pathlib import Path

import numpy as np

from kutqa import lane, measure


def eye_plot(folder, output, corner, vref):
    """The receiver pad of a lane run, folded over two unit intervals."""
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    stimulus = lane.Stimulus()
    times, waves, _ = lane.read_waveforms(Path(folder) / "lane.txt", lane.PROBES, list(lane.SOURCES))
    start, stop = lane.COMPARE_FROM, stimulus.stop - 1e-9
    width, height = measure.eye(times, waves["pad_rx_dq"], stimulus.unit_interval, vref, start, stop)
    crossing = measure.crossings(times, waves["pad_rx_dq"], vref)
    crossing = crossing[(crossing > start) & (crossing < stop)]
    phase = np.median(np.mod(crossing - start, stimulus.unit_interval))
    origin = start + phase - stimulus.unit_interval / 2

    figure, axes = pyplot.subplots(figsize=(6, 4), dpi=80)
    span = 2 * stimulus.unit_interval
    grid = np.arange(0, span, 2e-12)
    for first in np.arange(origin, stop - span, stimulus.unit_interval):
        axes.plot(grid * 1e12, np.interp(first + grid, times, waves["pad_rx_dq"]), color="tab:blue", linewidth=0.4,
                  alpha=0.5)
    axes.axhline(vref, color="grey", linewidth=0.6)
    axes.set_xlabel("time (ps)")
    axes.set_ylabel("receiver pad (V)")
    axes.set_title(f"eye at the receiver pad, lane bench at {corner}, transistors\n"
                   f"width {width:.2f} UI, height {height:.2f} V, {int((stop - start) / stimulus.unit_interval)} unit intervals",
                   fontsize=9)
    figure.tight_layout()
    figure.savefig(output)
    return width, height


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m kutqa.plots")
    parser.add_argument("folder", help="a lane run's folder, holding lane.txt")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--vref", type=float, default=0.9)
    parser.add_argument("--output", default="doc/plots/eye_rx_tt.png")
    arguments = parser.parse_args(argv)
    eye_plot(arguments.folder, arguments.output, arguments.corner, arguments.vref)
    return 0


if __name__ == "__main__":
    sys.exit(main())
