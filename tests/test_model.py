import math
from dataclasses import replace

import numpy as np
import pytest
from scipy.integrate import quad
from scipy.linalg import expm

from opal import model
from opal.model import Loop, ModelError

# the plan's filter and gain serve the behaviour tests, and DRAWN is the drawn filter with the oscillator's ripple filter
PLAN = Loop(r1=10.5e3, c1=16e-12, c2=0.5e-12, r3=8e3, c3=0.15e-12, c_vctrl=0.0, kvco_hz_per_v=500e6)
DRAWN = Loop(r_ripple=5.96e3)
TREF = 1 / PLAN.fref
TOTAL_C = PLAN.c1 + PLAN.c2 + PLAN.c_out


def constant(freq):
    return lambda vctrl: np.full(np.shape(vctrl), freq)


# filter

def test_filter_is_the_total_capacitance_at_low_frequency():
    s = 2j * np.pi * 100
    assert PLAN.z_cp(s) == pytest.approx(1 / (s * TOTAL_C), rel=1e-3)
    assert PLAN.z_vctrl(s) == pytest.approx(1 / (s * TOTAL_C), rel=1e-3)


def test_filter_is_c2_at_high_frequency():
    s = 2j * np.pi * 100e9
    assert PLAN.z_cp(s) == pytest.approx(1 / (s * PLAN.c2), rel=0.01)


def test_r3_c3_pole_counts_the_varactors():
    loaded = replace(PLAN, c_vctrl=0.3e-12)
    pole = 1 / (2 * np.pi * PLAN.r3 * (PLAN.c3 + 0.3e-12))
    assert abs(loaded.vctrl_per_cp(2j * np.pi * pole)) == pytest.approx(1 / math.sqrt(2))


# open loop

def test_second_order_loop_against_hand_calculation():
    # with c2, c3 and the delay taken out: G = icp kvco (1 + s r1 c1) / (n c1 s^2)
    simple = replace(PLAN, c2=1e-22, r3=1e-6, c3=1e-22, c_vctrl=0.0, pfd_delay=0.0)
    k = PLAN.icp * PLAN.kvco_hz_per_v / (PLAN.n * PLAN.c1)
    tau = PLAN.r1 * PLAN.c1
    w2 = (k**2 * tau**2 + math.sqrt(k**4 * tau**4 + 4 * k**2)) / 2
    w = math.sqrt(w2)
    assert simple.unity_gain_hz() == pytest.approx(w / (2 * np.pi), rel=1e-5)
    assert simple.phase_margin_deg() == pytest.approx(math.degrees(math.atan(w * tau)), abs=1e-3)


def test_delay_takes_its_phase_at_the_unity_gain_frequency():
    undelayed = replace(PLAN, pfd_delay=0.0)
    f = PLAN.unity_gain_hz()
    assert undelayed.unity_gain_hz() == pytest.approx(f, rel=1e-9)
    lag = 360 * f * 0.5 / PLAN.fref
    assert undelayed.phase_margin_deg() - PLAN.phase_margin_deg() == pytest.approx(lag, abs=1e-6)


def test_plan_loop_figures():
    assert PLAN.unity_gain_hz() == pytest.approx(5.0e6, rel=0.05)
    assert PLAN.phase_margin_deg() == pytest.approx(62.6, rel=0.05)
    assert replace(PLAN, kvco_hz_per_v=800e6).phase_margin_deg() == pytest.approx(57.0, rel=0.05)


def test_drawn_loop_figures():
    # the filter as drawn, with the oscillator's ripple filter, load and gain measured at tt
    assert DRAWN.unity_gain_hz() == pytest.approx(5.27e6, rel=0.01)
    assert DRAWN.phase_margin_deg() == pytest.approx(60.9, abs=0.2)
    assert replace(DRAWN, kvco_hz_per_v=800e6).phase_margin_deg() == pytest.approx(59.2, abs=0.2)
    assert replace(DRAWN, r1=1.05e3).phase_margin_deg() < 45


def test_varactor_load_costs_margin():
    loaded = replace(PLAN, c_vctrl=0.3e-12)
    assert loaded.phase_margin_deg() < PLAN.phase_margin_deg() - 5


