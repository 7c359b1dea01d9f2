import argparse
import csv
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from . import fit, measure  # noqa: E402

SIZE = (6.0, 4.0)
DPI = 100
TRACE_HEADER = ["time_us", "bank", "vctrl_v", "lock"]


def _save(figure, output):
    figure.tight_layout()
    figure.savefig(output, dpi=DPI, metadata={"Software": None})
    plt.close(figure)


def tuning_plot(tuning_csv, output, title):
    curves = fit.load_tuning(tuning_csv)
    points = fit.read_tuning(tuning_csv)
    figure, axis = plt.subplots(figsize=SIZE)
    vctrl = np.linspace(*fit.WINDOW, 100)
    for band in sorted(curves):
        line, = axis.plot(vctrl, curves[band](vctrl) / 1e9, linewidth=1.0, label=f"band {band}")
        levels, frequencies = points[band]
        inside = (levels >= fit.WINDOW[0] - 1e-9) & (levels <= fit.WINDOW[1] + 1e-9)
        axis.plot(levels[inside], frequencies[inside] / 1e9, ".", color=line.get_color(), markersize=4)
    axis.axhspan(fit.OUTPUT_RANGE[0] / 1e9, fit.OUTPUT_RANGE[1] / 1e9, color="0.9", zorder=0)
    axis.set_xlabel("vctrl (V)")
    axis.set_ylabel("frequency (GHz)")
    axis.set_title(title, fontsize=9)
    axis.legend(fontsize=6, ncol=2)
    _save(figure, output)


def settle_plot(settle_txt, output, title, vdd):
    data = measure.load_wrdata(settle_txt)
    time, ref, fb = data[:, 0], data[:, 1], data[:, 2]
    ref_edges = measure.crossings(time, ref, vdd / 2, "rise")
    fb_edges = measure.crossings(time, fb, vdd / 2, "rise")
    count = min(ref_edges.size, fb_edges.size)
    errors = measure.phase_error(ref_edges[:count], fb_edges[:count])
    figure, axis = plt.subplots(figsize=SIZE)
    axis.plot(ref_edges[:count] * 1e6, errors * 1e12, ".-", markersize=2)
    axis.axhline(0, color="0.6", linewidth=0.8)
    axis.set_xlabel("time (us)")
    axis.set_ylabel("phase error at the detector (ps)")
    axis.set_title(title, fontsize=9)
    _save(figure, output)


def read_phase_noise(path):
    try:
        with open(path) as handle:
            names = handle.readline().strip().split(",")
        data = np.loadtxt(path, delimiter=",", skiprows=1, ndmin=2)
    except (OSError, ValueError) as error:
        raise measure.MeasureError(f"{path}: {error}") from error
    if names[0] != "offset_hz" or data.shape[1] != len(names) or data.shape[0] < 2:
        raise measure.MeasureError(f"{path}: expected offset_hz and one column a source")
    if not all(name.endswith("_dbc_hz") for name in names[1:]):
        raise measure.MeasureError(f"{path}: a source column is not in dBc/Hz")
    if not np.all(np.isfinite(data)):
        raise measure.MeasureError(f"{path}: values that are not finite")
    return data[:, 0], {name.removesuffix("_dbc_hz"): data[:, k] for k, name in enumerate(names) if k}


def phase_noise_plot(phase_noise_csv, output, title):
    offsets, sources = read_phase_noise(phase_noise_csv)
    figure, axis = plt.subplots(figsize=SIZE)
    for name, level in sources.items():
        style = {"color": "black", "linewidth": 1.6} if name == "sum" else {"linewidth": 1.0}
        axis.semilogx(offsets, level, label=name, **style)
    axis.set_xlabel("offset from the carrier (Hz)")
    axis.set_ylabel("phase noise (dBc/Hz)")
    axis.set_title(title, fontsize=9)
    axis.grid(True, which="major", color="0.85", linewidth=0.6)
    axis.legend(fontsize=7)
    _save(figure, output)


