import math
from dataclasses import replace

import numpy as np
import pytest

from opal import model, noise
from opal.model import Loop
from opal.noise import NoiseError, Sensitivity

PLAN = Loop(c_vctrl=0.27e-12)
KT4 = 4 * noise.BOLTZMANN * 300.15


# impulse sensitivity

def kicked_tank(charge, capacitance=1e-12, amplitude=0.4, frequency=10e9, kicks=20, spacing=8.05):
    # an ideal tank: a charge q at phase wt + psi moves psi by -q sin(wt + psi) / (C A)
    period = 1 / frequency
    w = 2 * np.pi * frequency
    kick_times = 3e-9 + np.arange(kicks) * spacing * period
    time = np.arange(0, kick_times[-1] + spacing * period, period / 200)
    psi = np.zeros_like(time)
    shift = 0.0
    truth = []
    for kick in kick_times:
        step = -charge * math.sin(w * kick + shift) / (capacitance * amplitude)
        # phase from the rising crossing of cos, which sits at wt = 3 pi / 2
        truth.append(((w * kick + shift - 1.5 * np.pi) % (2 * np.pi), step / charge))
        shift += step
        psi[time >= kick] = shift
    free = amplitude * np.cos(w * time)
    kicked = amplitude * np.cos(w * time + psi)
    return time, kicked, free, kick_times, np.array(sorted(truth))


def test_kicks_on_a_sinusoid_give_cos_over_qmax():
    charge = 8e-15
    time, kicked, free, kick_times, truth = kicked_tank(charge)
    found = noise.sensitivity_from_kicks(time, kicked, time, free, kick_times, charge)
    qmax = 1e-12 * 0.4
    assert found.period == pytest.approx(100e-12, rel=1e-6)
    assert found.phase == pytest.approx(truth[:, 0], abs=0.01)
    assert found.per_charge == pytest.approx(truth[:, 1], abs=0.01 / qmax)
    assert found(0.0) == pytest.approx(1 / qmax, rel=0.03)
    assert found(np.pi) == pytest.approx(-1 / qmax, rel=0.03)
    assert abs(found(np.pi / 2)) < 0.05 / qmax


def test_kicks_outside_the_record_or_without_charge_fail():
    time, kicked, free, kick_times, _ = kicked_tank(8e-15)
    with pytest.raises(NoiseError):
        noise.sensitivity_from_kicks(time, kicked, time, free, kick_times, 0.0)
    with pytest.raises(NoiseError):
        noise.sensitivity_from_kicks(time, kicked, time, free, np.append(kick_times, time[-1] + 1e-9), 8e-15)
    with pytest.raises(NoiseError):
        noise.sensitivity_from_kicks(time[:3], kicked[:3], time, free, kick_times, 8e-15)
    garbled = kicked.copy()
    garbled[500] = np.nan
    with pytest.raises(NoiseError):
        noise.sensitivity_from_kicks(time, garbled, time, free, kick_times, 8e-15)


def test_tank_noise_through_the_sensitivity():
    # both sides loaded by R to ground: S_phi = 4kT / (R C^2 A^2 (2 pi f)^2)
    capacitance, amplitude, resistance = 1e-12, 0.4, 400.0
    phase = np.linspace(0, 2 * np.pi, 64, endpoint=False)
    sensitivity = Sensitivity(phase, np.cos(phase) / (capacitance * amplitude), 100e-12)
    points = np.linspace(0, 2 * np.pi, 10, endpoint=False)
    density = np.full(points.size, 2 * KT4 / resistance)
    offsets = np.array([1e5, 1e6])
    found = noise.oscillator_phase_noise(sensitivity, points, density, density, offsets)
    expected = KT4 / (resistance * (capacitance * amplitude) ** 2 * (2 * np.pi * offsets) ** 2)
    assert found == pytest.approx(expected, rel=0.01)