def test_r1_entered_a_decade_low_breaks_the_margin():
    assert replace(PLAN, r1=1.05e3).phase_margin_deg() < 45


def test_closed_loop_limits():
    low = 2j * np.pi * 1e3
    high = 2j * np.pi * 150e6
    assert abs(PLAN.closed_loop(low)) == pytest.approx(PLAN.n, rel=1e-4)
    assert abs(PLAN.error_transfer(low)) < 1e-4
    assert abs(PLAN.closed_loop(high)) < 0.05 * PLAN.n
    assert abs(PLAN.error_transfer(high)) == pytest.approx(1, abs=0.01)


def test_no_crossing_raises():
    with pytest.raises(ModelError):
        PLAN.unity_gain_hz(low=10e3, high=100e3)


@pytest.mark.parametrize("field, value", [("icp", 0.0), ("c1", -1e-12), ("c_vctrl", -1e-15), ("n", 0)])
def test_bad_loop_raises(field, value):
    with pytest.raises(ModelError):
        replace(PLAN, **{field: value})


# gain sweeps

@pytest.mark.parametrize("gains", [[350e6, 800e6, 500e6], [800e6, 500e6, 350e6]])
def test_sweep_picks_the_worst_in_any_order(gains):
    points = model.sweep_gain(PLAN, gains)
    assert model.lowest_margin(points).kvco_hz_per_v == 800e6
    low, high = model.bandwidth_range(points)
    assert low == pytest.approx(replace(PLAN, kvco_hz_per_v=350e6).unity_gain_hz())
    assert high == pytest.approx(replace(PLAN, kvco_hz_per_v=800e6).unity_gain_hz())


def test_empty_sweep_raises():
    with pytest.raises(ModelError):
        model.sweep_gain(PLAN, [])
    with pytest.raises(ModelError):
        model.lowest_margin([])


# time domain, open loop

def test_pump_charge_per_cycle():
    # a fixed oscillator keeps the error at 100 ps, so each cycle adds icp * 100 ps to the filter
    trace = model.simulate(PLAN, constant(PLAN.n * PLAN.fref), n_cycles=80, vctrl=0.5, phase_error=100e-12)
    assert trace.phase_error == pytest.approx(np.full(80, 100e-12), abs=1e-16)
    per_cycle = (trace.vctrl[-1] - trace.vctrl[-11]) / 10
    assert per_cycle == pytest.approx(PLAN.icp * 100e-12 / TOTAL_C, rel=1e-6)

    leading = model.simulate(PLAN, constant(PLAN.n * PLAN.fref), n_cycles=80, vctrl=0.5, phase_error=-100e-12)
    assert (leading.vctrl[-1] - leading.vctrl[-11]) / 10 == pytest.approx(-per_cycle, rel=1e-6)


@pytest.mark.parametrize("gain", [1.7, 0.8])
@pytest.mark.parametrize("error", [40e-12, -40e-12])
def test_detector_gain_scales_the_charge_per_cycle(gain, error):
    # the first flop's pulse outlasts the second's by the lag times the gain over icp
    steep = replace(PLAN, detector_gain=gain * PLAN.icp)
    trace = model.simulate(steep, constant(PLAN.n * PLAN.fref), n_cycles=80, vctrl=0.5, phase_error=error)
    per_cycle = (trace.vctrl[-1] - trace.vctrl[-11]) / 10
    assert per_cycle == pytest.approx(gain * PLAN.icp * error / TOTAL_C, rel=1e-5)


def test_detector_gain_in_the_open_loop():
    s = 2j * np.pi * np.array([1e5, 5e6])
    steep = replace(PLAN, detector_gain=1.7 * PLAN.icp)
    assert steep.open_loop(s) == pytest.approx(1.7 * PLAN.open_loop(s), rel=1e-12)
    assert replace(PLAN, detector_gain=PLAN.icp).open_loop(s) == pytest.approx(PLAN.open_loop(s), rel=1e-12)
    assert steep.unity_gain_hz() > 1.3 * PLAN.unity_gain_hz()


@pytest.mark.parametrize("value", [0.0, -1e-4, math.nan])
def test_bad_detector_gain_raises(value):
    with pytest.raises(ModelError):
        replace(PLAN, detector_gain=value)


