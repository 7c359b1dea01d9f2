import importlib.util
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "benches" / "band_step_post.py"

spec = importlib.util.spec_from_file_location("band_step_post", SCRIPT)
band_step_post = importlib.util.module_from_spec(spec)
spec.loader.exec_module(band_step_post)

CELLS = """
.subckt driver a y rail vss
xn y a vss vss sg13_lv_nmos w=0.5u l=0.13u  $ pull-down
xp y a rail rail sg13_lv_pmos w=1u l=0.13u
.ends driver
"""

DECK = """band step test
vrail rail 0 1.1
xone in1 out1 rail 0 driver
xtwo in2 out2 rail 0 driver
xload out1 0 cparasitic c=10f
.end
"""


def bank_waves(time, steps, codes, settle=None):
    # pins follow the codes; each drain of an off bit rises to 0.6 V with its own time constant
    settle = settle or {}
    index = np.searchsorted(steps, time, side="right")
    code = np.array(codes)[index]
    waves = {"vdd": np.full_like(time, 1.2), "vbank": np.full_like(time, 0.6)}
    for bit in range(3):
        waves[f"b{bit}"] = 1.2 * ((code >> bit) & 1)
        for side in "ab":
            tau = settle.get(f"x{bit}{side}", 1e-9)
            wave = np.zeros_like(time)
            for start, end, level in zip([time[0]] + list(steps), list(steps) + [np.inf], codes):
                span = (time >= start) & (time < end)
                if not (level >> bit) & 1:
                    wave[span] = 0.6 * (1 - np.exp(-(time[span] - start) / tau)) if start > time[0] else 0.6
            waves[f"xvco.x{bit}{side}"] = wave
    return waves


def write_run(folder, out1, out2, names=None):
    time = np.linspace(0, 10e-9, 101)
    waves = {"time": time, "in1": np.zeros_like(time), "out1": out1(time), "in2": np.zeros_like(time),
             "out2": out2(time), "rail": np.full_like(time, 1.1), "vrail#branch": np.zeros_like(time)}
    waves.update(bank_waves(time, [2e-9], [7, 0]))
    names = names or list(waves)
    with open(folder / "band_step.txt", "w") as handle:
        handle.write(" ".join(names) + "\n")
        np.savetxt(handle, np.column_stack([waves[name] for name in names]))
    (folder / "run.sp").write_text(DECK)
    (folder / "cells.spice").write_text(CELLS)


def run_script(folder):
    return subprocess.run([sys.executable, str(SCRIPT), str(folder)], capture_output=True, text=True)


def test_deck_devices_follow_the_hierarchy():
    found = band_step_post.deck_devices(DECK, CELLS)
    assert [name for name, _, _ in found] == ["xone.xn", "xone.xp", "xtwo.xn", "xtwo.xp"]
    assert found[1][2] == ["out1", "in1", "rail", "rail"]


def test_worst_pair_is_found_in_either_order(tmp_path):
    pulse = lambda t: np.where((t > 4e-9) & (t < 5e-9), -0.3, 1.1)
    flat = lambda t: np.full_like(t, 1.1)
    for first, second, device in ((pulse, flat, "xone"), (flat, pulse, "xtwo")):
        write_run(tmp_path, first, second)
        result = run_script(tmp_path)
        assert result.returncode == 0, result.stderr
        # the rail stands 1.4 V above an output pulled to -0.3 V
        assert "lv_stress_v = 1.4000" in result.stdout
        assert f"{device}.xp" in result.stdout


def test_missing_node_fails(tmp_path):
    flat = lambda t: np.full_like(t, 1.1)
    write_run(tmp_path, flat, flat, names=["time", "in1", "out1", "in2", "rail"])
    result = run_script(tmp_path)
    assert result.returncode != 0
    assert "lv_stress_v" not in result.stdout


def test_garbled_record_fails(tmp_path):
    flat = lambda t: np.full_like(t, 1.1)
    write_run(tmp_path, flat, flat)
    (tmp_path / "band_step.txt").write_text("time in1\n0 0\n1e-9 x\n")
    with pytest.raises(band_step_post.measure.MeasureError):
        band_step_post.read_named(tmp_path / "band_step.txt")
    assert run_script(tmp_path).returncode != 0


def test_record_without_names_fails(tmp_path):
    (tmp_path / "band_step.txt").write_text("0 0\n1e-9 1\n")
    with pytest.raises(band_step_post.measure.MeasureError):
        band_step_post.read_named(tmp_path / "band_step.txt")


def settle_of(steps, codes, settle, stop=300e-9):
    time = np.arange(0, stop, 0.1e-9)
    waves = bank_waves(time, steps, codes, settle)
    return band_step_post.bank_settle(time, {name.lower(): wave for name, wave in waves.items()})


def test_settle_time_of_a_known_exponential():
    # 0.6 V falls to 5 mV of its level after ln(120) time constants
    worst, where = settle_of([100e-9], [7, 0], {"x2a": 5e-9})
    assert worst == pytest.approx(5e-9 * np.log(120), abs=0.2e-9)
    assert where.startswith("xvco.x2a")


def test_slowest_drain_is_found_in_either_order():
    for slow, fast in (("x0a", "x1b"), ("x1b", "x0a")):
        worst, where = settle_of([100e-9, 200e-9], [3, 4, 0], {slow: 6e-9, fast: 3e-9})
        assert worst == pytest.approx(6e-9 * np.log(120), abs=0.2e-9)
        assert where == f"xvco.{slow} after the step at 100.0 ns"


def test_bits_that_turn_on_are_not_counted():
    # bit 2 turns on at the step and its drains fall to 0, far from vbank
    worst, where = settle_of([100e-9], [3, 4], {"x0a": 2e-9, "x0b": 2e-9, "x1a": 2e-9, "x1b": 2e-9})
    assert worst == pytest.approx(2e-9 * np.log(120), abs=0.2e-9)
    assert "x2" not in where


def test_drain_still_moving_at_the_next_step_counts_the_interval():
    worst, _ = settle_of([100e-9, 200e-9], [7, 0, 7], {"x2b": 50e-9})
    assert worst == pytest.approx(100e-9, abs=0.2e-9)


def test_missing_drain_or_step_fails():
    time = np.arange(0, 300e-9, 0.1e-9)
    waves = bank_waves(time, [100e-9], [7, 0])
    del waves["xvco.x1a"]
    with pytest.raises(band_step_post.measure.MeasureError):
        band_step_post.bank_settle(time, waves)
    with pytest.raises(band_step_post.measure.MeasureError):
        band_step_post.bank_settle(time, bank_waves(time, [], [0]))
