import importlib.util
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "benches" / "osc_post.py"

spec = importlib.util.spec_from_file_location("osc_post", SCRIPT)
osc_post = importlib.util.module_from_spec(spec)
spec.loader.exec_module(osc_post)

STEP_S = 2e-12
GAIN_HZ_PER_V = 500e6


def band_centre_hz(band):
    return 10.9e9 - 0.25e9 * band


def write_level(path, freq, stop, early_hz=0.0, swing=0.8):
    # early_hz moves the frequency before 0.8 ns only, like the start-up's first overshoot
    time = np.arange(0, stop, STEP_S)
    now = freq + np.where(time < 0.8e-9, early_hz, 0.0)
    phase = 2 * np.pi * np.cumsum(now) * STEP_S
    vdiff = swing * np.sin(phase)
    la = 2.5 + vdiff / 2
    vout = 0.7 * np.sin(phase)
    np.savetxt(path, np.column_stack([time, vdiff, time, la, time, vout]))


def write_band(folder, band, gain=GAIN_HZ_PER_V, early_hz=0.0, curvature=0.0):
    for level in osc_post.LEVELS:
        freq = band_centre_hz(band) + gain * (level - 0.57) + curvature * (level - 0.57) ** 2
        stop = 4e-9 if level in (0.30, 0.84) else 1.4e-9
        write_level(folder / f"band{band}_{round(level * 1000)}.txt", freq, stop, early_hz)


def write_stress(folder, peak=1.0):
    time = np.arange(0, 5e-9, STEP_S)
    count = len(osc_post.STRESS_NODES)
    values = np.full((time.size, count), 0.5)
    values[:, osc_post.STRESS_NODES.index("u0a")] = peak
    values[:, osc_post.STRESS_NODES.index("vctrl")] = 0.0
    columns = []
    for i in range(count):
        columns += [time, values[:, i]]
    for name in osc_post.STRESS_CASES:
        np.savetxt(folder / name, np.column_stack(columns))


def write_hbt(path, collector="c7", emitter="e7", peak=1.2, stop=5e-9):
    # every hbt at 0.8 V but one, whose collector swings to the given peak above its emitter
    time = np.arange(0, stop, STEP_S)
    values = {name: np.full(time.size, 0.8) for name in osc_post.HBT_NODES}
    values[emitter] = np.full(time.size, 0.3)
    values[collector] = 0.3 + (peak - 0.2) + 0.2 * np.sin(2 * np.pi * 10e9 * time)
    columns = []
    for name in osc_post.HBT_NODES:
        columns += [time, values[name]]
    np.savetxt(path, np.column_stack(columns))


# a whole bench's files take seconds to write, so each set is written once and copied
TEMPLATES = {}


@pytest.fixture(autouse=True, scope="module")
def template_folder(tmp_path_factory):
    TEMPLATES["folder"] = tmp_path_factory.mktemp("osc_benches")


def write_bench(folder, peak=1.0, vce=1.2):
    template = TEMPLATES["folder"] / f"peak{peak}_vce{vce}"
    if not template.is_dir():
        template.mkdir()
        for band in range(8):
            write_band(template, band)
        write_stress(template, peak)
        for name, _ in osc_post.HBT_CASES:
            write_hbt(template / name, peak=vce)
    shutil.copytree(template, folder, dirs_exist_ok=True)
    (folder / "osc_runs.txt").write_text("all\n")


def write_ends(folder):
    for band in range(8):
        for level in (0.30, 0.84):
            freq = band_centre_hz(band) + GAIN_HZ_PER_V * (level - 0.57)
            write_level(folder / f"band{band}_{round(level * 1000)}.txt", freq, 1.4e-9)
    (folder / "osc_runs.txt").write_text("ends\n")


def run_post(folder):
    return subprocess.run(
        [sys.executable, str(SCRIPT), str(folder)], cwd=folder, capture_output=True, text=True
    )


def figures(output):
    result = {}
    for line in output.splitlines():
        name, _, value = line.partition(" = ")
        result[name] = float(value)
    return result


