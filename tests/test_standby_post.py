import importlib.util
from pathlib import Path

import numpy as np
import pytest

from opal import spice
from opal.logic_netlist import LogicNetlistError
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


# standby power over whole reference periods

def reference_case(periods=10):
    time = np.arange(0, periods * 3.2e-9, 5e-12)
    reference = np.where((time % 3.2e-9) < 1.6e-9, 1.2, 0.0)
    return time, reference


def test_reference_periods_are_the_last_whole_ones():
    time, reference = reference_case()
    start, stop = standby_post.reference_periods(time, reference, 1.2, 4, 0.0, time[-1])
    assert start == pytest.approx(5 * 3.2e-9, abs=3e-12)
    assert stop == pytest.approx(9 * 3.2e-9, abs=3e-12)


def test_reference_periods_end_before_the_bound():
    time, reference = reference_case()
    start, stop = standby_post.reference_periods(time, reference, 1.2, 2, 0.0, 20e-9)
    assert start == pytest.approx(4 * 3.2e-9, abs=3e-12)
    assert stop == pytest.approx(6 * 3.2e-9, abs=3e-12)


def test_too_few_reference_periods_fail():
    time, reference = reference_case()
    with pytest.raises(MeasureError, match="reference edges"):
        standby_post.reference_periods(time, reference, 1.2, 4, 18e-9, time[-1])
    with pytest.raises(MeasureError, match="reference edges"):
        standby_post.reference_periods(time, np.zeros_like(time), 1.2, 1, 0.0, time[-1])


def test_window_average_interpolates_the_ends():
    time = np.linspace(0, 10e-9, 11)
    assert standby_post.window_average(time, time * 1e9, 2.5e-9, 6.5e-9) == pytest.approx(4.5)
    step = np.where(time < 4.5e-9, 0.0, 3.0)
    assert standby_post.window_average(time, step, 5e-9, 9e-9) == pytest.approx(3.0)


@pytest.mark.parametrize("window", [(-1e-9, 5e-9), (5e-9, 11e-9), (6e-9, 5e-9)])
def test_window_outside_the_record_fails(window):
    time = np.linspace(0, 10e-9, 11)
    with pytest.raises(MeasureError, match="outside the record"):
        standby_post.window_average(time, time, *window)


def supply_case():
    time = np.linspace(0, 10e-9, 1001)
    columns = {"time": time, "vdd": np.full_like(time, 1.2), "vcc": np.full_like(time, 2.5),
               "i(vdd)": np.full_like(time, -50e-6), "i(vcc)": np.full_like(time, -20e-6)}
    # 1 mA of vdd for the first 2 ns only
    columns["i(vdd)"] = columns["i(vdd)"] - 1e-3 * (time < 2e-9)
    return columns


def test_supply_power_per_supply():
    columns = supply_case()
    powers = standby_post.supply_power(columns, 4e-9, 8e-9)
    assert powers["vdd"] == pytest.approx(0.06, rel=1e-6)
    assert powers["vcc"] == pytest.approx(0.05, rel=1e-6)
    powers = standby_post.supply_power(columns, 0.0, 4e-9)
    assert powers["vdd"] == pytest.approx(0.06 + 0.6, abs=3e-3)


@pytest.mark.parametrize("missing", ["i(vcc)", "vdd"])
def test_supply_power_without_a_supply_fails(missing):
    columns = supply_case()
    del columns[missing]
    with pytest.raises(MeasureError, match="supply"):
        standby_post.supply_power(columns, 4e-9, 8e-9)


# hbt collector-emitter voltage

def test_hbts_of_the_top_level():
    hbts = standby_post.hbt_devices(standby_post.schematic_cells())
    found = {name: (collector, emitter) for name, collector, emitter in hbts}
    assert found["xtop.xvco.xq1"] == ("xtop.la", "xtop.xvco.e")
    assert found["xtop.xvco.xq5"] == ("vcc", "xtop.vop")
    assert found["xtop.xbuffer.xqt2a"] == ("xtop.xbuffer.e2", "xtop.xbuffer.t2")
    assert found["xtop.xdiv2.xqmt"] == ("xtop.xdiv2.tm", "xtop.xdiv2.et1")
    assert all(name.startswith("xtop.") for name in found)


