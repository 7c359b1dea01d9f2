import os
import re
from pathlib import Path

import cocotb
from cocotb.triggers import Timer
from cocotb.utils import get_sim_time

from figures import record, unknown_bits
from opal.model import Schedule
from opal.plant import Controls, Plant, read_case, read_first_edge, read_near

ROOT = Path(__file__).resolve().parents[2]
CASES = ROOT / "tests" / "cases"
TARGET_COUNT = 512
# registers
CONTROL, BAND, STATUS, COUNT_LOW, COUNT_HIGH, PRECHARGE, SETTLE, ACQUIRE = range(8)
STATE_NAMES = ("wait", "precharge", "search", "pick", "edge", "release", "track", "failed")
OUTPUTS = ("rdata", "bank", "vco_en", "div_en", "cp_en", "vwin_en", "prech", "vsel", "restart", "lock", "cal_fail")
ENABLES = ("vco_en", "div_en", "cp_en", "vwin_en")
# four logic cycles of near low, two of synchroniser and one of register, and the flag's own period
PHASE_LOSS_PERIODS = 4 * 7 + 1
SUPPLIES = {"tt": 1.2, "ss": 1.14, "ff": 1.26}
# the cold lock whose trace goes to the datasheet, and how long its trace runs past lock
TRACE_CASE = ("tt", 312.5e6)
TRACE_AFTER_LOCK_US = 3.0

# internal nets that cases watch: the RTL's path first, then the other names that a flattened netlist
# may keep for the same net
NETS = {
    "clk_logic": ("clk_logic", "divider.clk_logic", "reset.clk", "sync_standby.clk", "gate_core.clk",
                  "gate_power.clk", "gate_registers.clk", "divider.count[1]"),
    "ready": ("ready", "power.ready", "search.ready"),
    "window_done": ("window_done", "window.done", "control.window_done", "detector.window_done",
                    "search.window_done"),
    "window.timer": ("window.timer",),
    "window.phase": ("window.phase",),
}


SCHEDULE = Schedule.from_rtl(ROOT / "rtl")


def curves(corner):
    return read_case(CASES / f"tuning_{corner}.csv")


def plant(corner, reference_hz):
    # the detector starts clean at the fall of prech, so the first edge farther from its reference edge is taken
    near = read_near(CASES / f"near_{corner}.csv")
    first_edge = max(read_first_edge(CASES / f"first_edge_{corner}.csv"), key=abs)
    return Plant(curves(corner), reference_hz, near, first_edge, vdd=SUPPLIES[corner])


def figure(name, value):
    record(os.environ["LOGIC_FIGURES"], name, value)


def now():
    return get_sim_time("ps") * 1e-12


def unknowns(dut):
    return unknown_bits([str(getattr(dut, name).value) for name in OUTPUTS])


def trace_path(corner, reference_hz):
    path = os.environ.get("LOGIC_TRACE")
    return path if path and (corner, reference_hz) == TRACE_CASE else None


class Net:
    # one net, or the bits that splitnets left of one vector, most significant first

    def __init__(self, name, handles):
        self.name = name
        self.handles = handles

    @property
    def handle(self):
        if len(self.handles) != 1:
            raise AssertionError(f"{self.name} is {len(self.handles)} nets, not one")
        return self.handles[0]

    @property
    def value(self):
        return "".join(str(handle.value) for handle in self.handles)


_flat_names = {}


def flat_names(dut):
    # every object at the top, by its name without the escape of an extended identifier
    key = id(dut)
    if key not in _flat_names:
        _flat_names[key] = {handle._name.strip().lstrip("\\").strip(): handle for handle in dut}
    return _flat_names[key]


def find_net(dut, net):
    names = NETS[net]
    for name in names:
        if "[" not in name:
            handle = dut
            try:
                for part in name.split("."):
                    handle = getattr(handle, part)
            except AttributeError:
                pass
            else:
                return Net(name, [handle])

        flat = flat_names(dut)
        if name in flat:
            return Net(name, [flat[name]])
        bit = re.compile(re.escape(name) + r"\[(\d+)\]")
        bits = sorted(((int(match[1]), handle) for key, handle in flat.items() if (match := bit.fullmatch(key))),
                      reverse=True)
        if bits:
            return Net(name, [handle for _, handle in bits])
    raise AssertionError(f"the design keeps no net for {net}: none of {', '.join(names)}")


