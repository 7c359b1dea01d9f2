import math
from pathlib import Path

import numpy as np
import pytest
from scipy.special import sici

from opal import datasheet, measure, netlist, plots
from opal.datasheet import Config, DatasheetError, Figure, Spec

CASES = Path(__file__).parent / "cases"
CARRIER = 10e9
W0 = 2 * np.pi * CARRIER
FLAT = -100.0
S_FLAT = 2 * 10 ** (FLAT / 10)


def flat_table(low=1e4, high=1e8):
    return np.array([low, high]), np.array([FLAT, FLAT])


# jitter from phase noise

def test_long_term_jitter_of_flat_noise_over_whole_repeats_is_half_the_band():
    # 1,000 cycles span 100 ns, so sin^2 repeats every 10 MHz and averages to 1/2 from 10 to 100 MHz
    offsets, level = flat_table()
    found = datasheet.cycle_jitter(offsets, level, 1000, CARRIER, band=(1e7, 1e8))
    assert found**2 == pytest.approx(2 * S_FLAT * (1e8 - 1e7) / W0**2, rel=1e-4)


@pytest.mark.parametrize("cycles", [1, 1000, 10000])
def test_cycle_jitter_of_flat_noise_matches_the_closed_form(cycles):
    offsets, level = flat_table()
    a = np.pi * cycles / CARRIER

    def integral(f):
        return f / 2 - np.sin(2 * a * f) / (4 * a)

    expected = 4 * S_FLAT * (integral(1e8) - integral(1e4)) / W0**2
    assert datasheet.cycle_jitter(offsets, level, cycles, CARRIER) ** 2 == pytest.approx(expected, rel=1e-4)


def test_cycle_to_cycle_jitter_of_flat_noise_takes_the_sin4_kernel():
    offsets, level = flat_table()
    a = np.pi / CARRIER

    def integral(f):
        return 3 * f / 8 - np.sin(2 * a * f) / (4 * a) + np.sin(4 * a * f) / (32 * a)

    expected = 16 * S_FLAT * (integral(1e8) - integral(1e4)) / W0**2
    found = datasheet.cycle_to_cycle_jitter(offsets, level, CARRIER)
    assert found**2 == pytest.approx(expected, rel=1e-4)
    assert found < datasheet.cycle_jitter(offsets, level, 1, CARRIER)


def test_absolute_jitter_of_flat_noise():
    offsets, level = flat_table()
    found = datasheet.absolute_jitter(offsets, level, CARRIER)
    assert found**2 == pytest.approx(S_FLAT * (1e8 - 1e4) / W0**2, rel=1e-6)


def test_long_term_jitter_of_a_falling_slope_follows_the_table_between_points():
    # L falls 20 dB a decade, so S_phi = c / f^2; the integral of sin^2(a f) / f^2 is a Si(2 a f) - sin^2(a f) / f
    offsets = np.array([1e4, 1e6, 1e8])
    level = -80 - 20 * np.log10(offsets / 1e4)
    c = 2 * 10 ** (-80 / 10) * 1e4**2
    a = np.pi * 10000 / CARRIER

    def integral(f):
        return a * sici(2 * a * f)[0] - np.sin(a * f) ** 2 / f

    expected = 4 * c * (integral(1e8) - integral(1e4)) / W0**2
    found = datasheet.cycle_jitter(offsets, level, 10000, CARRIER)
    assert found**2 == pytest.approx(expected, rel=1e-4)


def test_jitter_needs_the_whole_band_and_a_clean_table():
    offsets, level = flat_table(1e5, 1e8)
    with pytest.raises(DatasheetError):
        datasheet.cycle_jitter(offsets, level, 1, CARRIER)
    with pytest.raises(DatasheetError):
        datasheet.cycle_jitter(np.array([1e4, 1e8]), np.array([FLAT, np.nan]), 1, CARRIER)
    with pytest.raises(DatasheetError):
        datasheet.cycle_jitter(np.array([1e8, 1e4]), np.array([FLAT, FLAT]), 1, CARRIER)
    with pytest.raises(DatasheetError):
        datasheet.cycle_jitter(*flat_table(), 0, CARRIER)


def write_phase_noise(path, offsets, columns):
    names = ",".join(["offset_hz"] + [f"{name}_dbc_hz" for name in columns])
    rows = ["," .join(f"{value:.6e}" for value in row) for row in zip(offsets, *columns.values())]
    path.write_text(names + "\n" + "\n".join(rows) + "\n")