def test_known_tuning(tmp_path):
    write_bench(tmp_path, peak=1.1)
    done = run_post(tmp_path)
    assert done.returncode == 0, done.stderr
    result = figures(done.stdout)
    assert result["f_max_ghz"] == pytest.approx((band_centre_hz(0) + GAIN_HZ_PER_V * 0.27) / 1e9, abs=2e-4)
    assert result["f_min_ghz"] == pytest.approx((band_centre_hz(7) - GAIN_HZ_PER_V * 0.27) / 1e9, abs=2e-4)
    assert result["kvco_mean_mhz_per_v"] == pytest.approx(500, rel=0.01)
    assert result["kvco_max_mhz_per_v"] == pytest.approx(500, rel=0.01)
    # each band spans 270 MHz against a 250 MHz step
    assert result["overlap_pct"] == pytest.approx(100 * 20 / 250, abs=0.5)
    assert result["lv_stress_v"] == pytest.approx(1.1, abs=1e-6)
    assert result["hbt_vce_v"] == pytest.approx(1.2, abs=2e-3)
    assert result["tank_swing_min_v"] == pytest.approx(0.4, abs=5e-3)
    assert result["output_swing_min_v"] == pytest.approx(0.35, abs=5e-3)
    csv_rows = (tmp_path / "osc_tuning.csv").read_text().splitlines()
    assert csv_rows[0] == "band,vctrl_v,freq_hz"
    assert len(csv_rows) == 1 + 8 * 7
    band, level, freq = csv_rows[1].split(",")
    assert (band, level) == ("0", "0.300")
    assert float(freq) == pytest.approx(band_centre_hz(0) - GAIN_HZ_PER_V * 0.27, abs=50e3)


def test_kvco_max_takes_the_steepest_band_and_end(tmp_path):
    write_bench(tmp_path)
    # 500 MHz/V at 0.57 V bending by 400 MHz/V over 0.27 V: 900 MHz/V at one end of the window
    write_band(tmp_path, 3, curvature=400e6 / 0.54)
    assert figures(run_post(tmp_path).stdout)["kvco_max_mhz_per_v"] == pytest.approx(900, rel=0.01)
    write_bench(tmp_path)
    write_band(tmp_path, 6, curvature=-400e6 / 0.54)
    assert figures(run_post(tmp_path).stdout)["kvco_max_mhz_per_v"] == pytest.approx(900, rel=0.01)


def test_swing_takes_the_smallest_band_end(tmp_path):
    write_bench(tmp_path)
    write_level(tmp_path / "band5_840.txt", band_centre_hz(5) + GAIN_HZ_PER_V * 0.27, 4e-9, swing=0.5)
    result = figures(run_post(tmp_path).stdout)
    assert result["tank_swing_min_v"] == pytest.approx(0.25, abs=5e-3)
    assert result["tank_swing_max_v"] == pytest.approx(0.4, abs=5e-3)


def test_overlap_takes_the_worst_pair_in_either_order():
    wide = np.array([10.0e9, 10.3e9])
    narrow = np.array([9.8e9, 10.05e9])
    lower = np.array([9.6e9, 9.9e9])
    forward = osc_post.overlap_pct([wide, narrow, lower])
    backward = osc_post.overlap_pct([lower, narrow, wide])
    assert forward == pytest.approx(backward)
    # wide against narrow: 50 MHz shared over a 225 MHz step, worse than 100 over 175 below
    assert forward == pytest.approx(100 * 0.05 / 0.225)


def test_gap_between_bands_is_negative():
    assert osc_post.overlap_pct([np.array([10.2e9, 10.4e9]), np.array([9.9e9, 10.1e9])]) < 0


def test_reads_skip_the_start_up(tmp_path):
    write_bench(tmp_path)
    quiet = figures(run_post(tmp_path).stdout)
    for band in range(8):
        write_band(tmp_path, band, early_hz=50e6)
    kicked = figures(run_post(tmp_path).stdout)
    assert kicked["f_min_ghz"] == pytest.approx(quiet["f_min_ghz"], abs=1e-4)
    assert kicked["f_max_ghz"] == pytest.approx(quiet["f_max_ghz"], abs=1e-4)
    assert kicked["kvco_max_mhz_per_v"] == pytest.approx(quiet["kvco_max_mhz_per_v"], rel=0.005)


def test_missing_level_fails(tmp_path):
    write_bench(tmp_path)
    (tmp_path / "band7_660.txt").unlink()
    done = run_post(tmp_path)
    assert done.returncode != 0
    assert "band7_660" in done.stderr


def test_garbled_band_fails(tmp_path):
    write_bench(tmp_path)
    (tmp_path / "band3_480.txt").write_text("0 1 2\nnot a number\n")
    assert run_post(tmp_path).returncode != 0


def test_dead_oscillator_fails(tmp_path):
    write_bench(tmp_path)
    data = np.loadtxt(tmp_path / "band5_570.txt")
    data[:, 1] = 0.3
    np.savetxt(tmp_path / "band5_570.txt", data)
    done = run_post(tmp_path)
    assert done.returncode != 0
    assert "edges" in done.stderr


def test_short_stress_file_fails(tmp_path):
    write_bench(tmp_path)
    np.savetxt(tmp_path / osc_post.STRESS_CASES[0], np.zeros((5, 4)))
    assert run_post(tmp_path).returncode != 0


