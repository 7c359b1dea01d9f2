import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from opal.measure import MeasureError, load_wrdata  # noqa: E402

RATIO = 32
MIN_FB_CYCLES = 3
# a level must be passed by this share of the swing either side before an edge counts
HYSTERESIS = 0.1
# an fb period farther than this from a whole number of oscillator periods cannot be counted
MAX_RESIDUAL = 0.4
# stages of the swept chain, with the column of their output and the stage that clocks them
SWEEP_STAGES = (
    ("first divide-by-2", 3, "input", 2),
    ("second divide-by-2", 5, "first divide-by-2", 2),
    ("converter", 7, "second divide-by-2", 1),
    ("tspc stage", 8, "converter", 2),
    ("second static stage", 9, "tspc stage", 2),
    ("third static stage", 10, "second static stage", 2),
)
DIFFERENTIAL = {"input", "first divide-by-2", "second divide-by-2"}
# the first periods of each stage are start-up and restart, not speed
SETTLE_PERIODS = 2


def rising_edges(time, value, level, band):
    # a rising edge is the last crossing of level before the signal clears level + band,
    # counted only once it has been below level - band since the edge before
    if band <= 0:
        raise MeasureError("the hysteresis band must be positive")
    edges = []
    armed = bool(value[0] < level - band)
    last_below = 0
    for i in range(1, value.size):
        if value[i - 1] < level:
            last_below = i - 1
        if not armed:
            armed = value[i] < level - band
        elif value[i] > level + band:
            k = last_below
            t0, t1, v0, v1 = time[k], time[k + 1], value[k], value[k + 1]
            edges.append(t0 + (level - v0) * (t1 - t0) / (v1 - v0))
            armed = False
    return np.array(edges)


def swing_edges(time, value):
    late = value[time >= time[0] + (time[-1] - time[0]) / 2]
    low, high = np.percentile(late, [1, 99])
    if high - low <= 0:
        raise MeasureError("a signal does not move")
    return rising_edges(time, value, (low + high) / 2, HYSTERESIS * (high - low) / 2)


def periods_per_cycle(input_edges, output_edges):
    # Input periods in each output period, read as a fractional index of the output edges among the
    # input edges. Counting the input edges between two output edges instead misreads a period by one
    # whenever the chain's latency lands within a few ps of an input edge and moves by that much
    # after the restart.
    if input_edges.size < 2 or output_edges[0] < input_edges[0] or output_edges[-1] > input_edges[-1]:
        raise MeasureError("the oscillator edges do not span the fb edges")
    index = np.interp(output_edges, input_edges, np.arange(input_edges.size))
    spans = np.diff(index)
    counts = np.round(spans).astype(int)
    residual = float(np.max(np.abs(spans - counts))) if spans.size else 0.0
    if residual > MAX_RESIDUAL:
        raise MeasureError(f"an fb period is {residual:.2f} oscillator periods off a whole number")
    return counts, residual


def worst_count(counts, ratio):
    if counts.size == 0:
        raise MeasureError("no output period to count")
    return int(counts[np.argmax(np.abs(counts - ratio))])


def band_run(path):
    data = load_wrdata(path)
    if data.shape[1] != 5:
        raise MeasureError(f"{path}: expected vop, von, fb and vdd")
    time, vop, von, fb, vdd = (data[:, k] for k in range(5))
    logic = float(np.mean(vdd))
    fb_edges = rising_edges(time, fb, logic / 2, HYSTERESIS * logic / 2)
    if fb_edges.size < MIN_FB_CYCLES + 1:
        raise MeasureError(f"{path}: {fb_edges.size} fb edges, {MIN_FB_CYCLES + 1} needed")
    osc_edges = swing_edges(time, vop - von)
    counts, residual = periods_per_cycle(osc_edges, fb_edges)
    inside = osc_edges[(osc_edges >= fb_edges[0]) & (osc_edges <= fb_edges[-1])]
    if inside.size < 2:
        raise MeasureError(f"{path}: no oscillator edges between the fb edges")
    frequency = (inside.size - 1) / (inside[-1] - inside[0])
    return counts, residual, frequency