@pytest.mark.parametrize("mismatch", [0.06, -0.06])
def test_pump_mismatch_during_reset(mismatch):
    trace = model.simulate(PLAN, constant(PLAN.n * PLAN.fref), n_cycles=80, vctrl=0.5, mismatch=mismatch)
    per_cycle = (trace.vctrl[-1] - trace.vctrl[-11]) / 10
    expected = mismatch * PLAN.icp * PLAN.reset_delay / TOTAL_C
    assert per_cycle == pytest.approx(expected, rel=1e-6)


def test_fast_oscillator_walks_feedback_ahead():
    ratio = 1e-3
    trace = model.simulate(PLAN, constant(PLAN.n * PLAN.fref * (1 + ratio)), n_cycles=20, vctrl=0.5,
                           phase_error=150e-12)
    expected = 150e-12 + np.arange(20) * (TREF / (1 + ratio) - TREF)
    assert trace.phase_error == pytest.approx(expected, abs=1e-16)


def test_given_reference_edges():
    edges = 2e-9 + np.arange(12) * TREF
    trace = model.simulate(PLAN, constant(PLAN.n * PLAN.fref), ref_edges=edges, vctrl=0.5, phase_error=-50e-12)
    assert trace.time == pytest.approx(edges)
    assert trace.feedback == pytest.approx(edges - 50e-12, abs=1e-16)


def test_first_cycle_against_the_filter_impulse_response():
    # one up pulse of e0, then the oscillator gains kvco * integral of vctrl over the next period
    trace = model.simulate(PLAN, model.linear_curve(PLAN), n_cycles=3, vctrl=0.57, phase_error=200e-12)
    e0 = trace.phase_error[0]
    capacitance = np.diag([PLAN.c2, PLAN.c1, PLAN.c_out])
    g1, g3 = 1 / PLAN.r1, 1 / PLAN.r3
    conductance = np.array([[g1 + g3, -g1, -g3], [-g1, g1, 0], [-g3, 0, g3]])
    a = -np.linalg.solve(capacitance, conductance)
    augmented = np.zeros((4, 4))
    augmented[:3, :3] = a
    augmented[0, 3] = PLAN.icp / PLAN.c2
    after_pulse = (expm(augmented * e0) @ [0, 0, 0, 1])[:3]
    area = quad(lambda t: (expm(a * t) @ after_pulse)[2], 0, TREF, epsabs=1e-22)[0]
    expected = e0 - PLAN.kvco_hz_per_v * area / (PLAN.n * PLAN.fref)
    assert trace.phase_error[1] == pytest.approx(expected, abs=0.05e-12)
    assert trace.phase_error[1] < e0 - 5e-12


def test_simulate_bad_input_raises():
    curve = model.linear_curve(PLAN)
    with pytest.raises(ModelError):
        model.simulate(PLAN, curve)
    with pytest.raises(ModelError):
        model.simulate(PLAN, curve, ref_edges=[1e-9], n_cycles=3)
    with pytest.raises(ModelError):
        model.simulate(PLAN, curve, ref_edges=[])
    with pytest.raises(ModelError):
        model.simulate(PLAN, curve, ref_edges=[2e-9, 1e-9])
    with pytest.raises(ModelError):
        model.simulate(PLAN, constant(-1.0), n_cycles=3)


# time domain, closed loop

def test_step_response_sign_and_settling():
    lag = model.phase_step_response(PLAN, step=200e-12, n_cycles=250)
    lead = model.phase_step_response(PLAN, step=-200e-12, n_cycles=250)
    assert lag[0] == pytest.approx(200e-12, abs=0.1e-12)
    assert np.all(np.diff(lag[:15]) < 0)
    # a lagging edge's pulse starts before the fb edge, a leading one's after it: not quite mirrored
    assert lead == pytest.approx(-lag, abs=1e-12)
    assert lag.min() < -10e-12
    assert np.all(np.abs(lag[160:]) < 5e-12)

    trace = model.simulate(PLAN, model.linear_curve(PLAN), n_cycles=5, vctrl=0.57, phase_error=200e-12)
    assert np.all(trace.vctrl[1:] > 0.57)


