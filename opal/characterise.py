import argparse
import dataclasses
import math
import os
import re
import sys

import numpy as np

from . import fit, measure, model, netlist, noise, plant
from .spice import ROOT, Corner, SimulationError, compose, fill, run

N = 32
FREF = 312.5e6
PHASE_STEP = 200e-12
PRESET_ERROR = 20e-12
SETTLE_TIME = 0.6e-6
RESTART = 1e-9
SETTLE_LEARN = 10.5e-9
HELD_PERIODS = 2
LOW_PHASE = 0.8e-9
SETTLE_TMAX = 100e-12
HOLD_ATTEMPTS = 4
HOLD_TOLERANCE = 2e-4
TOP_NODES = ("ref outp outn fb near vlo vhi b0 b1 b2 vco_en div_en cp_en vwin_en prech vsel0 vsel1 restart "
             "vdd vcc vss").split()
FILTER_NODE = "zero"
BANDS = range(8)
CURVE_LEVELS = [round(0.30 + 0.09 * k, 3) for k in range(7)]
HOLD_START = 0.8e-9
HOLD_STOP = 1.4e-9
SEARCH_MARGIN = 0.005
GAIN_STEP = 0.02
STEP_SETTLE = 10e-9
STEP_HOLD = 24e-9
STEP_READ = 2e-9


def figures(text):
    found = {}
    for line in text.splitlines():
        match = re.match(r"^\s*([a-z][a-z0-9_]*)\s*=\s*([-+0-9.eE]+)\s*$", line)
        if match:
            found.setdefault(match.group(1), []).append(float(match.group(2)))
    return found


def say(name, value, digits=4):
    print(f"{name} = {value:.{digits}g}", flush=True)


def bench_text(name):
    return (ROOT / "benches" / name).read_text()


def band_bits(band, vdd):
    return {f"B{bit}": vdd if (band >> bit) & 1 else 0 for bit in range(3)}


# block benches

def level_name(vctrl):
    return f"{vctrl:.3f}"


def tuning_run(corner, name, codes, levels):
    values = {"HEADER": corner.header, "NETLIST": corner.netlist, "ROOT": ROOT, "CODES": " ".join(map(str, codes)),
              "LEVELS": " ".join(level_name(level) for level in levels), "TSTOP": f"{HOLD_STOP:.6e}"}
    folder, cpu = run(name, fill(bench_text("tuning.sp"), values), corner)
    steps = figures((folder / "ngspice.log").read_text()).get("tran_steps")
    if not steps:
        raise SimulationError(f"{name}: the tuning deck printed no tran_steps")
    say(f"{name}_cpu_s", cpu)
    say(f"{name}_steps", steps[-1])
    found = {}
    for code in codes:
        for level in levels:
            data = measure.load_wrdata(folder / f"band{code}_{level_name(level)}.txt")
            found[code, float(level_name(level))] = measure.frequency(data[:, 0], data[:, 1], 0.0, start=HOLD_START)
    return found


def held_tuning(corner, code, known):
    # a ramp reads the curve low against a held vctrl, by up to 90 mV at ss, since the varactor taps lag it,
    # so every point starts from its own operating point
    found = dict(known)
    found.update(tuning_run(corner, f"tuning_band{code}", [code],
                            [level for level in CURVE_LEVELS if (code, level) not in known]))
    rows = ["band,vctrl_v,freq_hz"] + [f"{code},{level:.3f},{found[code, level]:.6e}" for level in CURVE_LEVELS]
    path = corner.folder / f"tuning_band{code}.csv"
    path.write_text("\n".join(rows) + "\n")
    return fit.load_tuning(path)


def oscillator_tuning(corner, low, high):
    # a single frequency takes the band nearest it at mid-window; a range takes every band whose ends bracket it
    if low == high:
        middle = float(level_name(sum(fit.WINDOW) / 2))
        search = tuning_run(corner, "search", BANDS, [middle])
        codes = [min(BANDS, key=lambda code: (abs(search[code, middle] - low), code))]
    else:
        bottom, top = (float(level_name(level)) for level in fit.WINDOW)

        def inside(code, level):
            found = search[code, level]
            return found <= high * (1 + SEARCH_MARGIN) if level == bottom else found >= low * (1 - SEARCH_MARGIN)

        # one end outside the range rules a band out, so the upper bands take their bottom level first and the
        # lower bands their top, and only a band still in takes its other end
        half = len(BANDS) // 2
        search = {}
        for name, group, first, second in (("search_upper", BANDS[:half], bottom, top),
                                           ("search_lower", BANDS[half:], top, bottom)):
            search.update(tuning_run(corner, name, group, [first]))
            rest = [code for code in group if inside(code, first)]
            if rest:
                search.update(tuning_run(corner, f"{name}_rest", rest, [second]))
        codes = [code for code in BANDS if all((code, level) in search and inside(code, level) for level in (bottom, top))]
        if not codes:
            raise SimulationError(f"no band reaches {low / 1e9:g} to {high / 1e9:g} GHz in the band search")
    say("bands_measured", len(codes))
    curves = {}
    for code in codes:
        known = {key: value for key, value in search.items() if key[0] == code}
        curves.update(held_tuning(corner, code, known))
    return curves


# the pump deck's held cp levels, in the order of its detector gain figures
GAIN_LEVELS = (0.30, 0.57, 0.84)


def detector_gain(found, vctrl):
    # the pump deck's gain near lock at each held cp level, taken linearly between levels at vctrl
    try:
        gains = [found[f"detector_gain_{round(level * 100):03d}_ua"][-1] * 1e-6 for level in GAIN_LEVELS]
    except KeyError as missing:
        raise SimulationError(f"the pump bench printed no {missing}") from None
    if not all(math.isfinite(gain) and 0 < gain < 1e-3 for gain in gains):
        raise SimulationError(f"implausible detector gains {[gain * 1e6 for gain in gains]} uA")
    if not GAIN_LEVELS[0] <= vctrl <= GAIN_LEVELS[-1]:
        raise SimulationError(f"vctrl {vctrl} V lies outside the pump deck's levels")
    return float(np.interp(vctrl, GAIN_LEVELS, gains))


