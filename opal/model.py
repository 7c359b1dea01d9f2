import math
from dataclasses import dataclass, replace

import numpy as np
from scipy.optimize import brentq


class ModelError(ValueError):
    pass


class NotSettled(ModelError):
    def __init__(self, span):
        super().__init__(f"phase error still moving at {span * 1e6:.3g} us, the end of the run")
        self.span = span


@dataclass(frozen=True)
class Loop:
    # the drawn filter at tt, wiring and precharge gates included, and the oscillator's load and gain at tt;
    # r_ripple is the oscillator's ripple filter in series with c_vctrl, 5.96 kohm at tt when it is drawn
    icp: float = 200e-6
    r1: float = 8.10e3
    c1: float = 28.0e-12
    c2: float = 0.115e-12
    r3: float = 0.49e3
    c3: float = 0.07e-12
    c_vctrl: float = 0.60e-12
    r_ripple: float = 0.0
    kvco_hz_per_v: float = 698e6
    n: int = 32
    fref: float = 312.5e6
    pfd_delay: float | None = None
    reset_delay: float = 100e-12

    def __post_init__(self):
        for name in ("icp", "r1", "c1", "c2", "r3", "c3", "kvco_hz_per_v", "n", "fref"):
            value = getattr(self, name)
            if not (np.isfinite(value) and value > 0):
                raise ModelError(f"{name} must be positive, got {value!r}")
        for name in ("c_vctrl", "r_ripple", "reset_delay", "pfd_delay"):
            value = getattr(self, name)
            if value is not None and not (np.isfinite(value) and value >= 0):
                raise ModelError(f"{name} must not be negative, got {value!r}")

    @property
    def delay(self):
        # the sampling detector acts like a hold of one period: half a period of pure delay
        return 0.5 / self.fref if self.pfd_delay is None else self.pfd_delay

    @property
    def c_out(self):
        return self.c3 + self.c_vctrl

    # filter

    def load_admittance(self, s):
        # c3 at the pin, and the varactors behind the oscillator's ripple filter
        s = np.asarray(s, dtype=complex)
        return s * self.c3 + s * self.c_vctrl / (1 + s * self.r_ripple * self.c_vctrl)

    def z_cp(self, s):
        s = np.asarray(s, dtype=complex)
        admittance = (s * self.c2
                      + 1 / (self.r1 + 1 / (s * self.c1))
                      + 1 / (self.r3 + 1 / self.load_admittance(s)))
        return 1 / admittance

    def vctrl_per_cp(self, s):
        return 1 / (1 + self.r3 * self.load_admittance(s))

    def control_per_vctrl(self, s):
        s = np.asarray(s, dtype=complex)
        return 1 / (1 + s * self.r_ripple * self.c_vctrl)

    def z_vctrl(self, s):
        return self.z_cp(s) * self.vctrl_per_cp(s)

    def z_control(self, s):
        return self.z_vctrl(s) * self.control_per_vctrl(s)

    # phase domain

    def open_loop(self, s):
        s = np.asarray(s, dtype=complex)
        detector = self.icp / (2 * np.pi)
        oscillator = 2 * np.pi * self.kvco_hz_per_v / s
        return detector * self.z_control(s) * oscillator / self.n * np.exp(-s * self.delay)

    def closed_loop(self, s):
        gain = self.open_loop(s)
        return self.n * gain / (1 + gain)

    def error_transfer(self, s):
        return 1 / (1 + self.open_loop(s))

    def unity_gain_hz(self, low=1e3, high=None):
        high = 0.5 * self.fref if high is None else high

        def excess(f):
            return np.log(np.abs(self.open_loop(2j * np.pi * f)))

        grid = np.geomspace(low, high, 600)
        values = excess(grid)
        falls = np.nonzero((values[:-1] > 0) & (values[1:] <= 0))[0]
        if falls.size == 0:
            raise ModelError(f"open-loop gain does not cross unity from {low:g} to {high:g} Hz")
        i = falls[0]
        return brentq(excess, grid[i], grid[i + 1], xtol=1e-9 * grid[i], rtol=1e-12)

    def phase_margin_deg(self):
        f = self.unity_gain_hz()
        return math.degrees(np.angle(-self.open_loop(2j * np.pi * f)))


