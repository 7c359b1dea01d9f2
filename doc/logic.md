# Control logic

The logic runs on the reference divided by 4, a 12.8 ns cycle at 312.5 MHz. It brings the loop up from
reset, picks the oscillator band by counting fb, declares and drops lock, and takes the analog blocks into
and out of standby. The top module is `opal_logic` in opal_logic.sv, and every other file holds one module.

| Module | Clock | Function |
|---|---|---|
| clock_divider | clk_ref | divide-by-4 to the logic clock |
| reset_sync | logic | asynchronous assertion, synchronous release of rst_n |
| clock_gate | | latch and AND gate, placed three times |
| synchronizer | logic or core | two flops on each asynchronous input |
| gray_counter | fb, falling edge | free-running 10-bit Gray count of fb |
| count_window | core | settle, then 128 cycles between two samples of the Gray count |
| lock_detector | core | lock, phase loss and the request for a new search |
| sequencer | core | band search, end-band window, release and tracking |
| standby_controller | power | order of the enables at wake and at standby entry |
| registers | registers | register port |

## Ports

| Port | Direction | Meaning |
|---|---|---|
| clk_ref | in | reference clock |
| fb, near, vlo, vhi | in | divider output, phase flag and window flags, all asynchronous |
| rst_n | in | asynchronous reset, active low |
| standby | in | standby request, asynchronous |
| addr[3:0], wdata[7:0], we | in | register port, sampled on the logic clock |
| rdata[7:0] | out | register read data, combinational from addr |
| bank[2:0] | out | band code; a high bit adds bank capacitance, so code 0 is the top band |
| vco_en, div_en, cp_en, vwin_en | out | block enables |
| prech, vsel[1:0] | out | precharge and its tap: 00 for 0.30 V, 01 for 0.57 V, 10 for 0.84 V |
| restart | out | releases div8 through the retime flop |
| lock, cal_fail | out | status |

Reset leaves every output defined: the enables, prech, restart, lock and cal_fail low, bank at 4 and vsel
at the 0.57 V tap.

## Band search

The search runs with prech and cp_en high and vsel at 0.57 V, so vctrl stays at the middle tap. Each window
counts fb over 128 logic cycles, which is 512 reference cycles, so the target count is 512 for any
reference. A window opens settle + 1 cycles after its start, with settle from its register.

Three windows settle the code bit by bit from the top. A count above 512 means the band is too fast, so the
bit under test stays set. After the third window the two codes that bracket the target have both been
counted, except code 0, which a fourth window counts when the bracket is codes 0 and 1. The nearer of the
two bracket counts chooses the code.

If the chosen code is 0 or 7 and its count misses 512 by more than 4, vsel moves to the window edge toward
the target (0.84 V for a slow count, 0.30 V for a fast one), and one more window follows the precharge
time. cal_fail is set when that count still falls short of 512. The sequencer then stops in its failed
state with the codes held, until a recalibration is requested.

At the release, restart falls for one logic cycle so that div8 starts again on a reference edge, as it does
at a wake, and prech falls one cycle after restart rises. The first tracking window opens only after the
acquisition time, so it counts the settled loop and not the pull-in.

| State | Code | prech | Meaning |
|---|---|---|---|
| wait | 0 | low | the power sequence has not finished |
| precharge | 1 | high | precharge before a search that starts from tracking |
| search | 2 | high | one of the three bit windows |
| pick | 3 | high | the window on code 0 |
| edge | 4 | high | the end-band window at the window edge |
| release | 5 | high | div8 restart before the pump runs |
| track | 6 | low | the loop runs and windows repeat |
| failed | 7 | high | cal_fail, codes held |

## Lock

Lock rises after 32 consecutive logic cycles with near high and vlo and vhi low, provided the last window
counted exactly 512. It falls after 4 consecutive cycles with near low, which is a phase loss that leaves
the loop running. A window other than 512, or vlo or vhi high through two windows, also drops lock and
starts a new search. The last window's verdict is kept through standby, so after a wake lock needs only the
32 cycles of near.

