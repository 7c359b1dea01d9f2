import importlib.util
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "benches" / "divider_post.py"

spec = importlib.util.spec_from_file_location("divider_post", SCRIPT)
divider_post = importlib.util.module_from_spec(spec)
spec.loader.exec_module(divider_post)

STEP_S = 2e-12
VDD = 1.2
LATENCY_S = 0.31e-9
SWEEP_START_HZ = 10e9
SWEEP_RATE = 3e17
SWEEP_STOP_S = 15e-9


def square(time, rises, high=VDD, low=0.0):
    # high from each rising edge to half way to the next
    value = np.full(time.size, low)
    for a, b in zip(rises[:-1], rises[1:]):
        value[(time >= a) & (time < (a + b) / 2)] = high
    return value


def write_columns(path, time, columns):
    pairs = []
    for column in columns:
        pairs += [time, column]
    np.savetxt(path, np.column_stack(pairs))


def write_band(path, frequency, ratios, stop=22e-9, latency=LATENCY_S, shifts=None):
    time = np.arange(0, stop, STEP_S)
    vdiff = 0.3 * np.sin(2 * np.pi * frequency * time)
    osc_edges = np.arange(1, int(stop * frequency)) / frequency
    marks = 40 + np.concatenate([[0], np.cumsum(ratios)])
    fb_edges = osc_edges[marks] + latency
    if shifts is not None:
        fb_edges = fb_edges + np.asarray(shifts)
    fb = square(time, np.append(fb_edges, fb_edges[-1] + ratios[-1] / frequency))
    write_columns(path, time, [1.6 + vdiff, 1.6 - vdiff, fb, np.full(time.size, VDD)])


def sweep_frequency(t):
    return SWEEP_START_HZ + SWEEP_RATE * t


def divided(edges, ratio):
    return edges[::ratio] + 20e-12


def write_sweep(path, stop_stage=None, stop_at=None, skip_stage=None, skip_at=None):
    time = np.arange(0, SWEEP_STOP_S, STEP_S)
    phase = 2 * np.pi * (SWEEP_START_HZ + 0.5 * SWEEP_RATE * time) * time
    # rising zero crossings of the input, phase = 2 pi n
    cycles = np.arange(1, int(phase[-1] / (2 * np.pi)))
    input_edges = (-SWEEP_START_HZ + np.sqrt(SWEEP_START_HZ**2 + 2 * SWEEP_RATE * cycles)) / SWEEP_RATE
    edges = {"input": input_edges}
    chain = [("d1", "input", 2), ("d2", "d1", 2), ("clk25", "d2", 1),
             ("q1", "clk25", 2), ("q2", "q1", 2), ("fb", "q2", 2)]
    for name, clock, ratio in chain:
        source = edges[clock]
        if name == skip_stage:
            # one clock edge lost: the stage counts three instead of two once
            lost = np.argmax(source > skip_at)
            source = np.delete(source, lost)
        out = divided(source, ratio)
        if name == stop_stage:
            out = out[out < stop_at]
        edges[name] = out

    def differential(name):
        level = square(time, edges[name], 0.2, -0.2)
        return [1.4 + level, 1.4 - level]

    vin = 0.3 * np.sin(phase)
    columns = [1.6 + vin, 1.6 - vin] + differential("d1") + differential("d2")
    columns += [square(time, edges[name]) for name in ("clk25", "q1", "q2", "fb")]
    columns.append(np.full(time.size, VDD))
    write_columns(path, time, columns)
    return edges


def write_bench(folder, low_ratios=(32,) * 4, high_ratios=(32,) * 4, high_hz=11e9, **sweep):
    (folder / "divider_runs.txt").write_text("high low sweep\n")
    write_band(folder / "divider_low.txt", 9e9, list(low_ratios))
    write_band(folder / "divider_high.txt", high_hz, list(high_ratios))
    return write_sweep(folder / "divider_sweep.txt", **sweep)