def test_common_current_meets_only_the_even_part():
    phase = np.linspace(0, 2 * np.pi, 64, endpoint=False)
    sensitivity = Sensitivity(phase, np.full(phase.size, 3e12), 100e-12)
    points = np.linspace(0, 2 * np.pi, 8, endpoint=False)
    offsets = np.array([1e6])
    only_common = noise.oscillator_phase_noise(sensitivity, points, np.zeros(8), np.full(8, 1e-22), offsets)
    only_differential = noise.oscillator_phase_noise(sensitivity, points, np.full(8, 1e-22), np.zeros(8), offsets)
    assert only_common == pytest.approx(9e24 * 1e-22 / (2 * np.pi * 1e6) ** 2, rel=1e-9)
    assert only_differential == pytest.approx(0.0, abs=1e-30)
    with pytest.raises(NoiseError):
        noise.oscillator_phase_noise(sensitivity, points, np.zeros(7), np.zeros(8), offsets)


# integration

def test_white_phase_noise_integral():
    offsets = np.geomspace(10e3, 100e6, 50)
    density = np.full(offsets.size, 2e-12)
    expected = math.sqrt(2e-12 * (100e6 - 10e3)) / (2 * np.pi * 10e9)
    assert noise.integrated_jitter(offsets, density, 10e9) == pytest.approx(expected, rel=1e-9)
    assert expected == pytest.approx(225e-15, rel=0.01)


def test_falling_phase_noise_integral():
    offsets = np.geomspace(1e3, 1e9, 7)
    density = 1e-2 / offsets**2
    expected = math.sqrt(1e-2 * (1 / 10e3 - 1 / 100e6)) / (2 * np.pi * 10e9)
    assert noise.integrated_jitter(offsets, density, 10e9) == pytest.approx(expected, rel=1e-9)


def test_integration_refuses_short_or_garbled_spectra():
    offsets = np.geomspace(100e3, 100e6, 20)
    with pytest.raises(NoiseError):
        noise.integrated_jitter(offsets, np.full(20, 1e-12), 10e9)
    offsets = np.geomspace(10e3, 100e6, 20)
    bad = np.full(20, 1e-12)
    bad[4] = np.nan
    with pytest.raises(NoiseError):
        noise.integrated_jitter(offsets, bad, 10e9)
    with pytest.raises(NoiseError):
        noise.integrated_jitter(offsets[::-1], np.full(20, 1e-12), 10e9)


def test_sampled_white_jitter():
    # 1 ps a sample at 312.5 MHz, integrated over the whole Nyquist band, is 1 ps again
    density = noise.white_jitter_density(1e-12, 312.5e6, 312.5e6)
    assert math.sqrt(density * 312.5e6 / 2) / (2 * np.pi * 312.5e6) == pytest.approx(1e-12, rel=1e-12)


def test_reference_profile():
    levels = 10 * np.log10(noise.reference_density(np.array([1e3, 10e3, 100e3, 1e6, 50e6])) / 2)
    assert levels == pytest.approx([-130, -130, -140, -150, -150], abs=1e-9)


# loop shaping

def test_filter_noise_is_a_capacitive_divider_at_low_frequency():
    found = noise.filter_noise_at_vctrl(PLAN, np.array([1.0]), 27.0)
    total = PLAN.c1 + PLAN.c2 + PLAN.c_out
    assert found["r1"][0] == pytest.approx(KT4 * PLAN.r1 * (PLAN.c1 / total) ** 2, rel=1e-3)
    assert found["r3"][0] == pytest.approx(KT4 * PLAN.r3 * ((PLAN.c1 + PLAN.c2) / total) ** 2, rel=1e-3)


def test_reference_is_multiplied_by_n_inside_the_band():
    offsets = np.geomspace(10e3, 100e6, 41)
    spectra = noise.loop_spectra(PLAN, offsets, np.full(offsets.size, 1e-14), np.full(offsets.size, 1e-24), 27.0)
    assert spectra["ref"][0] == pytest.approx(PLAN.n**2 * noise.reference_density(offsets[:1])[0], rel=0.01)
    assert spectra["osc"][-1] == pytest.approx(1e-14, rel=0.02)
    assert spectra["osc"][0] < 1e-3 * 1e-14
    assert spectra["pump"][0] == pytest.approx(1e-24 * (2 * np.pi * PLAN.n / PLAN.icp) ** 2, rel=0.01)