## Standby

Standby is taken only while lock is high. A request at any other time waits, and the sequence goes on to
lock first. Entry drops ready for one cycle, which returns the sequencer to its wait state and clears lock,
then takes vco_en, div_en, cp_en, vwin_en, prech and restart low and stops the core clock. The bank code
stays where it was.

A wake follows the plan's order. prech, cp_en, vwin_en and vco_en rise together with vsel at 0.57 V. Two
cycles before the precharge time ends div_en and ready rise, one cycle later restart, and prech falls as
the time ends. Counted from the standby pin, with the first logic edge after it as edge 1, prech rises on
edge 3, div_en on edge P + 2, restart on P + 3 and the fall of prech on P + 4, where P is the precharge
register. The model reads the same values and leads from the RTL. The detector is held in reset while
prech is high, so the first reference and fb edges after the fall of prech are paired whatever their order. The sequencer then tracks directly if the last search finished, and searches again otherwise. Every
search clears the calibrated flag when it starts, so a search that a reset or a disable interrupts forces a
full search at the next start.

In standby only the divide-by-4, the reset synchroniser and the standby synchroniser see every clock edge.
The standby controller's clock stops whenever none of its flops would change, and the register block's
clock runs only for a write.

## Registers

| Address | Name | Bits | Reset | Meaning |
|---|---|---|---|---|
| 0 | control | 0 enable, 1 standby, 2 recalibrate, 3 override | 0x01 | recalibrate stays set until the sequencer takes it |
| 1 | band | 2:0 code in use, 6:4 override code | | a write sets the override code from its bits 6:4 |
| 2 | status | 0 lock, 1 cal_fail, 2 calibrated, 3 standby, 6:4 sequencer state | | read only |
| 3 | count low | 7:0 | 0 | last window count |
| 4 | count high | 1:0 | 0 | last window count |
| 5 | precharge | 7:0 | 20 | precharge time in logic cycles, 256 ns |
| 6 | settle | 7:0 | 8 | settle before a window, 115 ns with the sample cycle |
| 7 | acquire | 7:0 | 72 | wait before the first tracking window, 0.92 us |

With override set, a wake or a recalibration loads the override code and tracks without a search, and a
count loss starts no search.

## Verification

`python3 tests/logic/run.py` builds the RTL with Icarus in the run folder and runs the cocotb cases in
tests/logic/loop_cases.py around opal/plant.py. It then runs the same cases on the flow's netlist,
build/flow/opal_logic.v (the environment variable LOGIC_NETLIST names another), with the kit's
standard-cell models. The plant advances the filter, oscillator, divider and detector of opal/model.py one reference
period at a time, with each corner's tuning curves from tests/cases. Those files are written by
`python3 -m opal.cases`, which runs the osc bench at tt, ss and ff. signoff runs the bench as `logic`.

The netlist runs on a copy of the cell models in which every flop and latch switches 1 fs after its clock
or data while the gates stay at zero delay. At zero delay a gated clock that passes through buffers
arrives after the reset release that the same edge launched, and such a netlist left reset one logic
edge early (doc/design_failures.rst).

The cases watch the logic through its ports. The register port rests on the status register between
accesses, so rdata shows the sequencer's state. Five internal nets are still watched: the logic clock,
ready, window_done, and the count window's timer and phase. Each is looked up by the names that a
flattened netlist may give it, and a case fails with those names when none is there.

| Figure | Meaning |
|---|---|
| `failures` | failed cases of the RTL run and the netlist run together |
| `reset_unknowns` | the larger count of unknown output bits after reset of the two runs |
| `tests_rtl`, `failures_rtl`, `reset_unknowns_rtl` | the RTL run alone, and the same with `_netlist` |
| `cpu_s_rtl`, `cpu_s_netlist` | CPU seconds of each run, build included |
| `cold_lock_us_tt` and the like | worst cold lock at each corner's curves, and with `_netlist` the netlist's |

