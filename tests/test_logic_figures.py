import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent / "logic"))
from figures import FigureError, count_failures, lock_time_us, read_figures, record, unknown_bits  # noqa: E402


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
