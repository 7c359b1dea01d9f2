import sys
from pathlib import Path

import pytest

sys.path[:0] = [str(Path(__file__).resolve().parent / "logic"), str(Path(__file__).resolve().parents[1])]
from cells import delayed_cells, write_cells  # noqa: E402
from figures import (FigureError, count_failures, lock_time_us, pull_in_time, read_figures, read_trace, trace_length,  # noqa: E402
                     record, totals, unknown_bits, write_trace)
from harness import find_net  # noqa: E402


def test_unknown_bits_counts_x_and_z():
    assert unknown_bits(["0101", "1", "00000000"]) == 0
    assert unknown_bits(["01x1", "z", "XXZ0"]) == 5


@pytest.mark.parametrize("values", [[], ["01?"], [""], ["2"]])
def test_unknown_bits_rejects_garbled_or_missing(values):
    with pytest.raises(FigureError):
        unknown_bits(values)


def test_lock_time_is_lock_after_release():
    assert lock_time_us(20e-9, 7.52e-6) == pytest.approx(7.5)
    assert lock_time_us(1e-6, 3e-6) == pytest.approx(2.0)


@pytest.mark.parametrize("release, lock", [(None, 1e-6), (1e-6, None), (3e-6, 1e-6), (1e-6, float("nan"))])
def test_lock_time_rejects_missing_or_reversed(release, lock):
    with pytest.raises(FigureError):
        lock_time_us(release, lock)


def write_results(path, cases):
    body = "".join(f'<testcase name="{name}">{inner}</testcase>' for name, inner in cases)
    path.write_text(f'<testsuites><testsuite name="logic">{body}</testsuite></testsuites>')
    return path


def test_count_failures_counts_failures_and_errors(tmp_path):
    results = write_results(tmp_path / "results.xml", [
        ("a", ""), ("b", '<failure message="x"/>'), ("c", '<error message="y"/>'), ("d", "")])
    assert count_failures(results) == (4, 2)


def test_count_failures_rejects_missing_empty_or_garbled(tmp_path):
    with pytest.raises(FigureError):
        count_failures(tmp_path / "absent.xml")
    with pytest.raises(FigureError):
        count_failures(write_results(tmp_path / "empty.xml", []))
    garbled = tmp_path / "garbled.xml"
    garbled.write_text("<testsuites><testcase")
    with pytest.raises(FigureError):
        count_failures(garbled)


def test_figures_round_trip_and_reject_bad_values(tmp_path):
    path = tmp_path / "figures.json"
    record(path, "reset_unknowns", 0)
    record(path, "cold_lock_us_tt_312p5", 7.5)
    assert read_figures(path) == {"reset_unknowns": 0, "cold_lock_us_tt_312p5": 7.5}
    with pytest.raises(FigureError):
        record(path, "bad", float("inf"))
    path.write_text('{"reset_unknowns": "none"}')
    with pytest.raises(FigureError):
        read_figures(path)
    with pytest.raises(FigureError):
        read_figures(tmp_path / "absent.json")


def history(errors, fall=10, step=0.1):
    # prech high before index fall, then the given errors one step apart
    rows = [(i * step, True, None) for i in range(fall)]
    return rows + [((fall + i) * step, False, error) for i, error in enumerate(errors)]


def test_pull_in_runs_from_the_prech_fall_to_the_last_entry_into_the_window():
    assert pull_in_time(history([200e-12, 120e-12, 60e-12, 30e-12, 10e-12, 5e-12]), 50e-12) == pytest.approx(0.3)
    assert pull_in_time(history([-200e-12, -120e-12, -60e-12, -30e-12, -10e-12]), 50e-12) == pytest.approx(0.3)
    assert pull_in_time(history([10e-12, 80e-12, 40e-12, 20e-12]), 50e-12) == pytest.approx(0.2)
    assert pull_in_time(history([None, 10e-12, 5e-12]), 50e-12) == pytest.approx(0.1)
    assert pull_in_time(history([1e-12, 2e-12]), 50e-12) == pytest.approx(0.0)


def test_pull_in_rejects_no_fall_or_an_unsettled_end():
    with pytest.raises(FigureError):
        pull_in_time([(0.0, True, None), (0.1, True, 1e-12)], 50e-12)
    with pytest.raises(FigureError):
        pull_in_time(history([10e-12, 80e-12]), 50e-12)


def trace_rows():
    # (time in s, bank, vctrl, lock) every 3.2 ns from 20 ns on
    return [(20e-9 + i * 3.2e-9, 4 if i < 3 else 2, 0.57 + 0.001 * i, int(i >= 4)) for i in range(8)]


def test_trace_round_trip_from_the_release(tmp_path):
    path = tmp_path / "trace.csv"
    write_trace(path, trace_rows(), 20e-9, 20e-9 + 5 * 3.2e-9)
    lines = path.read_text().splitlines()
    assert lines[0] == "time_us,bank,vctrl_v,lock"
    assert lines[1] == "0.00000,4,0.57000,0"
    rows = read_trace(path)
    assert len(rows) == 6
    assert rows[-1] == (pytest.approx(0.016), 2, pytest.approx(0.575), 1)


def test_trace_rejects_empty_or_bad_rows(tmp_path):
    with pytest.raises(FigureError):
        write_trace(tmp_path / "none.csv", trace_rows(), 1.0, 2.0)
    with pytest.raises(FigureError):
        write_trace(tmp_path / "bad.csv", [(0.0, 9, 0.5, 0)], 0.0, 1.0)
    with pytest.raises(FigureError):
        write_trace(tmp_path / "nan.csv", [(0.0, 4, float("nan"), 0)], 0.0, 1.0)
    with pytest.raises(FigureError):
        read_trace(tmp_path / "absent.csv")