def pump_bench(corner):
    folder, cpu = run("pump", compose(bench_text("pump.sp"), corner), corner)
    found = figures((folder / "ngspice.log").read_text())
    if "reset_pulse_ps" not in found:
        raise SimulationError("the pump bench printed no reset_pulse_ps")
    say("pump_cpu_s", cpu)
    return found["reset_pulse_ps"][-1] * 1e-12, found


def loop_pump(corner, vlock):
    values = {"HEADER": corner.header, "NETLIST": corner.netlist, "VLOCK": vlock}
    folder, cpu = run("loop_pump", fill(bench_text("loop_pump.sp"), values), corner)
    found = figures((folder / "ngspice.log").read_text())
    try:
        up, down = found["loop_pump_up_ua"][-1] * 1e-6, found["loop_pump_dn_ua"][-1] * 1e-6
        capacitance = found["loop_pump_cp_f"][-1]
    except KeyError as missing:
        raise SimulationError(f"the loop pump deck printed no {missing}") from None
    if not (0 < up < 1e-3 and 0 < down < 1e-3):
        raise SimulationError(f"implausible pump currents {up * 1e6:.1f} and {down * 1e6:.1f} uA")
    if not 0 <= capacitance < 2e-12:
        raise SimulationError(f"implausible pump capacitance at cp {capacitance}")
    say("loop_pump_cpu_s", cpu)
    return up, down, capacitance


def fitted_loop(corner, tuning, target):
    # The pump current comes from the bias cell at the locked vctrl, and the reset pulse and the detector's
    # gain near lock from the pump bench.
    # The filter is measured at the corner's resistor and capacitor models, gates and wiring included, with
    # the pump's own capacitance at cp beside c2, and the oscillator loads vctrl as a resistance in series
    # with a capacitance, for its ripple filter.
    band, vlock = fit.choose_band(tuning, target)
    # a tenth of a millivolt, so that the decks written from vlock do not follow the fit's last digits
    vlock = round(float(vlock), 4)
    reset, found = pump_bench(corner)
    gain = detector_gain(found, vlock)
    up, down, pump_cp = loop_pump(corner, vlock)
    elements = filter_values(corner)
    elements["c2"] += pump_cp
    r_ripple, c_vctrl = vctrl_impedance(corner, band, vlock)
    loop = model.Loop(icp=(up + down) / 2, kvco_hz_per_v=fit.gain(tuning, band, vlock), c_vctrl=c_vctrl,
                      r_ripple=r_ripple, fref=target / N, n=N, reset_delay=reset, detector_gain=gain, **elements)
    say("detector_gain_ua", gain * 1e6)
    say("detector_gain_ratio", gain / loop.icp)
    return loop, band, vlock, pump_cp, (up - down) / loop.icp


def step_gain(corner, tuning, band, vlock):
    low, high = vlock - GAIN_STEP / 2, vlock + GAIN_STEP / 2
    values = {"HEADER": corner.header, "NETLIST": corner.netlist, "ROOT": ROOT, "LOW": f"{low:.4f}",
              "HIGH": f"{high:.4f}", "TSTEP": f"{STEP_SETTLE:.6e}", "TEDGE": f"{STEP_SETTLE + 0.1e-9:.6e}",
              "TSTOP": f"{STEP_SETTLE + STEP_HOLD:.6e}", **band_bits(band, corner.vdd)}
    folder, cpu = run("step_gain", fill(bench_text("step_gain.sp"), values), corner)
    data = measure.load_wrdata(folder / "step.txt")
    if data.shape[1] < 4:
        raise SimulationError("step.txt holds fewer waveforms than the step deck writes")
    step = fit.step_gain(data[:, 0], data[:, 1], data[:, 2], STEP_SETTLE, STEP_READ)
    fitted = fit.gain(tuning, band, step.level)
    say("step_gain_cpu_s", cpu)
    say("step_gain_steps", data.shape[0])
    say("step_level_v", step.level)
    say("step_lag_ns", step.lag * 1e9)
    say("step_gain_mhz_per_v", step.gain / 1e6)
    say("curve_gain_mhz_per_v", fitted / 1e6)
    say("curve_step_gap_pct", fit.gain_error_pct(fitted, step.gain))
    # the held levels are read in the start-up, so the settled level before the step gives their offset
    say("startup_offset_mhz", (float(fit.curve(tuning, band)(step.low)) - step.settled_hz) / 1e6)
    return step, step.gain / fitted


# settling run

def settling_run(corner, tuning, band, vlock, loop):
    coefficients = fit.polynomial(tuning, band)
    frequency = " + ".join(f"({c:.12e})*pwr(v(vtune),{power})" if power else f"({c:.12e})"
                           for power, c in enumerate(coefficients))
    tref = 1 / FREF
    first_edge = 2e-9
    crossing = first_edge + 15e-12
    # the constant part of the preset phase goes into the fb delay, so the integrated phase stays near zero
    phase0 = -PHASE_STEP * FREF
    values = {
        "HEADER": corner.header, "NETLIST": corner.netlist, "FOSC": f"({frequency})", "N": N, "FREF": FREF,
        "TREF0": first_edge, "TREF": tref, "THIGH": tref / 2 - 30e-12, "PHI0": phase0, "VLOCK": vlock,
        "CVCTRL": max(loop.c_vctrl, 1e-18), "RRIPPLE": max(loop.r_ripple, 1.0), "SHARP": 34, "FBDELAY": crossing * FREF, "TSTOP": SETTLE_TIME + first_edge,
        "TMAX": SETTLE_TMAX, "IC_EXTRA": f"v(xfilter.{FILTER_NODE})={vlock}",
    }
    folder, cpu = run("settle", fill(bench_text("loop_settle.sp"), values), corner)
    data = measure.load_wrdata(folder / "settle.txt")
    if data.shape[1] < 8:
        raise SimulationError("settle.txt holds fewer waveforms than the settling deck writes")
    time, ref, fb, vctrl, cp, zero = data[:, 0], data[:, 1], data[:, 2], data[:, 3], data[:, 4], data[:, 7]
    ref_edges = measure.crossings(time, ref, corner.vdd / 2, "rise")
    fb_edges = measure.crossings(time, fb, corner.vdd / 2, "rise")
    count = min(ref_edges.size, fb_edges.size)
    if count < 20:
        raise SimulationError(f"settling run gave only {count} edge pairs")
    errors = measure.phase_error(ref_edges, fb_edges[:count])
    say("settle_cpu_s", cpu)
    say("settle_steps", time.size)

    # filter state just before the last reference edge, where the pump has been idle for a cycle
    before = ref_edges[count - 1] - 0.1e-9
    state = {name: float(np.interp(before, time, wave)) for name, wave in (("cp", cp), ("zero", zero),
                                                                            ("vctrl", vctrl))}
    return ref_edges[:count], errors, state