@dataclass(frozen=True)
class GainPoint:
    kvco_hz_per_v: float
    unity_gain_hz: float
    phase_margin_deg: float


def sweep_gain(loop, gains):
    points = []
    for gain in gains:
        varied = replace(loop, kvco_hz_per_v=float(gain))
        points.append(GainPoint(float(gain), varied.unity_gain_hz(), varied.phase_margin_deg()))
    if not points:
        raise ModelError("no oscillator gain to sweep")
    return points


def lowest_margin(points):
    if not points:
        raise ModelError("no loop figures")
    return min(points, key=lambda point: point.phase_margin_deg)


def bandwidth_range(points):
    if not points:
        raise ModelError("no loop figures")
    bandwidths = [point.unity_gain_hz for point in points]
    return min(bandwidths), max(bandwidths)


def linear_curve(loop, center=0.57, offset_hz=0.0):
    # oscillator of constant gain that runs offset_hz above n * fref at vctrl = center
    def frequency(vctrl):
        return loop.n * loop.fref + offset_hz + loop.kvco_hz_per_v * (np.asarray(vctrl, float) - center)
    return frequency


def linear_step_response(loop, times, step=200e-12, span_hz=None, resolution_hz=10e3):
    # continuous-time answer for comparison with simulate: the error after fb falls step behind,
    # e(t) = (2/pi) * integral of Re[step / s * 1 / (1 + G(s))] * cos(w t) dw, t > 0
    times = np.asarray(times, dtype=float)
    if np.any(times <= 0):
        raise ModelError("the inverse transform holds for t > 0 only")
    span_hz = 40 * loop.unity_gain_hz() if span_hz is None else span_hz

    # Re[E] is zero at zero frequency, so the grid can start one step up
    f = np.arange(resolution_hz, span_hz, resolution_hz)
    s = 2j * np.pi * f
    spectrum = (step / s * loop.error_transfer(s)).real
    weights = np.full(f.size, resolution_hz)
    weights[-1] *= 0.5
    kernel = np.cos(2 * np.pi * np.outer(times, f))
    return 4 * kernel @ (spectrum * weights)


# time domain

class _Filter:
    # states v_cp, v_c1, v_ctrl and, behind a ripple filter, the varactors' own node; the pump current enters cp

    def __init__(self, loop):
        g1, g3 = 1 / loop.r1, 1 / loop.r3
        if loop.r_ripple > 0 and loop.c_vctrl > 0:
            g4 = 1 / loop.r_ripple
            capacitance = np.array([loop.c2, loop.c1, loop.c3, loop.c_vctrl])
            conductance = np.array([[g1 + g3, -g1, -g3, 0.0],
                                    [-g1, g1, 0.0, 0.0],
                                    [-g3, 0.0, g3 + g4, -g4],
                                    [0.0, 0.0, -g4, g4]])
        else:
            capacitance = np.array([loop.c2, loop.c1, loop.c_out])
            conductance = np.array([[g1 + g3, -g1, -g3],
                                    [-g1, g1, 0.0],
                                    [-g3, 0.0, g3]])
        self.size = capacitance.size
        self.control = self.size - 1
        root = np.sqrt(capacitance)
        rates, basis = np.linalg.eigh(-conductance / np.outer(root, root))
        self.rates = rates
        self.to_modes = basis.T * root
        self.from_modes = basis / root[:, None]
        self.drive = self.to_modes[:, 0] / capacitance[0]

    def states(self, state, current, taus):
        # exact solution for a constant current, at every offset in taus
        taus = np.asarray(taus, dtype=float)[:, None]
        x = self.rates * taus
        with np.errstate(divide="ignore", invalid="ignore"):
            growth = np.where(x == 0, 1.0, np.expm1(x) / np.where(x == 0, 1.0, x))
        modes = np.exp(x) * (self.to_modes @ state) + taus * growth * (self.drive * current)
        return modes @ self.from_modes.T


