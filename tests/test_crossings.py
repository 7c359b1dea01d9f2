import pytest

from opal import crossings

PRINTED = """buffer slow_cold: swing_mvppd=566.45, duty_error_pct=0.006, jitter_ps=0.098533
row buffer_jitter, met on the schematic: 0.0985326 ps (at most 0.2) at slow_cold
row band_overlap, missed on the schematic: 7.4 % (at least 25) at slow_cold
row static_phase_error, not measured
Not a sign-off. Schematic of buffer; runs in build/crossings/slow_cold-buffer/spec
"""


def test_figures_and_rows_are_read_as_printed():
    figures, rows = crossings.parse(PRINTED)
    assert figures == {"swing_mvppd": "566.45", "duty_error_pct": "0.006", "jitter_ps": "0.098533"}
    assert [(name, verdict) for name, verdict, _ in rows] == [
        ("buffer_jitter", "met"), ("band_overlap", "missed"), ("static_phase_error", "not measured")]
    assert rows[1][2].startswith("7.4 %")


def test_a_miss_is_reported_whichever_row_comes_first():
    lines = PRINTED.splitlines()
    swapped = "\n".join([lines[0], lines[2], lines[1]])
    results = [("slow_cold", "buffer", *crossings.parse(swapped), "")]
    text = crossings.report(results)
    assert "missed: 7.4 %" in text and "met: 0.0985326 ps" in text


@pytest.mark.parametrize("text", ["", "ngspice: segmentation fault\n", "buffer slow_cold swing=1\n"])
def test_output_without_figures_or_rows_fails(text):
    with pytest.raises(crossings.CrossingError):
        crossings.parse(text)


def test_a_bench_that_did_not_run_is_written_down():
    text = crossings.report([("fast_hot_low", "osc", {}, [], "the bench printed no figure and no row (exit 1)")])
    assert "did not run" in text and "osc" in text


def test_the_loop_and_cornerless_benches_are_left_out(tmp_path):
    config = tmp_path / "c.toml"
    config.write_text('[[bench]]\nname = "osc"\ndeck = "a.sp"\n[[bench]]\nname = "loop"\ncommand = "x"\n'
                      '[[bench]]\nname = "logic"\ncommand = "y"\nno_corners = "rtl"\n')
    assert crossings.block_benches(config) == ["osc"]
    config.write_text('[[bench]]\nname = "loop"\ncommand = "x"\n')
    with pytest.raises(crossings.CrossingError):
        crossings.block_benches(config)


def test_benches_come_from_the_included_configuration():
    assert "osc" in crossings.block_benches(crossings.ROOT / crossings.CONFIG)
    assert "loop" not in crossings.block_benches(crossings.ROOT / crossings.CONFIG)


def test_a_failed_sample_is_named_in_the_report():
    printed = PRINTED.replace("row static_phase_error, not measured\n", "") + (
        "buffer slow_cold mismatch: jitter_ps=0.09..0.11(sigma 0.01)\n"
        "buffer slow_cold_sample_2: the post of bench buffer exited with 1: 1 fb edges, 4 needed\n")
    figures, rows, failure = crossings.outcome(1, printed, "")
    assert failure.startswith("exit 1: ") and "1 fb edges, 4 needed" in failure and "mismatch" not in failure
    assert figures["jitter_ps"] == "0.098533"
    text = crossings.report([("slow_cold", "buffer", figures, rows, failure)])
    assert "ended with exit 1: buffer slow_cold_sample_2" in text


def test_a_clean_run_has_no_failure_and_a_silent_failure_says_so():
    assert crossings.outcome(0, PRINTED, "")[2] == ""
    assert crossings.outcome(1, PRINTED, "")[2] == "exit 1, with no other line printed"
    assert crossings.outcome(2, "", "Traceback") == ({}, [], "the bench printed no figure and no row (exit 2: Traceback)")


def test_a_long_figure_line_is_read_as_figures():
    figures, _ = crossings.parse("model slow_cold: jitter_ps=0.23, spur_dbc=-78.9 and 41 more\n")
    assert figures == {"jitter_ps": "0.23", "spur_dbc": "-78.9"}


def test_a_failed_sample_is_found_in_its_logs(tmp_path):
    good = tmp_path / "spec" / "wake" / "slow_cold_sample_1"
    bad = tmp_path / "spec" / "wake" / "slow_cold_sample_2"
    other = tmp_path / "spec" / "wake" / "ss_sample_1"
    for folder in (good, bad, other):
        folder.mkdir(parents=True)
    (good / "run.log").write_text("Warning: Dynamic gmin stepping failed\nstatic_phase_error_ps = 7.7\n")
    (bad / "run.log").write_text("duty_error_pct = 2.8\nError: Transient op failed\nError: incomplete or empty netlist\n")
    (other / "run.log").write_text("Error: not this corner\n")
    found = crossings.sample_failures(tmp_path, "wake", "slow_cold")
    assert found == ["slow_cold_sample_2: Error: Transient op failed"]
    figures, rows, failure = crossings.outcome(1, PRINTED, "", found)
    assert failure == "exit 1: slow_cold_sample_2: Error: Transient op failed"
    assert crossings.sample_failures(tmp_path / "missing", "wake", "slow_cold") == []