def model_agreement(loop, tuning, band, vlock, errors, mismatch):
    curve = fit.curve(tuning, band)
    response = model.phase_step_response(loop, curve, vlock, errors[0], errors.size, mismatch)
    gap = np.max(np.abs(response[: errors.size] - errors))
    return 100 * gap / np.max(np.abs(errors))


# ten cycles on transistors

def transistor_values(corner, band, state, extra=None):
    swing = 0.15
    tref = 1 / FREF
    lead = PRESET_ERROR + 15e-12
    values = {
        "HEADER": corner.header, "NETLIST": corner.netlist, "ROOT": ROOT, "TOPNODES": " ".join(TOP_NODES)
        + " opal_top", "TRESTART": RESTART, "LA": corner.vcc + swing, "LB": corner.vcc - swing, "CP": state["cp"],
        "VCTRL": state["vctrl"], "FILTER_NODE": FILTER_NODE, "ZERO": state["zero"], "TMAX": 2e-12,
        "SAVES": "", "WRITES": "", "VDD": corner.vdd, "HALF": corner.vdd / 2, "TREF": f"{tref:.6e}",
        "HIGH": f"{tref / 2 - 30e-12:.6e}", "TLEARN": f"{SETTLE_LEARN:.6e}",
        "HELD": HELD_PERIODS, "LOWPHASE": f"{LOW_PHASE:.6e}", "LEAD": f"{lead:.6e}",
        "TAIL": f"{10 * tref + 0.2e-9:.6e}", "TSTOP": f"{SETTLE_LEARN + 13 * tref:.6e}",
        **band_bits(band, corner.vdd),
    }
    values.update(extra or {})
    return values


def model_correction(loop, curve, vctrl, preset, cycles, fosc, mismatch=0.0):
    # the fitted curve moved to run at the settled frequency, so the model drifts as the transistors do
    offset = fosc - float(curve(vctrl))

    def moved(v):
        return curve(v) + offset

    trace = model.simulate(loop, moved, n_cycles=cycles, vctrl=vctrl, phase_error=preset, mismatch=mismatch)
    drift = loop.n / fosc - 1 / loop.fref
    return measure.correction_per_cycle(trace.phase_error, preset + drift * np.arange(cycles)), trace


def lv_probe(corner):
    text = corner.netlist.read_text() + "\n" + (ROOT / "spice" / "opal_top.sp").read_text()
    found = netlist.lv_devices(text, "opal_top", "xtop", TOP_NODES)
    nodes = sorted({node for _, _, terminals in found for node in terminals if node != "0"})
    return found, nodes


def stress(found, columns, time, hold=20e-12):
    worst, where = 0.0, ""
    missing = sorted({node for _, _, terminals in found for node in terminals if node != "0" and node not in columns})
    if missing:
        raise SimulationError(f"no waveform for {missing[:5]}")
    for name, _, terminals in found:
        wave = [np.zeros_like(time) if node == "0" else columns[node] for node in terminals]
        for i in range(len(wave)):
            for j in range(i + 1, len(wave)):
                peak = measure.held_peak(time, wave[i] - wave[j], hold)
                if peak > worst:
                    worst, where = peak, f"{name} {terminals[i]}-{terminals[j]}"
    return worst, where


def held_preset(corner, tuning, band, state, target):
    # the settling run's vctrl comes from the fitted curve, so it is moved until the oscillator held there
    # runs at the target
    shift = 0.0
    for attempt in range(HOLD_ATTEMPTS):
        level = float(level_name(state["vctrl"] + shift))
        held = tuning_run(corner, f"hold{attempt}", [band], [level])[band, level]
        if abs(held - target) < HOLD_TOLERANCE * target:
            shift = level - state["vctrl"]
            break
        shift = level - state["vctrl"] + (target - held) / fit.gain(tuning, band, level)
    else:
        raise SimulationError(f"the oscillator held at {level:.3f} V runs {held / 1e9:.5f} GHz")
    say("preset_shift_mv", shift * 1e3)
    return {name: value + shift for name, value in state.items()}