def test_step_response_follows_the_linear_model():
    # the detector delivers each cycle's charge at the start of the cycle, a period ahead of
    # the averaged current behind its half-period delay, so compare one period later
    errors = model.phase_step_response(PLAN, step=200e-12, n_cycles=200)
    times = np.arange(1, errors.size + 1) * TREF
    linear = model.linear_step_response(PLAN, times, step=200e-12)
    assert np.max(np.abs(errors - linear)) < 0.04 * 200e-12


def test_nonlinear_curve_settles_where_it_meets_n_fref():
    def curve(vctrl):
        return 9.9e9 + 600e6 * (vctrl - 0.30) - 200e6 * (vctrl - 0.30) ** 2

    vlock = model.locked_vctrl(PLAN, curve)
    assert curve(vlock) == pytest.approx(PLAN.n * PLAN.fref, rel=1e-12)
    trace = model.simulate(PLAN, curve, n_cycles=400, vctrl=0.57, phase_error=100e-12)
    assert trace.vctrl[-1] == pytest.approx(vlock, abs=1e-4)
    assert np.all(np.abs(trace.phase_error[-50:]) < 0.5e-12)


def test_locked_vctrl_out_of_reach_raises():
    with pytest.raises(ModelError):
        model.locked_vctrl(PLAN, model.linear_curve(PLAN, offset_hz=400e6))


# the logic's schedule

SCHEDULE = model.Schedule(precharge=24, settle=8, acquire=80, divide_lead=2, restart_lead=1, window=128,
                          target=512, end_margin=4)
CYCLE = 4 * TREF


def write_parameters(folder, registers):
    folder.mkdir(exist_ok=True)
    (folder / "registers.sv").write_text(registers)
    (folder / "standby_controller.sv").write_text(
        "module standby_controller #(\n    parameter logic [7:0] DIVIDE_LEAD = 8'd3,\n"
        "    parameter logic [7:0] RESTART_LEAD = 1\n) ();\nendmodule\n")
    (folder / "count_window.sv").write_text("module count_window #(\n    parameter int WIDTH = 10,\n"
                                            "    parameter int LENGTH = 64\n) ();\nendmodule\n")
    (folder / "sequencer.sv").write_text("module sequencer #(\n    parameter logic [WIDTH-1:0] TARGET = 256,\n"
                                         "    parameter int END_MARGIN = 2\n) ();\nendmodule\n")
    return folder


REGISTERS = """module registers #(
    parameter int WIDTH = 10,
    parameter logic [7:0] PRECHARGE_RESET = 8'd31,
    parameter logic [7:0] SETTLE_RESET = 8'd5,
    parameter logic [7:0] ACQUIRE_RESET = 8'd70
) ();
endmodule
"""


def test_schedule_reads_every_parameter_from_the_rtl(tmp_path):
    schedule = model.Schedule.from_rtl(write_parameters(tmp_path / "rtl", REGISTERS))
    assert schedule == model.Schedule(precharge=31, settle=5, acquire=70, divide_lead=3, restart_lead=1, window=64,
                                      target=256, end_margin=2)


@pytest.mark.parametrize("registers", [
    REGISTERS.replace("8'd31", "8'h1f"),
    REGISTERS.replace("8'd31", "8'd300"),
    REGISTERS.replace("8'd31", "PRECHARGE"),
    REGISTERS.replace("    parameter logic [7:0] PRECHARGE_RESET = 8'd31,\n", ""),
    REGISTERS.replace("    parameter int WIDTH = 10,", "    parameter logic [7:0] PRECHARGE_RESET = 8'd30,"),
])
def test_schedule_refuses_a_garbled_missing_or_repeated_parameter(tmp_path, registers):
    with pytest.raises(ModelError):
        model.Schedule.from_rtl(write_parameters(tmp_path / "rtl", registers))


def test_schedule_refuses_a_missing_file(tmp_path):
    with pytest.raises(ModelError):
        model.Schedule.from_rtl(tmp_path)


def test_wake_edges_count_the_controller_from_the_standby_pin():
    assert SCHEDULE.wake_edges() == {"prech": 3, "div_en": 26, "ready": 26, "restart": 27, "prech_fall": 28}
    longer = replace(SCHEDULE, precharge=33)
    assert longer.wake_edges()["prech_fall"] == 37

    # a register written below the leads still keeps div_en, restart and the fall of prech in order
    assert replace(SCHEDULE, precharge=0).wake_edges() == {"prech": 3, "div_en": 4, "ready": 4, "restart": 5,
                                                           "prech_fall": 6}


