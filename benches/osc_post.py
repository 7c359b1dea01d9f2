import csv
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from opal.measure import MeasureError, frequency, load_wrdata  # noqa: E402

BANDS = range(8)
VCTRL_LOW = 0.30
VCTRL_HIGH = 0.84
END_LEVELS = ("0.30", "0.84")
# each band end is read over the last 2 ns of a 10 ns hold, once the start-up drift has died away
END_READ_S = (8e-9, 10e-9)
# band 0's staircase: settled at its first level for 10 ns, then 20 mV steps held 4 ns, each read over its last 2 ns
STAIR_LEVELS = np.round(0.22 + 0.02 * np.arange(32), 3)
STAIR_SETTLE_S = 10e-9
STAIR_STEP_S = 4e-9
STAIR_READ_S = 2e-9
STAIR_TOLERANCE_V = 0.005
# the .ic kick is no state the circuit meets, so stress is read once it has died away
STRESS_SETTLE_S = 2e-9
# the kick's decay still lifts vce for several ns, and the band runs' hbts are read from 3 ns on
BAND_SETTLE_S = 3e-9
RANGE_LOW_HZ = 9.75e9
RANGE_HIGH_HZ = 10.25e9

# column order of the stress files, after the time column
STRESS_NODES = (
    "vctrl vt vf nd fd cg kd u0a u0b u1a u1b u2a u2b u3a u3b"
    " d0a d0b d1a d1b d2a d2b x0a x0b g0 x1a x1b g1 x2a x2b g2 n0 n1 n2 bi0 bi1 bi2 off0 off1 off2 vbank vbg "
    "eg vdd ts s4 s9 s10 s11 m11 s12 m12 s7 s8 la"
).split()

# terminals of every sg13_lv device in the oscillator; 0 is vss
LV_DEVICES = (
    [("vf", f"u{k}{side}", "0") for k in range(4) for side in "ab"]
    + [("vt", f"d{k}{side}", "0") for k in range(3) for side in "ab"]
    + [("fd", "vt", "vf", "0"), ("vf", "nd", "0"), ("nd", "0")]
    + [("0", "cg", "vt"), ("cg", "vdd"), ("kd", "0")]
    + [(f"x{k}a", f"g{k}", f"x{k}b", "0") for k in range(3)]
    + [(f"n{k}", f"bi{k}", "0", "vbg") for k in range(3)]
    + [(f"g{k}", f"n{k}", "0", "vbg") for k in range(3)]
    + [(f"off{k}", f"bi{k}", "0") for k in range(3)]
    + [(f"off{k}", f"bi{k}", "vbank") for k in range(3)]
    + [("ts", "eg", "0"), ("s9", "eg", "0"), ("s7", "eg", "0"), ("s8", "eg", "0")]
    + [("s4", "vdd", "0"), ("s10", "vdd", "0")]
    + [("s11", "eg", "m11"), ("m11", "bi1", "0"), ("s12", "eg", "m12"), ("m12", "bi2", "0")]
)

STRESS_CASES = [f"stress_v{v}_c{c}.txt" for v in (0, 1) for c in (0, 7)]

# column order of the hbt files, and each oscillator hbt's collector and emitter
HBT_NODES = "la lb e ivco e4 pm e9 dm e10 te e11 e12 vcc outp outn c7 c8 e7 e8".split()
HBTS = {
    "xq1": ("la", "e"), "xq2": ("lb", "e"), "xq3": ("e", "te"), "xq4": ("ivco", "e4"),
    "xq5": ("vcc", "outp"), "xq6": ("vcc", "outn"), "xq7": ("c7", "e7"), "xq8": ("c8", "e8"),
    "xq9": ("pm", "e9"), "xq10": ("dm", "e10"), "xq11": ("e", "e11"), "xq12": ("e", "e12"),
}
HBT_CASES = ([(f"hbt_end{band}_{level}.txt", BAND_SETTLE_S) for band in BANDS for level in END_LEVELS]
             + [("hbt_stair.txt", BAND_SETTLE_S)]
             + [(f"hbt_v{v}_c{c}.txt", STRESS_SETTLE_S) for v in (0, 1) for c in (0, 7)])


def band_end(path):
    data = load_wrdata(path)
    if data.shape[1] < 4:
        raise MeasureError(f"{path}: expected vdiff, la and vout")
    time = data[:, 0]
    if time[-1] < END_READ_S[1] * (1 - 1e-6):
        raise MeasureError(f"{path}: ends at {time[-1] * 1e9:.2f} ns, before its reading")
    freq = frequency(time, data[:, 1], 0.0, *END_READ_S)
    late = time > BAND_SETTLE_S
    tank = (data[late, 2].max() - data[late, 2].min()) / 2
    output = (data[late, 3].max() - data[late, 3].min()) / 4
    return freq, tank, output


def staircase(path):
    data = load_wrdata(path)
    if data.shape[1] < 3:
        raise MeasureError(f"{path}: expected vdiff and vctrl")
    time, vdiff, vctrl = data[:, 0], data[:, 1], data[:, 2]
    ends = STAIR_SETTLE_S + STAIR_STEP_S * np.arange(STAIR_LEVELS.size)
    freqs = []
    for level, end in zip(STAIR_LEVELS, ends):
        window = (time >= end - STAIR_READ_S) & (time <= end)
        if not window.any() or time[-1] < end * (1 - 1e-6):
            raise MeasureError(f"{path}: no reading at {level:.2f} V")
        held = float(np.mean(vctrl[window]))
        if abs(held - level) > STAIR_TOLERANCE_V:
            raise MeasureError(f"{path}: vctrl at {held:.3f} V where the staircase holds {level:.2f} V")
        freqs.append(frequency(time, vdiff, 0.0, end - STAIR_READ_S, end))
    return STAIR_LEVELS, np.array(freqs)