def test_divider_time_error_enters_as_the_reference_does():
    offsets = np.geomspace(10e3, 100e6, 41)
    common = (PLAN, offsets, np.full(offsets.size, 1e-14), np.full(offsets.size, 1e-24), 27.0)
    # white 50 fs at every fb edge
    white = np.full(offsets.size, 2 * 50e-15**2 / PLAN.fref)
    spectra = noise.loop_spectra(*common, divider_density=white)
    expected = noise.white_jitter_density(50e-15, PLAN.fref, PLAN.fref)
    assert spectra["divider"][0] == pytest.approx(PLAN.n**2 * expected, rel=0.01)
    assert spectra["divider"] / spectra["ref"] == pytest.approx(expected / noise.reference_density(offsets), rel=1e-9)
    assert noise.loop_spectra(*common, divider_density=4 * white)["divider"] == pytest.approx(4 * spectra["divider"])
    assert "divider" not in noise.loop_spectra(*common)
    for bad in (np.zeros(offsets.size), -white, white[:-1], np.where(offsets > 1e6, np.nan, white)):
        with pytest.raises(NoiseError):
            noise.loop_spectra(*common, divider_density=bad)


# divider edges

def ramp(time, start, slope, low=0.0, high=1.2):
    # a clipped linear edge from low, or from high when the slope is negative
    if slope > 0:
        return np.clip(low + slope * (time - start), low, high)
    return np.clip(high + slope * (time - start), low, high)


def test_edge_path_follows_the_last_rising_edge_back():
    time = np.arange(0, 2e-9, 1e-12)
    # the first output toggles three times, and only its last crossing before the second's counts
    first = ramp(time, 0.2e-9, 40e9) - ramp(time, 0.6e-9, 40e9) + ramp(time, 1.0e-9, 40e9)
    second = ramp(time, 1.05e-9, -20e9)
    third = ramp(time, 1.2e-9, 60e9)
    times, slopes = noise.edge_path(time, [first, second, third], [0.6, 0.5, 0.6], 200e-12)
    assert times == pytest.approx([1.015e-9, 1.085e-9, 1.21e-9], abs=1e-15)
    assert slopes == pytest.approx([40e9, -20e9, 60e9], rel=1e-9)
    times, slopes = noise.edge_path(time, [first, second], [0.6, 0.5], 200e-12, edge="fall")
    assert times[-1] == pytest.approx(1.085e-9, abs=1e-15)
    assert slopes[-1] < 0


def test_edge_path_refuses_a_missing_late_or_garbled_edge():
    time = np.arange(0, 2e-9, 1e-12)
    late = ramp(time, 1.5e-9, 40e9)
    early = ramp(time, 0.5e-9, 40e9)
    with pytest.raises(NoiseError):
        noise.edge_path(time, [late, early], [0.6, 0.6], 2e-9)
    with pytest.raises(NoiseError):
        noise.edge_path(time, [early, late], [0.6, 0.6], 200e-12)
    assert noise.edge_path(time, [early, late], [0.6, 0.6], 1.1e-9)[0][0] == pytest.approx(0.515e-9, abs=1e-15)
    with pytest.raises(NoiseError):
        noise.edge_path(time, [early, late], [0.6], 2e-9)
    with pytest.raises(NoiseError):
        noise.edge_path(time, [early, late], [0.6, 1.5], 2e-9)
    garbled = late.copy()
    garbled[100] = np.nan
    with pytest.raises(NoiseError):
        noise.edge_path(time, [early, garbled], [0.6, 0.6], 2e-9)
    with pytest.raises(NoiseError):
        noise.edge_path(time, [early, late], [0.6, 0.6], 2e-9, edge="both")


WHITE_FREQUENCY = np.geomspace(1e3, 10e12, 101)


