import csv
import math
from dataclasses import dataclass, replace
from pathlib import Path

import numpy as np
from numpy.polynomial import Polynomial
from scipy.optimize import brentq

from .measure import frequency

WINDOW = (0.30, 0.84)
OUTPUT_RANGE = (9.75e9, 10.25e9)
HEADER = ["band", "vctrl_v", "freq_hz"]
DEGREE = 5

# points kept beyond each end of the window for the fit
COVER_TOLERANCE = 0.011
MARGIN = 0.06


class FitError(ValueError):
    pass


def read_tuning(path):
    try:
        text = Path(path).read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise FitError(f"{path}: {error}") from error

    rows = [[field.strip() for field in row] for row in csv.reader(text.splitlines())]
    rows = [row for row in rows if any(row)]
    if rows and [field.lower() for field in rows[0]] == HEADER:
        rows = rows[1:]
    if not rows:
        raise FitError(f"{path}: no tuning rows")

    columns = {}
    for number, row in enumerate(rows, 1):
        if len(row) != 3:
            raise FitError(f"{path}: row {number} has {len(row)} fields, expected band, vctrl_v, freq_hz")
        try:
            band = int(row[0])
            vctrl, freq = float(row[1]), float(row[2])
        except ValueError as error:
            raise FitError(f"{path}: row {number}: {error}") from error
        if not (math.isfinite(vctrl) and math.isfinite(freq)) or freq <= 0:
            raise FitError(f"{path}: row {number}: vctrl {vctrl!r}, frequency {freq!r}")
        columns.setdefault(band, []).append((vctrl, freq))

    tuning = {}
    for band, points in sorted(columns.items()):
        points = np.array(sorted(points))
        if np.any(np.diff(points[:, 0]) <= 0):
            raise FitError(f"{path}: band {band} repeats a vctrl value")
        tuning[band] = (points[:, 0], points[:, 1])
    return tuning


@dataclass(frozen=True)
class BandCurve:
    band: int
    coefficients: tuple
    low: float
    high: float
    rms_residual_hz: float

    def __call__(self, vctrl):
        return Polynomial(self.coefficients)(np.asarray(vctrl, dtype=float))

    def gain(self, vctrl):
        return Polynomial(self.coefficients).deriv()(np.asarray(vctrl, dtype=float))

    def vctrl_for(self, freq, window=WINDOW):
        low, high = window
        below, above = float(self(low)) - freq, float(self(high)) - freq
        if below * above > 0:
            raise FitError(f"band {self.band} does not reach {freq / 1e9:.4f} GHz from {low} to {high} V")
        if below == 0:
            return low
        if above == 0:
            return high
        return brentq(lambda v: float(self(v)) - freq, low, high, xtol=1e-9)


def fit_band(band, vctrl, freq, window=WINDOW, degree=DEGREE):
    # one least-squares polynomial in vctrl, so that the settling run's phase accumulator can
    # take the same coefficients as its expression. A quintic follows the varactor's S-shaped
    # curve to about 1% of its peak gain, where a cubic reads that peak some 5% low. Unlike an
    # interpolating spline it averages the scatter of the bench's frequency readings.
    vctrl = np.asarray(vctrl, dtype=float)
    freq = np.asarray(freq, dtype=float)
    if vctrl.shape != freq.shape or vctrl.ndim != 1:
        raise FitError(f"band {band}: vctrl and frequency differ in shape")
    if not (np.all(np.isfinite(vctrl)) and np.all(np.isfinite(freq))):
        raise FitError(f"band {band}: values that are not finite")
    keep = (vctrl >= window[0] - MARGIN) & (vctrl <= window[1] + MARGIN)
    vctrl, freq = vctrl[keep], freq[keep]
    if vctrl.size < degree + 2:
        raise FitError(f"band {band}: {vctrl.size} points near the window, too few for degree {degree}")
    if np.unique(vctrl).size != vctrl.size:
        raise FitError(f"band {band}: repeated vctrl values")
    low, high = float(vctrl.min()), float(vctrl.max())
    # the outermost readings may sit up to 11 mV inside the window
    if low > window[0] + COVER_TOLERANCE or high < window[1] - COVER_TOLERANCE:
        raise FitError(f"band {band}: data cover {low:.3f} to {high:.3f} V, short of the window")

    polynomial = Polynomial.fit(vctrl, freq, degree).convert()
    coefficients = tuple(float(c) for c in polynomial.coef)
    residual = float(np.sqrt(np.mean((polynomial(vctrl) - freq) ** 2)))
    return BandCurve(int(band), coefficients, low, high, residual)


def fit_tuning(tuning, window=WINDOW):
    if not tuning:
        raise FitError("no bands to fit")
    return {band: fit_band(band, vctrl, freq, window) for band, (vctrl, freq) in tuning.items()}


def load_tuning(path, window=WINDOW):
    return fit_tuning(read_tuning(path), window)


def curve(curves, band):
    try:
        return curves[band]
    except KeyError:
        raise FitError(f"no band {band} in the tuning data") from None


def gain(curves, band, vctrl):
    return float(curve(curves, band).gain(vctrl))


