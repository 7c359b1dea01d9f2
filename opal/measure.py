import numpy as np


class MeasureError(ValueError):
    pass


def load_wrdata(path):
    # wrdata repeats the scale before every vector: keep the first column and every second one after it
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise MeasureError(f"{path}: {error}") from error
    if data.size == 0 or data.shape[1] < 2 or data.shape[1] % 2:
        raise MeasureError(f"{path}: expected pairs of columns, found {data.shape}")
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: values that are not finite")
    # times of a few ns sit far below allclose's default absolute tolerance of 1e-8
    scales = data[:, 0::2]
    if not np.allclose(scales, scales[:, :1], rtol=1e-9, atol=0.0):
        raise MeasureError(f"{path}: vectors on different scales")
    return np.column_stack([data[:, 0], data[:, 1::2]])


def _checked(t, v):
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or t.shape != v.shape or t.size < 2:
        raise MeasureError("time and value must be equal 1-D arrays of two or more points")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise MeasureError("values that are not finite")
    if np.any(np.diff(t) < 0):
        raise MeasureError("time must not decrease")
    return t, v


def crossings(t, v, level, edge="rise"):
    t, v = _checked(t, v)
    above = v >= level
    if edge == "rise":
        index = np.nonzero(~above[:-1] & above[1:])[0]
    elif edge == "fall":
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    elif edge == "both":
        index = np.nonzero(above[:-1] != above[1:])[0]
    else:
        raise MeasureError(f"unknown edge {edge!r}")
    v0, v1 = v[index], v[index + 1]
    t0, t1 = t[index], t[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def _window(times, start, stop):
    if start is not None:
        times = times[times >= start]
    if stop is not None:
        times = times[times <= stop]
    return times


def frequency(t, v, level=0.0, start=None, stop=None):
    edges = _window(crossings(t, v, level, "rise"), start, stop)
    if edges.size < 2:
        raise MeasureError("fewer than two rising edges in the window")
    return (edges.size - 1) / (edges[-1] - edges[0])


def periods(edges):
    edges = np.asarray(edges, dtype=float)
    if edges.size < 2:
        raise MeasureError("fewer than two edges")
    return np.diff(edges)


def duty_cycle(t, v, level, start=None, stop=None):
    rises = _window(crossings(t, v, level, "rise"), start, stop)
    falls = _window(crossings(t, v, level, "fall"), start, stop)
    if rises.size < 2:
        raise MeasureError("fewer than two rising edges in the window")
    falls = falls[(falls > rises[0]) & (falls < rises[-1])]
    if falls.size != rises.size - 1:
        raise MeasureError("rising and falling edges do not alternate")
    return float(np.mean((falls - rises[:-1]) / np.diff(rises)))


def slope_at(t, v, level, edge="rise"):
    t, v = _checked(t, v)
    times = crossings(t, v, level, edge)
    if times.size == 0:
        raise MeasureError("no crossing of the level")
    derivative = np.gradient(v, t)
    return np.interp(times, t, derivative)


def phase_error(reference, feedback):
    # feedback edge minus the nearest reference edge; positive when feedback lags
    reference = np.sort(np.asarray(reference, dtype=float))
    feedback = np.asarray(feedback, dtype=float)
    if reference.size == 0 or feedback.size == 0:
        raise MeasureError("an edge train is empty")
    if not (np.all(np.isfinite(reference)) and np.all(np.isfinite(feedback))):
        raise MeasureError("edge times that are not finite")
    index = np.clip(np.searchsorted(reference, feedback), 1, max(reference.size - 1, 1))
    lower = reference[index - 1]
    upper = reference[np.minimum(index, reference.size - 1)]
    nearest = np.where(np.abs(feedback - lower) <= np.abs(feedback - upper), lower, upper)
    return feedback - nearest


def split_at_release(placed, reference, feedback, period):
    # the reference input copies fb until the release, half a period before the first placed edge; returns
    # the held fb edges, then the reference and fb edges from the release on
    placed = np.asarray(placed, dtype=float)
    reference = np.asarray(reference, dtype=float)
    feedback = np.asarray(feedback, dtype=float)
    if placed.size == 0 or period <= 0:
        raise MeasureError("no placed reference edge or no period")
    if not all(np.all(np.isfinite(edges)) for edges in (placed, reference, feedback)):
        raise MeasureError("edge times that are not finite")
    boundary = placed[0] - period / 2
    return feedback[feedback < boundary], reference[reference > boundary], feedback[feedback > boundary]


def correction_per_cycle(errors, free_errors):
    # the loop's own action: the error against the free run's, from the first edge to the last
    errors = np.asarray(errors, dtype=float)
    free_errors = np.asarray(free_errors, dtype=float)
    if errors.ndim != 1 or errors.shape != free_errors.shape or errors.size < 2:
        raise MeasureError("error trains of unequal length or shorter than two edges")
    if not (np.all(np.isfinite(errors)) and np.all(np.isfinite(free_errors))):
        raise MeasureError("errors that are not finite")
    gap = errors - free_errors
    return float(gap[-1] - gap[0]) / (errors.size - 1)


def mean_power(t, currents, volts, start=None, stop=None):
    # currents as ngspice reports a source's branch current, negative when the supply delivers
    if not currents:
        raise MeasureError("no supply currents")
    t = np.asarray(t, dtype=float)
    mask = np.ones(t.shape, bool)
    if start is not None:
        mask &= t >= start
    if stop is not None:
        mask &= t <= stop
    if mask.sum() < 2:
        raise MeasureError("fewer than two points in the power window")
    span = t[mask][-1] - t[mask][0]
    total = 0.0
    for name, current in currents.items():
        if name not in volts:
            raise MeasureError(f"no voltage for supply {name}")
        current = np.asarray(current, dtype=float)
        if current.shape != t.shape:
            raise MeasureError(f"supply {name}: current and time differ in length")
        if not np.all(np.isfinite(current[mask])):
            raise MeasureError(f"supply {name}: currents that are not finite")
        total += -volts[name] * np.trapezoid(current[mask], t[mask]) / span
    return total


def held_peak(t, v, hold):
    # largest magnitude that stays at or above itself for at least hold seconds
    t, v = _checked(t, v)
    if hold <= 0:
        return float(np.max(np.abs(v)))
    step = hold / 20.0
    grid = np.arange(t[0], t[-1] + step / 2, step)
    if grid.size < 21:
        raise MeasureError("record shorter than the hold time")
    magnitude = np.abs(np.interp(grid, t, v))
    windows = np.lib.stride_tricks.sliding_window_view(magnitude, 21)
    return float(np.max(np.min(windows, axis=1)))