A missing netlist, a failed build or a missing figure ends the bench with a non-zero exit, and `failures`
and `reset_unknowns` are then not printed.

On the RTL run the cold lock at tt with the 312.5 MHz reference writes cold_lock_trace.csv into the run
folder, one row a reference period from the release of reset to 3 us after lock. That case holds lock
for 3 us instead of 1 on both designs.

| Column | Meaning |
|---|---|
| time_us | time of the reference edge from the release of reset |
| bank | band code on the bank outputs just after that edge |
| vctrl_v | the plant's vctrl at that edge, in V |
| lock | the lock output just after that edge |

The figures below come from the logic bench of the clean-clone check of c85f9c7 on 2026-12-25, with the
plant around the schematic oscillator's curves. The run took 84 CPU seconds on the RTL and 98 on the
netlist.

| Case | Checks | Result |
|---|---|---|
| reset | no unknown output bit in reset or in the 100 reference cycles after it | 0 unknown bits |
| cold lock, 3 corners and 304.7, 312.5, 320.3 MHz | nearest band, lock, count 512, vctrl inside the window | 9 of 9 |
| cold lock with pump mismatch for +20 and -20 ps of static error | lock and hold | 2 of 2 |
| unreachable target, above band 0 and below band 7 | cal_fail, code held, no lock, no further search | 2 of 2 |
| end band with a miss of more than 4 counts | edge window toward the target, then lock | 2 of 2 |
| target 5.9 counts off a band's middle | lock without an edge window | pass |
| band held 20 MHz short by the override | no lock while vctrl rails, then a search that locks | pass |
| override code 2 written by the map (0x20), then standby and a wake | read-back of both fields, wake on band 2 without a search | pass |
| reference step past the band's reach | lock falls, new search, lock on another band | pass |
| reference step of 0.5 % | phase loss without a search, lock again | pass |
| standby from lock, at three points of a window | every enable, prech and restart low, code held, wake order, relock without a search | 3 of 3 |
| standby by the register bit | enables low, relock | pass |
| standby requested in wait, search, pick, edge, release and track | refused until lock, then taken | 6 of 6 |
| disable in mid-search | full search on the next enable | pass |
| reset in mid-search | reset values at once, then cold lock | pass |
| dead fb after lock, across a wake and across a recalibration | no lock, count 0, cal_fail | 3 of 3 |
| vhi held high | lock kept through one window, search after two, no lock | pass |
| registers | reset values and read-back | pass |

In every case lock never stays high with the phase error at or past 50 ps for longer than the phase-loss
rule takes to see it, 29 reference periods.

| Curves | 304.7 MHz | 312.5 MHz | 320.3 MHz |
|---|---|---|---|
| tt | 8.60 us | 8.38 us | 8.18 us |
| ss | 8.60 us | 8.38 us | 9.92 us |
| ff | 10.70 us | 8.38 us | 8.18 us |

Cold lock is timed from reset release to lock. It is set by the windows, not by the loop: three search
windows, the acquisition wait and one tracking window. At ss with 320.3 MHz the search takes one window
more before it settles on band 1, and locks in 9.92 us, within 0.1 us of the model's schedule for the
windows it took. At ff with 304.7 MHz the search ends in band 7's edge window and locks in 10.70 us,
against 10.69 us in the model's schedule. The plant takes near's
window and the first fb edge after restart from the near and first_edge decks' generated case files in
tests/cases/.

The plant's pump is matched outside the static-error cases and its precharge is ideal, so these are
figures of the logic's timing around the fitted curves, not of the transistor loop.

On commit fba4e05 the flow had not yet written its netlist, so the bench ran on a stand-in that Yosys
synthesised from the RTL into the kit's cells (read_slang, synth -flatten, dfflibmap and abc on the
typical Liberty). Both designs passed every case, and every figure of the netlist run equalled the RTL's
(`signoff sim signoff/opal.toml logic`, 98 CPU s on the RTL and 117 on the netlist).