def test_extracted_hbts_in_lower_case_are_found():
    cells = standby_post.schematic_cells()
    assert len(standby_post.hbt_devices(cells.replace("npn13G2", "npn13g2"))) == \
        len(standby_post.hbt_devices(cells))


def test_no_hbt_fails():
    with pytest.raises(standby_post.NetlistError, match="no npn13G2"):
        standby_post.hbt_devices("")


def test_hbt_with_too_few_terminals_fails():
    cells = ".subckt vco la lb outp outn vctrl b0 b1 b2 en ivco vvar vbank vbg vcc vdd vss\n" \
            "xq1 la ba e npn13G2 Nx=2\n.ends vco\n"
    with pytest.raises(standby_post.NetlistError, match="terminals"):
        standby_post.hbt_devices(cells)


def vce_case():
    time = np.arange(0, 10e-9, 10e-12)
    columns = {"time": time, "c1": np.full_like(time, 2.0), "e1": np.full_like(time, 0.5),
               "c2": np.full_like(time, 2.5), "e2": 0.2 + 0.3 * (time > 4e-9)}
    # xq3 is reversed: its emitter sits 2 V above its collector
    columns["c3"] = np.zeros_like(time)
    columns["e3"] = np.full_like(time, 2.0)
    return time, columns


@pytest.mark.parametrize("order", [1, -1])
def test_worst_vce_picks_the_larger_device(order):
    time, columns = vce_case()
    hbts = [("xq1", "c1", "e1"), ("xq2", "c2", "e2"), ("xq3", "c3", "e3")][::order]
    assert standby_post.worst_vce(hbts, columns, 0.0, time[-1]) == (pytest.approx(2.3), "xq2")
    assert standby_post.worst_vce(hbts, columns, 5e-9, time[-1]) == (pytest.approx(2.0), "xq2")


def test_worst_vce_reads_only_its_window():
    time, columns = vce_case()
    columns["c1"] = columns["c1"] + 1.0 * ((time > 1e-9) & (time < 2e-9))
    hbts = [("xq1", "c1", "e1"), ("xq2", "c2", "e2")]
    assert standby_post.worst_vce(hbts, columns, 0.0, time[-1]) == (pytest.approx(2.5), "xq1")
    assert standby_post.worst_vce(hbts, columns, 3e-9, time[-1]) == (pytest.approx(2.3), "xq2")


def test_worst_vce_with_a_grounded_emitter():
    time, columns = vce_case()
    hbts = [("xq1", "c1", "e1"), ("xq4", "c1", "0")]
    assert standby_post.worst_vce(hbts, columns, 0.0, time[-1]) == (pytest.approx(2.0), "xq4")


def test_worst_vce_without_a_node_fails():
    time, columns = vce_case()
    del columns["e2"]
    with pytest.raises(MeasureError, match="no waveform for e2"):
        standby_post.worst_vce([("xq1", "c1", "e1"), ("xq2", "c2", "e2")], columns, 0.0, time[-1])


def test_worst_vce_in_an_empty_window_fails():
    time, columns = vce_case()
    with pytest.raises(MeasureError, match="fewer than two points"):
        standby_post.worst_vce([("xq1", "c1", "e1")], columns, 20e-9, 30e-9)
    with pytest.raises(MeasureError, match="no HBTs"):
        standby_post.worst_vce([], columns, 0.0, time[-1])


# saved nodes

def test_saved_nodes_cover_every_thin_oxide_device_and_hbt():
    saved = (ROOT / "benches" / "standby_saves.sp").read_text()
    assert saved == standby_post.SAVES_NOTE + standby_post.save_lines(
        standby_post.saved_nodes(standby_post.schematic_cells())), \
        "renew benches/standby_saves.sp with python3 benches/standby_post.py --saves"
    for node in ("xtop.xvco.e", "xtop.xbuffer.e2", "xtop.xvco.c7", "xtop.xdiv1.tm"):
        assert f"v({node})" in saved


# whole run

RUN_CELLS = """
.subckt vco la lb outp outn vctrl b0 b1 b2 en ivco vvar vbank vbg vcc vdd vss
xm1 vctrl en vss vss sg13_lv_nmos w=1u l=0.13u
xq1 la en e vss npn13G2 Nx=2
xq2 vcc la outp vss npn13G2 Nx=2
.ends vco
"""


