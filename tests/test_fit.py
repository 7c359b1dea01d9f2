import numpy as np
import pytest

from opal import fit
from opal.fit import FitError

STEPS = np.round(np.arange(0.20, 1.0001, 0.02), 3)


def quadratic(center_hz, gain, curvature=0.0):
    return lambda v: center_hz + gain * (v - 0.57) + curvature * (v - 0.57) ** 2


def write_tuning(path, bands, header=True):
    lines = ["band,vctrl_v,freq_hz"] if header else []
    for band, curve in bands.items():
        lines += [f"{band},{v:.3f},{curve(v):.6f}" for v in STEPS]
    path.write_text("\n".join(lines) + "\n")
    return path


def curves_for(bands):
    return fit.fit_tuning({band: (STEPS, curve(STEPS)) for band, curve in bands.items()})


# fitting

def test_fit_recovers_a_quadratic_curves_gain(tmp_path):
    path = write_tuning(tmp_path / "osc_tuning.csv", {3: quadratic(10.0e9, 500e6, 300e6)})
    curves = fit.load_tuning(path)
    assert list(curves) == [3]
    assert fit.gain(curves, 3, 0.40) == pytest.approx(500e6 + 600e6 * (0.40 - 0.57), rel=1e-6)
    assert fit.curve(curves, 3)(0.70) == pytest.approx(quadratic(10.0e9, 500e6, 300e6)(0.70), rel=1e-12)
    mean, peak = fit.gain_stats(curves[3])
    assert mean == pytest.approx(500e6, rel=1e-6)
    assert peak == pytest.approx(500e6 + 600e6 * 0.27, rel=1e-6)


def test_peak_gain_at_the_low_end_for_a_bending_curve():
    curves = curves_for({0: quadratic(10.0e9, 500e6, -300e6)})
    mean, peak = fit.gain_stats(curves[0])
    assert mean == pytest.approx(500e6, rel=1e-6)
    assert peak == pytest.approx(500e6 + 600e6 * 0.27, rel=1e-6)
    assert curves[0].gain(0.30) == pytest.approx(peak, rel=1e-6)


def test_s_shaped_curve_keeps_its_peak_gain():
    curves = curves_for({0: lambda v: 10.0e9 + 150e6 * np.tanh((v - 0.57) / 0.25)})
    _, peak = fit.gain_stats(curves[0])
    assert peak == pytest.approx(150e6 / 0.25, rel=0.02)
    assert curves[0].gain(0.30) == pytest.approx(600e6 * (1 - np.tanh(0.27 / 0.25) ** 2), rel=0.05)


def test_polynomial_is_the_curve_in_volts():
    curves = curves_for({2: quadratic(10.0e9, 500e6, 300e6)})
    coefficients = fit.polynomial(curves, 2)
    v = 0.45
    assert sum(c * v**power for power, c in enumerate(coefficients)) == pytest.approx(curves[2](v), rel=1e-12)
    assert coefficients[1] == pytest.approx(500e6 - 2 * 300e6 * 0.57, rel=1e-6)


@pytest.mark.parametrize("ratio", [0.9, 1.1])
def test_scaled_curve_keeps_its_point_and_scales_every_slope(ratio):
    curves = curves_for({4: quadratic(10.0e9, 500e6, 300e6)})
    scaled = fit.scaled_about(curves[4], 0.62, ratio)
    assert scaled(0.62) == pytest.approx(curves[4](0.62), rel=1e-12)
    for v in (0.35, 0.62, 0.80):
        assert scaled.gain(v) == pytest.approx(ratio * curves[4].gain(v), rel=1e-9)
    # above the point a steeper curve runs faster, below it slower
    assert (scaled(0.72) > curves[4](0.72)) == (ratio > 1)
    assert (scaled(0.52) < curves[4](0.52)) == (ratio > 1)
    assert curves[4].gain(0.62) == pytest.approx(500e6 + 600e6 * 0.05, rel=1e-6)


@pytest.mark.parametrize("ratio", [0.0, -0.9, float("nan")])
def test_scaled_curve_refuses_a_ratio_that_is_no_gain(ratio):
    curves = curves_for({4: quadratic(10.0e9, 500e6)})
    with pytest.raises(FitError):
        fit.scaled_about(curves[4], 0.62, ratio)