def run_post(folder):
    return subprocess.run([sys.executable, str(SCRIPT), str(folder)], cwd=folder, capture_output=True, text=True)


def figures(output):
    result = {}
    for line in output.splitlines():
        name, found, value = line.partition(" = ")
        if found:
            result[name] = float(value)
    return result


def test_exact_division(tmp_path):
    edges = write_bench(tmp_path)
    done = run_post(tmp_path)
    assert done.returncode == 0, done.stderr
    result = figures(done.stdout)
    assert result["periods_low"] == 32
    assert result["periods_high"] == 32
    assert result["periods_deviation"] == 0
    assert result["fb_cycles_low"] == 4
    assert result["fb_cycles_high"] == 4
    assert result["f_osc_low_ghz"] == pytest.approx(9.0, rel=1e-3)
    assert result["f_osc_high_ghz"] == pytest.approx(11.0, rel=1e-3)
    # no stage fails, so the limit is the last whole fb period of the sweep, a lower bound
    last = edges["fb"][-2]
    assert result["divider_limit_ghz"] == pytest.approx(sweep_frequency(last) / 1e9, rel=0.005)
    assert "lower bound" in done.stdout


def test_extra_period_in_top_band(tmp_path):
    write_bench(tmp_path, high_ratios=(32, 33, 32, 32))
    result = figures(run_post(tmp_path).stdout)
    assert result["periods_high"] == 33
    assert result["periods_low"] == 32
    assert result["periods_deviation"] == 1


def latency_on_an_edge(tmp_path, ratios, shifts, frequency=9e9):
    # the latency is a whole number of oscillator periods, so the fb edges sit on oscillator edges
    (tmp_path / "divider_runs.txt").write_text("high low sweep\n")
    write_band(tmp_path / "divider_low.txt", frequency, ratios, latency=3 / frequency, shifts=shifts)
    write_band(tmp_path / "divider_high.txt", 11e9, [32] * 4)
    write_sweep(tmp_path / "divider_sweep.txt")
    return run_post(tmp_path)


def test_latency_settling_across_an_edge(tmp_path):
    # the first fb edge comes 3 ps early and the rest 0.6 ps late, so an edge count reads 33
    done = latency_on_an_edge(tmp_path, [32] * 4, [-3e-12, 0.6e-12, 0.6e-12, 0.6e-12, 0.6e-12])
    assert done.returncode == 0, done.stderr
    result = figures(done.stdout)
    assert result["periods_low"] == 32
    assert result["periods_deviation"] == 0
    # edges fall on the 2 ps grid of the synthetic waveform
    assert result["periods_residual"] == pytest.approx(3.6e-12 * 9e9, abs=0.02)


def test_latency_settling_the_other_way(tmp_path):
    done = latency_on_an_edge(tmp_path, [32] * 4, [0.6e-12, -3e-12, 0.6e-12, -3e-12, 0.6e-12])
    assert done.returncode == 0, done.stderr
    assert figures(done.stdout)["periods_low"] == 32


def test_extra_period_on_an_edge(tmp_path):
    done = latency_on_an_edge(tmp_path, [32, 32, 33, 32], [-3e-12, 0.6e-12, 0.6e-12, -3e-12, 0.6e-12])
    result = figures(done.stdout)
    assert result["periods_low"] == 33
    assert result["periods_deviation"] == 1


def test_missing_period_on_an_edge(tmp_path):
    done = latency_on_an_edge(tmp_path, [32, 31, 32, 32], [0.6e-12, -3e-12, 0.6e-12, 0.6e-12, 0.6e-12])
    assert figures(done.stdout)["periods_low"] == 31


def test_half_period_step_fails(tmp_path):
    # an fb period of 32.5 oscillator periods is no count at all
    done = latency_on_an_edge(tmp_path, [32] * 4, [0, 0, 0.5 / 9e9, 0.5 / 9e9, 0.5 / 9e9])
    assert done.returncode != 0
    assert "whole number" in done.stderr