@pytest.mark.parametrize("text", [
    "",
    "time,bank,vctrl,lock\n0.0,4,0.57,1\n",
    "time_us,bank,vctrl_v,lock\n0.0,4,0.57,0\n0.1,4,0.58,0\n",
    "time_us,bank,vctrl_v,lock\n0.0,4,0.57,1\n0.0,4,0.58,1\n",
    "time_us,bank,vctrl_v,lock\n0.0,4,0.57,1\n0.1,4,high,1\n",
    "time_us,bank,vctrl_v,lock\n0.0,4,0.57,1\n0.1,4,0.58\n",
    "time_us,bank,vctrl_v,lock\n0.0,4,0.57,2\n",
])
def test_read_trace_rejects_garbled_or_lockless(tmp_path, text):
    path = tmp_path / "trace.csv"
    path.write_text(text)
    with pytest.raises(FigureError):
        read_trace(path)


def test_totals_add_failures_and_take_the_worse_reset():
    runs = {"rtl": (37, 1, {"reset_unknowns": 0}), "netlist": (37, 2, {"reset_unknowns": 3})}
    assert totals(runs) == {"tests": 74, "failures": 3, "reset_unknowns": 3}


@pytest.mark.parametrize("runs", [
    {"rtl": (37, 0, {"reset_unknowns": 0})},
    {"netlist": (37, 0, {"reset_unknowns": 0})},
    {"rtl": (37, 0, {"reset_unknowns": 0}), "netlist": (36, 0, {"reset_unknowns": 0})},
    {"rtl": (37, 0, {"reset_unknowns": 0}), "netlist": (37, 0, {})},
])
def test_totals_reject_a_missing_or_partial_run(runs):
    with pytest.raises(FigureError):
        totals(runs)


CELLS = """`timescale 1ns/10ps
module sg13g2_inv_1 (Y, A);
	not (Y, A);
endmodule
`timescale 1ns/10ps
module sg13g2_dfrbpq_1 (Q, CLK, D, RESET_B);
	ihp_dff_r (int_fwire_IQ, notifier, delayed_CLK, delayed_D, int_fwire_r, xcr_0);
	buf (Q, int_fwire_IQ);
endmodule
`timescale 1ns/10ps
module sg13g2_dlhq_1 (Q, D, GATE);
	ihp_latch (int_fwire_IQ, notifier, delayed_GATE, delayed_D);
endmodule
"""


def test_cells_delay_flops_and_latches_only():
    text = delayed_cells(CELLS)
    assert text.count("`timescale 1ns/1fs") == 3 and "10ps" not in text
    assert "\tihp_dff_r #(0.000001) (int_fwire_IQ," in text
    assert "\tihp_latch #(0.000001) (int_fwire_IQ," in text
    assert "\tnot (Y, A);" in text and "\tbuf (Q, int_fwire_IQ);" in text


@pytest.mark.parametrize("text", ["", CELLS.replace("`timescale 1ns/10ps\n", ""), CELLS.replace("ihp_", "other_")])
def test_cells_reject_models_without_timescale_or_storage(text):
    with pytest.raises(FigureError):
        delayed_cells(text)


def test_write_cells_needs_the_kit_models(tmp_path):
    with pytest.raises(FigureError):
        write_cells(tmp_path / "absent", tmp_path / "cells")
    source = tmp_path / "kit"
    source.mkdir()
    (source / "sg13g2_udp.v").write_text("primitive ihp_latch (q, v, clk, d);\nendprimitive\n")
    (source / "sg13g2_stdcell.v").write_text(CELLS)
    written = write_cells(source, tmp_path / "cells")
    assert [path.name for path in written] == ["sg13g2_udp.v", "sg13g2_stdcell.v"]
    assert "#(0.000001)" in written[1].read_text()


class Scope:
    # a stand-in for a simulator handle: children by attribute, and iteration over them

    def __init__(self, name, *children, value="0"):
        self._name = name
        self.value = value
        self._children = {child._name: child for child in children}

    def __iter__(self):
        return iter(self._children.values())

    def __getattr__(self, name):
        try:
            return self.__dict__["_children"][name]
        except KeyError:
            raise AttributeError(name) from None


def test_find_net_takes_the_rtl_path_then_flattened_names():
    rtl = Scope("opal_logic", Scope("window_done"), Scope("window", Scope("timer")))
    assert find_net(rtl, "window_done").handle is rtl.window_done
    assert find_net(rtl, "window.timer").handle is rtl.window.timer

    netlist = Scope("opal_logic", Scope("\\control.window_done "), Scope("window.timer[0]", value="1"),
                    Scope("window.timer[1]"), Scope("window.timer_next[2]"))
    assert find_net(netlist, "window_done").name == "control.window_done"
    timer = find_net(netlist, "window.timer")
    assert [handle._name for handle in timer.handles] == ["window.timer[1]", "window.timer[0]"]
    assert timer.value == "01"
    with pytest.raises(AssertionError):
        timer.handle


def test_find_net_fails_when_the_netlist_keeps_no_name():
    with pytest.raises(AssertionError, match="window_done"):
        find_net(Scope("opal_logic", Scope("clk_logic")), "window_done")


def test_a_missing_trace_fails_only_a_run_without_failures(tmp_path):
    absent = tmp_path / "absent.csv"
    assert trace_length(absent, failed=2) is None
    with pytest.raises(FigureError):
        trace_length(absent, failed=0)
