import csv
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from opal.fit import FitError, fit_band, gain_stats  # noqa: E402
from opal.measure import MeasureError, frequency, load_wrdata  # noqa: E402

BANDS = range(8)
VCTRL_LOW = 0.30
VCTRL_HIGH = 0.84
LEVELS = [round(VCTRL_LOW + 0.09 * k, 2) for k in range(7)]
# read after the start-up's first overshoot, 2 to 3 MHz above the settled frequency at tt
READ_START_S = 0.8e-9
READ_STOP_S = 1.4e-9
# only the band ends run on, and their swings are read once the start-up has died away
SWING_START_S = 3e-9
# the start-up kick is no state the circuit meets, so stress is read once it has died away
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
HBT_CASES = [(f"hbt_band{band}_{round(level * 1000)}.txt", BAND_SETTLE_S) for band in BANDS
             for level in (VCTRL_LOW, VCTRL_HIGH)] + [
    (f"hbt_v{v}_c{c}.txt", STRESS_SETTLE_S) for v in (0, 1) for c in (0, 7)
]


def held_frequency(path):
    data = load_wrdata(path)
    if data.shape[1] < 4:
        raise MeasureError(f"{path}: expected vdiff, la and vout")
    return frequency(data[:, 0], data[:, 1], 0.0, READ_START_S, READ_STOP_S)


def swings(path):
    data = load_wrdata(path)
    if data.shape[1] < 4:
        raise MeasureError(f"{path}: expected vdiff, la and vout")
    late = data[:, 0] >= SWING_START_S
    if np.count_nonzero(late) < 2:
        raise MeasureError(f"{path}: ends before {SWING_START_S * 1e9:.0f} ns")
    tank = np.ptp(data[late, 2]) / 2
    output = np.ptp(data[late, 3]) / 4
    return tank, output


def runs_made(path):
    words = Path(path).read_text().split()
    if words not in (["all"], ["ends"]):
        raise MeasureError(f"{path}: unknown runs {' '.join(words) or '(none)'}")
    return words[0]


def band_edges(band):
    return np.array([held_frequency(f"band{band}_{round(level * 1000)}.txt") for level in (VCTRL_LOW, VCTRL_HIGH)])


def print_range(curves):
    f_min = min(c.min() for c in curves)
    f_max = max(c.max() for c in curves)
    print(f"f_min_ghz = {f_min / 1e9:.4f}")
    print(f"f_max_ghz = {f_max / 1e9:.4f}")
    print(f"overlap_pct = {overlap_pct(curves):.1f}")
    print(f"margin_low_pct = {100 * (RANGE_LOW_HZ - f_min) / RANGE_LOW_HZ:.2f}")
    print(f"margin_high_pct = {100 * (f_max - RANGE_HIGH_HZ) / RANGE_HIGH_HZ:.2f}")


def tuning_curve(band):
    levels = np.array(LEVELS)
    freqs = np.array([held_frequency(f"band{band}_{round(level * 1000)}.txt") for level in levels])
    ends = [swings(f"band{band}_{round(level * 1000)}.txt") for level in (VCTRL_LOW, VCTRL_HIGH)]
    return levels, freqs, [tank for tank, _ in ends], [output for _, output in ends]


def overlap_pct(curves):
    worst = np.inf
    for a, b in zip(curves[:-1], curves[1:]):
        low = max(a.min(), b.min())
        high = min(a.max(), b.max())
        step = abs((a.min() + a.max()) / 2 - (b.min() + b.max()) / 2)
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
    if runs_made("osc_runs.txt") == "ends":
        print_range([band_edges(band) for band in BANDS])
        return

    rows, curves, gains, means, tanks, outputs = [], [], [], [], [], []
    for band in BANDS:
        centres, freqs, tank, output = tuning_curve(band)
        rows += [(band, f"{v:.3f}", f"{f:.6e}") for v, f in zip(centres, freqs)]
        curves.append(freqs)
        # the quintic through the held levels gives the local gain, as the model bench's fit does
        mean, peak = gain_stats(fit_band(band, centres, freqs))
        gains.append(peak / 1e6)
        means.append(mean / 1e6)
        tanks += tank
        outputs += output

    stress = max(lv_stress(name) for name in STRESS_CASES)
    vce = max(hbt_vce(name, settle)[0] for name, settle in HBT_CASES)

    with open("osc_tuning.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["band", "vctrl_v", "freq_hz"])
        writer.writerows(rows)

    print_range(curves)
    print(f"lv_stress_v = {stress:.4f}")
    print(f"hbt_vce_v = {vce:.3f}")
    print(f"kvco_max_mhz_per_v = {max(gains):.0f}")
    print(f"kvco_mean_mhz_per_v = {np.mean(means):.0f}")
    print(f"tank_swing_min_v = {min(tanks):.3f}")
    print(f"tank_swing_max_v = {max(tanks):.3f}")
    print(f"output_swing_min_v = {min(outputs):.3f}")


if __name__ == "__main__":
    try:
        main()
    except (MeasureError, FitError, OSError, ValueError) as error:
        print(f"osc_post: {error}", file=sys.stderr)
        sys.exit(1)
