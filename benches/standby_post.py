import os
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from opal.measure import MeasureError, crossings, held_peak  # noqa: E402
from opal.netlist import NetlistError, devices, lv_devices, parse_subcircuits  # noqa: E402

RAW = "standby.raw"
HOLD_S = 20e-12
TOP_NODES = ("ref outp outn fb near vlo vhi b0 b1 b2 vco_en div_en cp_en vwin_en prech vsel0 vsel1 restart "
             "vdd vcc vss").split()
SAVES = ROOT / "benches" / "standby_saves.sp"
# Magic writes the kit's HBT in lower case
HBT_MODELS = {"npn13G2", "npn13g2"}
# each standby figure is averaged over this many reference periods, one logic cycle
POWER_PERIODS = 4
SUPPLIES = ("vdd", "vcc")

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


def top_text(cells_text):
    return cells_text + "\n" + (ROOT / "spice" / "opal_top.sp").read_text()


def netlist_devices(cells_text):
    return lv_devices(top_text(cells_text), "opal_top", "xtop", TOP_NODES)


def hbt_devices(cells_text):
    # each npn13G2 of the top level as its name, collector and emitter (terminals c b e bn)
    subcircuits = parse_subcircuits(top_text(cells_text))
    if "opal_top" not in subcircuits:
        raise NetlistError("no subcircuit opal_top")
    ports = subcircuits["opal_top"]["ports"]
    if len(ports) != len(TOP_NODES):
        raise NetlistError(f"xtop: {len(TOP_NODES)} nodes for {len(ports)} ports of opal_top")
    found = devices(subcircuits, "opal_top", HBT_MODELS, "xtop.", dict(zip(ports, TOP_NODES)))
    if not found:
        raise NetlistError("no npn13G2 in opal_top")
    hbts = []
    for name, _, terminals in found:
        if len(terminals) != 4:
            raise NetlistError(f"{name}: {len(terminals)} terminals for the 4 of npn13G2")
        hbts.append((name, terminals[0], terminals[2]))
    return hbts


def terminal_nodes(devices):
    return sorted({node for _, _, terminals in devices for node in terminals if node != "0"})


def hbt_nodes(hbts):
    return sorted({node for _, collector, emitter in hbts for node in (collector, emitter) if node != "0"})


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


def node_wave(columns, node):
    if node == "0":
        return np.zeros_like(columns["time"])
    if node not in columns:
        raise MeasureError(f"no waveform for {node}: renew {SAVES.name} with --saves")
    return columns[node]


def worst_vce(hbts, columns, start, stop):
    # largest collector-emitter voltage of any HBT between start and stop, and the device
    time = columns["time"]
    inside = (time >= start) & (time <= stop)
    if np.count_nonzero(inside) < 2:
        raise MeasureError(f"fewer than two points from {start * 1e9:.1f} to {stop * 1e9:.1f} ns")
    if not hbts:
        raise MeasureError("no HBTs to read")
    worst, where = -np.inf, ""
    for name, collector, emitter in hbts:
        peak = float(np.max(node_wave(columns, collector)[inside] - node_wave(columns, emitter)[inside]))
        if peak > worst:
            worst, where = peak, name
    return worst, where


def reference_periods(time, reference, vdd, count, after, before):
    # the last count whole periods of the reference, from rising edge to rising edge, inside after..before
    edges = crossings(time, reference, vdd / 2, "rise")
    edges = edges[(edges >= after) & (edges <= before)]
    if edges.size < count + 1:
        raise MeasureError(f"{edges.size} reference edges from {after * 1e9:.1f} to {before * 1e9:.1f} ns, "
                           f"{count} periods need {count + 1}")
    return float(edges[-count - 1]), float(edges[-1])


def window_average(time, wave, start, stop):
    # exact integral between start and stop, the ends interpolated
    if not time[0] <= start < stop <= time[-1]:
        raise MeasureError(f"window {start * 1e9:.3f} to {stop * 1e9:.3f} ns outside the record")
    inside = (time > start) & (time < stop)
    grid = np.concatenate(([start], time[inside], [stop]))
    values = np.interp(grid, time, wave)
    return float(np.trapezoid(values, grid) / (stop - start))


def supply_power(columns, start, stop):
    # power delivered by each supply in mW; ngspice counts a source's delivered current negative
    powers = {}
    for supply in SUPPLIES:
        current = f"i({supply})"
        if current not in columns or supply not in columns:
            raise MeasureError(f"no current or voltage for supply {supply}")
        delivered = -columns[current] * columns[supply]
        powers[supply] = window_average(columns["time"], delivered, start, stop) * 1e3
    return powers


def save_lines(nodes, width=110):
    lines = []
    for node in nodes:
        word = f" v({node})"
        if not lines or len(lines[-1]) + len(word) > width:
            lines.append("+" if lines else ".save")
        lines[-1] += word
    return "\n".join(lines) + "\n"


def main():
    os.chdir(sys.argv[1] if len(sys.argv) > 1 else os.environ.get("SIGNOFF_DIR", "."))
    cells_text = Path("cells.spice").read_text()
    devices = netlist_devices(cells_text)
    hbts = hbt_devices(cells_text)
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

    # standby power before the wake and at the end of the run
    entry = dict(starts)["entry"]
    before_wake = reference_periods(time, columns["ref"], vdd, POWER_PERIODS, time[0], dict(starts)["precharge"])
    settled = reference_periods(time, columns["ref"], vdd, POWER_PERIODS, entry, time[-1])
    for suffix, (start, stop) in (("_before_wake", before_wake), ("", settled)):
        powers = supply_power(columns, start, stop)
        for supply in SUPPLIES:
            print(f"{supply}_power{suffix}_mw = {powers[supply]:.5f}")
        print(f"power{suffix}_mw = {sum(powers.values()):.5f}")
        print(f"standby power{suffix.replace('_', ' ')} averaged from {start * 1e9:.3f} to {stop * 1e9:.3f} ns")

    # hbt collector-emitter voltage
    for name, (start, stop) in (("entry", (entry, time[-1])), ("settled", settled), ("before_wake", before_wake)):
        vce, where = worst_vce(hbts, columns, start, stop)
        print(f"hbt_vce_{name}_v = {vce:.4f}")
        print(f"hbt vce {name.replace('_', ' ')} {vce:.4f} V at {where}, {start * 1e9:.3f} to {stop * 1e9:.3f} ns")


def saved_nodes(cells_text):
    return sorted(set(terminal_nodes(netlist_devices(cells_text))) | set(hbt_nodes(hbt_devices(cells_text))))


def schematic_cells():
    paths = sorted(path for path in (ROOT / "spice").glob("*.sp") if path.stem not in ("opal_top", "coil"))
    return "\n".join(path.read_text() for path in paths)


if __name__ == "__main__":
    try:
        if sys.argv[1:] == ["--saves"]:
            sys.stdout.write(save_lines(saved_nodes(schematic_cells())))
        else:
            main()
    except (MeasureError, NetlistError, OSError, KeyError, ValueError) as error:
        print(f"standby_post: {error}", file=sys.stderr)
        sys.exit(1)
