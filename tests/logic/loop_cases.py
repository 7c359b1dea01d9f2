import cocotb
import pytest
from cocotb.triggers import RisingEdge, Timer

from figures import lock_time_us, pull_in_time, write_trace
from harness import (ACQUIRE, BAND, CONTROL, COUNT_HIGH, COUNT_LOW, ENABLES, PRECHARGE, SCHEDULE, SETTLE, STATUS,
                     TARGET_COUNT, TRACE_AFTER_LOCK_US, TRACE_CASE, curves, figure, find_net, now, read, start_loop,
                     state, trace_path, unknowns, wait_for, write)
from opal import fit

N = 32
REFERENCES = (304.7e6, 312.5e6, 320.3e6)
# a window lasts 128 logic cycles after its settle, 1.76 us at 304.7 MHz
WINDOW_US = 1.8
COLD_LOCK_LIMIT_US = 20
# the count distance that the nearer-band choice may leave against the fitted curves
COUNT_TOLERANCE = 2


def count_at(band_curve, vctrl, reference_hz):
    return float(band_curve(vctrl)) / N / reference_hz * TARGET_COUNT


def acceptable_bands(band_curves, reference_hz):
    # the band nearest the target at the middle tap, and any band within the count tolerance of it
    distances = {band: abs(count_at(c, 0.57, reference_hz) - TARGET_COUNT) for band, c in band_curves.items()}
    best = min(distances.values())
    return {band for band, distance in distances.items() if distance <= best + COUNT_TOLERANCE}


def outputs(dut):
    return {name: int(getattr(dut, name).value) for name in ENABLES + ("prech", "restart", "lock", "cal_fail", "bank")}


async def locked_loop(dut, corner="tt", reference_hz=312.5e6):
    loop, release = await start_loop(dut, corner, reference_hz)
    locked = await wait_for(dut, lambda: int(dut.lock.value) == 1, COLD_LOCK_LIMIT_US)
    assert locked is not None, f"no lock within {COLD_LOCK_LIMIT_US} us at {corner}, {reference_hz / 1e6} MHz"
    return loop, release, locked


async def hold_lock(dut, loop, duration_us):
    # lock stays up, the last count is exact and vctrl stays inside the window
    end = now() + duration_us * 1e-6
    while now() < end:
        assert int(dut.lock.value) == 1, f"lock fell at {now() * 1e6:.3f} us"
        assert fit.WINDOW[0] < loop.plant.vctrl < fit.WINDOW[1], f"vctrl {loop.plant.vctrl:.3f} V at lock"
        await Timer(100, "ns")


@cocotb.test()
async def reset_leaves_no_unknown_output(dut):
    dut.rst_n.value = 0
    for name in ("clk_ref", "fb", "near", "vlo", "vhi", "standby", "we"):
        getattr(dut, name).value = 0
    dut.addr.value = 0
    dut.wdata.value = 0
    await Timer(1, "ns")
    total = unknowns(dut)

    # clocked through reset and the first logic cycles after release
    for cycle in range(16):
        dut.clk_ref.value = cycle % 2
        await Timer(1600, "ps")
        total += unknowns(dut)
    dut.rst_n.value = 1
    for cycle in range(200):
        dut.clk_ref.value = cycle % 2
        await Timer(1600, "ps")
        total += unknowns(dut)
    figure("reset_unknowns", total)
    assert total == 0, f"{total} unknown output bits after reset"


