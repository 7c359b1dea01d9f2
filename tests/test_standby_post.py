import importlib.util
from pathlib import Path

import numpy as np
import pytest

from opal.measure import MeasureError

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "benches" / "standby_post.py"

spec = importlib.util.spec_from_file_location("standby_post", SCRIPT)
standby_post = importlib.util.module_from_spec(spec)
spec.loader.exec_module(standby_post)

STEP_S = 1e-12


def write_raw(path, columns, flags="real"):
    names = list(columns)
    data = np.column_stack([columns[name] for name in names])
    header = ["Title: test", f"Flags: {flags}", f"No. Variables: {len(names)}", f"No. Points: {data.shape[0]}",
              "Variables:"]
    header += [f"\t{k}\t{name}\t{'time' if k == 0 else 'voltage'}" for k, name in enumerate(names)]
    path.write_bytes(("\n".join(header) + "\nBinary:\n").encode() + data.astype("<f8").tobytes())


def square(time, start, stop, high):
    return np.where((time >= start) & (time < stop), high, 0.0)


# raw files

def test_raw_round_trip(tmp_path):
    time = np.arange(0, 1e-9, STEP_S)
    write_raw(tmp_path / "a.raw", {"time": time, "v(xtop.a)": np.sin(time * 1e10), "v(vdd)": time * 0 + 1.2})
    columns = standby_post.read_raw(tmp_path / "a.raw")
    assert set(columns) == {"time", "xtop.a", "vdd"}
    assert columns["xtop.a"] == pytest.approx(np.sin(time * 1e10))
    assert columns["vdd"][5] == 1.2


@pytest.mark.parametrize("damage", ["flags", "truncated", "marker", "time"])
def test_garbled_raw_fails(tmp_path, damage):
    time = np.arange(0, 1e-10, STEP_S)
    columns = {"time": time[::-1] if damage == "time" else time, "v(a)": time}
    write_raw(tmp_path / "a.raw", columns, "complex" if damage == "flags" else "real")
    blob = (tmp_path / "a.raw").read_bytes()
    if damage == "truncated":
        blob = blob[:-16]
    if damage == "marker":
        blob = blob.replace(b"Binary:", b"Values:")
    (tmp_path / "a.raw").write_bytes(blob)
    with pytest.raises(MeasureError):
        standby_post.read_raw(tmp_path / "a.raw")


def test_missing_raw_fails(tmp_path):
    with pytest.raises(MeasureError):
        standby_post.read_raw(tmp_path / "none.raw")


# stress held for 20 ps

def stress_case():
    time = np.arange(0, 2e-9, STEP_S)
    columns = {
        "d": square(time, 0.5e-9, 0.55e-9, 1.3),
        "g": np.zeros_like(time),
        "s": square(time, 1.0e-9, 1.01e-9, -1.5),
        "x": np.full_like(time, 0.4),
    }
    held = ("xm1", "sg13_lv_nmos", ["d", "g", "x", "0"])
    brief = ("xm2", "sg13_lv_nmos", ["x", "g", "s", "0"])
    return time, columns, held, brief


def test_held_difference_wins_over_a_brief_spike():
    time, columns, held, brief = stress_case()
    for devices in ([held, brief], [brief, held]):
        worst, where, start = standby_post.worst_stress(devices, columns, time)
        assert worst == pytest.approx(1.3, abs=1e-6)
        assert where == "xm1 d-g"
        assert start == pytest.approx(0.5e-9, abs=2e-12)


def test_spike_held_long_enough_counts():
    time, columns, held, brief = stress_case()
    columns["s"] = square(time, 1.0e-9, 1.03e-9, -1.5)
    worst, where, start = standby_post.worst_stress([held, brief], columns, time)
    assert worst == pytest.approx(1.9, abs=1e-6)
    assert where == "xm2 x-s"
    assert start == pytest.approx(1.0e-9, abs=2e-12)


@pytest.mark.parametrize("order", [(0.3e-9, 1.2e-9), (1.2e-9, 0.3e-9)])
def test_held_start_picks_the_higher_plateau(order):
    time = np.arange(0, 2e-9, STEP_S)
    lower, higher = order
    difference = square(time, lower, lower + 0.1e-9, 1.1) + square(time, higher, higher + 0.1e-9, -1.4)
    assert standby_post.held_start(time, difference) == pytest.approx(higher, abs=2e-12)


def test_held_start_needs_a_record_longer_than_the_hold():
    time = np.arange(0, 10e-12, STEP_S)
    with pytest.raises(MeasureError):
        standby_post.held_start(time, np.ones_like(time))


def test_missing_node_fails():
    time, columns, held, brief = stress_case()
    del columns["s"]
    with pytest.raises(MeasureError, match="no waveform for s"):
        standby_post.worst_stress([held, brief], columns, time)


# mode edges

def logic_case():
    time = np.arange(0, 60e-9, 5e-12)
    ramp = 50e-12
    def level(rise, fall):
        return 1.2 * np.clip((time - rise) / ramp, 0, 1) * np.clip((fall + ramp - time) / ramp, 0, 1)
    columns = {"time": time, "prech": level(10e-9, 40e-9), "vco_en": level(20e-9, 50e-9),
               "restart": level(30e-9, 50e-9)}
    for name in ("div_en", "cp_en", "vwin_en"):
        columns[name] = level(5e-9, 50e-9)
    return time, columns


def test_phases_follow_the_logic_edges():
    time, columns = logic_case()
    starts = standby_post.phase_starts(columns, 1.2)
    names = [name for name, _ in starts]
    assert names == ["standby", "precharge", "oscillator_start", "restart", "release", "entry"]
    expected = [0, 10.025e-9, 20.025e-9, 30.025e-9, 40.025e-9, 50.025e-9]
    assert [start for _, start in starts] == pytest.approx(expected, abs=1e-12)


@pytest.mark.parametrize("first", ["vco_en", "restart"])
def test_entry_starts_at_the_first_enable_to_fall(first):
    time, columns = logic_case()
    late = "restart" if first == "vco_en" else "vco_en"
    columns[first] = columns[first] * (time < 47e-9)
    columns[late] = columns[late] * (time < 49e-9)
    starts = dict(standby_post.phase_starts(columns, 1.2))
    assert starts["entry"] == pytest.approx(47e-9 - 2.5e-12, abs=3e-12)


def test_missing_enable_fails():
    time, columns = logic_case()
    del columns["cp_en"]
    with pytest.raises(MeasureError, match="cp_en"):
        standby_post.phase_starts(columns, 1.2)


def test_missing_edge_fails():
    time, columns = logic_case()
    columns["restart"] = np.zeros_like(time)
    with pytest.raises(MeasureError, match="restart"):
        standby_post.phase_starts(columns, 1.2)


# saved nodes

def test_saved_nodes_cover_every_thin_oxide_device():
    saved = (ROOT / "benches" / "standby_saves.sp").read_text()
    assert saved == standby_post.save_lines(standby_post.netlist_devices(standby_post.schematic_cells())), \
        "renew benches/standby_saves.sp with python3 benches/standby_post.py --saves"