def ten_cycle_errors(loop_main, vdd, fref):
    # the ten-cycle deck writes ref, fb, vop, von, vctrl, i(vdd), i(vcc), clock, up and dn
    data = measure.load_wrdata(loop_main)
    if data.shape[1] < 11:
        raise measure.MeasureError(f"{loop_main}: fewer waveforms than the ten-cycle deck writes")
    time, ref, fb, vctrl, clock = data[:, 0], data[:, 1], data[:, 2], data[:, 5], data[:, 8]
    half = vdd / 2
    placed = measure.crossings(time, clock, half, "rise")
    _, ref_edges, fb_edges = measure.split_at_release(
        placed, measure.crossings(time, ref, half, "rise"), measure.crossings(time, fb, half, "rise"), 1 / fref)
    count = placed.size
    if count < 2 or ref_edges.size < count or fb_edges.size < count:
        raise measure.MeasureError(f"{loop_main}: {count} placed reference edges, {ref_edges.size} reference and "
                                   f"{fb_edges.size} fb edges after the release")
    errors = measure.phase_error(ref_edges[:count], fb_edges[:count])
    window = (time >= ref_edges[0]) & (time <= ref_edges[count - 1])
    start = float(np.interp(ref_edges[0], time, vctrl))
    return errors, time[window] - ref_edges[0], vctrl[window] - start


def ten_cycles_plot(runs, output, title, fref):
    # runs: corner name to (loop_main.txt, vdd)
    figure, (upper, lower) = plt.subplots(2, 1, figsize=SIZE)
    for corner, (loop_main, vdd) in runs.items():
        errors, time, vctrl = ten_cycle_errors(loop_main, vdd, fref)
        upper.plot(np.arange(errors.size), errors * 1e12, ".-", markersize=4, label=corner)
        lower.plot(time * 1e9, vctrl * 1e3, linewidth=1.0, label=corner)
    upper.axhline(0, color="0.6", linewidth=0.8)
    upper.set_xlabel("reference cycle after the release")
    upper.set_ylabel("phase error (ps)")
    upper.legend(fontsize=7)
    upper.set_title(title, fontsize=9)
    lower.set_xlabel("time from the first reference edge (ns)")
    lower.set_ylabel("vctrl change (mV)")
    _save(figure, output)


def read_cold_lock_trace(path):
    try:
        text = Path(path).read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise measure.MeasureError(f"{path}: {error}") from error
    rows = [row for row in csv.reader(text.splitlines()) if row]
    if not rows or [field.strip() for field in rows[0]] != TRACE_HEADER:
        raise measure.MeasureError(f"{path}: the header is not {','.join(TRACE_HEADER)}")
    if len(rows) < 3:
        raise measure.MeasureError(f"{path}: fewer than two samples")
    try:
        data = np.array([[float(field) for field in row] for row in rows[1:]])
    except ValueError as error:
        raise measure.MeasureError(f"{path}: {error}") from error
    if data.shape[1] != len(TRACE_HEADER) or not np.all(np.isfinite(data)):
        raise measure.MeasureError(f"{path}: rows that are not four finite numbers")
    time, bank, vctrl, lock = data.T
    if np.any(np.diff(time) < 0):
        raise measure.MeasureError(f"{path}: time goes back")
    if np.any(bank != np.round(bank)) or np.any((bank < 0) | (bank > 7)):
        raise measure.MeasureError(f"{path}: a bank code outside 0 to 7")
    if not np.all(np.isin(lock, (0, 1))):
        raise measure.MeasureError(f"{path}: lock is not 0 or 1")
    return time, bank.astype(int), vctrl, lock.astype(int)


def cold_lock_plot(trace_csv, output, title):
    time, bank, vctrl, lock = read_cold_lock_trace(trace_csv)
    figure, axis = plt.subplots(figsize=SIZE)
    axis.plot(time, vctrl, color="tab:blue", linewidth=1.0)
    axis.set_xlabel("time from reset release (us)")
    axis.set_ylabel("vctrl (V)", color="tab:blue")
    codes = axis.twinx()
    codes.step(time, bank, where="post", color="tab:orange", linewidth=1.0)
    codes.set_ylabel("band code", color="tab:orange")
    codes.set_ylim(-0.5, 7.5)
    if np.any(lock):
        first = float(time[np.argmax(lock == 1)])
        axis.axvspan(first, float(time[-1]), color="0.9", zorder=0)
        axis.annotate(f"lock at {first:.2f} us", (first, axis.get_ylim()[1]), fontsize=7, va="top", ha="right")
    axis.set_title(title, fontsize=9)
    _save(figure, output)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m opal.plots")
    parser.add_argument("kind", choices=("tuning", "settle", "phase_noise", "cold_lock"))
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
        elif arguments.kind == "cold_lock":
            cold_lock_plot(arguments.source, arguments.output, arguments.title)
        else:
            settle_plot(arguments.source, arguments.output, arguments.title, arguments.vdd)
    except (fit.FitError, measure.MeasureError) as error:
        print(f"plots: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