def test_header_is_optional(tmp_path):
    path = write_tuning(tmp_path / "osc_tuning.csv", {1: quadratic(9.8e9, 550e6)}, header=False)
    assert fit.gain(fit.load_tuning(path), 1, 0.5) == pytest.approx(550e6, rel=1e-6)


def test_scatter_is_averaged():
    rng = np.random.default_rng(7)
    freq = quadratic(10.0e9, 500e6)(STEPS) + rng.normal(0, 100e3, STEPS.size)
    curve = fit.fit_band(4, STEPS, freq)
    assert np.max(np.abs(curve.gain(np.linspace(0.30, 0.84, 28)) - 500e6)) < 10e6
    assert curve.rms_residual_hz < 150e3


# picking bands

@pytest.mark.parametrize("codes", [(0, 1, 2), (2, 1, 0)])
def test_choose_band_takes_the_nearest_middle(codes):
    bands = {code: quadratic(center, 550e6) for code, center in zip(codes, (9.8e9, 10.0e9, 10.2e9))}
    curves = curves_for(bands)
    band, vctrl = fit.choose_band(curves, 10.08e9)
    assert band == codes[1]
    assert curves[band](vctrl) == pytest.approx(10.08e9, rel=1e-12)
    assert vctrl == pytest.approx(0.57 + 80e6 / 550e6, abs=1e-6)
    band, _ = fit.choose_band(curves, 10.12e9)
    assert band == codes[2]


def test_choose_band_out_of_reach_raises():
    curves = curves_for({0: quadratic(9.0e9, 550e6)})
    with pytest.raises(FitError):
        fit.choose_band(curves, 10.0e9)


@pytest.mark.parametrize("gains", [(500e6, 700e6), (700e6, 500e6)])
def test_steepest_band_in_either_order(gains):
    curves = curves_for({5: quadratic(10.0e9, gains[0]), 6: quadratic(10.2e9, gains[1])})
    band, gain = fit.steepest_band(curves)
    assert band == (6 if gains[1] > gains[0] else 5)
    assert gain == pytest.approx(700e6, rel=1e-6)


def test_bands_used_from_9_75_to_10_25_ghz():
    bands = {
        0: quadratic(9.30e9, 550e6),
        1: quadratic(9.70e9, 550e6),
        2: quadratic(10.0e9, 500e6, 300e6),
        3: quadratic(10.35e9, 550e6),
        4: quadratic(10.80e9, 550e6),
    }
    uses = fit.bands_used(curves_for(bands))
    assert [use.band for use in uses] == [1, 2, 3]

    partial = uses[0]
    assert partial.vctrl.min() == pytest.approx(0.57 + 50e6 / 550e6, abs=1e-6)
    assert partial.vctrl.max() == pytest.approx(0.84)
    whole = uses[1]
    assert whole.vctrl.min() == pytest.approx(0.30) and whole.vctrl.max() == pytest.approx(0.84)
    assert whole.gain_min == pytest.approx(500e6 - 600e6 * 0.27, rel=1e-6)
    assert whole.gain_max == pytest.approx(500e6 + 600e6 * 0.27, rel=1e-6)
    assert uses[2].vctrl.max() == pytest.approx(0.57 - 100e6 / 550e6, abs=1e-6)


def test_band_meeting_the_range_between_grid_points():
    uses = fit.bands_used(curves_for({0: quadratic(9.75e9 - 0.2695 * 500e6, 500e6)}))
    assert uses[0].vctrl == pytest.approx([0.8395, 0.840], abs=1e-6)


def test_no_band_in_range_raises():
    with pytest.raises(FitError):
        fit.bands_used(curves_for({0: quadratic(9.0e9, 550e6)}))


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_gain_range_over_bands_in_either_order(order):
    bands = {order[0]: quadratic(9.9e9, 400e6), order[1]: quadratic(10.1e9, 700e6)}
    uses = fit.bands_used(curves_for(bands))
    assert fit.gain_range(uses) == pytest.approx((400e6, 700e6), rel=1e-6)
    pairs = fit.used_gains(curves_for(bands))
    assert sorted(gain for _, gain in pairs) == pytest.approx([400e6, 400e6, 700e6, 700e6], rel=1e-6)


# bad input