def test_cold_edges_add_windows_and_the_edge_window():
    edges = SCHEDULE.cold_edges()
    assert edges == {"restart": 446, "prech_fall": 447, "lock": 667}
    assert SCHEDULE.cold_edges(4)["lock"] - edges["lock"] == 8 + 128 + 3
    assert SCHEDULE.cold_edges(3, True)["lock"] - edges["lock"] == 24 + 8 + 128 + 4
    with pytest.raises(ModelError):
        SCHEDULE.cold_edges(0)


def test_precharge_approaches_its_tap_at_the_wake_deck_rate():
    # the deck's 0.27 V span settles to 5 mV in the precharge time
    assert model.precharged(0.84, 0.57, 300e-9, 300e-9) == pytest.approx(0.575, abs=1e-9)
    assert model.precharged(0.30, 0.57, 600e-9, 300e-9) == pytest.approx(0.57 - 0.005 ** 2 / 0.27, abs=1e-9)
    assert model.precharged(0.0, 0.57, 1e-9, 0.0) == 0.57
    with pytest.raises(ModelError):
        model.precharged(0.0, 0.57, -1e-9, 300e-9)


# restart and the first fb edge

def restart_errors(offset, ratio=0.0, release=4 * TREF + 1e-9):
    curve = constant(PLAN.n * PLAN.fref * (1 + ratio))
    return model.restarted(PLAN, curve, 0.57, 0.0, release, offset, 30 * TREF)


def test_a_late_first_edge_is_a_lag():
    trace = restart_errors(150e-12)
    assert trace.time[0] == pytest.approx(5 * TREF)
    assert trace.phase_error[0] == pytest.approx(150e-12, abs=1e-16)


@pytest.mark.parametrize("offset", [-50e-12, -300e-12, -800e-12])
def test_an_early_first_edge_is_a_lead(offset):
    # the flops leave reset between the edge pairs, so the next reference edge pairs with its own fb edge
    trace = restart_errors(offset)
    assert trace.time[0] == pytest.approx(5 * TREF)
    assert trace.phase_error[0] == pytest.approx(offset, abs=1e-16)


@pytest.mark.parametrize("offsets", [(-400e-12, 600e-12), (600e-12, -400e-12)])
def test_the_release_anywhere_between_the_pairs_reads_the_same(offsets):
    for offset in offsets:
        errors = [restart_errors(offset, release=4 * TREF + delay).phase_error[0] for delay in (0.7e-9, 1.5e-9)]
        assert errors == pytest.approx([offset, offset], abs=1e-16)


def test_a_release_before_a_late_edge_reads_a_period_early():
    # the late fb edge sets the dn flop alone, and the next reference edge pairs with it
    trace = restart_errors(300e-12, release=4 * TREF + 100e-12)
    assert trace.phase_error[0] == pytest.approx(300e-12 - TREF, abs=1e-16)


def test_fb_runs_free_from_restart_to_the_pump():
    # the first fb edge comes a period and the offset after restart, then four fast periods before the first pair
    ratio = 2e-3
    trace = restart_errors(100e-12, ratio)
    drift = TREF / (1 + ratio) - TREF
    assert trace.phase_error[0] == pytest.approx(100e-12 + 4 * drift, abs=1e-15)
    assert trace.phase_error[0] < 100e-12 - 20e-12


def test_restart_refuses_a_release_before_the_first_edge_or_an_offset_past_half_a_period():
    curve = constant(PLAN.n * PLAN.fref)
    with pytest.raises(ModelError):
        model.restarted(PLAN, curve, 0.57, 0.0, 0.5 * TREF, 0.0, 30 * TREF)
    with pytest.raises(ModelError):
        model.restarted(PLAN, curve, 0.57, 0.0, 4 * TREF + 1e-9, 0.6 * TREF, 30 * TREF)


# wake

