import math
import re
from dataclasses import dataclass, replace
from pathlib import Path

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
    # the oscillator's own lag behind its varactors' node beyond the ripple filter (vf's follower), which
    # the open loop carries and the time-domain runs leave out
    tuning_lag: float = 0.0
    kvco_hz_per_v: float = 698e6
    n: int = 32
    fref: float = 312.5e6
    pfd_delay: float | None = None
    reset_delay: float = 100e-12
    # charge per reference cycle per second of lag near lock (pump deck); None takes icp, an ideal detector
    detector_gain: float | None = None

    def __post_init__(self):
        for name in ("icp", "r1", "c1", "c2", "r3", "c3", "kvco_hz_per_v", "n", "fref"):
            value = getattr(self, name)
            if not (np.isfinite(value) and value > 0):
                raise ModelError(f"{name} must be positive, got {value!r}")
        for name in ("c_vctrl", "r_ripple", "tuning_lag", "reset_delay", "pfd_delay"):
            value = getattr(self, name)
            if value is not None and not (np.isfinite(value) and value >= 0):
                raise ModelError(f"{name} must not be negative, got {value!r}")
        if self.detector_gain is not None and not (np.isfinite(self.detector_gain) and self.detector_gain > 0):
            raise ModelError(f"detector_gain must be positive, got {self.detector_gain!r}")

    @property
    def delay(self):
        # the sampling detector acts like a hold of one period: half a period of pure delay
        return 0.5 / self.fref if self.pfd_delay is None else self.pfd_delay

    @property
    def gain_current(self):
        return self.icp if self.detector_gain is None else self.detector_gain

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
        return 1 / ((1 + s * self.r_ripple * self.c_vctrl) * (1 + s * self.tuning_lag))

    def z_vctrl(self, s):
        return self.z_cp(s) * self.vctrl_per_cp(s)

    def z_control(self, s):
        return self.z_vctrl(s) * self.control_per_vctrl(s)

    # phase domain

    def open_loop(self, s):
        s = np.asarray(s, dtype=complex)
        detector = self.gain_current / (2 * np.pi)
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


def _detector_events(loop, network, oscillator, state, t, references, cycles_left, mismatch, pump_on=-math.inf):
    # returns the fb edges, vctrl at each reference edge, and the (reference, fb) edge pairs that set both
    # flops; prech holds the flops in reset and the pump's switches off until pump_on
    up_current = loop.icp * (1 + mismatch / 2)
    down_current = loop.icp * (1 - mismatch / 2)
    # the first flop's pulse outlasts the second's by the lag times the detector's gain over icp
    stretch = loop.gain_current / loop.icp - 1
    up = down = False
    up_time = down_time = t
    up_reset = down_reset = math.inf
    next_ref = 0
    ref_vctrl = []
    feedback = []
    pairs = []
    limit = references[-1] + 2 / loop.fref
    for _ in range(8 * references.size + 100):
        if next_ref >= references.size and len(feedback) >= references.size:
            break
        ref_time = references[next_ref] if next_ref < references.size else math.inf
        pumping = t >= pump_on - 1e-15
        until = min(ref_time, up_reset, down_reset, limit, math.inf if pumping else pump_on)
        current = (up_current * up - down_current * down) if pumping else 0.0
        if until > t:
            crossing, cycles = oscillator.run(state, current, until - t, cycles_left)
        else:
            crossing, cycles = (0.0 if cycles_left <= 0 else None), 0.0

        if crossing is not None:
            state = network.states(state, current, [crossing])[0]
            t = min(t + crossing, until)
            cycles_left = loop.n
            feedback.append(t)
            if not down and t >= pump_on - 1e-15:
                down, down_time = True, t
                if up:
                    down_reset = t + loop.reset_delay
                    up_reset = max(t, down_reset + stretch * (t - up_time))
                    pairs.append((up_time, t))
            continue

        state = network.states(state, current, [until - t])[0] if until > t else state
        cycles_left -= cycles
        t = until
        if until == ref_time:
            ref_vctrl.append(state[2])
            next_ref += 1
            if not up and t >= pump_on - 1e-15:
                up, up_time = True, t
                if down:
                    up_reset = t + loop.reset_delay
                    down_reset = max(t, up_reset + stretch * (t - down_time))
                    pairs.append((t, down_time))
        elif until in (up_reset, down_reset):
            if until == up_reset:
                up, up_reset = False, math.inf
            if until == down_reset:
                down, down_reset = False, math.inf
        elif until == limit:
            break
    else:
        raise ModelError("more detector events than the reference edges allow")
    return feedback, ref_vctrl, pairs


