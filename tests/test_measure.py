import numpy as np
import pytest

from opal import measure
from opal.measure import MeasureError


def triangle(t, period, low=0.0, high=1.0):
    # rises over the first half of each period, falls over the second
    fraction = np.mod(t / period, 1.0)
    shape = np.where(fraction < 0.5, 2 * fraction, 2 - 2 * fraction)
    return low + (high - low) * shape


def pulse(t, period, duty, edge=5e-12):
    fraction = np.mod(t, period)
    rise = np.clip(fraction / edge, 0, 1)
    fall = np.clip((fraction - duty * period) / edge, 0, 1)
    return rise - fall


# crossings

def test_ramp_crossing_is_exact():
    t = np.linspace(0, 1e-9, 101)
    v = 2e9 * t
    assert measure.crossings(t, v, 0.3, "rise") == pytest.approx([0.15e-9], rel=1e-12)
    assert measure.crossings(t, v, 0.3, "fall").size == 0


def test_rising_and_falling_edges_are_told_apart():
    period = 1e-9
    t = np.linspace(0, 3e-9, 3001)
    v = triangle(t, period)
    rises = measure.crossings(t, v, 0.25, "rise")
    falls = measure.crossings(t, v, 0.25, "fall")
    assert rises == pytest.approx([0.125e-9, 1.125e-9, 2.125e-9], abs=1e-15)
    assert falls == pytest.approx([0.875e-9, 1.875e-9, 2.875e-9], abs=1e-15)
    both = measure.crossings(t, v, 0.25, "both")
    assert both == pytest.approx(np.sort(np.concatenate([rises, falls])), abs=1e-15)


def test_unknown_edge_raises():
    t = np.linspace(0, 1, 11)
    with pytest.raises(MeasureError):
        measure.crossings(t, t, 0.5, "up")


@pytest.mark.parametrize("t, v", [
    ([0.0], [1.0]),
    ([0.0, 1.0, 2.0], [0.0, 1.0]),
    ([0.0, 2.0, 1.0], [0.0, 1.0, 2.0]),
    ([0.0, 1.0, 2.0], [0.0, np.nan, 2.0]),
])
def test_bad_waveform_raises(t, v):
    with pytest.raises(MeasureError):
        measure.crossings(t, v, 0.5)


# frequency, periods and duty

def test_frequency_of_a_10_ghz_sine():
    t = np.arange(0, 2e-9, 1e-12)
    v = 0.4 * np.sin(2 * np.pi * 10e9 * t + 0.3)
    assert measure.frequency(t, v) == pytest.approx(10e9, rel=1e-6)


def test_frequency_window_and_level():
    t = np.arange(0, 4e-9, 0.5e-12)
    v = 0.6 + 0.3 * np.sin(2 * np.pi * 5e9 * t)
    assert measure.frequency(t, v, level=0.6, start=1e-9, stop=3e-9) == pytest.approx(5e9, rel=1e-6)
    with pytest.raises(MeasureError):
        measure.frequency(t, v, level=0.0)


def test_periods_of_known_edges():
    assert measure.periods([1e-9, 3e-9, 6e-9]) == pytest.approx([2e-9, 3e-9])
    with pytest.raises(MeasureError):
        measure.periods([1e-9])
    with pytest.raises(MeasureError):
        measure.periods([])


@pytest.mark.parametrize("duty", [0.3, 0.7])
def test_duty_cycle_of_a_pulse(duty):
    period = 1e-9
    t = np.arange(0, 5.2e-9, 0.5e-12)
    v = pulse(t, period, duty)
    assert measure.duty_cycle(t, v, 0.5) == pytest.approx(duty, abs=1e-4)


def test_duty_cycle_needs_two_rising_edges():
    t = np.linspace(0, 1e-9, 101)
    with pytest.raises(MeasureError):
        measure.duty_cycle(t, pulse(t, 2e-9, 0.3), 0.5)


# slope

def test_slope_of_known_ramps():
    period = 1e-9
    t = np.linspace(0, 2e-9, 2001)
    v = triangle(t, period, 0.0, 1.2)
    assert measure.slope_at(t, v, 0.6, "rise") == pytest.approx([2.4e9, 2.4e9], rel=1e-9)
    assert measure.slope_at(t, v, 0.6, "fall") == pytest.approx([-2.4e9, -2.4e9], rel=1e-9)
    with pytest.raises(MeasureError):
        measure.slope_at(t, v, 1.5)


# phase error

def test_phase_error_positive_when_feedback_lags():
    reference = np.arange(10) * 3.2e-9
    assert measure.phase_error(reference, reference[2:6] + 20e-12) == pytest.approx([20e-12] * 4, abs=1e-18)
    assert measure.phase_error(reference, reference[2:6] - 35e-12) == pytest.approx([-35e-12] * 4, abs=1e-18)


def test_phase_error_takes_the_nearest_reference_edge():
    reference = [0.0, 3.2e-9, 6.4e-9]
    feedback = [-0.1e-9, 1.5e-9, 1.7e-9, 6.5e-9, 9.0e-9]
    expected = [-0.1e-9, 1.5e-9, -1.5e-9, 0.1e-9, 2.6e-9]
    assert measure.phase_error(reference, feedback) == pytest.approx(expected, abs=1e-18)
    assert measure.phase_error([1e-9], [1.2e-9, 0.7e-9]) == pytest.approx([0.2e-9, -0.3e-9], abs=1e-18)


@pytest.mark.parametrize("reference, feedback", [([], [1e-9]), ([1e-9], []), ([np.nan], [1e-9])])
def test_phase_error_without_edges_raises(reference, feedback):
    with pytest.raises(MeasureError):
        measure.phase_error(reference, feedback)