@cocotb.test()
@cocotb.parametrize(corner=["tt", "ss", "ff"], reference_hz=list(REFERENCES))
async def cold_lock(dut, corner, reference_hz):
    band_curves = curves(corner)
    window_done = find_net(dut, "window_done").handle
    trace = trace_path(corner, reference_hz)
    loop, release = await start_loop(dut, corner, reference_hz)
    if trace:
        loop.trace = []
    windows = [0]

    async def count_windows():
        while True:
            await RisingEdge(window_done)
            windows[0] += 1

    counter = cocotb.start_soon(count_windows())
    seen = set()
    locked = await wait_for(dut, lambda: seen.add(state(dut)) or int(dut.lock.value) == 1, COLD_LOCK_LIMIT_US)
    counter.cancel()
    assert locked is not None, f"no lock within {COLD_LOCK_LIMIT_US} us at {corner}, {reference_hz / 1e6} MHz"
    lock_us = lock_time_us(release, locked)
    case = f"{corner}_{reference_hz / 1e6:.1f}".replace(".", "p")
    figure(f"cold_lock_us_{case}", lock_us)

    # the model's schedule for the same windows, with lock at the end of the first tracking window
    edge = "edge" in seen
    search = windows[0] - 1 - edge
    scheduled = (4 * SCHEDULE.cold_edges(search, edge)["lock"] - 2) / reference_hz * 1e6
    figure(f"cold_lock_schedule_us_{case}", scheduled)
    assert abs(lock_us - scheduled) < 0.1, f"cold lock {lock_us:.3f} us against the schedule's {scheduled:.3f} us"

    # the first tracking window must open on a loop that has pulled in
    pull_in = pull_in_time(loop.history, min(loop.plant.near_window))
    figure(f"pull_in_us_{case}", pull_in * 1e6)
    assert pull_in < SCHEDULE.acquire * 4 / reference_hz, f"pull-in {pull_in * 1e6:.3f} us outlasts the wait"

    bank = int(dut.bank.value)
    assert bank in acceptable_bands(band_curves, reference_hz), f"band {bank} chosen"
    assert int(dut.cal_fail.value) == 0
    # the traced case holds lock longer, so that its trace runs on past lock
    await hold_lock(dut, loop, TRACE_AFTER_LOCK_US if (corner, reference_hz) == TRACE_CASE else 1.0)
    count = await read(dut, COUNT_LOW) + 256 * await read(dut, COUNT_HIGH)
    assert count == TARGET_COUNT, f"last count {count}"
    error = loop.plant.phase_error()
    assert error is not None and loop.plant.inside_near(error), f"phase error {error}"
    loop.stop()
    if trace:
        write_trace(trace, loop.trace, release, locked + TRACE_AFTER_LOCK_US * 1e-6)
    dut._log.info("cold lock %s %.1f MHz: band %d, %.3f us", corner, reference_hz / 1e6, bank, lock_us)


@cocotb.test()
@cocotb.parametrize(error_ps=[20, -20])
async def cold_lock_with_the_static_error_limit(dut, error_ps):
    # pump mismatch that leaves the specification's 20 ps of static error either way; a mismatch m
    # settles at |m| / (1 - |m| / 2) of the 100 ps reset pulse, with fb ahead for a strong up current
    loop, release = await start_loop(dut, "tt", 312.5e6)
    ratio = -error_ps / 100
    loop.plant.mismatch = ratio / (1 + abs(ratio) / 2)
    locked = await wait_for(dut, lambda: int(dut.lock.value) == 1, COLD_LOCK_LIMIT_US)
    assert locked is not None, f"no lock with {error_ps} ps of static error"
    await hold_lock(dut, loop, 2 * WINDOW_US)
    error = loop.plant.phase_error()
    assert error == pytest.approx(error_ps * 1e-12, abs=1e-12), f"static error {error}"
    loop.stop()


def unreachable_reference(band_curves, above):
    # 3 % past the end band's reach at the window edge
    if above:
        return float(band_curves[0](fit.WINDOW[1])) * 1.03 / N
    return float(band_curves[7](fit.WINDOW[0])) * 0.97 / N


@cocotb.test()
@cocotb.parametrize(above=[True, False])
async def unreachable_target_fails_calibration(dut, above):
    band_curves = curves("tt")
    loop, _ = await start_loop(dut, "tt", unreachable_reference(band_curves, above))
    failed = await wait_for(dut, lambda: int(dut.cal_fail.value) == 1, 6 * WINDOW_US + 1)
    assert failed is not None, "cal_fail never rose"
    expected = 0 if above else 7
    assert int(dut.bank.value) == expected, f"held band {int(dut.bank.value)}, expected {expected}"
    assert state(dut) == "failed"

    # codes held, no lock, no further search
    for _ in range(30):
        await Timer(100, "ns")
        assert int(dut.bank.value) == expected
        assert int(dut.lock.value) == 0
        assert int(dut.cal_fail.value) == 1
    status = await read(dut, STATUS)
    assert status & 0b111 == 0b010, f"status {status:#04x}"
    loop.stop()