def _held_oscillator(network, f_of_vctrl, step):
    # a fitted curve is held flat past its data, since a polynomial can turn back there and run the loop away
    low, high = getattr(f_of_vctrl, "low", -np.inf), getattr(f_of_vctrl, "high", np.inf)
    return _Oscillator(network, lambda v: f_of_vctrl(np.clip(v, low, high)), step)


def simulate(loop, f_of_vctrl, ref_edges=None, n_cycles=None, vctrl=0.57, phase_error=0.0, mismatch=0.0,
             step=50e-12):
    # the pump is enabled at t = 0 with the filter at vctrl, and the divider's first fb edge lands
    # phase_error after the next reference edge
    network = _Filter(loop)
    oscillator = _held_oscillator(network, f_of_vctrl, step)
    state = np.full(network.size, float(vctrl))

    # first fb edge
    references = _reference_edges(loop, ref_edges, n_cycles, 0.0, min(phase_error, 0.0))
    first_fb = references[0] + phase_error
    if first_fb > 0:
        _, cycles_left = oscillator.run(state, 0.0, first_fb, np.inf)
    else:
        cycles_left = 0.0

    feedback, ref_vctrl, _ = _detector_events(loop, network, oscillator, state, 0.0, references, cycles_left,
                                              mismatch)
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


# the logic's own schedule, read from its RTL

RTL = Path(__file__).resolve().parent.parent / "rtl"
LOGIC_DIVIDE = 4
SEARCH_WINDOWS = 3
# the standby pin passes two synchroniser flops, and the controller's gated clock returns one edge later
WAKE_EDGE = 3
# the wake deck's nearer start, 0.84 V against the 0.57 V tap, gives its settling time the slower time constant
PRECHARGE_SPAN = 0.27
PRECHARGE_TOLERANCE = 5e-3

_PARAMETER = re.compile(r"^\s*parameter\s+(?:int|logic\s*(?:\[[^\]]*\])?)\s+(\w+)\s*=\s*([^,\s)]+)\s*,?\s*$", re.M)
_DECIMAL = re.compile(r"(?:(\d+)'[dD])?(\d+)")


def rtl_parameter(path, name):
    # a parameter declared once, with a plain or sized decimal value that fits its size
    try:
        text = Path(path).read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise ModelError(f"{path}: {error}") from error
    values = [value for key, value in _PARAMETER.findall(text) if key == name]
    if len(values) != 1:
        raise ModelError(f"{path}: {len(values)} declarations of parameter {name}")
    match = _DECIMAL.fullmatch(values[0])
    if not match:
        raise ModelError(f"{path}: {name} = {values[0]} is not a decimal value")
    value = int(match.group(2))
    if match.group(1) and value >= 2 ** int(match.group(1)):
        raise ModelError(f"{path}: {name} = {values[0]} does not fit its size")
    return value


@dataclass(frozen=True)
class Schedule:
    precharge: int
    settle: int
    acquire: int
    divide_lead: int
    restart_lead: int
    window: int
    target: int
    end_margin: int

    @classmethod
    def from_rtl(cls, folder=RTL):
        folder = Path(folder)
        registers = folder / "registers.sv"
        controller = folder / "standby_controller.sv"
        sequencer = folder / "sequencer.sv"
        return cls(precharge=rtl_parameter(registers, "PRECHARGE_RESET"),
                   settle=rtl_parameter(registers, "SETTLE_RESET"),
                   acquire=rtl_parameter(registers, "ACQUIRE_RESET"),
                   divide_lead=rtl_parameter(controller, "DIVIDE_LEAD"),
                   restart_lead=rtl_parameter(controller, "RESTART_LEAD"),
                   window=rtl_parameter(folder / "count_window.sv", "LENGTH"),
                   target=rtl_parameter(sequencer, "TARGET"),
                   end_margin=rtl_parameter(sequencer, "END_MARGIN"))

    def wake_edges(self):
        # logic edges at which each output moves, the first edge after the standby pin's fall counted as 1
        def counted_down(value):
            return WAKE_EDGE + 1 + self.precharge - min(self.precharge, value)

        divide = counted_down(self.divide_lead)
        restart = max(divide + 1, counted_down(self.restart_lead))
        # ready rises with div_en, so the sequencer is active two edges later
        fall = max(restart + 1, counted_down(0), divide + 2)
        return {"prech": WAKE_EDGE, "div_en": divide, "ready": divide, "restart": restart, "prech_fall": fall}

    def cold_edges(self, windows=SEARCH_WINDOWS, edge_window=False):
        # logic edges after the release of reset; each window is its settle, its count and three edges of
        # hand-over between the sequencer and the count window
        if windows < 1:
            raise ModelError("a search takes at least one window")
        first = self.wake_edges()["ready"] + 2
        decided = first + (windows - 1) * (self.settle + self.window + 3) + self.settle + self.window + 2
        if edge_window:
            decided += self.precharge + self.settle + self.window + 4
        return {"restart": decided + 2, "prech_fall": decided + 3,
                "lock": decided + self.acquire + self.settle + self.window + 7}