def ten_cycles(corner, loop, tuning, band, state, mismatch, settled):
    # tuning holds the held levels' curves, for the preset; settled the curves at the settled gain, for the model
    state = held_preset(corner, tuning, band, state, N * FREF)
    found, nodes = lv_probe(corner)
    chunks = [nodes[start:start + 40] for start in range(0, len(nodes), 40)]
    saves = "\n".join(".save " + " ".join(f"v({node})" for node in chunk) for chunk in chunks)
    writes = "\n".join(f"wrdata lv{index}.txt " + " ".join(f"v({node})" for node in chunk)
                       for index, chunk in enumerate(chunks))
    values = transistor_values(corner, band, state, {"SAVES": saves, "WRITES": writes})
    folder, cpu = run("ten_cycles", fill(bench_text("loop_transistor.sp"), values), corner)

    data = measure.load_wrdata(folder / "loop_main.txt")
    if data.shape[1] < 11:
        raise SimulationError("loop_main.txt holds fewer waveforms than the ten-cycle deck writes")
    time, ref, fb, vop, von, vctrl, idd, icc, clock, up, down = (data[:, k] for k in range(11))
    cycles = 11
    half = corner.vdd / 2
    placed = measure.crossings(time, clock, half, "rise")
    if placed.size != cycles:
        raise SimulationError(f"the ten-cycle run placed {placed.size} reference edges, {cycles} expected")

    held, ref_edges, fb_edges = measure.split_at_release(
        placed, measure.crossings(time, ref, half, "rise"), measure.crossings(time, fb, half, "rise"), 1 / FREF)
    if held.size < HELD_PERIODS + 2 or ref_edges.size < cycles or fb_edges.size < cycles:
        raise SimulationError(f"ten-cycle run gave {held.size} held fb edges, {ref_edges.size} reference and "
                              f"{fb_edges.size} fb edges after the release")

    # the first fb edge after the restart comes late, so the held periods start from the second
    held_periods = measure.periods(held[1:])
    steady = float(held_periods[-1])
    fosc = N / steady
    drift = steady - 1 / FREF
    boundary = placed[0] - 0.5 / FREF

    # vctrl just before each held fb edge, where the pump has been idle for a cycle
    quiet = np.interp(held[-3:] - 0.1e-9, time, vctrl)
    release_vctrl = float(quiet[-1])

    # the detector's own view: dn's rise after up's at the pump switches, against the held cycles
    rises = measure.crossings(time, down, half, "rise")
    switches = measure.phase_error(measure.crossings(time, up, half, "rise"), rises)
    seen = switches[rises > boundary]
    held_seen = switches[rises < boundary][-2:]
    if seen.size < 1 or held_seen.size < 2:
        raise SimulationError(f"the pump switches rose {held_seen.size} times held and {seen.size} times after "
                              "the release, 2 and 1 needed")
    detector_preset = seen[0] - float(np.mean(held_seen))

    osc_edges = measure.crossings(time, vop - von, 0.0, "rise")
    periods = int(np.count_nonzero((osc_edges >= fb_edges[1]) & (osc_edges < fb_edges[10])))
    errors = measure.phase_error(ref_edges[:cycles], fb_edges[:cycles])
    free_errors = errors[0] + drift * np.arange(cycles)
    correction = measure.correction_per_cycle(errors, free_errors)
    curve = fit.curve(settled, band)
    predicted, trace = model_correction(loop, curve, release_vctrl, detector_preset, cycles, fosc, mismatch)
    at_pins, _ = model_correction(loop, curve, release_vctrl, errors[0], cycles, fosc, mismatch)
    vctrl_start = float(np.interp(ref_edges[0], time, vctrl))
    vctrl_end = float(np.interp(ref_edges[cycles - 1], time, vctrl))
    power = measure.mean_power(time, {"vdd": idd, "vcc": icc}, {"vdd": corner.vdd, "vcc": corner.vcc},
                               start=ref_edges[0], stop=ref_edges[10])

    say("held_fb_edges", held.size)
    say("held_period_ps", steady * 1e12, 7)
    say("held_period_change_ps", (held_periods[-1] - held_periods[-2]) * 1e12)
    say("held_fosc_ghz", fosc / 1e9, 7)
    say("held_vctrl_v", release_vctrl, 5)
    say("held_vctrl_move_mv", (quiet[-1] - quiet[0]) * 1e3)
    say("drift_ps_per_cycle", drift * 1e12)
    print("held fb periods, ps: " + " ".join(f"{value * 1e12:.2f}" for value in np.diff(held)))
    columns = {}
    for index, chunk in enumerate(chunks):
        block = measure.load_wrdata(folder / f"lv{index}.txt")
        if block.shape[0] != time.size:
            raise SimulationError(f"lv{index}.txt and loop_main.txt differ in length")
        columns.update({node: block[:, k + 1] for k, node in enumerate(chunk)})
    # the preset state is no operating point, so stress counts from the first reference edge
    window = time >= ref_edges[0]
    worst, where = stress(found, {node: wave[window] for node, wave in columns.items()}, time[window])

    say("ten_cycle_cpu_s", cpu)
    say("ten_cycle_steps", time.size)
    say("preset_error_ps", errors[0] * 1e12)
    say("detector_preset_ps", detector_preset * 1e12)
    say("final_error_ps", errors[-1] * 1e12)
    say("free_final_error_ps", free_errors[-1] * 1e12)
    say("correction_ps_per_cycle", correction * 1e12)
    say("model_correction_ps_per_cycle", predicted * 1e12)
    say("model_pin_correction_ps_per_cycle", at_pins * 1e12)
    say("model_gain_mhz_per_v", fit.gain(settled, band, release_vctrl) / 1e6)
    say("osc_periods", periods)
    say("vctrl_move_mv", (vctrl_end - vctrl_start) * 1e3)
    say("model_vctrl_move_mv", (trace.vctrl[-1] - trace.vctrl[0]) * 1e3)
    print("ten cycles at the pins, ps: " + " ".join(f"{value * 1e12:.2f}" for value in errors))
    print("ten cycles at the pump switches, ps: " + " ".join(f"{value * 1e12:.2f}" for value in seen))
    print("model from the detector's preset, ps: " + " ".join(f"{value * 1e12:.2f}" for value in trace.phase_error))
    print(f"lv stress {worst:.4f} V at {where}")
    right_sign = correction * errors[0] < 0
    return periods == 9 * N and bool(right_sign), power, worst


# benches

def loop_bench(corner):
    target = N * FREF
    tuning = oscillator_tuning(corner, target, target)
    loop, band, vlock, pump_cp, mismatch = fitted_loop(corner, tuning, target)
    say("band", band)
    say("vlock_v", vlock)
    say("loop_icp_ua", loop.icp * 1e6)
    say("loop_mismatch_pct", mismatch * 100)
    say("pump_cp_ff", pump_cp * 1e15)
    say("r_ripple_ohm", loop.r_ripple)
    say("c_vctrl_ff", loop.c_vctrl * 1e15)

    # the settling run's oscillator and the model take the locked band's curve at the gain of a step from
    # the settled oscillator, as the model bench does; the held presets keep the held levels' curve
    _, ratio = step_gain(corner, tuning, band, vlock)
    say("tap_ratio", ratio)
    curves = dict(tuning)
    curves[band] = fit.scaled_about(fit.curve(tuning, band), vlock, ratio)
    loop = dataclasses.replace(loop, kvco_hz_per_v=fit.gain(curves, band, vlock))
    ref_edges, errors, state = settling_run(corner, curves, band, vlock, loop)
    tail = errors[-10:]
    settled = bool(np.all(np.abs(tail) <= 20e-12) and np.ptp(tail) < 1e-12)
    say("settled_error_ps", tail[-1] * 1e12)
    say("settled_move_ps", np.ptp(tail) * 1e12)
    say("model_error_pct", model_agreement(loop, curves, band, vlock, errors, mismatch))
    transistors_ok, power, worst = ten_cycles(corner, loop, tuning, band, state, mismatch, curves)
    say("locked", int(settled and transistors_ok))
    say("active_power_mw", power * 1e3)
    say("lv_stress_v", worst)