def test_phase_noise_table_is_read_and_a_bad_one_fails(tmp_path):
    path = tmp_path / "phase_noise.csv"
    offsets = np.geomspace(1e4, 1e8, 5)
    write_phase_noise(path, offsets, {"osc": -120 - 0 * offsets, "sum": -100 - 0 * offsets})
    found, sources = datasheet.read_phase_noise(path)
    assert found == pytest.approx(offsets)
    assert sources["sum"] == pytest.approx([-100] * 5)

    with pytest.raises(DatasheetError):
        datasheet.read_phase_noise(tmp_path / "missing.csv")
    write_phase_noise(path, offsets, {"osc": -120 - 0 * offsets})
    with pytest.raises(DatasheetError):
        datasheet.read_phase_noise(path)
    write_phase_noise(path, offsets[:-1], {"sum": -100 - 0 * offsets[:-1]})
    with pytest.raises(DatasheetError):
        datasheet.read_phase_noise(path)
    path.write_text("offset_hz,sum_dbc_hz\n1e4,-100\n1e8,garbled\n")
    with pytest.raises(DatasheetError):
        datasheet.read_phase_noise(path)


# margins

def test_margin_is_positive_inside_a_max_row_and_negative_outside():
    assert datasheet.margin(1.0, high=2.0) == pytest.approx(1.0)
    assert datasheet.margin(2.0, high=1.0) == pytest.approx(-1.0)


def test_margin_is_positive_inside_a_min_row_and_negative_outside():
    assert datasheet.margin(3.0, low=2.0) == pytest.approx(1.0)
    assert datasheet.margin(2.0, low=3.0) == pytest.approx(-1.0)


def test_margin_of_a_window_is_to_the_nearer_edge():
    assert datasheet.margin(4.0, 1.0, 5.0) == pytest.approx(1.0)
    assert datasheet.margin(1.5, 1.0, 5.0) == pytest.approx(0.5)
    assert datasheet.margin(6.0, 1.0, 5.0) == pytest.approx(-1.0)
    with pytest.raises(DatasheetError):
        datasheet.margin(1.0)


def figure(value, corner="tt"):
    return Figure("row", corner, "", None, value, "ps", "schematic")


def test_worst_is_the_least_margin_in_either_order():
    low, high = figure(1.0, "tt"), figure(3.0, "ss")
    for found in ([low, high], [high, low]):
        assert datasheet.worst(found, high=2.0).corner == "ss"
        assert datasheet.worst(found, low=2.0).corner == "tt"
    with pytest.raises(DatasheetError):
        datasheet.worst([], high=1.0)


# run files

def config():
    specs = [Spec("spur", "model.spur_dbc", None, -42, "dBc", "reference spur", False, False),
             Spec("spread", "pump.error_ps", None, 20, "ps", "static error", False, True)]
    corners = {name: {"process": name, "vdd": 1.2, "vcc": 2.5, "temp": 27, "passives": "typical"}
               for name in ("tt", "ss")}
    return Config("opal", specs, corners, {}, set(), set())


GOOD_VALUES = ("row,where,value,unit,netlist\n"
               "spur,ss,-91.36,dBc,schematic\n"
               "spread,tt sample 2,13.6,ps,schematic\n"
               "spread,ss band=3 fref=304700000.0,1.5,ps,layout\n")