def _frequencies(f_of_vctrl, vctrl):
    values = np.broadcast_to(np.asarray(f_of_vctrl(vctrl), dtype=float), vctrl.shape)
    if not np.all(np.isfinite(values)) or np.any(values <= 0):
        raise ModelError(f"oscillator frequency not positive near vctrl = {vctrl.mean():.3f} V")
    return values


class _Oscillator:
    def __init__(self, network, f_of_vctrl, step):
        self.network = network
        self.f_of_vctrl = f_of_vctrl
        self.step = step

    def run(self, state, current, duration, cycles_left, chunk=1e-9):
        # a long interval goes in chunks and stops at the crossing, so that vctrl is never driven past the
        # crossing into the fitted curve's extrapolation, where the frequency can turn negative
        start, counted = 0.0, 0.0
        for _ in range(max(1, math.ceil(duration / chunk))):
            span = min(chunk, duration - start)
            here = state if start == 0 else self.network.states(state, current, [start])[0]
            crossing, cycles = self._span(here, current, span, cycles_left - counted)
            if crossing is not None:
                return start + crossing, cycles_left
            counted += cycles
            start += span
            if start >= duration:
                break
        return None, counted

    def _span(self, state, current, duration, cycles_left):
        # cycles over duration by Simpson sub-steps; returns (time of crossing or None, cycles run)
        m = max(1, math.ceil(duration / self.step))
        h = duration / m
        taus = np.linspace(0.0, duration, 2 * m + 1)
        f = _frequencies(self.f_of_vctrl, self.network.states(state, current, taus)[:, self.network.control])
        f0, fm, f1 = f[0:-1:2], f[1::2], f[2::2]
        increments = h / 6 * (f0 + 4 * fm + f1)
        cycles = np.cumsum(increments)
        if cycles[-1] < cycles_left:
            return None, cycles[-1]

        j = min(int(np.searchsorted(cycles, cycles_left)), m - 1)
        need = min(max(cycles_left - (cycles[j - 1] if j else 0.0), 0.0), increments[j])
        a, b, c = f0[j], fm[j], f1[j]

        # frequency quadratic through the sub-step, so its integral is Simpson's
        def short(x):
            return h * (a * x + (-3 * a + 4 * b - c) * x**2 / 2 + (2 * a - 4 * b + 2 * c) * x**3 / 3) - need

        if need <= 0:
            x = 0.0
        elif need >= increments[j]:
            x = 1.0
        else:
            x = brentq(short, 0.0, 1.0, xtol=1e-12)
        return h * (j + x), cycles_left


@dataclass(frozen=True)
class Trace:
    time: np.ndarray
    phase_error: np.ndarray
    vctrl: np.ndarray
    feedback: np.ndarray


def _reference_edges(loop, ref_edges, n_cycles, enable, first_offset):
    if (ref_edges is None) == (n_cycles is None):
        raise ModelError("give either ref_edges or n_cycles")
    if ref_edges is None:
        if int(n_cycles) < 1:
            raise ModelError("n_cycles must be at least 1")
        first = max(1, math.ceil((enable - first_offset) * loop.fref - 1e-9))
        return (first + np.arange(int(n_cycles))) / loop.fref
    edges = np.asarray(ref_edges, dtype=float)
    if edges.ndim != 1 or edges.size == 0 or not np.all(np.isfinite(edges)):
        raise ModelError("ref_edges must be a non-empty list of finite times")
    if np.any(np.diff(edges) <= 0):
        raise ModelError("ref_edges must rise strictly")
    edges = edges[edges + first_offset >= enable]
    if edges.size == 0:
        raise ModelError("no reference edge after the pump is enabled")
    return edges