def end_band_reference(band_curves, above, miss=None):
    # a target miss counts past the end band's count at the middle tap; without miss, halfway
    # between a miss of 4 counts and the band's reach at the window edge
    band, edge = (0, fit.WINDOW[1]) if above else (7, fit.WINDOW[0])
    middle = float(band_curves[band](0.57))
    if miss is None:
        least = middle * TARGET_COUNT / (TARGET_COUNT + (-4 if above else 4))
        target = (least + float(band_curves[band](edge))) / 2
        assert (target > least) == above, f"band {band} cannot reach past a 4-count miss"
        return target / N
    return middle / N * TARGET_COUNT / (TARGET_COUNT + (-miss if above else miss))


@cocotb.test()
@cocotb.parametrize(above=[True, False])
async def end_band_takes_the_edge_window(dut, above):
    band_curves = curves("tt")
    reference = end_band_reference(band_curves, above)
    expected = 0 if above else 7
    loop, _ = await start_loop(dut, "tt", reference)
    edge = await wait_for(dut, lambda: state(dut) == "edge", 10.0)
    assert edge is not None, "no edge window"
    assert int(dut.vsel.value) == (0b10 if above else 0b00)
    locked = await wait_for(dut, lambda: int(dut.lock.value) == 1, COLD_LOCK_LIMIT_US)
    assert locked is not None, "no lock after the edge window"
    assert int(dut.bank.value) == expected
    assert int(dut.cal_fail.value) == 0
    await hold_lock(dut, loop, 0.5)
    loop.stop()


@cocotb.test()
async def interior_target_off_the_middle_locks(dut):
    # 5.9 counts from band 3's middle takes no edge window and no cal_fail
    band_curves = curves("tt")
    reference = float(band_curves[3](0.57)) / N * (TARGET_COUNT + 5.9) / TARGET_COUNT
    loop, _ = await start_loop(dut, "tt", reference)
    seen = set()
    locked = await wait_for(dut, lambda: seen.add(state(dut)) or int(dut.lock.value) == 1, COLD_LOCK_LIMIT_US)
    assert locked is not None
    assert "edge" not in seen and int(dut.cal_fail.value) == 0
    assert int(dut.bank.value) in acceptable_bands(band_curves, reference)
    await hold_lock(dut, loop, 0.5)
    loop.stop()


@cocotb.test()
async def band_short_of_the_target_never_locks(dut):
    # band 3 held by the override tops out 20 MHz short, so vctrl rails and lock must not come
    band_curves = curves("tt")
    reference = (float(band_curves[3](fit.WINDOW[1])) + 20e6) / N
    loop, _, _ = await locked_loop(dut, "tt", reference)
    searched = int(dut.bank.value)
    await write(dut, BAND, 3 << 4)
    await write(dut, CONTROL, 0b1101)
    for _ in range(int(3 * WINDOW_US * 10)):
        await Timer(100, "ns")
        assert int(dut.bank.value) == 3
        assert int(dut.lock.value) == 0, f"lock with band 3 short of the target, vctrl {loop.plant.vctrl:.3f} V"
    assert int(dut.vhi.value) == 1

    # back to the search, which finds the band that reaches
    await write(dut, CONTROL, 0b0101)
    locked = await wait_for(dut, lambda: int(dut.lock.value) == 1, COLD_LOCK_LIMIT_US)
    assert locked is not None
    assert int(dut.bank.value) == searched
    loop.stop()


@cocotb.test()
async def reference_step_to_another_band_searches_again(dut):
    band_curves = curves("tt")
    loop, _, _ = await locked_loop(dut, "tt", 312.5e6)
    first = int(dut.bank.value)

    # a target that the locked band cannot reach inside the window
    reference = float(band_curves[first](fit.WINDOW[1])) * 1.02 / N
    loop.plant.reference_hz = reference
    fell = await wait_for(dut, lambda: int(dut.lock.value) == 0, 2 * WINDOW_US)
    assert fell is not None, "lock held after the reference step"
    searched = await wait_for(dut, lambda: state(dut) in ("precharge", "search"), 2 * WINDOW_US)
    assert searched is not None, "no new search after the reference step"
    relocked = await wait_for(dut, lambda: int(dut.lock.value) == 1, COLD_LOCK_LIMIT_US)
    assert relocked is not None, "no lock after the new search"
    assert int(dut.bank.value) in acceptable_bands(band_curves, reference)
    assert int(dut.bank.value) != first
    await hold_lock(dut, loop, 0.5)
    loop.stop()