def test_values_are_read_with_corner_crossing_and_sample(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text(GOOD_VALUES)
    found = datasheet.read_values(path, config())
    assert [item.value for item in found] == [-91.36, 13.6, 1.5]
    assert found[1].corner == "tt" and found[1].sample == 2 and found[1].place == "tt, sample 2"
    assert found[2].where == "ss, band=3, fref=304700000.0" and found[2].sample is None


@pytest.mark.parametrize("text", [
    "row,where,value,unit\nspur,ss,-91.36,dBc\n",
    GOOD_VALUES.replace("-91.36", "garbled"),
    GOOD_VALUES.replace("-91.36", "nan"),
    GOOD_VALUES.replace("spur,ss", "unknown,ss"),
    GOOD_VALUES.replace("spur,ss", "spur,fs"),
    GOOD_VALUES.replace("dBc,schematic", "dBc,drawn"),
    GOOD_VALUES.replace("dBc,schematic", "dBc"),
    GOOD_VALUES.replace("sample 2", "sample two"),
    "",
])
def test_a_garbled_values_file_fails(tmp_path, text):
    path = tmp_path / "values.csv"
    path.write_text(text)
    with pytest.raises(DatasheetError):
        datasheet.read_values(path, config())


def test_a_missing_values_file_fails(tmp_path):
    with pytest.raises(DatasheetError):
        datasheet.read_values(tmp_path / "values.csv", config())


def test_statuses_follow_the_configuration_rows_in_order(tmp_path):
    path = tmp_path / "table.md"
    header = "| " + " | ".join(datasheet.TABLE_HEADER) + " |\n|---|---|---|---|---|---|---|---|\n"
    body = ("| reference spur | at most -42 | -91.36 | dBc | ss | -91.36 | -91.36 | met on the schematic |\n"
            "| static error | at most 20 |  | ps |  |  |  | not measured |\n")
    path.write_text(header + body)
    assert datasheet.read_statuses(path, config().specs) == {"spur": "met on the schematic",
                                                             "spread": "not measured"}
    lines = body.splitlines()
    path.write_text(header + lines[1] + "\n" + lines[0] + "\n")
    with pytest.raises(DatasheetError):
        datasheet.read_statuses(path, config().specs)
    path.write_text(header + lines[0] + "\n")
    with pytest.raises(DatasheetError):
        datasheet.read_statuses(path, config().specs)


def test_printed_figures_are_the_last_printed_and_a_missing_one_fails(tmp_path):
    path = tmp_path / "run.log"
    path.write_text("icc_ma = 1.5\nnoise\nicc_ma = 2.25\ndiv1_vcc_ua = -0\n")
    assert datasheet.printed(path, ["icc_ma", "div1_vcc_ua"]) == {"icc_ma": 2.25, "div1_vcc_ua": 0.0}
    with pytest.raises(DatasheetError):
        datasheet.printed(path, ["icc_ma", "div8_vdd_ua"])
    with pytest.raises(DatasheetError):
        datasheet.printed(tmp_path / "missing.log", ["icc_ma"])


# area

def test_device_footprints_and_spice_numbers():
    assert netlist.spice_number("0.5u") == pytest.approx(0.5e-6)
    assert netlist.spice_number("2meg") == pytest.approx(2e6)
    assert netlist.spice_number("3m") == pytest.approx(3e-3)
    assert datasheet.device_area("sg13_lv_nmos", {"w": "2u", "l": "0.4u"})[0] == pytest.approx(2.0)
    assert datasheet.device_area("npn13G2", {"nx": "4"})[0] == pytest.approx(4 * 5.8**2)
    assert datasheet.device_area("cap_cmim", {"w": "10u", "l": "20u"}) == pytest.approx((12 * 22, True))
    assert datasheet.device_area("cparasitic", {"c": "10f"}) is None
    with pytest.raises(DatasheetError):
        datasheet.device_area("ideal_switch", {})
    with pytest.raises(DatasheetError):
        datasheet.device_area("rppd", {"w": "1u"})
    with pytest.raises(netlist.NetlistError):
        netlist.spice_number("wide")


# cold lock trace

def test_cold_lock_trace_case_is_read_and_plotted(tmp_path):
    time, bank, vctrl, lock = plots.read_cold_lock_trace(CASES / "cold_lock_trace.csv")
    assert time[0] == 0 and np.all(np.diff(time) >= 0)
    assert bank.min() >= 0 and bank.max() <= 7
    assert lock[-1] == 1 and lock[0] == 0
    output = tmp_path / "cold_lock.png"
    plots.cold_lock_plot(CASES / "cold_lock_trace.csv", output, "case")
    assert 5_000 < output.stat().st_size < 100_000


@pytest.mark.parametrize("text", [
    "time_us,bank,vctrl\n0,4,0.5\n1,4,0.6\n",
    "time_us,bank,vctrl_v,lock\n0,4,0.5,0\n",
    "time_us,bank,vctrl_v,lock\n0,4,0.5,0\n1,9,0.6,0\n",
    "time_us,bank,vctrl_v,lock\n0,4,0.5,0\n1,4,0.6,2\n",
    "time_us,bank,vctrl_v,lock\n1,4,0.5,0\n0,4,0.6,1\n",
    "time_us,bank,vctrl_v,lock\n0,4,0.5,0\n1,4,high,1\n",
])
def test_a_garbled_cold_lock_trace_fails(tmp_path, text):
    path = tmp_path / "cold_lock_trace.csv"
    path.write_text(text)
    with pytest.raises(measure.MeasureError):
        plots.read_cold_lock_trace(path)
    with pytest.raises(measure.MeasureError):
        plots.read_cold_lock_trace(tmp_path / "missing.csv")


def test_number_format_keeps_figures_readable():
    assert datasheet.number(0.0) == "0"
    assert datasheet.number(5212.755) == "5213"
    assert datasheet.number(95338.2) == "95338"
    assert datasheet.number(-0.6899999999) == "-0.69"
    assert math.isclose(float(datasheet.number(0.00569985)), 0.0057)