def simulate(loop, f_of_vctrl, ref_edges=None, n_cycles=None, vctrl=0.57, phase_error=0.0,
             precharge=None, restart=0.0, mismatch=0.0, step=50e-12):
    # precharge = (volts, seconds): cp and the r1-c1 node held, vctrl follows through r3;
    # restart = seconds more with the filter still held; then the pump is enabled, and the
    # divider's first fb edge lands phase_error after the next reference edge
    network = _Filter(loop)
    period = 1 / loop.fref

    # a fitted curve is held flat past its data, since a polynomial can turn back there and run the loop away
    low, high = getattr(f_of_vctrl, "low", -np.inf), getattr(f_of_vctrl, "high", np.inf)
    oscillator = _Oscillator(network, lambda v: f_of_vctrl(np.clip(v, low, high)), step)

    # standby and precharge
    state = np.full(network.size, float(vctrl))
    enable = float(restart)
    if precharge is not None:
        level, hold = float(precharge[0]), float(precharge[1])
        if hold < 0:
            raise ModelError("precharge time must not be negative")
        enable += hold
        follow = math.exp(-enable / (loop.r3 * loop.c_out))
        state = np.array([level, level] + [level + (float(vctrl) - level) * follow] * (network.size - 2))
    if restart < 0:
        raise ModelError("restart time must not be negative")

    # first fb edge
    references = _reference_edges(loop, ref_edges, n_cycles, enable, min(phase_error, 0.0))
    first_fb = references[0] + phase_error
    if first_fb > enable:
        _, cycles_left = oscillator.run(state, 0.0, first_fb - enable, np.inf)
    else:
        cycles_left = 0.0

    # detector events
    up_current = loop.icp * (1 + mismatch / 2)
    down_current = loop.icp * (1 - mismatch / 2)
    up = down = False
    reset_at = math.inf
    t = enable
    next_ref = 0
    ref_vctrl = []
    feedback = []
    limit = references[-1] + 2 * period
    for _ in range(8 * references.size + 100):
        if next_ref >= references.size and len(feedback) >= references.size:
            break
        ref_time = references[next_ref] if next_ref < references.size else math.inf
        until = min(ref_time, reset_at, limit)
        current = up_current * up - down_current * down
        if until > t:
            crossing, cycles = oscillator.run(state, current, until - t, cycles_left)
        else:
            crossing, cycles = (0.0 if cycles_left <= 0 else None), 0.0

        if crossing is not None:
            state = network.states(state, current, [crossing])[0]
            t = min(t + crossing, until)
            cycles_left = loop.n
            feedback.append(t)
            if not down:
                down = True
                if up:
                    reset_at = t + loop.reset_delay
            continue

        state = network.states(state, current, [until - t])[0] if until > t else state
        cycles_left -= cycles
        t = until
        if until == ref_time:
            ref_vctrl.append(state[2])
            next_ref += 1
            if not up:
                up = True
                if down:
                    reset_at = t + loop.reset_delay
        elif until == reset_at:
            up = down = False
            reset_at = math.inf
        else:
            break
    else:
        raise ModelError("more detector events than the reference edges allow")

    feedback = np.array(feedback)
    paired = np.full(references.size, np.nan)
    count = min(feedback.size, references.size)
    paired[:count] = feedback[:count] - references[:count]
    return Trace(references, paired, np.array(ref_vctrl), feedback)


def locked_vctrl(loop, f_of_vctrl, window=(0.30, 0.84)):
    def excess(v):
        return float(f_of_vctrl(np.array(v))) - loop.n * loop.fref
    if excess(window[0]) * excess(window[1]) > 0:
        raise ModelError("the oscillator does not reach n * fref inside the window")
    return brentq(excess, window[0], window[1], xtol=1e-9)