@pytest.mark.parametrize("text", [
    "",
    "band,vctrl_v,freq_hz\n",
    "band,vctrl_v,freq_hz\n0,0.3,abc\n",
    "band,vctrl_v,freq_hz\n0,0.3\n",
    "band,vctrl_v,freq_hz\nx,0.3,1e10\n",
    "band,vctrl_v,freq_hz\n0,0.3,nan\n",
    "band,vctrl_v,freq_hz\n0,0.3,-1e10\n",
    "band,vctrl_v,freq_hz\n0,0.3,1e10\n0,0.3,1.1e10\n",
    "vctrl,band,freq\n0.3,0,1e10\n",
])
def test_garbled_tuning_raises(tmp_path, text):
    path = tmp_path / "osc_tuning.csv"
    path.write_text(text)
    with pytest.raises(FitError):
        fit.load_tuning(path)


def test_missing_tuning_raises(tmp_path):
    with pytest.raises(FitError):
        fit.load_tuning(tmp_path / "osc_tuning.csv")


def test_too_few_or_short_data_raise():
    with pytest.raises(FitError):
        fit.fit_band(0, [0.3, 0.5, 0.84], [9.9e9, 10.0e9, 10.1e9])
    short = np.linspace(0.30, 0.70, 21)
    with pytest.raises(FitError):
        fit.fit_band(0, short, quadratic(10e9, 500e6)(short))
    with pytest.raises(FitError):
        fit.fit_tuning({})
    with pytest.raises(FitError):
        fit.curve(curves_for({0: quadratic(10e9, 500e6)}), 3)


# step from a settled state

def step_run(gain=560e6, lag=6e-9, low=0.68, high=0.70, stop=34e-9, step_time=10e-9):
    time = np.arange(0, stop, 2e-12)
    after = np.clip(time - step_time, 0, None)
    freq = 10.0e9 + gain * (high - low) * (1 - np.exp(-after / lag)) * (time > step_time)
    vdiff = np.sin(2 * np.pi * np.cumsum(freq) * 2e-12)
    vctrl = np.where(time > step_time, high, low)
    return time, vdiff, vctrl


def test_step_reads_the_settled_gain_and_its_lag():
    step = fit.step_gain(*step_run(), 10e-9, 2e-9)
    # 24 ns is four lags, so the last read still sits 2 % short of the step
    assert step.gain == pytest.approx(560e6 * (1 - np.exp(-23 / 6)), rel=0.01)
    assert step.level == pytest.approx(0.69, abs=1e-6)
    assert (step.low, step.settled_hz) == (pytest.approx(0.68, abs=1e-6), pytest.approx(10.0e9, abs=20e3))
    assert step.lag == pytest.approx(6e-9, abs=0.3e-9)
    fast = fit.step_gain(*step_run(lag=2e-9), 10e-9, 2e-9)
    assert fast.gain == pytest.approx(560e6, rel=0.005)
    assert fast.lag == pytest.approx(2e-9, abs=0.3e-9)


def test_step_down_reads_the_same_gain():
    up = fit.step_gain(*step_run(low=0.68, high=0.70, lag=2e-9), 10e-9, 2e-9)
    down = fit.step_gain(*step_run(low=0.70, high=0.68, lag=2e-9), 10e-9, 2e-9)
    assert down.gain == pytest.approx(up.gain, rel=0.005)
    assert fit.step_gain(*step_run(gain=280e6, lag=2e-9), 10e-9, 2e-9).gain == pytest.approx(280e6, rel=0.005)


def test_step_without_a_move_or_a_tail_fails():
    time, vdiff, vctrl = step_run()
    with pytest.raises(FitError):
        fit.step_gain(time, vdiff, np.full_like(vctrl, 0.69), 10e-9, 2e-9)
    with pytest.raises(FitError):
        fit.step_gain(time[time < 14e-9], vdiff[time < 14e-9], vctrl[time < 14e-9], 10e-9, 2e-9)


def test_gain_error_in_either_order():
    assert fit.gain_error_pct(600e6, 560e6) == pytest.approx(100 * 40 / 560)
    assert fit.gain_error_pct(520e6, 560e6) == pytest.approx(100 * 40 / 560)
    with pytest.raises(FitError):
        fit.gain_error_pct(600e6, -560e6)
    with pytest.raises(FitError):
        fit.gain_error_pct(600e6, float("nan"))
