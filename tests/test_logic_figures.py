import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent / "logic"))
from figures import (FigureError, count_failures, lock_time_us, pull_in_time, read_figures, record,  # noqa: E402
                     unknown_bits)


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
