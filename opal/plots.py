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


def read_phase_noise(path):
    try:
        with open(path) as handle:
            names = handle.readline().strip().split(",")
        data = np.loadtxt(path, delimiter=",", skiprows=1, ndmin=2)
    except (OSError, ValueError) as error:
        raise measure.MeasureError(f"{path}: {error}") from error
    if names[0] != "offset_hz" or data.shape[1] != len(names) or data.shape[0] < 2:
        raise measure.MeasureError(f"{path}: expected offset_hz and one column a source")
    if not np.all(np.isfinite(data)):
        raise measure.MeasureError(f"{path}: values that are not finite")
    return data[:, 0], {name.removesuffix("_dbc_hz"): data[:, k] for k, name in enumerate(names) if k}


def phase_noise_plot(phase_noise_csv, output, title):
    offsets, sources = read_phase_noise(phase_noise_csv)
    figure, axis = plt.subplots(figsize=(5.5, 3.6), dpi=100)
    for name, level in sources.items():
        style = {"color": "black", "linewidth": 1.6} if name == "sum" else {"linewidth": 1.0}
        axis.semilogx(offsets, level, label=name, **style)
    axis.set_xlabel("offset from the carrier (Hz)")
    axis.set_ylabel("phase noise (dBc/Hz)")
    axis.set_title(title, fontsize=9)
    axis.grid(True, which="major", color="0.85", linewidth=0.6)
    axis.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(output)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m opal.plots")
    parser.add_argument("kind", choices=("tuning", "settle", "phase_noise"))
    parser.add_argument("source", type=Path)
    parser.add_argument("output", type=Path)
    parser.add_argument("--title", default="")
    parser.add_argument("--vdd", type=float, default=1.2)
    arguments = parser.parse_args(argv)
    try:
        if arguments.kind == "tuning":
            tuning_plot(arguments.source, arguments.output, arguments.title)
        elif arguments.kind == "phase_noise":
            phase_noise_plot(arguments.source, arguments.output, arguments.title)
        else:
            settle_plot(arguments.source, arguments.output, arguments.title, arguments.vdd)
    except (fit.FitError, measure.MeasureError) as error:
        print(f"plots: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
