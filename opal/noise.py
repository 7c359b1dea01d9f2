import math
from dataclasses import dataclass

import numpy as np

from . import measure

BOLTZMANN = 1.380649e-23
BAND = (10e3, 100e6)

# typical reference source at 312.5 MHz, single sideband
REFERENCE_PROFILE = ((10e3, -130.0), (1e6, -150.0))


class NoiseError(ValueError):
    pass


def _finite(name, values):
    values = np.asarray(values, dtype=float)
    if values.size == 0 or not np.all(np.isfinite(values)):
        raise NoiseError(f"{name}: empty or not finite")
    return values


# impulse sensitivity

@dataclass(frozen=True)
class Sensitivity:
    phase: np.ndarray
    per_charge: np.ndarray
    period: float

    def __call__(self, theta):
        # periodic linear interpolation, rad/C
        theta = np.mod(np.asarray(theta, dtype=float), 2 * np.pi)
        phase = np.concatenate([self.phase - 2 * np.pi, self.phase, self.phase + 2 * np.pi])
        values = np.tile(self.per_charge, 3)
        return np.interp(theta, phase, values)

    def differential(self, theta):
        return 0.5 * (self(theta) - self(np.asarray(theta) + np.pi))

    def common(self, theta):
        return 0.5 * (self(theta) + self(np.asarray(theta) + np.pi))


def sensitivity_from_kicks(time, kicked, reference_time, reference, kick_times, charge, average=3):
    # phase shift of the kicked run against the unkicked one, read just before the next kick;
    # kick phase counted from the kicked run's own last rising crossing of the differential voltage
    if not (math.isfinite(charge) and charge != 0):
        raise NoiseError(f"kick charge {charge!r}")
    kick_times = np.sort(_finite("kick times", kick_times))
    edges = measure.crossings(_finite("time", time), _finite("kicked run", kicked), 0.0, "rise")
    base = measure.crossings(_finite("reference time", reference_time), _finite("unkicked run", reference), 0.0,
                             "rise")
    if base.size < 4 or edges.size < 4:
        raise NoiseError("fewer than four rising crossings in a run")
    period = float(np.median(np.diff(base)))

    # pair each unkicked crossing with the nearest kicked one
    index = np.clip(np.searchsorted(edges, base), 1, edges.size - 1)
    nearest = np.where(np.abs(edges[index - 1] - base) <= np.abs(edges[index] - base), edges[index - 1], edges[index])
    delay = nearest - base
    if np.any(np.abs(delay) > 0.25 * period):
        raise NoiseError("a kick moved a crossing by more than a quarter period")

    ends = np.append(kick_times[1:], base[-1] + period / 2)
    if kick_times[0] <= max(base[0], edges[0]) or ends[-1] > base[-1] + period:
        raise NoiseError("kicks outside the recorded crossings")
    phases, shifts = [], []
    before = 0.0
    for kick, end in zip(kick_times, ends):
        window = np.nonzero((base > kick) & (base < end))[0]
        if window.size < average + 1:
            raise NoiseError(f"only {window.size} crossings between kicks at {kick:.4g} s")
        after = float(np.mean(delay[window[-average:]]))
        previous = edges[edges <= kick][-1]
        phases.append(2 * np.pi * ((kick - previous) / period % 1.0))
        shifts.append(-2 * np.pi * (after - before) / period)
        before = after
    order = np.argsort(phases)
    return Sensitivity(np.array(phases)[order], np.array(shifts)[order] / charge, period)


def oscillator_phase_noise(sensitivity, points, differential_density, common_density, offsets):
    # white cyclostationary currents into the tank through the impulse sensitivity, one-sided S_phi in rad^2/Hz:
    # S_phi(f) = mean over the cycle of (h_d^2 S_d + h_c^2 S_c) / (2 pi f)^2
    points = _finite("noise points", points)
    sd = _finite("differential density", differential_density)
    sc = _finite("common density", common_density)
    if not (points.shape == sd.shape == sc.shape) or np.any(sd < 0) or np.any(sc < 0):
        raise NoiseError("noise points and densities differ in shape or are negative")
    offsets = _finite("offsets", offsets)
    rate = np.mean(sensitivity.differential(points) ** 2 * sd + sensitivity.common(points) ** 2 * sc)
    return rate / (2 * np.pi * offsets) ** 2