# power

def test_mean_power_of_known_currents():
    t = np.linspace(0, 10e-9, 1001)
    vdd = np.full(t.size, -1e-3)
    vcc = -2e-3 * (1 + np.sin(2 * np.pi * 1e9 * t))
    power = measure.mean_power(t, {"vdd": vdd, "vcc": vcc}, {"vdd": 1.2, "vcc": 2.5})
    assert power == pytest.approx(1.2e-3 + 5e-3, rel=1e-4)


def test_mean_power_window():
    t = np.linspace(0, 10e-9, 1001)
    current = np.where(t < 5e-9, -1e-3, -3e-3)
    assert measure.mean_power(t, {"vdd": current}, {"vdd": 1.2}, start=6e-9) == pytest.approx(3.6e-3)
    assert measure.mean_power(t, {"vdd": current}, {"vdd": 1.2}, stop=4e-9) == pytest.approx(1.2e-3)


def test_mean_power_bad_input_raises():
    t = np.linspace(0, 1e-9, 11)
    with pytest.raises(MeasureError):
        measure.mean_power(t, {}, {"vdd": 1.2})
    with pytest.raises(MeasureError):
        measure.mean_power(t, {"vcc": -np.ones(11)}, {"vdd": 1.2})
    with pytest.raises(MeasureError):
        measure.mean_power(t, {"vdd": -np.ones(10)}, {"vdd": 1.2})
    with pytest.raises(MeasureError):
        measure.mean_power(t, {"vdd": -np.ones(11)}, {"vdd": 1.2}, start=2e-9)


# held peak

def test_held_peak_ignores_short_bumps():
    t = np.linspace(0, 300e-12, 3001)
    v = np.where((t > 50e-12) & (t < 150e-12), 1.0, 0.2)
    v = np.where((t > 200e-12) & (t < 210e-12), 1.5, v)
    assert measure.held_peak(t, v, 20e-12) == pytest.approx(1.0)
    assert measure.held_peak(t, -v, 20e-12) == pytest.approx(1.0)
    assert measure.held_peak(t, v, 5e-12) == pytest.approx(1.5)
    assert measure.held_peak(t, v, 0.0) == pytest.approx(1.5)
    with pytest.raises(MeasureError):
        measure.held_peak(t, v, 1e-9)


# wrdata files

def write_wrdata(path, t, *vectors, scales=None):
    columns = []
    for index, vector in enumerate(vectors):
        columns += [t if scales is None else scales[index], vector]
    np.savetxt(path, np.column_stack(columns), fmt="% .15e")
    return path


def test_load_wrdata_keeps_one_scale(tmp_path):
    t = np.linspace(0, 1e-9, 11)
    data = measure.load_wrdata(write_wrdata(tmp_path / "run.txt", t, 2 * t, 3 * t))
    assert data.shape == (11, 3)
    assert data[:, 0] == pytest.approx(t)
    assert data[:, 2] == pytest.approx(3 * t)


def test_load_wrdata_rejects_scales_a_picosecond_apart(tmp_path):
    t = np.linspace(0, 1e-9, 11)
    path = write_wrdata(tmp_path / "run.txt", t, t, t, scales=[t, t + 1e-12])
    with pytest.raises(MeasureError):
        measure.load_wrdata(path)


@pytest.mark.filterwarnings("ignore:loadtxt")
def test_load_wrdata_bad_files_raise(tmp_path):
    with pytest.raises(MeasureError):
        measure.load_wrdata(tmp_path / "missing.txt")
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("0 1\n1e-12 abc\n")
    with pytest.raises(MeasureError):
        measure.load_wrdata(garbled)
    odd = tmp_path / "odd.txt"
    odd.write_text("0 1 2\n1 2 3\n")
    with pytest.raises(MeasureError):
        measure.load_wrdata(odd)
    empty = tmp_path / "empty.txt"
    empty.write_text("")
    with pytest.raises(MeasureError):
        measure.load_wrdata(empty)
    infinite = tmp_path / "nan.txt"
    infinite.write_text("0 1\n1 nan\n")
    with pytest.raises(MeasureError):
        measure.load_wrdata(infinite)


# reference placement and the loop's correction

def test_split_at_release():
    period = 3.2e-9
    fb = 3.0e-9 + period * np.arange(8)
    placed = fb[5:] - 20e-12
    ref = np.concatenate([fb[:5] + 1e-12, placed])
    held, reference, feedback = measure.split_at_release(placed, ref, fb, period)
    assert held == pytest.approx(fb[:5])
    assert reference == pytest.approx(placed)
    assert feedback == pytest.approx(fb[5:])


@pytest.mark.parametrize("placed, period", [([], 3.2e-9), ([10e-9], 0.0), ([np.nan], 3.2e-9)])
def test_split_at_release_bad_input_raises(placed, period):
    with pytest.raises(MeasureError):
        measure.split_at_release(placed, [1e-9], [1e-9], period)


def test_correction_against_the_free_drift():
    free = 20e-12 + 1.5e-12 * np.arange(11)
    closed = free - 2e-12 * np.arange(11)
    assert measure.correction_per_cycle(closed, free) == pytest.approx(-2e-12)
    assert measure.correction_per_cycle(free, closed) == pytest.approx(2e-12)
    assert measure.correction_per_cycle(free, free) == pytest.approx(0.0, abs=1e-20)


@pytest.mark.parametrize("errors, free", [([1e-12], [1e-12]), ([1e-12, 2e-12], [1e-12]),
                                          ([1e-12, np.nan], [0.0, 0.0])])
def test_correction_bad_input_raises(errors, free):
    with pytest.raises(MeasureError):
        measure.correction_per_cycle(errors, free)
