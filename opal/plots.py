import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from . import fit, measure  # noqa: E402


def tuning_plot(tuning_csv, output, title):
    curves = fit.load_tuning(tuning_csv)
    figure, axis = plt.subplots(figsize=(5.5, 3.6), dpi=110)
    vctrl = np.linspace(*fit.WINDOW, 100)
    for band in sorted(curves):
        axis.plot(vctrl, curves[band](vctrl) / 1e9, label=f"band {band}")
    axis.axhspan(9.75, 10.25, color="0.9", zorder=0)
    axis.set_xlabel("vctrl (V)")
    axis.set_ylabel("frequency (GHz)")
    axis.set_title(title, fontsize=9)
    axis.legend(fontsize=6, ncol=2)
    figure.tight_layout()
    figure.savefig(output)


def settle_plot(settle_txt, output, title, vdd):
    data = measure.load_wrdata(settle_txt)
    time, ref, fb = data[:, 0], data[:, 1], data[:, 2]
    ref_edges = measure.crossings(time, ref, vdd / 2, "rise")
    fb_edges = measure.crossings(time, fb, vdd / 2, "rise")
    count = min(ref_edges.size, fb_edges.size)
    errors = measure.phase_error(ref_edges[:count], fb_edges[:count])
    figure, axis = plt.subplots(figsize=(5.5, 3.2), dpi=110)
    axis.plot(ref_edges[:count] * 1e6, errors * 1e12, ".-", markersize=2)
    axis.axhline(0, color="0.6", linewidth=0.8)
    axis.set_xlabel("time (us)")
    axis.set_ylabel("phase error at the detector (ps)")
    axis.set_title(title, fontsize=9)
    figure.tight_layout()
    figure.savefig(output)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m opal.plots")
    parser.add_argument("kind", choices=("tuning", "settle"))
    parser.add_argument("source", type=Path)
    parser.add_argument("output", type=Path)
    parser.add_argument("--title", default="")
    parser.add_argument("--vdd", type=float, default=1.2)
    arguments = parser.parse_args(argv)
    try:
        if arguments.kind == "tuning":
            tuning_plot(arguments.source, arguments.output, arguments.title)
        else:
            settle_plot(arguments.source, arguments.output, arguments.title, arguments.vdd)
    except (fit.FitError, measure.MeasureError) as error:
        print(f"plots: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