def stair_gains(levels, freqs):
    # steps inside the window only; the staircase's steady lag drops out of each difference
    inside = (levels[:-1] >= VCTRL_LOW - 1e-9) & (levels[1:] <= VCTRL_HIGH + 1e-9)
    if not inside.any():
        raise MeasureError("no staircase step inside the window")
    centres = ((levels[:-1] + levels[1:]) / 2)[inside]
    gains = (np.diff(freqs) / np.diff(levels))[inside] / 1e6
    return centres, gains


def overlap_pct(ends):
    worst = np.inf
    for a, b in zip(ends[:-1], ends[1:]):
        low = max(min(a), min(b))
        high = min(max(a), max(b))
        step = abs(sum(a) / 2 - sum(b) / 2)
        if step <= 0:
            raise MeasureError("two bands share a centre frequency")
        worst = min(worst, 100 * (high - low) / step)
    return worst


def lv_stress(path):
    data = load_wrdata(path)
    if data.shape[1] != len(STRESS_NODES) + 1:
        raise MeasureError(f"{path}: expected {len(STRESS_NODES)} nodes, found {data.shape[1] - 1}")
    data = data[data[:, 0] >= STRESS_SETTLE_S]
    if data.shape[0] < 2:
        raise MeasureError(f"{path}: ends before {STRESS_SETTLE_S * 1e9:.0f} ns")
    nodes = {name: data[:, i + 1] for i, name in enumerate(STRESS_NODES)}
    nodes["0"] = np.zeros(data.shape[0])
    worst = 0.0
    for terminals in LV_DEVICES:
        for i, first in enumerate(terminals):
            for second in terminals[i + 1:]:
                worst = max(worst, float(np.max(np.abs(nodes[first] - nodes[second]))))
    return worst


def hbt_vce(path, settle):
    data = load_wrdata(path)
    if data.shape[1] != len(HBT_NODES) + 1:
        raise MeasureError(f"{path}: expected {len(HBT_NODES)} nodes, found {data.shape[1] - 1}")
    data = data[data[:, 0] >= settle]
    if data.shape[0] < 2:
        raise MeasureError(f"{path}: ends before {settle * 1e9:.0f} ns")
    nodes = {name: data[:, i + 1] for i, name in enumerate(HBT_NODES)}
    peaks = {name: float(np.max(nodes[c] - nodes[e])) for name, (c, e) in HBTS.items()}
    worst = max(peaks, key=peaks.get)
    return peaks[worst], worst


def main():
    # the run folder: an argument, else the sign-off tool's folder, else here
    os.chdir(sys.argv[1] if len(sys.argv) > 1 else os.environ.get("SIGNOFF_DIR", "."))
    ends, tanks, outputs = [], [], []
    for band in BANDS:
        readings = [band_end(f"end{band}_{level}.txt") for level in END_LEVELS]
        ends.append(tuple(freq for freq, _, _ in readings))
        tanks += [tank for _, tank, _ in readings]
        outputs += [output for _, _, output in readings]
    levels, freqs = staircase("stair.txt")
    centres, gains = stair_gains(levels, freqs)

    stress = max(lv_stress(name) for name in STRESS_CASES)
    vce = max(hbt_vce(name, settle)[0] for name, settle in HBT_CASES)
    f_min = min(min(pair) for pair in ends)
    f_max = max(max(pair) for pair in ends)
    means = [(high - low) / (VCTRL_HIGH - VCTRL_LOW) / 1e6 for low, high in ends]

    with open("osc_ends.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["band", "vctrl_v", "freq_hz"])
        for band, pair in zip(BANDS, ends):
            writer.writerows((band, level, f"{freq:.6e}") for level, freq in zip(END_LEVELS, pair))
    with open("osc_steps.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["vctrl_v", "freq_hz"])
        writer.writerows((f"{level:.3f}", f"{freq:.6e}") for level, freq in zip(levels, freqs))

    steepest = int(np.argmax(gains))
    print(f"f_min_ghz = {f_min / 1e9:.4f}")
    print(f"f_max_ghz = {f_max / 1e9:.4f}")
    print(f"overlap_pct = {overlap_pct(ends):.1f}")
    print(f"lv_stress_v = {stress:.4f}")
    print(f"hbt_vce_v = {vce:.3f}")
    print(f"margin_low_pct = {100 * (RANGE_LOW_HZ - f_min) / RANGE_LOW_HZ:.2f}")
    print(f"margin_high_pct = {100 * (f_max - RANGE_HIGH_HZ) / RANGE_HIGH_HZ:.2f}")
    print(f"kvco_max_mhz_per_v = {gains[steepest]:.0f}")
    print(f"kvco_max_vctrl_v = {centres[steepest]:.3f}")
    print(f"kvco_mean_mhz_per_v = {np.mean(means):.0f}")
    print(f"tank_swing_min_v = {min(tanks):.3f}")
    print(f"tank_swing_max_v = {max(tanks):.3f}")
    print(f"output_swing_min_v = {min(outputs):.3f}")


if __name__ == "__main__":
    try:
        main()
    except (MeasureError, OSError, ValueError) as error:
        print(f"osc_post: {error}", file=sys.stderr)
        sys.exit(1)