# noise, spur and lock time

OFFSETS = np.geomspace(noise.BAND[0], noise.BAND[1], 161)
KICKS = 20
KICK_SPACING = 6.05
KICK_START = 1.5e-9
KICK_CHARGE = 10e-15
KICK_WIDTH = 2e-12
NOISE_POINTS = 10


def filter_values(corner):
    values = {"HEADER": corner.header, "NETLIST": corner.netlist}
    folder, _ = run("filter_values", fill(bench_text("filter_values.sp"), values), corner)
    found = figures((folder / "ngspice.log").read_text())
    names = {"r1": "r1_ohm", "r3": "r3_ohm", "c1": "c1_f", "c2": "c2_f", "c3": "c3_f"}
    try:
        return {field: found[printed][-1] for field, printed in names.items()}
    except KeyError as missing:
        raise SimulationError(f"the filter deck printed no {missing}") from None


def vctrl_impedance(corner, band, vlock):
    values = {"HEADER": corner.header, "NETLIST": corner.netlist, "ROOT": ROOT, "VLOCK": vlock,
              **band_bits(band, corner.vdd)}
    folder, _ = run("vctrl_impedance", fill(bench_text("vctrl_impedance.sp"), values), corner)
    found = figures((folder / "ngspice.log").read_text())
    try:
        resistance, capacitance = found["rload"][-1], found["cload"][-1]
    except KeyError as missing:
        raise SimulationError(f"the vctrl impedance deck printed no {missing}") from None
    if not (0 <= resistance < 1e6 and 0 < capacitance < 10e-12):
        raise SimulationError(f"implausible vctrl load of {resistance} ohm and {capacitance} F")
    return resistance, capacitance


def oscillator_noise(corner, tuning, band, vlock):
    period = 1 / float(fit.curve(tuning, band)(vlock))
    kicks = KICK_START + np.arange(KICKS) * KICK_SPACING * period
    stop = kicks[-1] + KICK_SPACING * period
    # triangles, so the peak is twice the charge over the width, in mA on kickwave
    peak = 2 * KICK_CHARGE / KICK_WIDTH / 1e-3
    corners = ["0 0"] + [f"{t - KICK_WIDTH / 2:.6e} 0 {t:.6e} {peak:.6g} {t + KICK_WIDTH / 2:.6e} 0" for t in kicks]
    values = {"HEADER": corner.header, "NETLIST": corner.netlist, "ROOT": ROOT, "VLOCK": vlock,
              "KICKS": " ".join(corners), "TSTOP": f"{stop:.6e}", **band_bits(band, corner.vdd)}
    folder, cpu_kicks = run("osc_isf", fill(bench_text("osc_isf.sp"), values), corner)
    kicked = measure.load_wrdata(folder / "isf_kicked.txt")
    free = measure.load_wrdata(folder / "isf_free.txt")
    sensitivity = noise.sensitivity_from_kicks(kicked[:, 0], kicked[:, 1] - kicked[:, 2], free[:, 0],
                                               free[:, 1] - free[:, 2], kicks, KICK_CHARGE)

    # bias points along the last whole cycle of the unkicked run
    edges = measure.crossings(free[:, 0], free[:, 1] - free[:, 2], 0.0, "rise")
    phases = 2 * np.pi * np.arange(NOISE_POINTS) / NOISE_POINTS
    instants = edges[-2] + phases / (2 * np.pi) * sensitivity.period
    held = [np.interp(instants, free[:, 0], free[:, k]) for k in range(1, 5)]
    # results are printed at the end, since the solver's notes on stderr can split a line printed between runs
    # each reading is destroyed once kept, so a failed analysis finds no spectrum instead of the one before it
    lines = ["set differential = ( )", "set common = ( )"]
    for j in range(NOISE_POINTS):
        la, lb, ba, bb = (float(column[j]) for column in held)
        lines += [f"alterparam vla = {la:.6f}", f"alterparam vlb = {lb:.6f}", f"alterparam vba = {ba:.6f}",
                  f"alterparam vbb = {bb:.6f}", "reset",
                  f"noise v(sa,sb) vdd lin 1 {1 / sensitivity.period:.6e} {1 / sensitivity.period:.6e}",
                  "let d = onoise_spectrum", "set differential = ( $differential \"$&d\" )", "destroy all",
                  f"noise v(sc) vdd lin 1 {1 / sensitivity.period:.6e} {1 / sensitivity.period:.6e}",
                  "let c = onoise_spectrum", "set common = ( $common \"$&c\" )", "destroy all"]
    for j in range(NOISE_POINTS):
        lines += [f"echo \"differential_{j} = $differential[{j + 1}]\"", f"echo \"common_{j} = $common[{j + 1}]\""]
    values.update({"POINTS": "\n".join(lines)})
    folder, cpu_points = run("osc_noise", fill(bench_text("osc_noise.sp"), values), corner)
    found = figures((folder / "ngspice.log").read_text())
    try:
        differential = np.array([found[f"differential_{j}"][-1] for j in range(NOISE_POINTS)]) ** 2
        common = np.array([found[f"common_{j}"][-1] for j in range(NOISE_POINTS)]) ** 2
    except KeyError as missing:
        raise SimulationError(f"the oscillator noise deck printed no {missing}") from None
    say("osc_isf_cpu_s", cpu_kicks)
    say("osc_noise_cpu_s", cpu_points)
    say("isf_peak_per_fc", np.max(np.abs(sensitivity.per_charge)) * 1e-15)
    return noise.oscillator_phase_noise(sensitivity, phases, differential, common, OFFSETS)


def pump_noise(corner, vlock, duty, fref):
    values = {"HEADER": corner.header, "NETLIST": corner.netlist, "VLOCK": vlock}
    folder, cpu = run("pump_noise", fill(bench_text("pump_noise.sp"), values), corner)
    data = measure.load_wrdata(folder / "pump_noise.txt")
    say("pump_noise_cpu_s", cpu)
    return noise.gated_density(data[:, 0], data[:, 1] ** 2, duty, fref, OFFSETS)