def run_case(folder, stop=100e-9):
    time = np.arange(0, stop, 5e-12)
    ramp = 50e-12

    def level(rise, fall=1.0):
        return 1.2 * np.clip((time - rise) / ramp, 0, 1) * np.clip((fall + ramp - time) / ramp, 0, 1)

    enable = level(30e-9, 60e-9)
    columns = {
        "time": time, "vdd": np.full_like(time, 1.2), "vcc": np.full_like(time, 2.5), "vss": np.zeros_like(time),
        "ref": np.where((time % 3.2e-9) < 1.6e-9, 1.2, 0.0), "prech": level(20e-9, 50e-9),
        "restart": level(40e-9, 60e-9), "fb": level(45e-9, 47e-9), "xtop.vctrl": np.full_like(time, 0.5),
        # 1 mA of vdd while awake, 100 uA before the wake and 200 uA once back in standby
        "i(vdd)": -np.where(time < 20e-9, 100e-6, np.where(time < 70e-9, 1e-3, 200e-6)),
        "i(vcc)": np.full_like(time, -40e-6),
        # xq1 2.0 V before the wake, 1.9 V just after the entry and 1.5 V at the end; xq2 1.5 V, then 1.7 V
        "near": np.zeros_like(time), "vlo": np.zeros_like(time), "vhi": np.full_like(time, 1.2),
        "xtop.la": np.select([time < 20e-9, time < 60e-9, time < 64e-9], [2.0, 1.2, 1.9], 1.5),
        "xtop.xvco.e": np.zeros_like(time),
        "xtop.vop": 1.0 - 0.2 * (time > 60e-9),
    }
    for name in ("vco_en", "div_en", "cp_en", "vwin_en"):
        columns[name] = enable
    (folder / "cells.spice").write_text(RUN_CELLS)
    write_raw(folder / "standby.raw", columns)


def run_post(folder, monkeypatch, capsys, logic=(50e-6, 49.5e-6, 0.5e-6)):
    # the logic's own deck is replaced by its figures in W: total, placed cells and held cells
    def logic_share(run_folder, levels, vdd):
        assert levels == pytest.approx({"fb": 0.0, "near": 0.0, "vlo": 0.0, "vhi": 1.2})
        if isinstance(logic, Exception):
            raise logic
        return logic

    monkeypatch.setattr(standby_post, "logic_share", logic_share)
    monkeypatch.chdir(folder)
    code = standby_post.entry([str(folder)])
    captured = capsys.readouterr()
    return code, captured.out, captured.err


def printed(stdout):
    return {key.strip(): float(value) for key, _, value in
            (line.partition("=") for line in stdout.splitlines() if "=" in line)}


def test_run_prints_standby_power_before_the_wake_and_at_the_end(tmp_path, monkeypatch, capsys):
    run_case(tmp_path)
    code, out, err = run_post(tmp_path, monkeypatch, capsys)
    assert code == 0, err
    figures = printed(out)
    assert figures["vdd_power_before_wake_mw"] == pytest.approx(0.12, rel=1e-4)
    assert figures["vdd_power_mw"] == pytest.approx(0.24, rel=1e-4)
    assert figures["vcc_power_before_wake_mw"] == pytest.approx(0.1, rel=1e-4)
    assert figures["vcc_power_mw"] == pytest.approx(0.1, rel=1e-4)
    assert figures["power_analog_before_wake_mw"] == pytest.approx(0.22, rel=1e-4)
    assert figures["power_analog_mw"] == pytest.approx(0.34, rel=1e-4)
    assert "standby power averaged from 86.40" in out


def test_run_adds_the_logic_share(tmp_path, monkeypatch, capsys):
    run_case(tmp_path)
    code, out, err = run_post(tmp_path, monkeypatch, capsys)
    assert code == 0, err
    figures = printed(out)
    assert figures["logic_power_mw"] == pytest.approx(0.05)
    assert figures["logic_placed_uw"] == pytest.approx(49.5)
    assert figures["logic_leakage_uw"] == pytest.approx(0.5)
    assert figures["power_before_wake_mw"] == pytest.approx(0.27, rel=1e-4)
    assert figures["power_mw"] == pytest.approx(0.39, rel=1e-4)