def logic_delay(vdd):
    # the logic's clock-to-output, its Liberty estimate picked by vdd as the first-edge and standby decks pick it
    return 1.489e-9 if vdd < 1.17 else (0.615e-9 if vdd > 1.23 else 0.945e-9)


LOGIC_DELAY = logic_delay(1.2)


def precharged(start, level, available, precharge_time):
    # first-order approach to the tap, at the rate that settles the wake deck's span in its precharge time
    if available < 0 or precharge_time < 0:
        raise ModelError("precharge times must not be negative")
    if precharge_time == 0:
        return float(level)
    rate = math.log(PRECHARGE_SPAN / PRECHARGE_TOLERANCE) / precharge_time
    return level + (start - level) * math.exp(-available * rate)


def restarted(loop, f_of_vctrl, vctrl, restart, release, phase_offset, stop, mismatch=0.0, step=50e-12):
    # the filter is held at vctrl and the detector in reset until prech falls at release; div8 leaves reset on
    # the reference edge at restart, and its first fb edge lands phase_offset after the next one
    period = 1 / loop.fref
    if not restart + period <= release < stop:
        raise ModelError("prech must fall after the first fb edge and before the end of the run")
    if not abs(phase_offset) < period / 2:
        raise ModelError(f"first fb edge {phase_offset * 1e12:.0f} ps from its reference edge")
    network = _Filter(loop)
    oscillator = _held_oscillator(network, f_of_vctrl, step)
    state = np.full(network.size, float(vctrl))
    references = restart + period * np.arange(math.ceil((stop - restart) / period))
    _, cycles_left = oscillator.run(state, 0.0, period + phase_offset, np.inf)
    feedback, ref_vctrl, pairs = _detector_events(loop, network, oscillator, state, restart, references,
                                                  cycles_left, mismatch, pump_on=release)
    pairs = np.array(pairs).reshape(-1, 2)
    return Trace(pairs[:, 0], pairs[:, 1] - pairs[:, 0], np.array(ref_vctrl), np.array(feedback))


def wake(loop, f_of_vctrl, schedule, phase_offset=0.0, standby_vctrl=0.57, precharge_level=0.57,
         precharge_time=0.3e-6, duration=3e-6, mismatch=0.0, logic_delay=LOGIC_DELAY):
    # from the standby pin's fall at t = 0, just after a logic edge, so that logic edge k comes at k cycles
    edges = schedule.wake_edges()
    cycle = LOGIC_DIVIDE / loop.fref
    held = precharged(standby_vctrl, precharge_level, (edges["prech_fall"] - edges["prech"]) * cycle,
                      precharge_time)
    return restarted(loop, f_of_vctrl, held, edges["restart"] * cycle, edges["prech_fall"] * cycle + logic_delay,
                     phase_offset, duration, mismatch)


def relock_time(loop, f_of_vctrl, schedule, phase_offsets, tolerance=5e-12, **wake_options):
    if len(phase_offsets) == 0:
        raise ModelError("no first-edge offset to wake with")
    return max(settling_time(wake(loop, f_of_vctrl, schedule, offset, **wake_options), tolerance)
               for offset in phase_offsets)


def cold_lock_time(loop, f_of_vctrl, schedule, phase_offsets, level=0.57, windows=SEARCH_WINDOWS, edge_level=None,
                   settle_span=3e-6, tolerance=5e-12, logic_delay=LOGIC_DELAY):
    # from the release of reset, just after a reference edge, so the first logic edge comes two periods later;
    # the search holds vctrl at the tap, and an end band's edge window leaves it at the window edge
    if len(phase_offsets) == 0:
        raise ModelError("no first-edge offset to release the loop with")
    edges = schedule.cold_edges(windows, edge_level is not None)
    period = 1 / loop.fref

    def at(edge):
        return (LOGIC_DIVIDE * edge - LOGIC_DIVIDE // 2) * period

    held = level if edge_level is None else edge_level
    release = at(edges["prech_fall"]) + logic_delay
    settled = max(settling_time(restarted(loop, f_of_vctrl, held, at(edges["restart"]), release, offset,
                                          release + settle_span), tolerance)
                  for offset in phase_offsets)

    # lock is declared at the end of the first tracking window after the acquisition time
    return max(settled, at(edges["lock"]))