def stage_failure(clock_edges, output_edges, ratio):
    # clock edges per output period, read as a fractional index so that a latency that grows
    # along the sweep cannot add or drop one; returns the time of the first wrong period
    if clock_edges.size < 2:
        raise MeasureError("a stage of the swept chain has no clock")
    inside = output_edges[(output_edges > clock_edges[0]) & (output_edges < clock_edges[-1])]
    if inside.size < SETTLE_PERIODS + 2:
        raise MeasureError("a stage of the swept chain gives too few edges")
    index = np.interp(inside, clock_edges, np.arange(clock_edges.size))
    counts = np.round(np.diff(index)).astype(int)
    wrong = np.nonzero(counts[SETTLE_PERIODS:] != ratio)[0]
    if wrong.size:
        return inside[SETTLE_PERIODS + wrong[0]]

    # a stage that stops while its clock runs on is as wrong as one that miscounts
    period = np.mean(np.diff(inside[-4:]))
    if inside[-1] < clock_edges[-1] - 3 * period:
        return inside[-1]
    return None


def sweep_limit(path):
    data = load_wrdata(path)
    if data.shape[1] != 12:
        raise MeasureError(f"{path}: expected the input, three differential and four single nodes and vdd")
    time = data[:, 0]
    logic = float(np.mean(data[:, 11]))
    edges = {"input": swing_edges(time, data[:, 1] - data[:, 2])}
    failures = []
    for name, column, clock, ratio in SWEEP_STAGES:
        if name in DIFFERENTIAL:
            edges[name] = swing_edges(time, data[:, column] - data[:, column + 1])
        else:
            edges[name] = rising_edges(time, data[:, column], logic / 2, HYSTERESIS * logic / 2)
        try:
            when = stage_failure(edges[clock], edges[name], ratio)
        except MeasureError:
            # a stage behind one that already failed may have too few edges to judge
            if not failures:
                raise
            continue
        if when is not None:
            failures.append((when, name))

    # instantaneous input frequency from the input's own periods
    source = edges["input"]
    if source.size < 3:
        raise MeasureError(f"{path}: the sweep input has too few edges")
    centres = (source[:-1] + source[1:]) / 2
    rate = 1 / np.diff(source)
    if failures:
        when, name = min(failures)
        return float(np.interp(when, centres, rate)), name
    return float(np.interp(edges[SWEEP_STAGES[-1][0]][-1], centres, rate)), None


def runs_made(path):
    words = Path(path).read_text().split()
    if words not in (["high"], ["high", "low", "sweep"]):
        raise MeasureError(f"{path}: unknown runs {' '.join(words) or '(none)'}")
    return words


def main():
    os.chdir(sys.argv[1] if len(sys.argv) > 1 else os.environ.get("SIGNOFF_DIR", "."))
    runs = runs_made("divider_runs.txt")
    high_counts, high_residual, high_frequency = band_run("divider_high.txt")
    if runs == ["high"]:
        print(f"periods_high = {worst_count(high_counts, RATIO)}")
        print(f"periods_residual = {high_residual:.3f}")
        print(f"fb_cycles_high = {high_counts.size}")
        print(f"f_osc_high_ghz = {high_frequency / 1e9:.4f}")
        return
    low_counts, low_residual, low_frequency = band_run("divider_low.txt")
    limit, stage = sweep_limit("divider_sweep.txt")

    print(f"periods_low = {worst_count(low_counts, RATIO)}")
    print(f"periods_high = {worst_count(high_counts, RATIO)}")
    deviation = max(np.max(np.abs(low_counts - RATIO)), np.max(np.abs(high_counts - RATIO)))
    print(f"periods_deviation = {int(deviation)}")
    # largest distance of an fb period from its whole count, in oscillator periods
    print(f"periods_residual = {max(low_residual, high_residual):.3f}")
    print(f"fb_cycles_low = {low_counts.size}")
    print(f"fb_cycles_high = {high_counts.size}")
    print(f"f_osc_low_ghz = {low_frequency / 1e9:.4f}")
    print(f"f_osc_high_ghz = {high_frequency / 1e9:.4f}")
    print(f"divider_limit_ghz = {limit / 1e9:.4f}")
    print(f"divider_margin_pct = {100 * (limit / high_frequency - 1):.2f}")
    if stage is None:
        print("every stage divides to the end of the sweep, so the margin is a lower bound")
    else:
        print(f"the {stage} fails first")


if __name__ == "__main__":
    try:
        main()
    except (MeasureError, OSError, ValueError) as error:
        print(f"divider_post: {error}", file=sys.stderr)
        sys.exit(1)