def test_run_prints_hbt_vce_and_its_device(tmp_path, monkeypatch, capsys):
    run_case(tmp_path)
    code, out, err = run_post(tmp_path, monkeypatch, capsys)
    assert code == 0, err
    figures = printed(out)
    assert figures["hbt_vce_entry_v"] == pytest.approx(1.9)
    assert figures["hbt_vce_settled_v"] == pytest.approx(1.7)
    assert figures["hbt_vce_before_wake_v"] == pytest.approx(2.0)
    assert "hbt vce entry 1.9000 V at xtop.xvco.xq1" in out
    assert "hbt vce settled 1.7000 V at xtop.xvco.xq2" in out


def test_run_too_short_after_the_entry_fails(tmp_path, monkeypatch, capsys):
    run_case(tmp_path, stop=70e-9)
    code, out, err = run_post(tmp_path, monkeypatch, capsys)
    assert code == 1
    assert "reference edges" in err
    assert "power_mw" not in out


@pytest.mark.parametrize("failure, message", [
    (spice.SimulationError("logic: exit code 1"), "logic: exit code 1"),
    (MeasureError("no i(vleak3) in the held cells' operating point"), "vleak3"),
    (LogicNetlistError("iverilog failed"), "iverilog"),
])
def test_a_failed_logic_run_fails_the_post(tmp_path, monkeypatch, capsys, failure, message):
    run_case(tmp_path)
    code, out, err = run_post(tmp_path, monkeypatch, capsys, logic=failure)
    assert code == 1
    assert message in err
    assert "power_mw" not in out


def test_a_missing_logic_netlist_fails_the_post(tmp_path, monkeypatch, capsys):
    run_case(tmp_path)
    (tmp_path / "run.sp").write_text(RUN_HEADER)
    monkeypatch.setattr(standby_post, "LOGIC_NETLIST", tmp_path / "flow" / "opal_logic.v")
    monkeypatch.chdir(tmp_path)
    code = standby_post.entry([str(tmp_path)])
    captured = capsys.readouterr()
    assert code == 1
    assert "opal_logic.v is missing" in captured.err
    assert "power_mw" not in captured.out


def test_a_missing_logic_spef_fails_the_post(tmp_path, monkeypatch, capsys):
    run_case(tmp_path)
    (tmp_path / "run.sp").write_text(RUN_HEADER)
    (tmp_path / "flow").mkdir()
    (tmp_path / "flow" / "opal_logic.v").write_text("module opal_logic ();\nendmodule\n")
    monkeypatch.setattr(standby_post, "LOGIC_NETLIST", tmp_path / "flow" / "opal_logic.v")
    monkeypatch.chdir(tmp_path)
    code = standby_post.entry([str(tmp_path)])
    captured = capsys.readouterr()
    assert code == 1
    assert "opal_logic.spef is missing" in captured.err
    assert "power_mw" not in captured.out


@pytest.mark.parametrize("name, wave, message", [
    ("near", None, "no waveform for near"),
    ("vlo", 0.6, "away from both rails"),
    ("fb", "moving", "fb moves"),
])
def test_logic_inputs_must_hold_a_rail(tmp_path, monkeypatch, capsys, name, wave, message):
    run_case(tmp_path)
    columns = standby_post.read_raw(tmp_path / "standby.raw")
    time = columns["time"]
    if wave is None:
        del columns[name]
    elif wave == "moving":
        columns[name] = np.where((time % 3.2e-9) < 1.6e-9, 1.2, 0.0)
    else:
        columns[name] = np.full_like(time, wave)
    write_raw(tmp_path / "standby.raw", columns)
    code, out, err = run_post(tmp_path, monkeypatch, capsys)
    assert code == 1
    assert message in err


def test_logic_inputs_must_match_before_the_wake(tmp_path, monkeypatch, capsys):
    run_case(tmp_path)
    columns = standby_post.read_raw(tmp_path / "standby.raw")
    columns["near"] = np.where(columns["time"] < 20e-9, 1.2, 0.0)
    write_raw(tmp_path / "standby.raw", columns)
    code, out, err = run_post(tmp_path, monkeypatch, capsys)
    assert code == 1
    assert "near differ" in err


