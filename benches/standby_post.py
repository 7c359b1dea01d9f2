import os
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from opal.measure import MeasureError, crossings, held_peak  # noqa: E402
from opal.netlist import NetlistError, lv_devices  # noqa: E402

RAW = "standby.raw"
HOLD_S = 20e-12
TOP_NODES = ("ref outp outn fb near vlo vhi b0 b1 b2 vco_en div_en cp_en vwin_en prech vsel0 vsel1 restart "
             "vdd vcc vss").split()
SAVES = ROOT / "benches" / "standby_saves.sp"

# each phase starts at the first edge of its logic outputs
ENABLES = ("vco_en", "div_en", "cp_en", "vwin_en", "restart")
PHASES = (
    ("precharge", ("prech",), "rise"),
    ("oscillator_start", ("vco_en",), "rise"),
    ("restart", ("restart",), "rise"),
    ("release", ("prech",), "fall"),
    ("entry", ENABLES, "fall"),
)


def read_raw(path):
    try:
        blob = Path(path).read_bytes()
    except OSError as error:
        raise MeasureError(f"{path}: {error}") from error
    marker = blob.find(b"Binary:\n")
    if marker < 0:
        raise MeasureError(f"{path}: not a binary raw file")
    lines = blob[:marker].decode(errors="replace").splitlines()
    fields = {}
    for line in lines:
        key, _, value = line.partition(":")
        fields[key.strip()] = value.strip()
    if fields.get("Flags") != "real":
        raise MeasureError(f"{path}: expected real data, found {fields.get('Flags')}")
    try:
        count = int(fields["No. Variables"])
        points = int(fields["No. Points"])
        start = lines.index("Variables:") + 1
        names = [lines[start + k].split()[1].lower() for k in range(count)]
    except (KeyError, ValueError, IndexError) as error:
        raise MeasureError(f"{path}: garbled header ({error})") from error
    body = blob[marker + len(b"Binary:\n"):]
    if len(body) < 8 * count * points or points < 2:
        raise MeasureError(f"{path}: {len(body)} bytes for {points} points of {count} variables")
    data = np.frombuffer(body[:8 * count * points], dtype="<f8").reshape(points, count)
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: values that are not finite")
    if names[0] != "time" or np.any(np.diff(data[:, 0]) <= 0):
        raise MeasureError(f"{path}: no rising time scale")
    columns = {}
    for name, column in zip(names, data.T):
        if name.startswith("v(") and name.endswith(")"):
            name = name[2:-1]
        columns[name] = column
    return columns


def netlist_devices(cells_text):
    text = cells_text + "\n" + (ROOT / "spice" / "opal_top.sp").read_text()
    return lv_devices(text, "opal_top", "xtop", TOP_NODES)


def terminal_nodes(devices):
    return sorted({node for _, _, terminals in devices for node in terminals if node != "0"})


def held_start(time, difference, hold=HOLD_S):
    # same grid as held_peak, so the window found is the one that sets the figure
    step = hold / 20.0
    grid = np.arange(time[0], time[-1] + step / 2, step)
    if grid.size < 21:
        raise MeasureError("record shorter than the hold time")
    magnitude = np.abs(np.interp(grid, time, difference))
    lows = np.lib.stride_tricks.sliding_window_view(magnitude, 21).min(axis=1)
    return float(grid[int(np.argmax(lows))])


def worst_stress(devices, columns, time, hold=HOLD_S):
    missing = [node for node in terminal_nodes(devices) if node not in columns]
    if missing:
        raise MeasureError(f"no waveform for {', '.join(missing[:5])}: renew {SAVES.name} with --saves")
    worst, where, difference_at_worst = 0.0, "", None
    for name, _, terminals in devices:
        waves = [np.zeros_like(time) if node == "0" else columns[node] for node in terminals]
        for i in range(len(waves)):
            for j in range(i + 1, len(waves)):
                difference = waves[i] - waves[j]
                # the held peak never exceeds the instantaneous one
                if np.max(np.abs(difference)) <= worst:
                    continue
                peak = held_peak(time, difference, hold)
                if peak > worst:
                    worst, where, difference_at_worst = peak, f"{name} {terminals[i]}-{terminals[j]}", difference
    start = time[0] if difference_at_worst is None else held_start(time, difference_at_worst, hold)
    return worst, where, start


def phase_starts(columns, vdd):
    time = columns["time"]
    starts = [("standby", time[0])]
    for phase, signals, edge in PHASES:
        firsts = []
        for signal in signals:
            if signal not in columns:
                raise MeasureError(f"no waveform for {signal}")
            edges = crossings(time, columns[signal], vdd / 2, edge)
            edges = edges[edges > starts[-1][1]]
            if edges.size == 0:
                raise MeasureError(f"no {edge} of {signal} after {starts[-1][1] * 1e9:.1f} ns for the {phase} phase")
            firsts.append(edges[0])
        starts.append((phase, min(firsts)))
    return starts


def save_lines(devices, width=110):
    lines = []
    for node in terminal_nodes(devices):
        word = f" v({node})"
        if not lines or len(lines[-1]) + len(word) > width:
            lines.append("+" if lines else ".save")
        lines[-1] += word
    return "\n".join(lines) + "\n"


def main():
    os.chdir(sys.argv[1] if len(sys.argv) > 1 else os.environ.get("SIGNOFF_DIR", "."))
    devices = netlist_devices(Path("cells.spice").read_text())
    columns = read_raw(RAW)
    time = columns["time"]
    vdd = float(np.median(columns["vdd"]))

    starts = phase_starts(columns, vdd)
    bounds = [start for _, start in starts[1:]] + [time[-1]]
    results = []
    for (phase, start), stop in zip(starts, bounds):
        inside = (time >= start) & (time <= stop)
        window = {node: wave[inside] for node, wave in columns.items()}
        worst, where, held_from = worst_stress(devices, window, time[inside])
        results.append((worst, phase, where, held_from))
        print(f"lv_stress_{phase}_v = {worst:.4f}")
        print(f"steps_{phase} = {int(np.count_nonzero(inside))}")
        print(f"lv stress in the {phase} phase {worst:.4f} V at {where}, held from {held_from * 1e9:.3f} ns")
    worst, phase, where, held_from = max(results)
    print(f"lv_stress_v = {worst:.4f}")
    print(f"lv stress {worst:.4f} V at {where} in the {phase} phase, held from {held_from * 1e9:.3f} ns")

    restart = dict(starts)["restart"]
    fb_edges = crossings(time, columns["fb"], vdd / 2, "rise")
    fb_edges = fb_edges[fb_edges > restart]
    if fb_edges.size == 0:
        raise MeasureError("no fb edge after the restart")
    print(f"fb_after_restart_ns = {(fb_edges[0] - restart) * 1e9:.3f}")
    start = dict(starts)["oscillator_start"]
    print(f"vctrl_precharge_v = {np.interp(start, time, columns['xtop.vctrl']):.4f}")


def schematic_cells():
    paths = sorted(path for path in (ROOT / "spice").glob("*.sp") if path.stem not in ("opal_top", "coil"))
    return "\n".join(path.read_text() for path in paths)


if __name__ == "__main__":
    try:
        if sys.argv[1:] == ["--saves"]:
            sys.stdout.write(save_lines(netlist_devices(schematic_cells())))
        else:
            main()
    except (MeasureError, NetlistError, OSError, KeyError, ValueError) as error:
        print(f"standby_post: {error}", file=sys.stderr)
        sys.exit(1)