def test_white_current_over_a_window_is_the_gathered_charge():
    # q = integral of i over T has a variance S T / 2 for a one-sided density S
    white = np.full(WHITE_FREQUENCY.size, 1e-24)
    found = noise.edge_jitter(WHITE_FREQUENCY, white, 20e-12, 50e-6)
    assert found == pytest.approx(math.sqrt(1e-24 * 20e-12 / 2) / 50e-6, rel=1e-3)
    assert noise.edge_jitter(WHITE_FREQUENCY, white, 40e-12, 50e-6) == pytest.approx(math.sqrt(2) * found, rel=1e-3)
    assert noise.edge_jitter(WHITE_FREQUENCY, white, 20e-12, -100e-6) == pytest.approx(found / 2, rel=1e-9)


def test_white_edge_noise_folds_into_a_flat_density():
    rate, window, current = 312.5e6, 20e-12, 50e-6
    offsets = np.geomspace(10e3, 100e6, 9)
    white = np.full(WHITE_FREQUENCY.size, 1e-24)
    found = noise.edge_time_density(WHITE_FREQUENCY, white, window, current, rate, offsets)
    # white samples of variance s^2 at the rate have a one-sided density 2 s^2 / rate
    jitter = noise.edge_jitter(WHITE_FREQUENCY, white, window, current)
    assert found == pytest.approx(np.full(offsets.size, 2 * jitter**2 / rate), rel=2e-3)
    doubled = noise.edge_time_density(WHITE_FREQUENCY, white, 2 * window, current, rate, offsets)
    assert doubled == pytest.approx(2 * found, rel=2e-3)


def test_slow_edge_noise_stays_at_its_own_offset():
    rate, window, current = 312.5e6, 20e-12, 50e-6
    offsets = np.array([10e3, 1e6, 100e6])
    flicker = 1e-24 * (1 + 1e9 / WHITE_FREQUENCY)
    found = noise.edge_time_density(WHITE_FREQUENCY, flicker, window, current, rate, offsets)
    white = noise.edge_time_density(WHITE_FREQUENCY, np.full(WHITE_FREQUENCY.size, 1e-24), window, current, rate,
                                    offsets)
    # a slow current moves the edge by i T / I
    assert found - white == pytest.approx(1e-24 * 1e9 / offsets * window**2 / current**2, rel=2e-3)


def test_edge_noise_refuses_a_short_or_garbled_spectrum():
    rate, window, current = 312.5e6, 20e-12, 50e-6
    white = np.full(WHITE_FREQUENCY.size, 1e-24)
    offsets = np.geomspace(10e3, 100e6, 9)
    short = WHITE_FREQUENCY < 100e9
    with pytest.raises(NoiseError):
        noise.edge_time_density(WHITE_FREQUENCY[short], white[short], window, current, rate, offsets)
    with pytest.raises(NoiseError):
        noise.edge_jitter(WHITE_FREQUENCY, np.where(WHITE_FREQUENCY > 1e9, np.nan, white), window, current)
    with pytest.raises(NoiseError):
        noise.edge_jitter(WHITE_FREQUENCY, white[:-1], window, current)
    with pytest.raises(NoiseError):
        noise.edge_jitter(WHITE_FREQUENCY, white, window, 0.0)
    with pytest.raises(NoiseError):
        noise.edge_jitter(WHITE_FREQUENCY, white, -window, current)
    with pytest.raises(NoiseError):
        noise.edge_time_density(WHITE_FREQUENCY, white, window, current, rate, np.array([10e3, 200e6]))


# reference spur

def test_sideband_against_a_modulated_carrier():
    fm, deviation = 312.5e6, 40e3
    samples, rate = 2**16, 64 * fm
    t = np.arange(samples) / rate
    carrier = 20 * fm
    wave = np.cos(2 * np.pi * carrier * t + deviation / fm * np.sin(2 * np.pi * fm * t))
    spectrum = np.abs(np.fft.rfft(wave))
    bins = np.fft.rfftfreq(samples, 1 / rate)
    main = spectrum[np.argmin(np.abs(bins - carrier))]
    side = spectrum[np.argmin(np.abs(bins - carrier - fm))]
    measured = 20 * np.log10(side / main)
    assert noise.sideband_dbc(500e6, deviation / 500e6, fm) == pytest.approx(measured, abs=0.05)