@cocotb.test()
async def small_reference_step_is_a_phase_loss(dut):
    loop, _, _ = await locked_loop(dut, "tt", 312.5e6)
    bank = int(dut.bank.value)

    # 0.5 % inside the band: near falls while the loop pulls in, the band stays
    loop.plant.reference_hz = 312.5e6 * 1.005
    fell = await wait_for(dut, lambda: int(dut.lock.value) == 0, 1.0, step_ns=3.2)
    assert fell is not None, "lock held through the phase loss"
    seen = set()
    relocked = await wait_for(dut, lambda: seen.add(state(dut)) or int(dut.lock.value) == 1, 3 * WINDOW_US)
    assert relocked is not None, "no lock after the phase loss"
    assert seen == {"track"}, f"states {sorted(seen)} after a phase loss"
    assert int(dut.bank.value) == bank
    loop.stop()


@cocotb.test()
@cocotb.parametrize(delay_us=[0.0, 0.7, 1.4])
async def standby_and_wake_from_lock(dut, delay_us):
    # the delays place the request at different points of a tracking window
    loop, _, _ = await locked_loop(dut, "tt", 312.5e6)
    bank = int(dut.bank.value)
    if delay_us:
        await Timer(round(delay_us * 1e3), "ns")

    dut.standby.value = 1
    asleep = await wait_for(dut, lambda: all(int(getattr(dut, name).value) == 0 for name in ENABLES), 0.2)
    assert asleep is not None, f"enables in standby {outputs(dut)}"
    for _ in range(10):
        await Timer(100, "ns")
        values = outputs(dut)
        assert all(values[name] == 0 for name in ENABLES), f"enables in standby {values}"
        assert values["lock"] == 0 and values["restart"] == 0 and values["prech"] == 0
        assert values["bank"] == bank
    assert (await read(dut, STATUS)) & 0b1000, "status does not show standby"

    # the logic clock is gated: the sequencer's state and the window stand still
    window = find_net(dut, "window.timer"), find_net(dut, "window.phase")
    frozen = [net.value.lower() for net in window]
    # a bit that the netlist's state encoding left undriven reads z, but an unknown bit is a failure
    assert all("x" not in value and value.strip("z") for value in frozen), f"window {frozen}"
    await Timer(300, "ns")
    assert [net.value.lower() for net in window] == frozen

    # every wake edge on the logic edge that the model's schedule gives, counted from the pin's fall
    clk_logic = find_net(dut, "clk_logic").handle
    dut.standby.value = 0
    woke = now()
    edges = {}
    watched = {name: getattr(dut, name) for name in ("prech", "cp_en", "vwin_en", "vco_en", "div_en", "restart")}
    watched["ready"] = find_net(dut, "ready").handle
    for count in range(1, 64):
        await RisingEdge(clk_logic)
        await Timer(1, "ps")
        for name, signal in watched.items():
            if name not in edges and int(signal.value):
                edges[name] = count
        if "restart" in edges and not int(dut.prech.value):
            edges["prech_fall"] = count
            break
    step_one = {edges.pop(name, None) for name in ("cp_en", "vwin_en", "vco_en")}
    assert step_one == {edges["prech"]}, f"step one not together: {step_one}, prech on {edges['prech']}"
    assert edges == SCHEDULE.wake_edges(), f"wake edges {edges}"

    seen = set()
    relocked = await wait_for(dut, lambda: seen.add(state(dut)) or int(dut.lock.value) == 1, 3.0)
    assert relocked is not None, "no relock after wake"
    assert seen <= {"wait", "track"}, f"states {sorted(seen)} after a wake"
    assert int(dut.bank.value) == bank
    figure(f"wake_lock_us_{delay_us:.1f}".replace(".", "p"), (relocked - woke) * 1e6)

    # lock holds through the windows after the wake
    await hold_lock(dut, loop, 2 * WINDOW_US)
    loop.stop()