def test_wake_pairs_from_the_reference_edge_after_the_fall_of_prech():
    trace = model.wake(PLAN, model.linear_curve(PLAN), SCHEDULE, 0.0, precharge_time=200e-9, duration=1e-6)
    assert trace.time[0] == pytest.approx(28 * CYCLE + TREF)
    assert model.settling_time(trace) == pytest.approx(28 * CYCLE + TREF)


@pytest.mark.parametrize("offsets", [(-500e-12, 400e-12), (400e-12, -500e-12)])
def test_wake_reads_either_sign_of_the_first_edge(offsets):
    for offset in offsets:
        trace = model.wake(PLAN, model.linear_curve(PLAN), SCHEDULE, offset, precharge_time=200e-9, duration=1e-6)
        assert trace.phase_error[0] == pytest.approx(offset, abs=1e-12)


@pytest.mark.parametrize("offset_hz", [115e6, -115e6])
def test_wake_removes_phase_and_frequency_error(offset_hz):
    curve = model.linear_curve(PLAN, 0.57, offset_hz)
    trace = model.wake(PLAN, curve, SCHEDULE, 300e-12, standby_vctrl=0.0, precharge_time=200e-9)
    assert trace.vctrl[-1] == pytest.approx(0.57 - offset_hz / PLAN.kvco_hz_per_v, abs=1e-4)
    relock = model.settling_time(trace)
    assert 0.8e-6 < relock < 1.8e-6


def test_a_slow_precharge_leaves_its_residue_on_the_frequency():
    # 600 ns of precharge against the 320 ns that prech is high leaves the start 0.27 * exp(-3.99 * 320 / 600)
    curve = model.linear_curve(PLAN)
    trace = model.wake(PLAN, curve, SCHEDULE, 0.0, standby_vctrl=0.84, precharge_time=600e-9, duration=0.5e-6)
    residue = 0.27 * math.exp(-math.log(0.27 / 0.005) * 25 * CYCLE / 600e-9)
    assert trace.vctrl[0] == pytest.approx(0.57 + residue, abs=1e-6)
    assert trace.phase_error[1] < trace.phase_error[0]


def test_relock_takes_the_worse_offset_in_either_order():
    curve = model.linear_curve(PLAN, 0.57, 60e6)
    each = [model.relock_time(PLAN, curve, SCHEDULE, [offset], precharge_time=200e-9)
            for offset in (-30e-12, 300e-12)]
    assert each[0] != each[1]
    for offsets in ([-30e-12, 300e-12], [300e-12, -30e-12]):
        assert model.relock_time(PLAN, curve, SCHEDULE, offsets, precharge_time=200e-9) == max(each)
    with pytest.raises(ModelError):
        model.relock_time(PLAN, curve, SCHEDULE, [])


# cold lock

def test_cold_lock_is_the_logic_schedule_when_the_loop_settles_first():
    # the first logic edge comes two reference periods after the release
    curve = model.linear_curve(PLAN)
    cold = model.cold_lock_time(PLAN, curve, SCHEDULE, [0.0, 100e-12])
    assert cold == pytest.approx((4 * 667 - 2) * TREF, rel=1e-12)
    assert model.cold_lock_time(PLAN, curve, SCHEDULE, [0.0], windows=4) - cold == pytest.approx(139 * CYCLE)
    edge = model.cold_lock_time(PLAN, model.linear_curve(PLAN, 0.84), SCHEDULE, [0.0], edge_level=0.84)
    assert edge - cold == pytest.approx(164 * CYCLE)


def test_cold_lock_waits_for_a_loop_that_settles_late():
    slow = replace(PLAN, icp=20e-6)
    curve = model.linear_curve(slow, 0.57, 100e6)
    cold = model.cold_lock_time(slow, curve, SCHEDULE, [0.0], settle_span=10e-6)
    assert cold > (4 * 667 - 2) * TREF + 0.5e-6
    with pytest.raises(model.NotSettled):
        model.cold_lock_time(slow, curve, SCHEDULE, [0.0], settle_span=1e-6)


def test_settling_time_refuses_a_moving_trace():
    trace = model.simulate(PLAN, model.linear_curve(PLAN), n_cycles=70, vctrl=0.57, phase_error=200e-12)
    with pytest.raises(model.NotSettled) as unsettled:
        model.settling_time(trace)
    assert unsettled.value.span == trace.time[-1]
    broken = model.Trace(trace.time, np.where(np.arange(70) == 3, np.nan, 0.0), trace.vctrl, trace.feedback)
    with pytest.raises(ModelError):
        model.settling_time(broken)