def test_periods_per_cycle_reads_fractions():
    osc = np.arange(200) * 100e-12
    fb = np.array([10, 42, 74, 107]) * 100e-12 + np.array([-2e-12, 1e-12, 1e-12, 3e-12])
    counts, residual = divider_post.periods_per_cycle(osc, fb)
    assert list(counts) == [32, 32, 33]
    assert residual == pytest.approx(0.03, abs=1e-6)
    with pytest.raises(divider_post.MeasureError):
        divider_post.periods_per_cycle(osc[20:], fb)


def test_half_ratio_caught(tmp_path):
    write_bench(tmp_path, low_ratios=(16,) * 8)
    result = figures(run_post(tmp_path).stdout)
    assert result["periods_low"] == 16
    assert result["periods_deviation"] == 16


def test_worst_count_either_order():
    assert divider_post.worst_count(np.array([31, 32, 34]), 32) == 34
    assert divider_post.worst_count(np.array([34, 32, 31]), 32) == 34
    assert divider_post.worst_count(np.array([29, 32, 33]), 32) == 29
    assert divider_post.worst_count(np.array([33, 32, 29]), 32) == 29


def test_stage_that_stops(tmp_path):
    stop_at = 10e-9
    edges = write_bench(tmp_path, stop_stage="q2", stop_at=stop_at)
    done = run_post(tmp_path)
    assert done.returncode == 0, done.stderr
    result = figures(done.stdout)
    # the last edge drawn is the one before the stop
    limit = sweep_frequency(edges["q2"][-2])
    assert result["divider_limit_ghz"] == pytest.approx(limit / 1e9, rel=0.005)
    assert result["divider_margin_pct"] == pytest.approx(100 * (limit / 11e9 - 1), abs=0.5)
    assert "second static stage fails first" in done.stdout


def test_lost_edge_below_top_band(tmp_path):
    skip_at = 2.5e-9
    write_bench(tmp_path, skip_stage="q1", skip_at=skip_at)
    done = run_post(tmp_path)
    result = figures(done.stdout)
    # the miscount sits below the 11 GHz top band, so the margin is negative
    assert result["divider_limit_ghz"] == pytest.approx(sweep_frequency(skip_at) / 1e9, rel=0.02)
    assert result["divider_margin_pct"] < 0
    assert "tspc stage fails first" in done.stdout


def test_missing_file_fails(tmp_path):
    write_bench(tmp_path)
    (tmp_path / "divider_sweep.txt").unlink()
    assert run_post(tmp_path).returncode != 0


def test_garbled_file_fails(tmp_path):
    write_bench(tmp_path)
    (tmp_path / "divider_high.txt").write_text("1e-12 nan 1e-12 0.5\n2e-12 0.1 2e-12 0.6\n")
    assert run_post(tmp_path).returncode != 0


def test_too_few_fb_cycles_fail(tmp_path):
    write_bench(tmp_path, high_ratios=(32,))
    done = run_post(tmp_path)
    assert done.returncode != 0
    assert "fb edges" in done.stderr


# highest band alone

def test_high_band_alone(tmp_path):
    (tmp_path / "divider_runs.txt").write_text("high\n")
    write_band(tmp_path / "divider_high.txt", 11e9, [32, 31, 32, 32])
    done = run_post(tmp_path)
    assert done.returncode == 0, done.stderr
    result = figures(done.stdout)
    assert result["periods_high"] == 31
    assert result["f_osc_high_ghz"] == pytest.approx(11.0, rel=1e-3)
    assert "periods_low" not in result
    assert "divider_margin_pct" not in result


def test_missing_runs_record_fails(tmp_path):
    write_bench(tmp_path)
    (tmp_path / "divider_runs.txt").unlink()
    assert run_post(tmp_path).returncode != 0


def test_garbled_runs_record_fails(tmp_path):
    write_bench(tmp_path)
    (tmp_path / "divider_runs.txt").write_text("low\n")
    done = run_post(tmp_path)
    assert done.returncode != 0
    assert "unknown runs" in done.stderr