@cocotb.test()
async def standby_by_register(dut):
    loop, _, _ = await locked_loop(dut, "tt", 312.5e6)
    await write(dut, CONTROL, 0b0011)
    asleep = await wait_for(dut, lambda: not any(int(getattr(dut, name).value) for name in ENABLES), 0.2)
    assert asleep is not None, "the standby bit did not take the enables low"
    assert int(dut.lock.value) == 0
    await Timer(500, "ns")
    await write(dut, CONTROL, 0b0001)
    relocked = await wait_for(dut, lambda: int(dut.lock.value) == 1, 3.0)
    assert relocked is not None, "no relock after the standby bit cleared"
    loop.stop()


@cocotb.test()
async def override_by_the_map_loads_its_code_on_wake(dut):
    # register 1 holds the override code in bits 6:4 and the code in use in bits 2:0; 0x20 is code 2
    loop, _, _ = await locked_loop(dut, "tt", 312.5e6)
    searched = int(dut.bank.value)
    await write(dut, BAND, 0x20)
    value = await read(dut, BAND)
    assert (value >> 4) & 0b111 == 2, f"register 1 reads {value:#04x} after 0x20"
    assert value & 0b111 == searched, f"register 1 reads {value:#04x} with band {searched} in use"
    await write(dut, CONTROL, 0b1001)

    dut.standby.value = 1
    asleep = await wait_for(dut, lambda: all(int(getattr(dut, name).value) == 0 for name in ENABLES), 0.2)
    assert asleep is not None, f"enables in standby {outputs(dut)}"
    await Timer(500, "ns")
    assert state(dut) == "wait", f"state {state(dut)} in standby"
    dut.standby.value = 0

    # the wake loads the override code and tracks without a search
    seen = set()
    tracking = await wait_for(dut, lambda: seen.add(state(dut)) or state(dut) == "track", 1.0)
    assert tracking is not None, f"no tracking after the wake, states {sorted(seen)}"
    assert seen <= {"wait", "track"}, f"states {sorted(seen)} after a wake with override"
    assert int(dut.bank.value) == 2, f"band {int(dut.bank.value)} in use after a wake with override code 2"
    loop.stop()


@cocotb.test()
async def window_flag_high_for_two_windows_searches_again(dut):
    loop, _, _ = await locked_loop(dut, "tt", 312.5e6)
    loop.forced["vhi"] = 1
    dut.vhi.value = 1
    await Timer(WINDOW_US, "us")
    assert int(dut.lock.value) == 1, "one window with vhi high dropped lock"
    searched = await wait_for(dut, lambda: state(dut) == "precharge", 2 * WINDOW_US)
    assert searched is not None, "vhi high through two windows started no search"
    assert int(dut.lock.value) == 0

    # with the flag stuck, no lock can follow the search
    locked = await wait_for(dut, lambda: int(dut.lock.value) == 1, 10.0)
    assert locked is None, "lock with vhi high"
    del loop.forced["vhi"]
    loop.stop()


@cocotb.test()
@cocotb.parametrize(request_state=["wait", "search", "pick", "edge", "release", "track"])
async def standby_before_lock_waits_for_lock(dut, request_state):
    # pick and edge windows come only with an end band, so those requests meet one
    band_curves = curves("tt")
    reference = {"pick": end_band_reference(band_curves, True, 2.5),
                 "edge": end_band_reference(band_curves, True)}.get(request_state, 312.5e6)
    loop, _ = await start_loop(dut, "tt", reference)
    reached = await wait_for(dut, lambda: state(dut) == request_state and not int(dut.lock.value), 12.0,
                             step_ns=3.2)
    assert reached is not None, f"the sequencer never reached {request_state}"
    dut.standby.value = 1

    # the sequence runs on to lock, and standby is taken only then
    def running():
        values = outputs(dut)
        assert all(values[name] for name in ENABLES) or values["lock"] or state(dut) == "wait", \
            f"enables fell before lock: {values}, {state(dut)}"
        return values["lock"] == 1

    locked = await wait_for(dut, running, COLD_LOCK_LIMIT_US)
    assert locked is not None, f"no lock with standby held from {request_state}"
    asleep = await wait_for(dut, lambda: not any(int(getattr(dut, name).value) for name in ENABLES), 0.2)
    assert asleep is not None, "standby not taken after lock"
    dut.standby.value = 0
    relocked = await wait_for(dut, lambda: int(dut.lock.value) == 1, 3.0)
    assert relocked is not None, "no relock after wake"
    loop.stop()