def buffer_jitter(corner):
    folder, cpu = run("buffer", compose(bench_text("buffer.sp"), corner), corner)
    found = figures((folder / "ngspice.log").read_text())
    if "jitter_ps" not in found:
        raise SimulationError("the buffer bench printed no jitter_ps")
    say("buffer_cpu_s", cpu)
    return found["jitter_ps"][-1] * 1e-12


# gate outputs along fb's rising edge, first gate first, pairs differential
DIVIDER_PATH = (
    ("div1", ("xdiv1.sp", "xdiv1.sn")), ("div1", ("d1p", "d1n")),
    ("div2", ("xdiv2.sp", "xdiv2.sn")), ("div2", ("d2p", "d2n")),
    ("conv", ("xconv.b1",)), ("conv", ("xconv.b2",)), ("conv", ("xconv.b3",)), ("conv", ("clk25",)),
    ("div8", ("xdiv8.gb",)), ("div8", ("xdiv8.ck",)), ("div8", ("xdiv8.t1",)), ("div8", ("xdiv8.q1",)),
    ("div8", ("xdiv8.xs2.cb",)), ("div8", ("xdiv8.xs2.s",)), ("div8", ("xdiv8.q2",)),
    ("div8", ("xdiv8.xs3.cb",)), ("div8", ("xdiv8.xs3.s",)), ("div8", ("xdiv8.q3",)),
    ("div8", ("xdiv8.ob",)), ("div8", ("fb",)),
)
DIVIDER_STOP = 4e-9
DIVIDER_BEFORE = 2e-9
DIVIDER_SWING = 0.4e-9
DIVIDER_AFTER = 0.2e-9
# longest gate delay along the path, so that a gate that missed its edge shows up
DIVIDER_GATE_DELAY = 180e-12
DIVIDER_KINDS = {"sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos", "npn13G2"}
SUPPLIES = {"0", "vdd", "vcc"}


def divider_noise(corner, band, vlock):
    # nets of each block on the path: held where they drive a gate or a base or carry the path's edge
    deck = bench_text("divider_noise.sp")
    stages = list(dict.fromkeys(stage for stage, _ in DIVIDER_PATH))
    instances = {stage: line for line in deck.splitlines() for stage in stages if line.startswith(f"x{stage} ")}
    if len(instances) != len(stages):
        raise SimulationError("the divider deck places no instance of " + ", ".join(set(stages) - set(instances)))
    cells = netlist.parse_subcircuits(corner.netlist.read_text() + "\n.subckt chain\n"
                                      + "\n".join(instances.values()) + "\n.ends\n")
    leaves = {model for cell in cells.values() for _, model, _ in cell["instances"] if model not in cells}
    held, free = {}, {}
    for stage in stages:
        found = [item for item in netlist.devices(cells, "chain", leaves) if item[0].startswith(f"x{stage}.")]
        gates = [nodes[1] for _, model, nodes in found if model in DIVIDER_KINDS]
        outputs = [node for name, nodes in DIVIDER_PATH if name == stage for node in nodes]
        held[stage] = [node for node in dict.fromkeys(gates + outputs) if node not in SUPPLIES]
        free[stage] = [node for node in dict.fromkeys(node for *_, nodes in found for node in nodes)
                       if node not in SUPPLIES and node not in held[stage]]
    recorded = list(dict.fromkeys(node for stage in stages for node in held[stage] + free[stage]))

    # state of the chain behind the running oscillator
    values = {"HEADER": corner.header, "NETLIST": corner.netlist, "ROOT": ROOT, "VLOCK": vlock,
              "TSTOP": f"{DIVIDER_STOP:.4e}", "LEVEL": corner.vdd / 2, "AFTER": f"{DIVIDER_AFTER:.4e}",
              "NODES": " ".join(recorded),
              "WAVES": " ".join(f"v({node})" for node in recorded), **band_bits(band, corner.vdd)}
    folder, cpu_transient = run("divider_noise", fill(deck, values), corner)
    data = measure.load_wrdata(folder / "divider_chain.txt")
    if data.shape[1] != len(recorded) + 1:
        raise SimulationError("divider_chain.txt holds fewer waveforms than the deck writes")
    time, columns = data[:, 0], {node: data[:, k + 1] for k, node in enumerate(recorded)}

    # The first fb edge after restart already comes from the third ck edge through every gate of the
    # counter, as a locked edge does, so the deck stops a little after it.
    rises = measure.crossings(time, columns["fb"], corner.vdd / 2, "rise")
    if rises.size == 0 or rises[0] > time[-1] - DIVIDER_AFTER * 0.99:
        raise SimulationError("fb did not rise in time in the divider deck")
    edge = rises[0]
    late = (time >= edge - DIVIDER_BEFORE) & (time <= edge + DIVIDER_AFTER)
    waves = [columns[nodes[0]] - columns[nodes[1]] if len(nodes) == 2 else columns[nodes[0]]
             for _, nodes in DIVIDER_PATH]
    levels = [0.0 if len(nodes) == 2 else (np.max(wave[late]) + np.min(wave[late])) / 2
              for (_, nodes), wave in zip(DIVIDER_PATH, waves)]
    instants, slopes = noise.edge_path(time[late], [wave[late] for wave in waves], levels, DIVIDER_GATE_DELAY)
    # a linear edge at the crossing's slope takes this long from its rail to the crossing
    near = [np.abs(time - instant) <= DIVIDER_SWING for instant in instants]
    windows = [np.ptp(wave[span]) / 2 / abs(slope) for wave, span, slope in zip(waves, near, slopes)]

    # Each block's gates run in a deck of their own. The block's free nets start from their state at its
    # first crossing, since the emitters of a CML divider follow its clock's phase and points started
    # from zero or from another block's instant needed gmin stepping.
    currents, spectra, cpu_held = {}, {}, 0.0
    for stage in stages:
        gates = [index for index, (name, _) in enumerate(DIVIDER_PATH) if name == stage]
        fixed = held[stage]
        names = {node: f"vh{index}" for index, node in enumerate(fixed)}
        holds = [f"{names[node]} {node} 0 0" for node in fixed]
        holds += [f".nodeset v({node})={float(np.interp(instants[gates[0]], time, columns[node])):.6f}"
                  for node in free[stage]]
        lines = ["set currents = ( )"]
        for index in gates:
            nodes = DIVIDER_PATH[index][1]
            holds += [f"h{index}{side} i{index}{side} 0 {names[node]} 1" for side, node in zip("pn", nodes)]
            probe = f"v(i{index}p,i{index}n)" if len(nodes) == 2 else f"v(i{index}p)"
            lines += [f"alter {names[node]} dc = {float(np.interp(instants[index], time, columns[node])):.6f}"
                      for node in fixed]
            lines += ["op", f"let current = {probe}", 'set currents = ( $currents "$&current" )', "destroy all",
                      f"noise {probe} vdd dec 10 1k 10t", "setplot previous",
                      f"wrdata divider_gate{index}.txt onoise_spectrum", "destroy all"]
        lines += [f'echo "gate_current_{index} = $currents[{k + 1}]"' for k, index in enumerate(gates)]
        values.update({"BLOCK": instances[stage], "HOLDS": "\n".join(holds), "POINTS": "\n".join(lines)})
        folder, cpu = run(f"divider_noise_{stage}", fill(bench_text("divider_noise_held.sp"), values), corner)
        cpu_held += cpu
        found = figures((folder / "ngspice.log").read_text())
        for index in gates:
            if f"gate_current_{index}" not in found:
                raise SimulationError(f"the {stage} noise deck printed no current for gate {index}")
            currents[index] = found[f"gate_current_{index}"][-1]
            spectra[index] = measure.load_wrdata(folder / f"divider_gate{index}.txt")

    density = np.zeros(OFFSETS.size)
    shares = {}
    for index, ((stage, nodes), slope, window) in enumerate(zip(DIVIDER_PATH, slopes, windows)):
        current = currents[index]
        # The held source reads the static current, which slews the node the way the edge goes. One that
        # opposes the edge would mean that the chain was held at a state it never passes through.
        if current * slope <= 0:
            raise SimulationError(f"{' '.join(nodes)} is held with {current:.3g} A against its edge")
        frequency, current_density = spectra[index][:, 0], spectra[index][:, 1] ** 2
        share = noise.edge_jitter(frequency, current_density, window, current)
        density += noise.edge_time_density(frequency, current_density, window, current, FREF, OFFSETS)
        shares[stage] = shares.get(stage, 0.0) + share**2
        print(f"{stage} {' '.join(nodes)}: {slope * 1e-12 * 1e3:.2f} mV/ps over {window * 1e12:.1f} ps, "
              f"{current * 1e6:.1f} uA, {share * 1e15:.2f} fs")
    say("divider_noise_steps", time.size)
    say("divider_noise_cpu_s", cpu_transient + cpu_held)
    for stage, value in shares.items():
        say(f"divider_{stage}_fs", math.sqrt(value) * 1e15)
    say("divider_fb_fs", math.sqrt(sum(shares.values())) * 1e15)
    return density