class Loop:
    # the logic closed around the plant: one task drives clk_ref, fb, near, vlo and vhi

    def __init__(self, dut, corner, reference_hz):
        self.dut = dut
        self.plant = plant(corner, reference_hz)
        self.plant.time = now()
        self.forced = {}
        self.history = []
        self.outside_run = 0
        self.longest_outside_run = 0
        self.trace = None
        self.task = None

    def controls(self):
        dut = self.dut
        return Controls(bank=int(dut.bank.value), vco_en=bool(dut.vco_en.value), div_en=bool(dut.div_en.value),
                        cp_en=bool(dut.cp_en.value), vwin_en=bool(dut.vwin_en.value),
                        prech=bool(dut.prech.value), vsel=int(dut.vsel.value),
                        restart=bool(dut.restart.value))

    async def _drive(self):
        dut = self.dut
        picoseconds = round(self.plant.time * 1e12)
        while True:
            dut.clk_ref.value = 1
            # the logic's outputs move on this edge; read them once they have
            await Timer(1, "ps")
            picoseconds += 1
            controls = self.controls()
            if self.trace is not None:
                self.trace.append((self.plant.time, controls.bank, self.plant.vctrl, int(dut.lock.value)))
            events = self.plant.period(controls)
            error = self.plant.phase_error()
            self.history.append((events[0][0], controls.prech, error))
            outside = error is None or not self.plant.inside_near(error)
            self.outside_run = self.outside_run + 1 if outside and int(dut.lock.value) else 0
            self.longest_outside_run = max(self.longest_outside_run, self.outside_run)
            for time, name, value in events[1:]:
                at = round(time * 1e12)
                if at > picoseconds:
                    await Timer(at - picoseconds, "ps")
                    picoseconds = at
                getattr(dut, name).value = self.forced.get(name, value)
            end = round(self.plant.time * 1e12)
            if end > picoseconds:
                await Timer(end - picoseconds, "ps")
                picoseconds = end

    def start(self):
        self.task = cocotb.start_soon(self._drive())

    def stop(self):
        # lock stands outside the near window no longer than the phase-loss rule takes to see it
        if self.task is not None:
            self.task.cancel()
            self.task = None
        assert self.longest_outside_run <= PHASE_LOSS_PERIODS, \
            f"lock high for {self.longest_outside_run} reference periods with the phase error outside the near window"


async def start_loop(dut, corner="tt", reference_hz=312.5e6):
    # reset with the plant's reference running, so the logic clock runs through the release
    dut.rst_n.value = 0
    for name in ("fb", "near", "vlo", "vhi", "standby", "we"):
        getattr(dut, name).value = 0
    dut.addr.value = STATUS
    dut.wdata.value = 0
    loop = Loop(dut, corner, reference_hz)
    loop.start()
    await Timer(20, "ns")
    dut.rst_n.value = 1
    return loop, now()


async def write(dut, address, value):
    # The register port samples on the logic clock, 12.8 ns at 312.5 MHz. It rests on STATUS again 1 ps
    # before the access ends, because a value written takes effect only once the simulator moves on.
    dut.addr.value = address
    dut.wdata.value = value
    dut.we.value = 1
    await Timer(29999, "ps")
    dut.we.value = 0
    dut.addr.value = STATUS
    await Timer(1, "ps")


async def read(dut, address):
    dut.addr.value = address
    await Timer(999, "ps")
    value = int(dut.rdata.value)
    dut.addr.value = STATUS
    await Timer(1, "ps")
    return value


def state(dut):
    # between accesses the port rests on STATUS, whose bits 6:4 hold the sequencer's state
    if int(dut.addr.value) != STATUS:
        raise AssertionError(f"state read with the register port on address {int(dut.addr.value)}")
    return STATE_NAMES[(int(dut.rdata.value) >> 4) & 0b111]


async def wait_for(dut, condition, limit_us, step_ns=12.8):
    # polls condition every step; returns the time it first held, or None at the limit
    steps = int(limit_us * 1e3 / step_ns) + 1
    for _ in range(steps):
        if condition():
            return now()
        await Timer(round(step_ns * 1e3), "ps")
    return None