def test_charge_pulses_once_a_period_have_a_fundamental_of_2_q_fref():
    charge, fref = 2e-15, PLAN.fref
    samples = 4096
    current = np.zeros(samples)
    current[::256] = charge * fref * 256
    fundamental = 2 * np.abs(np.fft.rfft(current))[16] / samples
    assert fundamental == pytest.approx(2 * charge * fref, rel=1e-9)
    ripple = noise.ripple_at_reference(PLAN, charge)
    assert ripple == pytest.approx(fundamental * abs(PLAN.z_vctrl(2j * np.pi * fref)), rel=1e-9)


def test_spur_grows_6_db_with_twice_the_charge():
    one = noise.reference_spur_dbc(PLAN, 2e-15)
    two = noise.reference_spur_dbc(PLAN, -4e-15)
    assert two - one == pytest.approx(20 * math.log10(2), abs=1e-9)
    assert -75 < one < -45
    with pytest.raises(NoiseError):
        noise.reference_spur_dbc(PLAN, 0.0)


# phase noise table and plot

def test_phase_noise_table_round_trip_and_garbled(tmp_path):
    from opal import plots
    path = tmp_path / "phase_noise.csv"
    path.write_text("offset_hz,osc_dbc_hz,sum_dbc_hz\n1e4,-80,-79\n1e6,-110,-108\n")
    offsets, sources = plots.read_phase_noise(path)
    assert offsets == pytest.approx([1e4, 1e6])
    assert sources["osc"] == pytest.approx([-80, -110])
    plots.phase_noise_plot(path, tmp_path / "pn.png", "test")
    assert (tmp_path / "pn.png").stat().st_size > 1000
    path.write_text("offset_hz,osc_dbc_hz\n1e4,-80\n1e6,nan\n")
    with pytest.raises(ValueError):
        plots.read_phase_noise(path)
    with pytest.raises(ValueError):
        plots.read_phase_noise(tmp_path / "missing.csv")


def test_gated_noise_keeps_duty_squared_of_slow_noise_and_duty_of_white():
    frequency = np.geomspace(1e3, 1e9, 61)
    white = np.full(61, 1e-22)
    offsets = np.array([1e4, 1e6])
    assert noise.gated_density(frequency, white, 0.1, 312.5e6, offsets) == pytest.approx(0.1 * 1e-22, rel=1e-9)
    slow = 1e-22 * (1 + 1e6 / frequency)
    found = noise.gated_density(frequency, slow, 0.1, 312.5e6, offsets)
    expected = 0.01 * slow[[10, 30]] + 0.09 * 1e-22 * (1 + 1e6 / 312.5e6)
    assert found == pytest.approx(expected, rel=1e-6)
    with pytest.raises(NoiseError):
        noise.gated_density(frequency[:30], white[:30], 0.1, 312.5e6, offsets)
    with pytest.raises(NoiseError):
        noise.gated_density(frequency, white, 1.5, 312.5e6, offsets)


def test_ripple_resistor_noise_reaches_the_varactors():
    ripple = Loop(c_vctrl=0.6e-12, r_ripple=6e3)
    found = noise.filter_noise_at_vctrl(ripple, np.array([1.0, 50e6]), 27.0)
    total = ripple.c1 + ripple.c2 + ripple.c_out
    assert found["r1"][0] == pytest.approx(KT4 * ripple.r1 * (ripple.c1 / total) ** 2, rel=1e-3)
    assert found["ripple"][0] == pytest.approx(KT4 * 6e3 * ((total - 0.6e-12) / total) ** 2, rel=1e-3)
    assert found["ripple"][1] < found["ripple"][0]