STATIC_POINT = re.compile(r"^spe_[0-9]+_ps$")


def pump_figures(corner):
    found = figures((corner.folder / "pump" / "ngspice.log").read_text())
    if "static_phase_error_ps" not in found:
        raise SimulationError("the pump bench printed no static_phase_error_ps")
    return found


def worst_static_error(found):
    # the largest magnitude among the deck's static errors, its summary and each vctrl point, with its name
    if not found.get("static_phase_error_ps"):
        raise SimulationError("the pump bench printed no static_phase_error_ps")
    names = sorted(name for name in found if STATIC_POINT.match(name)) + ["static_phase_error_ps"]
    printed = [(value, name) for name in names for value in found[name]]
    if not all(math.isfinite(value) for value, _ in printed):
        raise SimulationError("the pump bench printed a static error that is not finite")
    return max(printed, key=lambda item: abs(item[0]))


def jitter(corner, loop, tuning, band, vlock, reset):
    oscillator = oscillator_noise(corner, tuning, band, vlock)
    pump = pump_noise(corner, vlock, reset * loop.fref, loop.fref)
    divider = divider_noise(corner, band, vlock)
    spectra = noise.loop_spectra(loop, OFFSETS, oscillator, pump, float(os.environ["SIGNOFF_TEMP"]),
                                 divider_density=divider)
    carrier = loop.n * loop.fref
    parts = {name: noise.integrated_jitter(OFFSETS, density, carrier) for name, density in spectra.items()}
    parts["buffer"] = buffer_jitter(corner)
    say("osc_pn_1mhz_dbc", 10 * np.log10(np.interp(1e6, OFFSETS, oscillator) / 2))
    for name in ("osc", "pump", "filter", "divider", "buffer", "ref"):
        say(f"jitter_{name}_ps", parts[name] * 1e12)
    print("jitter_divider_ps is an estimate: each divider gate's noise charge over its transition and the current "
          "that slews it, at fb and shaped by the loop as the reference is")
    print("the buffer's figure is its whole added jitter, counted in full")
    total = np.sqrt(sum(value**2 for value in parts.values()))
    print("jitter_ps is an estimate from the impulse sensitivity, .noise and the model's transfer functions")
    say("jitter_ps", total * 1e12)

    columns = ["offset_hz"] + [f"{name}_dbc_hz" for name in spectra] + ["sum_dbc_hz"]
    table = np.column_stack([OFFSETS] + [10 * np.log10(spectra[name] / 2) for name in spectra]
                            + [10 * np.log10(sum(spectra.values()) / 2)])
    np.savetxt(corner.folder / "phase_noise.csv", table, delimiter=",", header=",".join(columns), comments="",
               fmt="%.6e")


def wake_precharge(corner):
    folder, cpu = run("wake", compose(bench_text("wake.sp"), corner), corner)
    found = figures((folder / "ngspice.log").read_text())
    try:
        seconds, level = found["precharge_ns"][-1] * 1e-9, found["precharge_level_v"][-1]
    except KeyError as missing:
        raise SimulationError(f"the wake deck printed no {missing}") from None
    say("wake_cpu_s", cpu)
    say("precharge_ns", seconds * 1e9)
    say("precharge_level_v", level)
    return level, seconds