# the logic's share

RUN_HEADER = """* run at tt, 1.2 V, 27 C
.lib /pdk/models/cornerMOSlv.lib mos_tt
.option seed=1
.temp 27
.param vdd=1.2
.param vcc=2.5
.include cells.spice
vdd vdd 0 {vdd}
"""


def test_corner_header_is_the_part_ahead_of_the_cells():
    header = standby_post.corner_header(RUN_HEADER, 1.2)
    assert header.splitlines()[-1] == ".param vcc=2.5"
    assert ".include cells.spice" not in header


@pytest.mark.parametrize("text, vdd, message", [
    (RUN_HEADER.replace(".include cells.spice", ".include other.spice"), 1.2, "cells.spice"),
    (RUN_HEADER.replace(".lib", "*.lib"), 1.2, "model library"),
    (RUN_HEADER, 1.14, "vdd"),
    (RUN_HEADER.replace(".param vdd=1.2\n", ""), 1.2, "vdd"),
])
def test_a_wrong_corner_header_fails(text, vdd, message):
    with pytest.raises(MeasureError, match=message):
        standby_post.corner_header(text, vdd)


def logic_run(periods=20):
    time = np.arange(0, periods * 3.2e-9, 5e-12)
    clock = np.where((time % 3.2e-9) < 1.6e-9, 1.2, 0.0)
    # 50 uA steady and a 1 mA pulse of 100 ps after each rising reference edge: 81.25 uA on average
    current = 50e-6 + 1e-3 * ((time % 3.2e-9) < 100e-12)
    columns = {"time": time, "clk_ref": clock, "vdd": np.full_like(time, 1.2), "i(vlogic)": -current,
               "xlogic.count": np.where((time % 6.4e-9) < 3.2e-9, 0.0, 1.2), "xlogic.held": np.zeros_like(time)}
    return columns


def test_logic_power_of_a_known_run():
    columns = logic_run()
    point = {"i(vleak0)": -1e-9, "i(vleak1)": -2e-9}
    placed, held, (start, stop) = standby_post.logic_power(columns, point, [3, 5], 1.2)
    assert stop - start == pytest.approx(16 * 3.2e-9, abs=1e-11)
    assert placed == pytest.approx(81.25e-6 * 1.2, rel=2e-3)
    assert held == pytest.approx(13e-9 * 1.2)


def test_logic_power_needs_every_group():
    with pytest.raises(MeasureError, match="vleak1"):
        standby_post.logic_power(logic_run(), {"i(vleak0)": -1e-9}, [3, 5], 1.2)
    with pytest.raises(MeasureError, match="reference edges"):
        standby_post.logic_power(logic_run(periods=10), {}, [], 1.2)


def test_held_nets_and_flop_edges_follow_the_gate_level_run():
    columns = logic_run()
    placed, held, (start, stop) = standby_post.logic_power(columns, {}, [], 1.2)
    expected = {"count": (0, 2, True), "held": (0, 0, False)}
    standby_post.check_held(columns, expected, start, stop, 1.2)
    with pytest.raises(MeasureError, match="count rises 8 times"):
        standby_post.check_held(columns, {"count": (0, 1, True)}, start, stop, 1.2)
    with pytest.raises(MeasureError, match="left ASLEEP"):
        standby_post.check_held(columns, {"held": (1, 0, False)}, start, stop, 1.2)
    with pytest.raises(MeasureError, match="no waveform"):
        standby_post.check_held(columns, {"other": (1, 0, False)}, start, stop, 1.2)


def test_operating_point_raw(tmp_path):
    write_raw(tmp_path / "op.raw", {"v(a)": np.array([0.5]), "i(vleak0)": np.array([-2e-9])})
    assert standby_post.read_point(tmp_path / "op.raw") == {"a": 0.5, "i(vleak0)": -2e-9}
    time = np.arange(0, 1e-10, STEP_S)
    write_raw(tmp_path / "tran.raw", {"time": time, "v(a)": time})
    with pytest.raises(MeasureError, match="single operating point"):
        standby_post.read_point(tmp_path / "tran.raw")
    with pytest.raises(MeasureError, match="time scale"):
        standby_post.read_raw(tmp_path / "op.raw")