def scaled_about(band_curve, vctrl, ratio):
    # the curve through its own point at vctrl with every slope times ratio, f0 + ratio * (f - f0): the
    # held levels' curve at the gain that a step from the settled oscillator gives
    if not (np.isfinite(ratio) and ratio > 0):
        raise FitError(f"gain ratio {ratio!r}")
    f0 = float(band_curve(vctrl))
    coefficients = [ratio * c for c in band_curve.coefficients]
    coefficients[0] += (1 - ratio) * f0
    return replace(band_curve, coefficients=tuple(coefficients))


def polynomial(curves, band):
    # ascending powers of vctrl in volts, frequency in Hz
    return curve(curves, band).coefficients


def _grid(window):
    return np.linspace(window[0], window[1], int(round((window[1] - window[0]) / 1e-3)) + 1)


def gain_stats(band_curve, window=WINDOW):
    mean = (band_curve(window[1]) - band_curve(window[0])) / (window[1] - window[0])
    return float(mean), float(np.max(band_curve.gain(_grid(window))))


def steepest_band(curves, window=WINDOW):
    if not curves:
        raise FitError("no bands")
    peaks = {band: gain_stats(band_curve, window)[1] for band, band_curve in curves.items()}
    band = max(peaks, key=peaks.get)
    return band, peaks[band]


def choose_band(curves, target_hz, window=WINDOW):
    if not curves:
        raise FitError("no bands")
    middle = 0.5 * (window[0] + window[1])
    band = min(curves, key=lambda code: (abs(float(curves[code](middle)) - target_hz), code))
    return band, curves[band].vctrl_for(target_hz, window)


@dataclass(frozen=True)
class BandUse:
    band: int
    vctrl: np.ndarray
    gain: np.ndarray

    @property
    def gain_min(self):
        return float(self.gain.min())

    @property
    def gain_max(self):
        return float(self.gain.max())


def bands_used(curves, output_range=OUTPUT_RANGE, window=WINDOW):
    low_hz, high_hz = output_range
    grid = _grid(window)
    uses = []
    for band, band_curve in sorted(curves.items()):
        freq = band_curve(grid)
        points = list(grid[(freq >= low_hz) & (freq <= high_hz)])

        # ends of the range met between grid points
        for edge in (low_hz, high_hz):
            try:
                points.append(band_curve.vctrl_for(edge, window))
            except FitError:
                pass
        if points:
            vctrl = np.unique(points)
            uses.append(BandUse(band, vctrl, band_curve.gain(vctrl)))
    if not uses:
        raise FitError(f"no band reaches {low_hz / 1e9:g} to {high_hz / 1e9:g} GHz inside the window")
    return uses


def gain_range(uses):
    if not uses:
        raise FitError("no bands used")
    return min(use.gain_min for use in uses), max(use.gain_max for use in uses)


def used_gains(curves, low_hz=OUTPUT_RANGE[0], high_hz=OUTPUT_RANGE[1], window=WINDOW):
    # the smallest and largest local gain of every band used, as (band, gain)
    pairs = []
    for use in bands_used(curves, (low_hz, high_hz), window):
        pairs.append((use.band, use.gain_min))
        pairs.append((use.band, use.gain_max))
    return pairs


@dataclass(frozen=True)
class StepGain:
    gain: float
    level: float
    lag: float
    low: float
    settled_hz: float


def step_gain(time, vdiff, vctrl, step_time, read):
    # the frequency and vctrl read over the last `read` before the step and before the run's end
    time = np.asarray(time, dtype=float)
    stop = float(time[-1])
    if stop - step_time < 4 * read:
        raise FitError(f"the step run ends {(stop - step_time) * 1e9:.3g} ns after the step")
    before = frequency(time, vdiff, 0.0, step_time - read, step_time)
    after = frequency(time, vdiff, 0.0, stop - read, stop)
    low = float(np.mean(vctrl[(time >= step_time - read) & (time < step_time)]))
    high = float(np.mean(vctrl[time >= stop - read]))
    if not abs(high - low) > 1e-4:
        raise FitError(f"vctrl moved {(high - low) * 1e3:.3g} mV in the step run")
    gain = (after - before) / (high - low)

    # time to 63 % of the step, from frequencies over windows of a quarter of the read
    width = read / 4
    starts = np.arange(step_time, stop - width, width)
    moved = np.array([frequency(time, vdiff, 0.0, start, start + width) for start in starts]) - before
    reached = np.nonzero(moved / (after - before) >= 1 - np.exp(-1))[0]
    if reached.size == 0:
        raise FitError("the step run never reaches 63 % of its step")
    lag = starts[reached[0]] + width / 2 - step_time
    return StepGain(float(gain), (low + high) / 2, float(lag), low, float(before))


def gain_error_pct(fitted, measured):
    if not (np.isfinite(measured) and measured > 0 and np.isfinite(fitted)):
        raise FitError(f"gains of {fitted / 1e6:.4g} and {measured / 1e6:.4g} MHz/V")
    return 100 * abs(fitted - measured) / measured