def phase_step_response(loop, f_of_vctrl=None, vctrl=None, step=200e-12, n_cycles=320, mismatch=0.0):
    # error at each reference edge after fb falls step behind a locked reference
    if f_of_vctrl is None:
        f_of_vctrl = linear_curve(loop)
    if vctrl is None:
        vctrl = locked_vctrl(loop, f_of_vctrl)
    trace = simulate(loop, f_of_vctrl, n_cycles=int(n_cycles), vctrl=vctrl, phase_error=step, mismatch=mismatch)
    return trace.phase_error


def settling_time(trace, tolerance=5e-12, tail=32):
    errors = trace.phase_error
    if errors.size < 2 * tail or not np.all(np.isfinite(errors)):
        raise ModelError("trace too short or missing feedback edges")
    settled = np.median(errors[-tail:])
    if np.ptp(errors[-tail:]) > tolerance:
        raise NotSettled(trace.time[-1])
    outside = np.nonzero(np.abs(errors - settled) > tolerance)[0]
    if outside.size == 0:
        return trace.time[0]
    if outside[-1] + 1 >= errors.size - tail:
        raise NotSettled(trace.time[-1])
    return trace.time[outside[-1] + 1]


def wake(loop, f_of_vctrl, phase_offset=400e-12, standby_vctrl=None, precharge_level=0.57,
         precharge_time=0.3e-6, restart_time=0.05e-6, duration=3e-6, mismatch=0.0):
    # from the standby pin's fall at t = 0
    return simulate(loop, f_of_vctrl, n_cycles=math.ceil(duration * loop.fref),
                    vctrl=precharge_level if standby_vctrl is None else standby_vctrl,
                    phase_error=phase_offset, precharge=(precharge_level, precharge_time),
                    restart=restart_time, mismatch=mismatch)


def relock_time(loop, f_of_vctrl, standby_vctrl=None, phase_offsets=(-400e-12, 400e-12), tolerance=5e-12,
                **wake_options):
    # the frequency error is the curve's own distance from n * fref at the precharge level
    times = [settling_time(wake(loop, f_of_vctrl, offset, standby_vctrl, **wake_options), tolerance)
             for offset in phase_offsets]
    if not times:
        raise ModelError("no phase offset to wake with")
    return max(times)


# band search at the middle tap, then settling

WINDOW_COUNT = 512
SEARCH_SETTLE = 0.1e-6
SEARCH_WINDOWS = 3
END_BAND_MISS = 4
ACQUIRE_CYCLES = 80
LOGIC_DIVIDE = 4


def search_time(fref, windows=SEARCH_WINDOWS):
    # each window is a settle and 128 logic cycles of four reference periods
    return windows * (SEARCH_SETTLE + WINDOW_COUNT / fref)


def cold_lock_time(loop, f_of_vctrl, precharge_level=0.57, precharge_time=0.3e-6, restart_time=0.05e-6,
                   windows=SEARCH_WINDOWS, edge_level=None, phase_offsets=(-400e-12, 400e-12)):
    # precharge and search with vctrl held; an end band adds a precharge to the window edge and a window there
    search = precharge_time + search_time(loop.fref, windows)
    start = precharge_level
    if edge_level is not None:
        search += precharge_time + search_time(loop.fref, 1)
        start = edge_level
    try:
        settle = relock_time(loop, f_of_vctrl, standby_vctrl=start, phase_offsets=phase_offsets,
                             precharge_level=start, precharge_time=0.0, restart_time=restart_time)
    except NotSettled as unsettled:
        raise NotSettled(search + unsettled.span) from None

    # lock is declared once the first tracking window after the acquisition time has counted 512
    declared = restart_time + ACQUIRE_CYCLES * LOGIC_DIVIDE / loop.fref + search_time(loop.fref, 1)
    return search + max(settle, declared)
