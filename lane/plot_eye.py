# ----------------------------------------------------------------------------
# plot_eye.py  Summing-node eye plot from a lane run
# ----------------------------------------------------------------------------

import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from lane import measure, rawfile  # noqa: E402
from lane.deck import UI  # noqa: E402
from lane.run import READ_INSTANT, SETTLE  # noqa: E402


def fold(t, values, instants, span=UI):
    """Traces of values around each instant, on a common time axis."""
    axis = np.linspace(-span, span, 201)
    traces = [np.interp(instant + axis, t, values) for instant in instants
              if instant - span >= t[0] and instant + span <= t[-1]]
    if not traces:
        raise measure.MeasureError("no sampling instant lies inside the run")
    return axis, np.array(traces)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Plot the even summing-node eye of a lane run.")
    parser.add_argument("raw", help="lane.raw of a lane run")
    parser.add_argument("output", help="PNG to write")
    parser.add_argument("--title", default="")
    args = parser.parse_args(argv)

    plot = rawfile.read(args.raw)[0]
    t = plot["time"]
    clock = plot["v(xslice.ckp)"] - plot["v(xslice.ckn)"]
    even = measure.read_instants(t, clock, measure.read_instant(READ_INSTANT), rising=True)
    even = even[even > SETTLE]
    summing = plot["v(xslice.se_p)"] - plot["v(xslice.se_n)"]
    axis, traces = fold(t, summing, even)

    figure, axes = plt.subplots(figsize=(5, 3.2), dpi=100)
    for trace in traces:
        axes.plot(axis * 1e12, trace * 1e3, color="tab:blue", alpha=0.25, linewidth=0.7)
    axes.axvline(0, color="black", linewidth=0.8)
    axes.set_xlabel("time from the even read instant (ps)")
    axes.set_ylabel("summing node, differential (mV)")
    axes.set_title(args.title, fontsize=9)
    axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(args.output)
    return 0


if __name__ == "__main__":
    sys.exit(main())
