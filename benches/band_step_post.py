import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from opal import measure, netlist  # noqa: E402

LV_KINDS = {"sg13_lv_nmos", "sg13_lv_pmos"}
DECK_CELL = "band_step_deck"
BITS = 3
SETTLE_BAND = 5e-3
STEP_GAP = 1e-9


def read_named(path):
    # wrdata with wr_vecnames and wr_singlescale: one line of names, then one column a vector
    try:
        with open(path) as handle:
            names = handle.readline().split()
            data = np.loadtxt(handle, ndmin=2)
    except (OSError, ValueError) as error:
        raise measure.MeasureError(f"{path}: {error}") from error
    if not names or names[0] != "time":
        raise measure.MeasureError(f"{path}: no line of vector names")
    if data.shape[0] < 2 or data.shape[1] != len(names):
        raise measure.MeasureError(f"{path}: {data.shape[1]} columns for {len(names)} names")
    if not np.all(np.isfinite(data)):
        raise measure.MeasureError(f"{path}: values that are not finite")
    columns = {}
    for index, name in enumerate(names):
        columns.setdefault(name.lower(), data[:, index])
    return columns.pop("time"), columns


def deck_devices(deck_text, cells_text):
    # the deck's own instances become one more subcircuit around the cells
    lines = [line for line in deck_text.splitlines() if line.strip().lower().startswith("x")]
    if not lines:
        raise netlist.NetlistError("the deck holds no instance")
    text = cells_text + f"\n.subckt {DECK_CELL}\n" + "\n".join(lines) + "\n.ends\n"
    return netlist.devices(netlist.parse_subcircuits(text), DECK_CELL, LV_KINDS)


def worst_stress(found, time, columns):
    if not found:
        raise measure.MeasureError("no sg13_lv device in the deck")
    missing = sorted({node for _, _, nodes in found for node in nodes if node != "0" and node not in columns})
    if missing:
        raise measure.MeasureError(f"no waveform for {missing[:5]}")
    worst, where = 0.0, ""
    for name, _, nodes in found:
        waves = [np.zeros_like(time) if node == "0" else columns[node] for node in nodes]
        for i in range(len(waves)):
            for j in range(i + 1, len(waves)):
                peak = measure.held_peak(time, waves[i] - waves[j], 0.0)
                if peak > worst:
                    worst, where = peak, f"{name} {nodes[i]}-{nodes[j]}"
    return worst, where


def code_steps(time, columns):
    # the pins of one code step cross half of vdd within a ns of each other
    missing = [name for name in ["vdd"] + [f"b{bit}" for bit in range(BITS)] if name not in columns]
    if missing:
        raise measure.MeasureError(f"no waveform for {missing}")
    half = float(np.median(columns["vdd"])) / 2
    edges = np.sort(np.concatenate([measure.crossings(time, columns[f"b{bit}"], half, "both") for bit in range(BITS)]))
    if edges.size == 0:
        raise measure.MeasureError("the band code never steps")
    steps = [edges[0]]
    for edge in edges[1:]:
        if edge - steps[-1] > STEP_GAP:
            steps.append(edge)
    return np.array(steps), half


def bank_settle(time, columns):
    # time from each code step until every drain of an off bit stays within 5 mV of vbank's level before the first step
    # a drain still outside at the next step counts the whole interval
    steps, half = code_steps(time, columns)
    drains = [f"xvco.x{bit}{side}" for bit in range(BITS) for side in "ab"]
    missing = [name for name in ["vbank"] + drains if name not in columns]
    if missing:
        raise measure.MeasureError(f"no waveform for {missing}")
    if steps[0] - STEP_GAP < time[0]:
        raise measure.MeasureError("the record starts at the first code step")
    level = float(np.interp(steps[0] - STEP_GAP, time, columns["vbank"]))

    worst, where, counted = -1.0, "", 0
    ends = list(steps[1:]) + [time[-1]]
    for start, end in zip(steps, ends):
        inside = (time > start) & (time < end)
        if np.count_nonzero(inside) < 2:
            raise measure.MeasureError(f"no samples after the step at {start * 1e9:.1f} ns")
        span = time[inside]
        for bit in range(BITS):
            if columns[f"b{bit}"][inside][-1] > half:
                continue
            for side in "ab":
                name = f"xvco.x{bit}{side}"
                outside = np.nonzero(np.abs(columns[name][inside] - level) > SETTLE_BAND)[0]
                counted += 1
                if outside.size == 0:
                    settle = 0.0
                elif outside[-1] == span.size - 1:
                    settle = end - start
                else:
                    settle = span[outside[-1] + 1] - start
                if settle > worst:
                    worst, where = settle, f"{name} after the step at {start * 1e9:.1f} ns"
    if counted == 0:
        raise measure.MeasureError("no bit is off after any code step")
    return worst, where


def main():
    folder = Path(sys.argv[1] if len(sys.argv) > 1 else os.environ.get("SIGNOFF_DIR", "."))
    found = deck_devices((folder / "run.sp").read_text(), (folder / "cells.spice").read_text())
    time, columns = read_named(folder / "band_step.txt")
    worst, where = worst_stress(found, time, columns)
    print(f"worst lv pair: {where}")
    print(f"lv_stress_v = {worst:.4f}")
    settle, drain = bank_settle(time, columns)
    print(f"slowest off drain: {drain}")
    print(f"bank_settle_ns = {settle * 1e9:.2f}")


if __name__ == "__main__":
    main()