def test_spur_takes_the_worst_static_error_in_either_order():
    from opal.characterise import worst_static_error
    from opal.spice import SimulationError
    found = {"static_phase_error_ps": [4.0], "spe_030_ps": [-4.0], "spe_057_ps": [-9.5], "spe_084_ps": [2.0]}
    assert worst_static_error(found) == (-9.5, "spe_057_ps")
    found = {"static_phase_error_ps": [9.5, 3.0], "spe_030_ps": [-1.0]}
    assert worst_static_error(found) == (9.5, "static_phase_error_ps")
    found = {"static_phase_error_ps": [3.0, 9.5], "spe_030_ps": [-1.0]}
    assert worst_static_error(found) == (9.5, "static_phase_error_ps")
    with pytest.raises(SimulationError):
        worst_static_error({"spe_030_ps": [-4.0]})
    with pytest.raises(SimulationError):
        worst_static_error({"static_phase_error_ps": [4.0], "spe_030_ps": [math.nan]})


def pump_bench_from(tmp_path, monkeypatch, text):
    from opal import characterise

    def logged(name, deck, corner):
        folder = tmp_path / name
        folder.mkdir()
        (folder / "ngspice.log").write_text(text)
        return folder, 12.0

    monkeypatch.setattr(characterise, "run", logged)
    corner = type("Corner", (), {"header": tmp_path / "header.spice", "netlist": tmp_path / "cells.spice"})()
    return characterise.pump_bench(corner)


GAINS = "detector_gain_030_ua = 180\ndetector_gain_057_ua = 210\ndetector_gain_084_ua = 330\n"


def test_reset_pulse_is_read_from_the_pump_deck(tmp_path, monkeypatch):
    text = "static_phase_error_ps = 1.07\nspe_057_ps = -1.02\nreset_pulse_ps = 154.3\n" + GAINS
    reset, found = pump_bench_from(tmp_path, monkeypatch, text)
    assert reset == pytest.approx(154.3e-12)
    assert found["detector_gain_084_ua"] == [330.0]


def test_reset_pulse_missing_fails(tmp_path, monkeypatch):
    from opal.spice import SimulationError
    with pytest.raises(SimulationError):
        pump_bench_from(tmp_path, monkeypatch, "static_phase_error_ps = 1.07\n")


def test_detector_gain_between_the_held_levels():
    from opal.characterise import detector_gain, figures
    found = figures(GAINS)
    assert detector_gain(found, 0.57) == pytest.approx(210e-6)
    assert detector_gain(found, 0.30) == pytest.approx(180e-6)
    # a third of the way from 0.57 to 0.84 V
    assert detector_gain(found, 0.66) == pytest.approx(250e-6)
    assert detector_gain(found, 0.435) == pytest.approx(195e-6)
    # the levels in the other order read the other way
    swapped = figures("detector_gain_030_ua = 330\ndetector_gain_057_ua = 210\ndetector_gain_084_ua = 180\n")
    assert detector_gain(swapped, 0.66) == pytest.approx(200e-6)


@pytest.mark.parametrize("text, vctrl", [
    ("detector_gain_030_ua = 180\ndetector_gain_057_ua = 210\n", 0.57),
    ("detector_gain_030_ua = 180\ndetector_gain_057_ua = -210\ndetector_gain_084_ua = 330\n", 0.57),
    ("detector_gain_030_ua = 180\ndetector_gain_057_ua = nan\ndetector_gain_084_ua = 330\n", 0.57),
    (GAINS, 0.9),
])
def test_detector_gain_missing_or_garbled_fails(text, vctrl):
    from opal.characterise import detector_gain, figures
    from opal.spice import SimulationError
    with pytest.raises(SimulationError):
        detector_gain(figures(text), vctrl)


def test_pump_noise_is_referred_through_the_detector_gain():
    offsets = np.array([1e4, 1e6])
    flat = np.full(2, 1e-24)
    ideal = noise.loop_spectra(PLAN, offsets, flat, flat, 27.0)
    steep = noise.loop_spectra(replace(PLAN, detector_gain=2 * PLAN.icp), offsets, flat, flat, 27.0)
    ratio = steep["pump"] / ideal["pump"]
    closed = np.abs(replace(PLAN, detector_gain=2 * PLAN.icp).closed_loop(2j * np.pi * offsets)) ** 2
    closed /= np.abs(PLAN.closed_loop(2j * np.pi * offsets)) ** 2
    assert ratio == pytest.approx(closed / 4, rel=1e-9)