# integration

def integrated_jitter(offsets, phase_density, carrier_hz, band=BAND):
    # rms jitter in seconds from one-sided S_phi, each segment integrated as a power law
    offsets = _finite("offsets", offsets)
    density = _finite("phase density", phase_density)
    if offsets.shape != density.shape or offsets.size < 2 or np.any(np.diff(offsets) <= 0):
        raise NoiseError("offsets must rise and match the densities")
    if np.any(density <= 0) or carrier_hz <= 0:
        raise NoiseError("densities and carrier must be positive")
    low, high = band
    if offsets[0] > low * (1 + 1e-9) or offsets[-1] < high * (1 - 1e-9):
        raise NoiseError(f"offsets cover {offsets[0]:g} to {offsets[-1]:g} Hz, short of the band")
    grid = np.unique(np.concatenate([[low, high], offsets[(offsets > low) & (offsets < high)]]))
    values = np.exp(np.interp(np.log(grid), np.log(offsets), np.log(density)))
    f0, f1, s0, s1 = grid[:-1], grid[1:], values[:-1], values[1:]
    slope = np.log(s1 / s0) / np.log(f1 / f0)
    flat = np.abs(slope + 1) < 1e-9
    safe = np.where(flat, 0.0, slope + 1)
    with np.errstate(divide="ignore", invalid="ignore"):
        power = np.where(flat, s0 * f0 * np.log(f1 / f0), s0 * f0 * ((f1 / f0) ** safe - 1) / np.where(flat, 1, safe))
    return math.sqrt(float(np.sum(power))) / (2 * np.pi * carrier_hz)


def white_jitter_density(jitter_s, rate_hz, carrier_hz):
    # one-sided S_phi of a white phase error sampled once a period of rate_hz, as seen on the carrier
    return 2 * (2 * np.pi * carrier_hz * jitter_s) ** 2 / rate_hz


def reference_density(offsets, profile=REFERENCE_PROFILE):
    (f_low, l_low), (f_floor, l_floor) = profile
    offsets = _finite("offsets", offsets)
    slope = (l_floor - l_low) / math.log10(f_floor / f_low)
    level = l_low + slope * np.log10(np.clip(offsets, f_low, f_floor) / f_low)
    return 2 * 10 ** (level / 10)


def gated_density(frequency, density, duty, rate_hz, offsets):
    # noise that flows only for a duty share of each period: the band near zero keeps duty^2 of itself,
    # and the bands folded down from the harmonics add duty - duty^2 of the density found at the rate
    frequency = _finite("frequency", frequency)
    density = _finite("density", density)
    if frequency.shape != density.shape or np.any(np.diff(frequency) <= 0) or np.any(density <= 0):
        raise NoiseError("frequency must rise and densities be positive")
    if not 0 < duty <= 1:
        raise NoiseError(f"duty {duty!r} outside 0 to 1")
    offsets = _finite("offsets", offsets)
    if frequency[0] > offsets.min() or frequency[-1] < max(offsets.max(), rate_hz):
        raise NoiseError(f"densities cover {frequency[0]:g} to {frequency[-1]:g} Hz, short of the band or the rate")

    def at(f):
        return np.exp(np.interp(np.log(f), np.log(frequency), np.log(density)))

    return duty**2 * at(offsets) + (duty - duty**2) * at(rate_hz)


# divider edges