def test_an_unsettled_relock_is_printed_at_the_run_length(capsys):
    from opal import characterise

    def moving():
        raise model.NotSettled(3e-6)
    assert characterise.bounded("relock", moving) == 3e-6
    assert "3 us" in capsys.readouterr().out
    assert characterise.bounded("relock", lambda: 0.9e-6) == 0.9e-6


# ripple filter between vctrl and the varactors

RIPPLE = DRAWN


def test_ripple_filter_adds_its_pole_to_the_margin():
    f = RIPPLE.unity_gain_hz()
    lumped = replace(RIPPLE, r_ripple=0.0)
    lag = math.degrees(math.atan(2 * np.pi * f * RIPPLE.r_ripple * RIPPLE.c_vctrl))
    assert lumped.phase_margin_deg() - RIPPLE.phase_margin_deg() == pytest.approx(lag, abs=1.0)
    assert lag > 4


def test_tuning_lag_adds_its_pole_to_the_margin():
    f = RIPPLE.unity_gain_hz()
    tau = 3.6e-9
    lagged = replace(RIPPLE, tuning_lag=tau)
    s = 2j * np.pi / (2 * np.pi * tau)
    assert abs(lagged.control_per_vctrl(s) / RIPPLE.control_per_vctrl(s)) == pytest.approx(2 ** -0.5, rel=1e-6)
    lag = math.degrees(math.atan(2 * np.pi * f * tau))
    assert RIPPLE.phase_margin_deg() - lagged.phase_margin_deg() == pytest.approx(lag, abs=1.0)
    with pytest.raises(model.ModelError):
        replace(RIPPLE, tuning_lag=-1e-9)


def test_ripple_filter_in_the_time_domain():
    tiny = replace(DRAWN, r_ripple=1.0)
    assert model.phase_step_response(tiny, n_cycles=120) == pytest.approx(
        model.phase_step_response(replace(DRAWN, r_ripple=0.0), n_cycles=120), abs=0.01e-12)
    errors = model.phase_step_response(RIPPLE, step=200e-12, n_cycles=200)
    times = np.arange(1, errors.size + 1) * TREF
    linear = model.linear_step_response(RIPPLE, times, step=200e-12)
    assert np.max(np.abs(errors - linear)) < 0.04 * 200e-12


# first-edge offsets from the generated case files

def offsets_from(tmp_path, monkeypatch, text, process="ss"):
    from opal import characterise
    folder = tmp_path / "tests" / "cases"
    folder.mkdir(parents=True)
    (folder / f"first_edge_{process}.csv").write_text(text)
    monkeypatch.setattr(characterise, "ROOT", tmp_path)
    monkeypatch.setenv("SIGNOFF_PROCESS", process)
    corner = type("Corner", (), {"name": "slow_cold"})()
    return characterise.first_edge_offsets(corner)


def test_edge_offsets_take_both_extremes_in_either_order(tmp_path, monkeypatch):
    for order in ((-12.5, 40.0), (40.0, -12.5)):
        text = "# generated by test\n" + "".join(f"first_edge_offset_ps,{value}\n" for value in order)
        earliest, latest = offsets_from(tmp_path / str(order[0]), monkeypatch, text)
        assert earliest == pytest.approx(-12.5e-12)
        assert latest == pytest.approx(40e-12)


@pytest.mark.parametrize("text", ["", "first_edge_offset_ps,3\n", "# generated by test\nfirst_edge_offset_ps,x\n",
                                  "# generated by test\nnear_edge_lead_ps,3\n"])
def test_edge_offsets_refuse_a_missing_or_garbled_file(tmp_path, monkeypatch, text):
    from opal import characterise
    with pytest.raises(characterise.SimulationError):
        offsets_from(tmp_path, monkeypatch, text)


def test_logic_delay_follows_the_supply():
    assert [model.logic_delay(vdd) for vdd in (1.14, 1.2, 1.26)] == [1.489e-9, 0.945e-9, 0.615e-9]
    assert model.LOGIC_DELAY == 0.945e-9