def first_edge_offsets(corner):
    # The offsets come from the first_edge deck's own rows through their generator, python3 -m opal.cases
    # --bench first_edge, as the logic bench's plant takes them. Run inside this bench the deck would take
    # 330 to 660 s a corner twice over, once more under the filter fault. A crossing takes its process
    # corner's offsets.
    process = os.environ.get("SIGNOFF_PROCESS", corner.name)
    path = ROOT / "tests" / "cases" / f"first_edge_{process}.csv"
    try:
        offsets = plant.read_figures(path, ("first_edge_offset_ps",))["first_edge_offset_ps"]
    except plant.PlantError as error:
        raise SimulationError(str(error)) from None
    earliest, latest = min(offsets) * 1e-12, max(offsets) * 1e-12
    say("first_edge_earliest_ps", earliest * 1e12)
    say("first_edge_latest_ps", latest * 1e12)
    return earliest, latest


def bounded(name, settle):
    # a loop that has not settled by the end of the model's run stands at the run's length, which fails
    # its row, so that the other rows of a badly damped loop are still judged
    try:
        return settle()
    except model.NotSettled as unsettled:
        print(f"{name}: not settled within the model's run, its length of {unsettled.span * 1e6:.4g} us is printed")
        return unsettled.span


# the wake deck's starting levels of the filter
WAKE_STARTS = (0.0, 0.84)


def relock(loop, curve, schedule, offsets, level, precharge, delay):
    # standby may leave the filter anywhere, so the wake deck's two starting levels are both taken
    return max(model.relock_time(loop, curve, schedule, offsets, standby_vctrl=start, precharge_level=level,
                                 precharge_time=precharge, logic_delay=delay) for start in WAKE_STARTS)


def cold_lock(loop, tuning, target, schedule, offsets, level, delay):
    # the search holds vctrl at the precharge level, so the band it keeps is the nearest there
    band = fit.choose_band(tuning, target)[0]
    curve = fit.curve(tuning, band)

    # code 0 takes a window of its own when the bracket is codes 0 and 1
    windows = model.SEARCH_WINDOWS
    if band == 0 or (band == 1 and float(curve(level)) < target):
        windows += 1

    count = float(curve(level)) / target * schedule.target
    edge = None
    if band in (0, 7) and abs(count - schedule.target) > schedule.end_margin:
        edge = fit.WINDOW[1] if count < schedule.target else fit.WINDOW[0]
    return model.cold_lock_time(loop, curve, schedule, offsets, level, windows=windows, edge_level=edge,
                                logic_delay=delay)


def model_bench(corner):
    tuning = oscillator_tuning(corner, *fit.OUTPUT_RANGE)
    target = N * FREF
    loop, band, vlock, _, _ = fitted_loop(corner, tuning, target)

    # The varactor gate taps take up a few per cent of any move of the channels and give it back over 80 to
    # 720 ns, so at the crossover the oscillator's gain is below the slope of the held levels. The loop's
    # gains are those slopes times the ratio that a step from the settled oscillator gives at the locked
    # level. Relock and cold lock move vctrl over microseconds and keep the held levels' curves.
    step, ratio = step_gain(corner, tuning, band, vlock)
    say("tap_ratio", ratio)
    say("ripple_lag_ns", loop.r_ripple * loop.c_vctrl * 1e9)

    # The step's frequency follows vctrl later than the ripple filter alone explains, through vf's follower.
    # The rest of the step's lag is carried as one more pole at the oscillator's input. The step deck's
    # source is stiff, so none of the lag is the source's own.
    lag = max(step.lag - loop.r_ripple * loop.c_vctrl, 0.0)
    say("tuning_lag_ns", lag * 1e9)
    loop = dataclasses.replace(loop, kvco_hz_per_v=loop.kvco_hz_per_v * ratio, tuning_lag=lag)
    for name in ("r1", "c1", "c2", "r3", "c3", "c_vctrl", "r_ripple", "icp", "detector_gain", "kvco_hz_per_v"):
        say(name, getattr(loop, name))
    say("bandwidth_nominal_mhz", loop.unity_gain_hz() / 1e6)
    for used, gain in fit.used_gains(tuning, 9.75e9, 10.25e9):
        varied = dataclasses.replace(loop, kvco_hz_per_v=gain * ratio)
        print(f"band {used} at {gain * ratio / 1e6:.0f} MHz/V: {varied.unity_gain_hz() / 1e6:.3f} MHz, "
              f"{varied.phase_margin_deg():.1f} deg")
        say("bandwidth_mhz", varied.unity_gain_hz() / 1e6)
        say("phase_margin_deg", varied.phase_margin_deg())

    # the charge that the loop cancels once a period, taken from the worst static error of the pump bench
    # and counted as one pulse, which overstates a mismatch that cancels within the reset pulse
    error, name = worst_static_error(pump_figures(corner))
    print(f"the spur takes the worst static error that the pump deck printed in this run, {error:.4g} ps ({name})")
    charge = loop.icp * error * 1e-12
    say("residual_charge_fc", charge * 1e15)
    say("spur_dbc", noise.reference_spur_dbc(loop, charge))

    level, precharge = wake_precharge(corner)
    offsets = first_edge_offsets(corner)
    schedule = model.Schedule.from_rtl()
    edges = schedule.wake_edges()
    delay = model.logic_delay(corner.vdd)
    say("precharge_register_cycles", schedule.precharge)
    say("precharge_hold_ns", (edges["prech_fall"] - edges["prech"]) * model.LOGIC_DIVIDE / FREF * 1e9)
    for edge in (9.75e9, 10.0e9, 10.25e9):
        edge_band, edge_vlock = fit.choose_band(tuning, edge)
        curve = fit.curve(tuning, edge_band)
        edge_loop = dataclasses.replace(loop, kvco_hz_per_v=fit.gain(tuning, edge_band, edge_vlock) * ratio,
                                        fref=edge / N)
        say("relock_us", bounded("relock", lambda: relock(edge_loop, curve, schedule, offsets, level,
                                                          precharge, delay)) * 1e6)
        say("cold_lock_us", bounded("cold lock", lambda: cold_lock(edge_loop, tuning, edge, schedule, offsets,
                                                                   level, delay)) * 1e6)

    jitter(corner, loop, tuning, band, vlock, loop.reset_delay)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m opal.characterise")
    parser.add_argument("bench", choices=("model", "loop"))
    arguments = parser.parse_args(argv)
    try:
        corner = Corner()
        (loop_bench if arguments.bench == "loop" else model_bench)(corner)
    except (SimulationError, measure.MeasureError, netlist.NetlistError, ValueError) as error:
        print(f"characterise: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