def edge_path(time, outputs, levels, within, edge="rise"):
    # crossing time and slope of each gate output along one edge, first gate first: the last output's
    # last crossing in the given direction, then each earlier output's last crossing of its level
    # before the crossing of the gate that it drives, no more than within seconds before it
    time = _finite("time", time)
    if len(outputs) == 0 or len(outputs) != len(levels):
        raise NoiseError("one level is needed for each gate output")
    if time.size < 2 or np.any(np.diff(time) <= 0):
        raise NoiseError("time must rise")
    if edge not in ("rise", "fall"):
        raise NoiseError(f"unknown edge {edge!r}")
    times, slopes = np.empty(len(outputs)), np.empty(len(outputs))
    limit = math.inf
    for index in range(len(outputs) - 1, -1, -1):
        wave = _finite(f"output {index}", outputs[index])
        level = float(levels[index])
        if wave.shape != time.shape or not math.isfinite(level):
            raise NoiseError(f"output {index}: length or level does not fit the record")
        above = wave >= level
        if index == len(outputs) - 1:
            wanted = ~above[:-1] & above[1:] if edge == "rise" else above[:-1] & ~above[1:]
        else:
            wanted = above[:-1] != above[1:]
        segments = np.nonzero(wanted)[0]
        t0, t1, v0, v1 = time[segments], time[segments + 1], wave[segments], wave[segments + 1]
        crossings = t0 + (level - v0) * (t1 - t0) / (v1 - v0)
        earlier = np.nonzero(crossings < limit)[0]
        if earlier.size == 0 or (math.isfinite(limit) and crossings[earlier[-1]] < limit - within):
            raise NoiseError(f"output {index} does not cross {level:g} within {within:g} s before the gate "
                             "that it drives")
        k = earlier[-1]
        times[index], slopes[index] = crossings[k], (v1[k] - v0[k]) / (t1[k] - t0[k])
        limit = times[index]
    return times, slopes


def _window_weight(frequency, window):
    # |H|^2 of a charge gathered over a window: sin^2(pi f T) / (pi f)^2
    return np.where(frequency > 0, np.sin(np.pi * frequency * window) ** 2
                    / np.maximum(np.pi * frequency, 1e-300) ** 2, window**2)


def _gathered(frequency, density, window, low):
    # integral of S |H|^2 from low upwards; past four times the window's rate sin^2 is taken at its mean of
    # one half, so that a log grid needs not follow its ripple, and past the spectrum's top S is taken as flat
    top, split = frequency[-1], 4 / window

    def at(points):
        return np.exp(np.interp(np.log(points), np.log(frequency), np.log(density)))

    def area(grid, values):
        return float(np.sum(np.diff(grid) * (values[:-1] + values[1:]) / 2))

    total = 0.0
    if low < split:
        grid = np.geomspace(low, split, 4000)
        total += area(grid, at(grid) * _window_weight(grid, window))
    grid = np.geomspace(max(low, split), top, 400)
    total += area(grid, at(grid) / (2 * np.pi**2 * grid**2))
    return total + density[-1] / (2 * np.pi**2 * top)


def _edge_inputs(frequency, density, window, current):
    frequency = _finite("frequency", frequency)
    density = _finite("current density", density)
    if frequency.shape != density.shape or frequency.size < 2 or np.any(np.diff(frequency) <= 0):
        raise NoiseError("frequency must rise and match the densities")
    if np.any(density <= 0):
        raise NoiseError("current densities must be positive")
    if not (math.isfinite(window) and window > 0 and math.isfinite(current) and current != 0):
        raise NoiseError(f"window {window!r} s and current {current!r} A must be positive and nonzero")
    if frequency[-1] < 10 / window:
        raise NoiseError(f"the spectrum ends at {frequency[-1]:g} Hz, short of ten times the window's rate")
    return frequency, density


def edge_jitter(frequency, density, window, current):
    # rms time error of one edge, s: the noise charge that a node gathers over its transition (one-sided
    # current density in A^2/Hz, window in s) over the current that slews it
    frequency, density = _edge_inputs(frequency, density, window, current)
    return math.sqrt(_gathered(frequency, density, window, frequency[0])) / abs(current)


def edge_time_density(frequency, density, window, current, rate_hz, offsets):
    # one-sided density of an edge's time error in s^2/Hz at offsets below half the rate, for an edge once a
    # period of rate_hz: the noise below half the rate stays at its own offset and the rest folds down evenly
    frequency, density = _edge_inputs(frequency, density, window, current)
    offsets = _finite("offsets", offsets)
    half = rate_hz / 2
    if not rate_hz > 0 or frequency[0] > offsets.min() or offsets.max() >= half:
        raise NoiseError(f"offsets {offsets.min():g} to {offsets.max():g} Hz outside the spectrum or past half "
                         f"the rate {rate_hz!r}")
    direct = np.exp(np.interp(np.log(offsets), np.log(frequency), np.log(density))) * _window_weight(offsets,
                                                                                                       window)
    folded = 2 * _gathered(frequency, density, window, half) / rate_hz
    return (direct + folded) / current**2