def test_hbt_vce_picks_the_device_and_its_polarity(tmp_path):
    write_hbt(tmp_path / "core.txt", "la", "e", peak=1.45)
    write_hbt(tmp_path / "sink.txt", "c8", "e8", peak=1.3)
    assert osc_post.hbt_vce(tmp_path / "core.txt", 2e-9) == (pytest.approx(1.45, abs=2e-3), "xq1")
    assert osc_post.hbt_vce(tmp_path / "sink.txt", 2e-9) == (pytest.approx(1.3, abs=2e-3), "xq8")
    # a follower reads vcc minus its output, so an output below vcc counts
    write_hbt(tmp_path / "follower.txt", "vcc", "outn", peak=1.5)
    assert osc_post.hbt_vce(tmp_path / "follower.txt", 2e-9)[1] == "xq6"


def test_hbt_vce_takes_the_worst_file_in_either_order(tmp_path):
    write_bench(tmp_path, vce=1.2)
    write_hbt(tmp_path / "hbt_band2_840.txt", "la", "e", peak=1.55)
    assert figures(run_post(tmp_path).stdout)["hbt_vce_v"] == pytest.approx(1.55, abs=2e-3)
    write_bench(tmp_path, vce=1.2)
    write_hbt(tmp_path / "hbt_v1_c7.txt", "c7", "e7", peak=1.58)
    assert figures(run_post(tmp_path).stdout)["hbt_vce_v"] == pytest.approx(1.58, abs=2e-3)


def test_hbt_vce_skips_the_start_up_kick(tmp_path):
    write_hbt(tmp_path / "kick.txt", "la", "e", peak=1.2)
    data = np.loadtxt(tmp_path / "kick.txt")
    data[:10, 1] = 2.5
    np.savetxt(tmp_path / "kick.txt", data)
    assert osc_post.hbt_vce(tmp_path / "kick.txt", 2e-9)[0] == pytest.approx(1.2, abs=2e-3)


def test_band_runs_read_vce_later_than_stress_runs(tmp_path):
    # a 1.5 V spike at 2.5 ns counts in a stress run but falls in a band run's settling
    write_bench(tmp_path, vce=1.2)
    path = tmp_path / "hbt_band3_300.txt"
    data = np.loadtxt(path)
    data[np.abs(data[:, 0] - 2.5e-9) < STEP_S, 1] = 2.3
    np.savetxt(path, data)
    assert figures(run_post(tmp_path).stdout)["hbt_vce_v"] == pytest.approx(1.2, abs=2e-3)
    write_bench(tmp_path, vce=1.2)
    path = tmp_path / "hbt_v0_c0.txt"
    data = np.loadtxt(path)
    data[np.abs(data[:, 0] - 2.5e-9) < STEP_S, 1] = 2.3
    np.savetxt(path, data)
    assert figures(run_post(tmp_path).stdout)["hbt_vce_v"] == pytest.approx(1.5, abs=2e-3)


def test_missing_hbt_file_fails(tmp_path):
    write_bench(tmp_path)
    (tmp_path / "hbt_v0_c7.txt").unlink()
    done = run_post(tmp_path)
    assert done.returncode != 0
    assert "hbt_v0_c7" in done.stderr


def test_short_hbt_file_fails(tmp_path):
    write_bench(tmp_path)
    np.savetxt(tmp_path / "hbt_band4_300.txt", np.zeros((5, 6)))
    assert run_post(tmp_path).returncode != 0


def test_ends_only_gives_the_range_and_overlap(tmp_path):
    write_ends(tmp_path)
    done = run_post(tmp_path)
    assert done.returncode == 0, done.stderr
    result = figures(done.stdout)
    assert result["f_max_ghz"] == pytest.approx((band_centre_hz(0) + GAIN_HZ_PER_V * 0.27) / 1e9, abs=2e-4)
    assert result["f_min_ghz"] == pytest.approx((band_centre_hz(7) - GAIN_HZ_PER_V * 0.27) / 1e9, abs=2e-4)
    assert result["overlap_pct"] == pytest.approx(100 * 20 / 250, abs=0.5)
    assert "kvco_max_mhz_per_v" not in result
    assert "hbt_vce_v" not in result


def test_ends_only_missing_end_fails(tmp_path):
    write_ends(tmp_path)
    (tmp_path / "band4_840.txt").unlink()
    done = run_post(tmp_path)
    assert done.returncode != 0
    assert "band4_840" in done.stderr


def test_unknown_or_missing_run_record_fails(tmp_path):
    write_bench(tmp_path)
    (tmp_path / "osc_runs.txt").write_text("some\n")
    assert run_post(tmp_path).returncode != 0
    (tmp_path / "osc_runs.txt").unlink()
    assert run_post(tmp_path).returncode != 0