@cocotb.test()
async def interrupted_search_searches_again_on_enable(dut):
    loop, _, _ = await locked_loop(dut, "tt", 312.5e6)
    await write(dut, CONTROL, 0b0101)
    searching = await wait_for(dut, lambda: state(dut) == "search", 1.0)
    assert searching is not None, "recalibration did not search"
    await Timer(1, "us")
    await write(dut, CONTROL, 0b0000)
    off = await wait_for(dut, lambda: not any(int(getattr(dut, name).value) for name in ENABLES), 0.2)
    assert off is not None, "enables stay on with enable low"
    assert (await read(dut, STATUS)) & 0b100 == 0, "calibrated survives an interrupted search"

    await write(dut, CONTROL, 0b0001)
    searched = await wait_for(dut, lambda: state(dut) == "search", 1.0)
    assert searched is not None, "no full search after an interrupted one"
    locked = await wait_for(dut, lambda: int(dut.lock.value) == 1, COLD_LOCK_LIMIT_US)
    assert locked is not None
    loop.stop()


@cocotb.test()
async def reset_in_mid_search(dut):
    loop, _ = await start_loop(dut, "tt", 312.5e6)
    searching = await wait_for(dut, lambda: state(dut) == "search" and int(dut.bank.value) != 4, 6.0)
    assert searching is not None

    dut.rst_n.value = 0
    await Timer(1, "ns")
    values = outputs(dut)
    assert values == {"vco_en": 0, "div_en": 0, "cp_en": 0, "vwin_en": 0, "prech": 0, "restart": 0, "lock": 0,
                      "cal_fail": 0, "bank": 4}, f"outputs in reset {values}"
    assert unknowns(dut) == 0
    await Timer(50, "ns")
    dut.rst_n.value = 1
    release = now()
    locked = await wait_for(dut, lambda: int(dut.lock.value) == 1, COLD_LOCK_LIMIT_US)
    assert locked is not None, "no lock after a reset in mid-search"
    lock_time_us(release, locked)
    loop.stop()


@cocotb.test()
@cocotb.parametrize(when=["lock", "wake", "calibrate"])
async def dead_fb_ends_in_cal_fail(dut, when):
    loop, _, _ = await locked_loop(dut, "tt", 312.5e6)
    if when == "wake":
        dut.standby.value = 1
        asleep = await wait_for(dut, lambda: not int(dut.vco_en.value), 0.2)
        assert asleep is not None
    loop.plant.divider_dead = True
    await Timer(200, "ns")
    if when == "wake":
        dut.standby.value = 0
    if when == "calibrate":
        await write(dut, CONTROL, 0b0101)

    # the window verdict kept from before standby must not carry a lock without fb
    failed = await wait_for(dut, lambda: int(dut.lock.value) == 1 or int(dut.cal_fail.value) == 1,
                            8 * WINDOW_US + 1)
    assert failed is not None, f"neither lock nor cal_fail with fb dead from {when}"
    assert int(dut.lock.value) == 0, f"lock with fb dead from {when}"
    count = await read(dut, COUNT_LOW) + 256 * await read(dut, COUNT_HIGH)
    assert count == 0, f"a dead fb counted {count}"
    loop.stop()


@cocotb.test()
async def registers_read_back(dut):
    loop, _ = await start_loop(dut, "tt", 312.5e6)
    await Timer(100, "ns")
    assert await read(dut, PRECHARGE) == SCHEDULE.precharge
    assert await read(dut, SETTLE) == SCHEDULE.settle
    assert await read(dut, ACQUIRE) == SCHEDULE.acquire
    assert await read(dut, CONTROL) == 0b0001
    await write(dut, PRECHARGE, 31)
    await write(dut, SETTLE, 9)
    await write(dut, BAND, 5 << 4)
    assert await read(dut, PRECHARGE) == 31
    assert await read(dut, SETTLE) == 9
    assert await read(dut, BAND) >> 4 == 5
    loop.stop()