# loop shaping

def filter_noise_at_vctrl(loop, frequency, temperature_c):
    # thermal noise of each resistor at the oscillator's control node with the pump open, V^2/Hz each
    s = 2j * np.pi * np.asarray(frequency, dtype=float)
    kt4 = 4 * BOLTZMANN * (temperature_c + 273.15)
    ripple = loop.r_ripple > 0 and loop.c_vctrl > 0
    size = 4 if ripple else 3
    branches = [("r1", loop.r1, 0, 1), ("r3", loop.r3, 0, 2)] + ([("ripple", loop.r_ripple, 2, 3)] if ripple else [])
    results = {name: np.empty(s.shape) for name, *_ in branches}
    for k, sk in enumerate(s.ravel()):
        admittance = np.zeros((size, size), dtype=complex)
        for _, resistance, a, b in branches:
            g = 1 / resistance
            admittance[a, a] += g
            admittance[b, b] += g
            admittance[a, b] -= g
            admittance[b, a] -= g
        capacitance = [loop.c2, loop.c1] + ([loop.c3, loop.c_vctrl] if ripple else [loop.c_out])
        admittance += np.diag(sk * np.array(capacitance))
        for name, resistance, a, b in branches:
            # a series voltage source of 1 V in the resistor is a current of 1/R out of one end and into the other
            drive = np.zeros(size, dtype=complex)
            drive[a], drive[b] = -1 / resistance, 1 / resistance
            results[name].ravel()[k] = kt4 * resistance * abs(np.linalg.solve(admittance, drive)[-1]) ** 2
    return results


def loop_spectra(loop, offsets, oscillator, pump_density, temperature_c, divider_density=None):
    # one-sided S_phi at the output for each source inside the loop, the dividers' given as the density of
    # fb's time error in s^2/Hz
    offsets = _finite("offsets", offsets)
    if divider_density is not None:
        divider_density = _finite("divider density", divider_density)
        if divider_density.shape != offsets.shape or np.any(divider_density <= 0):
            raise NoiseError("the divider density must be positive at every offset")
    s = 2j * np.pi * offsets
    through = np.abs(loop.closed_loop(s)) ** 2
    error = np.abs(loop.error_transfer(s)) ** 2
    filtered = filter_noise_at_vctrl(loop, offsets, temperature_c)
    vco_gain = (loop.kvco_hz_per_v / offsets) ** 2
    spectra = {
        "osc": oscillator * error,
        "pump": pump_density * (2 * np.pi / loop.gain_current) ** 2 * through,
        "filter": sum(filtered.values()) * vco_gain * error,
        "ref": reference_density(offsets) * through,
    }
    if divider_density is not None:
        # fb's time error enters where the reference's does
        spectra["divider"] = (2 * np.pi * loop.fref) ** 2 * divider_density * through
    return spectra


# reference spur

def ripple_at_reference(loop, charge):
    # a charge pulse once a reference period has a fundamental of 2 q fref into the filter
    current = 2 * abs(charge) * loop.fref
    return current * float(np.abs(loop.z_control(2j * np.pi * loop.fref)))


def sideband_dbc(kvco_hz_per_v, ripple_v, modulation_hz):
    # narrow-band frequency modulation: each sideband is beta / 2 of the carrier
    beta = abs(kvco_hz_per_v) * abs(ripple_v) / modulation_hz
    if not (math.isfinite(beta) and beta > 0):
        raise NoiseError(f"modulation index {beta!r}")
    return 20 * math.log10(beta / 2)


def reference_spur_dbc(loop, charge):
    # the pump's switching ripple is left out, so this understates the spur
    return sideband_dbc(loop.kvco_hz_per_v, ripple_at_reference(loop, charge), loop.fref)
