# opal

opal is a 10 GHz integer-N charge-pump PLL on IHP SG13G2, the transmit clock of a 20 Gb/s half-rate
serializer. It multiplies a 312.5 MHz reference by 32 and covers 9.75 to 10.25 GHz, with a loop bandwidth
of 5 MHz. A standby state gates the oscillator, dividers, buffer and pump, keeps the bias and the band
code, and relocks in microseconds. CMOS blocks run from vdd (1.2 V) and HBT blocks from vcc (2.5 V), both
within 5 %, from -40 to 125 C. Power matters most.

Every block is a hand-written SPICE subcircuit on the kit's devices, and the loop is closed with every
analog block as transistors. The phase-domain model in `opal/` takes its parameters from block
simulations at the same corner.

```
ref ──► pfd ──► chargepump ──► loopfilter ──vctrl──► vco ══► buffer ══► outp/outn (80 fF each)
         ▲ near      ▲  ▲          │                  ▲  ║
         │         icp  drv        └─► vwin (vlo, vhi)  b0..b2
         │                                          ╚══► div2_cml ══► div2_cml ══► cml2cmos ──► div8 ─┐
         └──────────────────────────── fb (312.5 MHz) ◄──────────────────────────────────────────────────┘
                                                                    retime ──► div8 restart
bias (delta-Vbe and bandgap, always on) ──► currents, vpl vpm vph, vvar, vbank, vbg
```

## Results

Every figure below comes from one clean-clone `.ci/run` (`make check`, `signoff run signoff/opal.toml`) of
commit c85f9c7 on 2026-12-25, with the buffer as its merged extraction and every other block as a
schematic. A row whose source names the schematic comes from a deck that holds the buffer's extraction
wherever it holds the buffer. The model rows come from the phase-domain model fitted to those block
benches at the same corner. Random jitter and phase noise are estimates from the oscillator's impulse
sensitivity, .noise and the model's transfer functions, since ngspice devices are silent in a transient.
That run ended in SIGNOFF OPEN, with every failing item in signoff/pending and the three planted faults
caught, and doc/datasheet.rst and its plots were written from it.

| Row | Limit | Worst | Corner | Source | Status |
|---|---|---|---|---|---|
| lowest band frequency, vctrl 0.30 to 0.84 V | at most 9.75 GHz | 9.681 GHz | ff | schematic, osc deck | met |
| highest band frequency | at least 10.25 GHz | 10.66 GHz | ss | schematic, osc deck | met |
| adjacent-band overlap | at least 25 % | 58.6 % | ss | schematic, osc deck | met |
| adjacent-band overlap at -40 C (own row) | at least 25 % | 58 % | ss, -40 C | schematic, osc deck | met |
| largest local oscillator gain on held levels (own row) | at most 800 MHz/V | 926 MHz/V | ff | schematic, osc deck | missed, listed |
| held-curve slope against a settled step (own row) | at most 5 % | 3.1 % | ss | schematic, step deck in the model bench | met |
| thin-oxide stress in the oscillator | at most 1.26 V | 1.26 V | ff | schematic, osc deck | met, vdd itself |
| HBT collector-emitter voltage (own row) | at most 1.6 V | 1.52 V | ff | schematic, osc deck | met at tt, ss and ff; missed at fast devices, 125 C and high supplies in bands 6 and 7, a crossing that no bench runs (doc/crossings.rst), listed |
| integrated random jitter, 10 kHz to 100 MHz (estimate) | at most 1.5 ps | 0.304 ps | tt | model | met |
| reference spur | at most -42 dBc | -86.3 dBc | ss | model, static error's charge alone | met, understated, since the model leaves out the pump's switching ripple (Model bench) |
| relock from standby | at most 1.5 us | 1.264 us | tt | model | met |
| cold lock (stretch) | at most 10 us | 10.69 us | ff | model | missed, listed |
| unity-gain frequency, every band used | 3 to 8 MHz | 3.49 to 6.75 MHz | ff, ss | model, with the detector and pump's measured gain | met |
| unity-gain frequency at 10 GHz | 4.5 to 5.5 MHz | 5.23 MHz | tt | model, with the detector and pump's measured gain | met |
| phase margin, every band used | at least 45 deg | 52.2 deg | ss | model, with the measured gain and the oscillator's lag | met |
| static phase error, 20 mismatch samples, ref driven as fb is | at most 20 ps | 15.6 ps | ss sample 19 | schematic, pump deck | met for that drive |
| lock at tt | 1 | 1 | tt | schematic, loop bench | met |
| lock at every corner | 1 | 1 | tt, ss, ff | schematic, loop bench | met |
| model against transistors, phase step | at most 20 % | 12.1 % | ff | model and schematic, loop bench | met |
| active power | at most 45 mW | 32.33 mW | tt | schematic, extracted buffer, loop bench | met |
| thin-oxide stress in the loop, held 20 ps | at most 1.26 V | 1.433 V | ff (1.383 V at tt) | schematic, loop bench | missed, out of reach after three attempts |
| standby power, 1.0 us after a real entry, logic included | at most 0.3 mW | 0.251 mW (0.177 analog, 0.074 logic) | tt | schematic, extracted buffer, routed logic, standby deck | met |
| thin-oxide stress through standby, held 20 ps (own row) | at most 1.26 V | 1.548 V | ff (1.373 V at ss, 1.400 V at tt) | schematic, standby deck | missed, listed |
| buffer-added random jitter (estimate) | at most 0.2 ps | 0.126 ps | ss | extracted layout, buffer deck | met |
| buffer swing (stretch) | at least 400 mV | 427 mV | ss | extracted layout, buffer deck | met |
| buffer duty-cycle error (stretch) | at most 2 % | 0.006 % | ss | extracted layout, buffer deck | met |
| logic bench failures | 0 | 0 of 38 cases on each | RTL and routed netlist | logic bench around the model | met |
| unknown outputs after reset | 0 | 0 | RTL and routed netlist | Icarus | met |
| routing and antenna violations | 0 | 0 | slow and fast Liberty | stock OpenROAD flow | met |
| worst setup or hold slack, 5 % derate | at least 0 ns | 0.224 ns slow, 0.091 ns fast | slow and fast Liberty | stock OpenROAD flow, flow bench | met |
| precharge time at wake (own row) | at most 300 ns | 222 ns | ss | schematic, wake deck | met |
| precharge level (own row) | 0.56 to 0.58 V | 0.567 to 0.571 V | ff, ss | schematic, wake deck | met |
| near window, either sign (own rows) | 50 to 100 ps | 57.6 to 86.9 ps | ff, ss | schematic, near deck | met |
| near window at ff, 125 C, 1.14 V (own rows) | 50 to 100 ps | 55.7 ps | ff | schematic, near deck | met |
| pump currents with the detector held (own rows) | 180 to 220 uA | 195.7 to 204.3 uA | ss, ff | schematic, pump_current deck | met |
| fb periods, lowest band at vctrl 0 and highest at vdd (own rows) | exactly 32 | 32 | every corner | schematic, divider deck | met |
| fb periods, highest band at ss and -40 C, two mismatch samples (own row) | exactly 32 | 32, and 3 fb edges of 4 | ss, -40 C | schematic, divider deck | missed in sample 2, listed |
| divider frequency margin above the highest band (own row) | at least 10 % | 21.4 % | ss | schematic, divider deck | met |
| first fb edge against its reference edge (own rows) | within 400 ps | -881 to +866 ps | ff, ss | schematic, first_edge deck | met at tt only, listed |
| bias tap and current spread over band codes (own rows) | at most 1 % | 0.004 % and 0 % | ss, tt | schematic, bias deck | met |
| band step: current excursion, vbg droop, stress, bank settling (own rows) | 1 %, 100 mV, 1.26 V, 50 ns | 0.02 %, 70 mV, 1.26 V, 33.6 ns | ff, ss | schematic, band_step deck | met |

The standby figure holds the analog blocks (0.056 mW from vdd and 0.121 mW from vcc at tt, 1.0 us after
the entry) and the control logic's share from its routed netlist, 0.074 mW (0.067 mW at ss and 0.084 mW
at ff, where the sums are 0.223 and 0.301 mW), made as described below. The row is stated at tt; the sum
at ff is 1.5 uW over 0.3 mW. The reference keeps running into the detector in standby, and the detector's
clock inverters and flop stacks draw 33.1 uW of vdd's share at tt and 43.5 uW at ff (scratch runs of the
schematic detector of 86267e7 alone in its standby state: en, prech and fb low, ref through a kit
inverter at 312.5 MHz).

The static phase error holds for a reference driven as the top level's port table asks, so that ref and fb
reach the detector with the same edge. The pump deck drives both pins from the same 1/2 um kit inverters.
With div8's output stage and 10 fF of wire on each pin instead, its error without mismatch read 3.25,
4.26 and 3.94 ps at tt, ss and ff, against 3.21, 4.20 and 3.70 ps with its own drivers (scratch runs of
the schematic of 86267e7, whose analog blocks are those of the run above). A reference edge sharper than
fb's reaches the detector's switching point at another time after its mid-rail crossing than fb's edge
does, so it moves the error. The pump deck has not been run with such an edge, so no figure is given.

The model takes the detector and pump's gain near lock from the pump deck at the locked vctrl (table
below). It judges phase margin with the oscillator's own lag behind vctrl, which the step deck measures
(63 % of a 20 mV step after 2.75, 3.25 and 2.25 ns at tt, ss and ff) and of which the ripple filter
explains 1.41, 1.62 and 1.25 ns. The rest is carried as one more pole. At ss the steepest band crosses
over at 6.75 MHz with 52.2 deg, under the 55 deg aimed for (listed as osc_gain_spread): the bands' gains
spread 2.3 to 1 over the range, and the flattest band at ff sits at 3.49 MHz.

Per corner, the loop bench of the same run gives these figures.

| Figure | tt | ss | ff |
|---|---|---|---|
| band, locked vctrl | 4, 0.652 V | 2, 0.619 V | 6, 0.572 V |
| pump current at the locked vctrl, from the bias cell | 204 uA | 182 uA | 230 uA |
| settled static error, movement over the last ten cycles | -13.8 ps, 0.42 ps | -12.5 ps, 0.43 ps | -11.6 ps, 0.39 ps |
| gain of a step from the settled oscillator against the held slope (ratio) | 609 against 625 MHz/V (0.974) | 635 against 655 MHz/V (0.970) | 561 against 562 MHz/V (0.998) |
| model error on the 200 ps step | 9.6 % | 7.2 % | 12.1 % |
| ten cycles: held fb period change before the release | -0.15 ps | -0.10 ps | 0.52 ps |
| ten cycles: correction, model's from the same state | -2.59, -3.06 ps a cycle | -2.66, -2.97 ps a cycle | -1.62, -2.94 ps a cycle |
| ten cycles: vctrl movement, model's | 12.8, 11.8 mV | 10.4, 8.0 mV | 14.2, 14.0 mV |
| ten cycles: oscillator periods from the second to the eleventh fb edge | 288 | 288 | 288 |
| active power | 32.33 mW | 23.27 mW | 41.66 mW |
| held thin-oxide stress, worst pair | 1.383 V | 1.337 V | 1.433 V |

The model bench of the same run gives these figures. The jitter shares are estimates.

| Figure | tt | ss | ff |
|---|---|---|---|
| detector and pump's gain near lock (ratio to the pump current) | 205 uA (1.005) | 172 uA (0.945) | 243 uA (1.059) |
| unity-gain frequency at 10 GHz, range over the bands used | 5.23, 3.72 to 6.41 MHz | 5.05, 3.88 to 6.75 MHz | 5.18, 3.49 to 6.35 MHz |
| phase margin over the bands used, with the oscillator's lag | 56.6 to 63.9 deg | 52.2 to 62.7 deg | 59.0 to 64.0 deg |
| settled step gain against the held curve's slope (ratio) | 609 against 625 MHz/V (0.974) | 635 against 655 MHz/V (0.970) | 561 against 562 MHz/V (0.998) |
| step lag, of which beyond the ripple filter | 2.75 ns, 1.34 ns | 3.25 ns, 1.63 ns | 2.25 ns, 1.00 ns |
| jitter: oscillator, pump, filter, dividers, buffer, reference (ps) | 0.065, 0.123, 0.077, 0.221, 0.103, 0.088 | 0.084, 0.194, 0.099, 0.357, 0.126, 0.087 | 0.055, 0.079, 0.059, 0.144, 0.093, 0.087 |
| integrated jitter, estimate | 0.304 ps | 0.453 ps | 0.223 ps |
| reference spur, static error's charge alone | -85.4 dBc | -86.3 dBc | -80.7 dBc |
| precharge time and level from the wake deck | 171 ns, 0.568 V | 222 ns, 0.571 V | 129 ns, 0.567 V |
| first fb edge's offsets, from the case files | -238 to +23 ps | +596 to +866 ps | -881 to -624 ps |
| relock at 9.75, 10.0 and 10.25 GHz | 0.72 to 1.26 us | 0.88 to 1.20 us | 0.99 to 1.06 us |
| cold lock | 8.17 to 8.59 us | 8.38 to 9.91 us | 8.17 to 10.69 us |

The logic bench of the same run measured cold lock from reset release at 8.18 to 8.60 us on every
corner's curves, except 9.92 us at ss with a 320.3 MHz reference and 10.70 us at ff with a 304.7 MHz
reference, where the search ends on the range's edge bands. The model gives 10.69 us at the latter.

The logic bench runs the same 38 cases
on the RTL and on the flow's netlist (build/flow/opal_logic.v) with the kit's standard-cell models, adds
the failures of the two runs and takes the larger count of unknown outputs after reset. In the run above
both designs passed every case with no unknown output, and every figure of the netlist run, cold lock
included, equals the RTL's. A run with failed cases reports them even where the traced case failed too.
The planted search fault patches the RTL alone, so in its copy the netlist run passes and the RTL run
fails 36 of 38 cases. On the RTL run the cold lock at tt with the
312.5 MHz reference writes cold_lock_trace.csv (time, band code, vctrl and lock at each reference edge
to 3 us after lock) for the datasheet. doc/logic.md describes the bench.

The standby deck of the same run holds 1.548 V at ff between dy and the stack node dnb1 of the detector's
dn flop after the release (1.460 V there at the entry), 1.373 V at ss from uy to unb after the release
and 1.400 V at tt from f4n to held in the near flop after the release. Its fb edge follows restart by 1.9
to 2.6 ns. It runs 1.0 us past the entry and reads the analog blocks' standby power there: 0.177, 0.156
and 0.217 mW at tt, ss and ff, within 0.2 % of the power before the wake. The largest HBT
collector-emitter voltage from the entry on is 2.13 to 2.16 V, at the first divider's off keeper HBT xqkn
(listed as standby_hbt_vce).

The standby bench adds the control logic's share, which its post script takes from a second deck,
benches/standby_logic.sp, at the bench's own corner and with the corner lines of the bench's own run.
opal/logic_netlist.py turns the routed netlist, build/flow/opal_logic.v, into a subcircuit of the kit's
standard cells, and cells without devices (fill) are left out and counted. A gate-level run of the same
netlist in Icarus with the kit's Verilog models (opal/logic_state.py) takes the logic through reset, a
lock and an entry by the standby pin into ASLEEP, with fb, near, vlo and vhi held at the levels that the
standby deck reads in its last logic cycle. In ASLEEP only the two divide-by-4 flops, the reset and
standby synchronisers and the three clock-gate latches see clock edges. The deck holds every cell with an
input that moves in ASLEEP as transistors, wired as in the netlist and preset to the gate-level state,
with each net they drive loaded by its routed wire capacitance from build/flow/opal_logic.spef and an
ideal 312.5 MHz reference on clk_ref, and averages vdd's power over four logic cycles after two
for settling. Every other cell holds still and draws only leakage, which one operating point gives for
one cell of each cell type, input levels and stored value, weighted by the group's count. With the
stand-in netlist below, the whole netlist in one transient at tt read the same power within 0.01 % in
2,250 CPU seconds, against 37 for the deck.

The bench prints the analog figure (power_analog_mw), the logic's share (logic_power_mw, with its leakage
as logic_leakage_uw) and their sum as power_mw, and the same before the wake. A missing netlist, a failed
gate-level or SPICE run, an input away from its rail, or a net that leaves its gate-level state fails the
bench.

In the run above the standby bench at tt gave 0.2509 mW: 0.1768 mW of analog blocks and 0.0741 mW of
logic, of which 0.3 uW is the leakage of the held cells and 73.8 uW is drawn by the 22 moving cells and
their wires. Before the wake the sum is 0.2508 mW. The logic deck ran for 34 s. With the stock
clock tree the logic's share was 217 uW (doc/design_failures.rst).

![Tuning curves at tt](doc/tuning_tt.png)

The tuning curves above are drawn by `make datasheet` (opal/plots.py) from the osc_tuning.csv of the osc
deck at tt in the run that doc/datasheet.rst names (schematic oscillator with the buffer's extraction as
its load, seven held levels a band on the bias cell, marked). The 9.75 to 10.25 GHz range is shaded. The
logic bench's curves in tests/cases/ are written from the osc deck by their generator.

![Settling run at tt](doc/settle_tt.png)

The settling run above is drawn by `make datasheet` from the loop bench's settle.txt of the run that
doc/datasheet.rst names (tt, schematic detector, pump, filter and bias with the fitted phase accumulator).
It settles toward the detector and pump's static error and moves 0.42 ps over its last ten cycles.

![Phase noise by source at tt](doc/phase_noise_tt.png)

The phase noise above (an estimate, model on schematic block benches at tt, the run that
doc/datasheet.rst names) is drawn by `make datasheet` from the model bench's phase-noise table.

## Blocks

| Block | File | Supply | Design |
|---|---|---|---|
| pfd | spice/pfd.sp | vdd | two resettable flip-flops, each with a tap inverter into the reset nand and a nand with act, so the reset gate loads neither flop's output, held in reset while prech is high; buffered switch drives whose every node settles within the reset pulse, equal paths from ref and fb, and a near flop on copies of its own that samples a held copy of the flops' nor against the first flop through a gate and rc delay; every stack node is tied while its gates are off |
| chargepump | spice/chargepump.sp | vdd | current-steering, 200 uA each way in fingers of the replica's width, dump node held at cp by a replica amplifier that also drives the precharge; the amplifier follows the selected tap whenever the pump is not running, and drv is tied to cp while it is disabled |
| loopfilter | spice/loopfilter.sp | vdd | R1 9.0 kohm, C1 28 pF, C2 0.05 pF, R3 0.3 kohm, C3 0.05 pF of rppd and cap_cmim, with precharge gates whose pmos wells sit on drv |
| vwin | spice/vwin.sp | vdd | two comparators against the 0.30 and 0.84 V taps; disabled, it reads vhi high |
| vco | spice/vco.sp | vcc | npn13G2 cross-coupled pair, sg13_lv_nmos varactors in staggered groups behind a 2 kohm and 0.25 pF ripple filter with a clamp under vdd, the upper groups' channels on a 60 uA follower and every gate tap on 2 pF, binary cap_cmim bank with buffered off bias, emitter followers; the base and follower-drain dividers are switched by the enable, so nothing of it draws current in standby, and a latch on the enable opens the base divider's top switch before its foot, so vb falls toward its hold at entry |
| coil | spice/coil.sp | | differential pi model of 0.6 nH with a Q of 11 at 10 GHz, outside every block |
| div2_cml | spice/div2_cml.sp | vcc | HBT master-slave divide-by-2, placed twice, mirror diode clamped while disabled |
| cml2cmos | spice/cml2cmos.sp | vcc, vdd | AC-coupled converter of two self-biased stages to a rail-to-rail clock, both sides restored and tied by a half-size cross-coupled pair for a clock near half duty; disabled inputs rest one threshold below vdd |
| div8 | spice/div8.sp | vdd | TSPC divide-by-2 with keepers, then two static divide-by-2 stages; reset holds t1 and q2 high and q1 low, so the first fb edge comes from the third clock edge after restart and every fb edge follows a whole clock pulse; a low rstn also clears the clock gate's enable latch, so ck rests low even with the clock stopped high |
| retime | spice/retime.sp | vdd | flip-flop on the 2.5 GHz clock that releases div8 |
| bias | spice/bias.sp | vcc, vdd | Brokaw delta-Vbe cell, ladders that drive gates only, output legs from a reference diode of their own, a follower rail for the bank gates, vvar and vbank, and a switched vbank follower while the oscillator runs; each enable pin returns through a small capacitor the gate-bus charge that its legs' switches take, so switching a leg leaves the other currents within 3.5 % |
| buffer | spice/buffer.sp | vcc | two CML stages sized for slope at the crossing into 80 fF per side, mirror diode clamped while disabled |

## Buffer layout

The output buffer is drawn; every other block is a schematic. layout/buffer.py, run by the KLayout
Python of `$PYTHON_EXE`, places the kit's devices (npn13G2 from the kit's sg13g2_pr.gds, rppd, rhigh,
sg13_lv_nmos, sg13_hv_nmos and cap_cmim from its PCells) and wires them by hand-placed shapes into
build/gds/buffer.gds. The floor plan, from the bottom:

- the tail switches, rows of 0.5 um fingers at 1.2 um under the two MIM tail caps;
- three rows of tail HBTs on shared substrate rings (the reference diode with the first stage's four
  emitters, then the output stage's sixteen);
- the emitter resistors, and the signal row q1p q2n q2p q1n, mirrored about the centre line with the
  inputs outside and the outputs inside;
- the loads over their collectors, the common resistor lying over them, and the vcc rail;
- on the right, the standby hold and the off bias in straight rhigh segments, with the two thick-oxide
  switches.

Every HBT has a substrate ring tied to vss. The emitter, tail and drain buses run on 0.8 um of Metal2. Each
output is a 0.6 um Metal1 strap from its collector to its load.

`make buffer-gds` draws the GDS, runs `signoff extract layout/extract.toml buffer`, and merges the parallel
fingers with layout/merge.py. layout/extract.toml is signoff/buffer.toml without the merged netlist:
`signoff extract` reads that file before it extracts, and on a clean clone it is not there yet. The merge
sums w, ng and the diffusion areas, and builds HBTs of at most 8 emitters, as the schematic has them.
`make check` makes it before `signoff run`. signoff/buffer.toml, kind analog, signs off drc, lvs and the
extraction, and judges the buffer row at ss on that netlist. signoff/opal.toml gives the buffer its
layout key, so every bench of it, the loop's ten transistor cycles included, simulates the merged
extraction at every corner.

Without the merge the extraction holds 126 separate switch fingers and 16 separate output-tail HBTs. In
scratch runs of the osc bench at tt and at tt and -40 C, the unmerged netlist took 1,146 CPU seconds.
With the switch fingers merged it took 628 seconds, against about 550 on the schematic. The merge moves
the buffer row at ss from 0.12743 ps (unmerged) to 0.12638 ps; with the HBTs left unmerged it read
0.12737 ps.

The extraction holds 23 nets that reach no device terminal, and signoff ties each to ground through
1e15 ohm. Each is the body of one resistor segment, as the coordinates in Magic's net name and its
coupling to that resistor's own terminals show. They are the 14 rhigh segments of the bias column at
x = 29 to 47.2 um (from the left, eight of xrt1, two of xrh1, two of xrh2, then xrt2 and xroff) and
the nine rppd bodies of xrc1, xr1p, xr1n, xr2p, xr2n, xre1p, xre1n, xre2p and xre2n. No other net
floats, so the drawing holds no stray metal.

With the buffer's extraction beside the oscillator, the KLU solver loses operating points that the
default solver finds: in the osc deck at ss (3 of 56 held levels) and at ff (every one), in the tuning
deck at ss and ff, and in the standby deck at ff. Those three decks run without KLU. The step_gain and
ten-cycle decks keep it.

`signoff run signoff/buffer.toml` on 4469d83 gave SIGNOFF PASS:
- drc: no violation in the kit's KLayout deck; density and antenna rules were not run.
- lvs: 29 devices and 8 ports match.
- wiring: 308.5 fF.
- the planted via fault was caught by lvs.
- area: 5,212.8 um² (buffer.area_um2, the drawn outline, 82.35 by 63.3 um).

The wiring on each output is 0.94 fF. Each first-stage collector carries 1.84 fF, and e2, the output
stage's emitter node, 19.2 fF.

The buffer deck on the extracted netlist and on the schematic (`signoff sim signoff/buffer.toml buffer
--corner C`, with and without `--schematic`, on 4469d83). The schematic carries no wiring estimate any
more. Jitter is an estimate: the threshold noise from .noise over the slope at the crossing.

| Figure | tt extracted | tt schematic | ss extracted | ss schematic | ff extracted | ff schematic |
|---|---|---|---|---|---|---|
| slope at the crossing | 17.1 mV/ps | 15.9 mV/ps | 12.8 mV/ps | 12.4 mV/ps | 19.6 mV/ps | 18.9 mV/ps |
| differential swing | 545 mV | 543 mV | 427 mV | 422 mV | 566 mV | 664 mV |
| added jitter, estimate | 0.103 ps | 0.113 ps | 0.126 ps | 0.132 ps | 0.093 ps | 0.098 ps |
| duty-cycle error | 0.006 % | 0.005 % | 0.006 % | 0.004 % | 0.006 % | 0.005 % |
| current from vcc (power) | 2.234 mA (5.58 mW) | 2.228 mA (5.57 mW) | 1.901 mA (4.51 mW) | 1.897 mA (4.51 mW) | 2.344 mA (6.15 mW) | 2.335 mA (6.13 mW) |

The extracted buffer is 3 to 7 % steeper at the crossing than the schematic. At tt and ss its swing
agrees within 1.2 %. At ff it swings 566 mV against the schematic's 664 mV; the cause of that gap was not
looked into.

![The drawn buffer](doc/buffer_layout.png)

The picture above is drawn by `make buffer-plot` (layout/plot.py, the kit's layer colours) from the GDS of
4469d83.

The control logic is synthesisable SystemVerilog in rtl/, one module a file, described in doc/logic.md.

The top level, spice/opal_top.sp, connects the blocks and the coil. Its ports are these.

| Port | Direction | Meaning |
|---|---|---|
| ref | in | 312.5 MHz reference, driven as fb is: an inverter the size of div8's output stage with 10 fF of wire, so that both detector inputs see the same edge |
| outp, outn | out | 10 GHz clock to the serializer |
| fb, near, vlo, vhi | out | divider output, phase flag and vctrl window flags for the logic |
| b0, b1, b2 | in | band code; a high bit adds bank capacitance, so code 0 is the top band |
| vco_en, div_en, cp_en, vwin_en | in | enables; vco_en also enables the buffer |
| prech, vsel0, vsel1 | in | precharge of the filter to the tap that vsel selects (0.30, 0.57 or 0.84 V) |
| restart | in | releases div8 through the retime flop |
| vdd, vcc, vss | | supplies |

The pump's amplifiers are biased through cp_en, so cp_en is high whenever prech is, and prech alone holds
the current switches off. prech also holds the detector in reset, so the first reference and fb edges after
its fall are paired whatever their order.

## Logic flow

The control logic goes through the kit's stock OpenROAD-flow-scripts flow (ORFS in `$FLOW_HOME`,
platform ihp-sg13g2). `make flow` runs flow/flow.sh, which calls ORFS's make with flow/config.mk and
keeps every output under build/flow. Yosys reads the RTL through read_slang and maps it on the kit's
slow Liberty from `$PDK_ROOT`. Placement, clock tree and routing repair against the kit's slow and fast
Liberty together. Timing repair after the clock tree runs in flow/post_cts.tcl, after the SDC has been
read again, since the port delays count from the built tree. The tracks sit on the cells' pitch of
0.48 um across and 0.42 um up on Metal1 to Metal5 (flow/tracks.tcl), global routing keeps 30 % of each
layer free (flow/fastroute.tcl), and the fill has no decap cells. The clock tree takes clusters of at
most 8 sinks, since the kit's fanout limit of 8 holds on clock nets. The hold margin is 0.1 ns and the
setup margin 0.05 ns.

The clocks that keep running in standby set the logic's share of standby power, so the clock tree is
built for it. It takes buffers of drive 1 to 4 and no dummy loads, and flow/post_cts.tcl removes the
tree on clk_ref (three buffers for the divider's two flops) and the delay buffers that the tree builder's
latency balancing puts on clk_logic's ungated leaves, before timing repair. Hold repair then pads the
few data paths that leave those leaves, and those paths hold still in standby.

The script then copies the routed netlist to build/flow/opal_logic.v and ORFS's SPEF to
build/flow/opal_logic.spef. It reads the detailed route's DRC report and its last antenna check, and
times the routed design in two openroad sessions, each with one corner's Liberty, the SPEF and
flow/opal_logic.sdc. The SPEF is OpenRCX's extraction with the platform's rules, one nominal RC for
both corners. It prints route_violations, the setup and hold slack at each corner and
slack_slow_ns and slack_fast_ns, the worse of the two, and it fails on a flow error, an unreadable
report or a check_setup warning. signoff runs it as the bench `flow`. ORFS's make reruns only what
changed, so after `make flow` the bench only reports. ORFS does not follow the design config or its
hooks, so the script clears ORFS's results in build/flow when flow/config.mk, a hook, the SDC or the
RTL has changed since the last complete run.

The divided clock needs a cell of its own. In synthesis (with `SYNTHESIS` defined), rtl/clock_divider.sv
passes count[1] through a kit buffer, `divider.root`, because the clock tree builder fails on a clock
defined at a flop's output. The RTL simulation assigns count[1] directly.

| Clock or path | Constraint |
|---|---|
| clk_ref | 3.122 ns (320.3 MHz, the top of the reference range) |
| clk_logic | clk_ref divided by 4 (12.488 ns) on divider.root's output, reaching clk_core, clk_power and clk_registers through the clock gates, which get no clocks of their own |
| fb | 2.759 ns (11.5964 GHz divided by 32, the highest band at vctrl = vdd at ff in the divider deck of the clean-clone check of 27ee9a9), with the Gray counter on its falling edge |
| Gray count from fb into its synchroniser | at most 2.759 ns without clock latency, no hold check |
| near, vlo, vhi, standby into their synchronisers | at most 3.122 ns without clock latency, no hold check |
| addr, wdata, we, rst_n | input delay 0 to 3.746 ns (30 % of the logic cycle) from clk_logic's mean arrival at its registers |
| every output | output delay 0 to 3.746 ns from the same reference |
| rst_n into the divider and the Gray counter | false path, since the release is asynchronous to both and nothing reads them before the logic leaves reset |
| every path | derate 0.95 early and 1.05 late, inputs driven by sg13g2_buf_4, outputs loaded with 10 fF |

Note that a -combinational generated clock on each clock gate made the flow insert about 300 needless
hold buffers (doc/design_failures.rst).

The flow of the clean-clone check named under Results (`make flow` from an empty build/flow, with the
clock tree settings above) gave these figures.

| Figure | Value |
|---|---|
| route_violations (detailed-route DRC, antenna) | 0 (0, 0) |
| slack_slow_ns (setup, hold) | 0.224 ns (0.458, 0.224) |
| slack_fast_ns (setup, hold) | 0.091 ns (1.794, 0.091) |
| cells, without fill | 1,629, of which 208 flip-flops and latches, 67 clock buffers and 19 hold buffers |
| cell area, die | 24,068 um², 272.9 by 272.9 um |
| run time | about 225 s wall beside pytest and the buffer's extraction, and 335 CPU s in ORFS's steps by their logs, NUM_CORES = 2 |

The worst setup path at the slow corner is fb's 10-bit increment into counter.count[9]. The worst hold
path at either corner is the second stage of the Gray count's synchroniser.

build/flow/opal_logic.v is ORFS's 6_final.v: one flat module opal_logic with the RTL's ports, kit cells
only and no power pins. The fill cells are left out, and there are no antenna diodes. It holds 4
sg13g2_tiehi cells, the clock tree's buffers and inverters and the hold buffers (sg13g2_dlygate4sd3_1).
Instance names keep the RTL's hierarchy in escaped names, such as `\divider.count[1]$_DFF_PN0_`.
The SPEF holds each net's wire capacitance without the pins, which the standby bench adds to the logic's
moving nets.

## Tools

The project needs ngspice 45, the IHP SG13G2 kit (ihp-sg13g2 under `$PDK_ROOT`), GNU make, patch, Icarus
Verilog, Python 3.11 with NumPy, SciPy, matplotlib, pytest and cocotb (requirements.txt), a Python with
the klayout module in `$PYTHON_EXE` for the buffer's layout, and `signoff`,
the project's sign-off command. `signoff run` ends with one verdict line, and only SIGNOFF PASS is signed
off. SIGNOFF OPEN means that every failing item stands in signoff/pending with its reason.

## Use

| Command | What it does |
|---|---|
| `make check` | the test command: pytest, the buffer's layout and the logic's flow, then `signoff run` on every configuration in signoff/, then the pending list |
| `make loop CORNER=tt` | the loop bench at one corner: fitting benches, settling run, ten reference cycles on transistors |
| `make benches CORNER=ss` | the block benches at one corner |
| `make model CORNER=tt` | the model bench: the block benches that feed the model, then its rows |
| `make logic` | the logic bench around the model, on the RTL and on the flow's netlist |
| `make flow` | the logic through the stock OpenROAD flow into build/flow, with its routing and slack figures |
| `make crossings` | every block bench at four crossings of the ranges, outside CI, written to doc/crossings.rst |
| `make test` | pytest alone |
| `make buffer-gds` | draws the buffer's GDS, extracts it through signoff and merges its parallel fingers |
| `make buffer-plot` | draws the GDS and renders doc/buffer_layout.png |
| `make datasheet` | writes doc/datasheet.rst and its plots from the last run, or from a fresh `make check` |

`.ci/run` installs what the check uses and runs `make check`. `python3 -m opal.cases` reruns the osc bench
at tt, ss and ff and writes the logic bench's tuning curves into tests/cases/. `python3 -m opal.cases
--bench near` and `--bench first_edge` write the near window and the first fb edge's offsets there, which
the logic bench's plant and the model bench take.

## Datasheet

`make datasheet` writes doc/datasheet.rst and its plots in doc/ from the last sign-off run in
build/signoff, and runs `make check` first when there is none. `make check` also writes it as its last
step, so CI exercises the writer, which fails on any input that is missing or cannot be read. The one
exception is the logic bench's cold_lock_trace.csv, whose absence the datasheet states in place of the
lock plot. The datasheet names the run by the commit of the checked tree and the time of its report, and
gives every row of the specification and of the project's own with its limit, its figure at each corner,
crossing and mismatch sample, the margin and its source (model, schematic or extracted layout). Period,
cycle-to-cycle and long-term jitter are computed from the model bench's phase_noise.csv at each corner
and are estimates over 10 kHz to 100 MHz. Power by block comes from the supply currents that the osc,
divider, buffer, bias, standby and loop benches print. Area is the drawn outline for the buffer and an
estimate from device sizes for every other block. The plots are drawn by opal/plots.py from the osc,
loop, logic and model benches' run folders, and the buffer's picture comes from `make buffer-plot`.
`python3 -m opal.datasheet RUN --label "clean-clone check"` writes it from another run's build/signoff
folder, which must lie inside the project tree that the run checked.

## Loop bench

The loop bench (`python3 -m opal.characterise loop`) runs at every corner. benches/tuning.sp holds the
oscillator on the bias cell with the osc deck's loads at fixed vctrl, each level from its own operating
point and read 0.8 to 1.4 ns later, since a ramp reads the curve stretched while the varactor taps lag.
It counts every band at 0.57 V, then measures the band nearest 10 GHz at seven levels from 0.30 to
0.84 V. The pump
current at the locked vctrl comes from the bias cell (benches/loop_pump.sp), the detector's gain from the
pump deck as in the model bench, the filter's elements at the
corner from benches/filter_values.sp, and the oscillator's load on vctrl as a series R and C from
benches/vctrl_impedance.sp. The settling run's oscillator and the model's comparison take the locked
band's curve with its slope scaled by a 20 mV step from the settled oscillator (benches/step_gain.sp),
as the model bench does; the ten transistor cycles' preset keeps the held curve.

The settling run (benches/loop_settle.sp) holds the detector, pump, filter and bias as transistors. The
oscillator and dividers are replaced by one phase accumulator that emits fb directly, with the fitted
tuning curve of the chosen band and the measured vctrl load. It starts in lock with a 200 ps phase step
and runs 0.6 us, with breakpoints from a source that drives nothing 120 and 60 ps before each reference
edge, so that no step crosses a leading fb edge. Both loop decks preset the detector's flops to their reset state, because the operating
point can otherwise leave a flop set. The model runs the same step from the same state, and
`model_error_pct` is the largest difference between the two phase errors at the reference edges, as a
share of the largest error.

The transistor run (benches/loop_transistor.sp) holds every analog block as transistors, with the logic's
outputs as sources, and starts from the settling run's locked filter state with vctrl moved until the
held oscillator runs at 10 GHz. In one run the reference input first copies fb through a source, so the
detector sees no error while the oscillator settles. Two whole fb periods after the restart, in fb's low
phase, the copy is replaced by a 312.5 MHz reference with 30 ps edges placed 20 ps ahead of the next fb
edge, and the pump follows the detector from there. The drift comes from the last held fb period. The
model starts from the error at the pump's switches, because a 30 ps reference edge against fb's 89 ps
edge is seen there about 32 ps earlier than the mid-rail crossings show, and its correction is printed
beside the transistors'. `locked` is 1 when the settling run's phase error over its last ten cycles
stays within 20 ps and moves less than 1 ps, the transistor run counts exactly 288 oscillator periods
from the second to the eleventh fb edge, and the error corrects against the free run's drift in the
direction that shrinks it. `active_power_mw` is the mean power from vdd and vcc over those ten cycles,
with the buffer driving 80 fF per side. `lv_stress_v` is the largest voltage held for 20 ps or more
across any two terminals of any sg13_lv device in that run, counted from the first reference edge.

## Model bench

The model bench (`python3 -m opal.characterise model`) measures every band whose ends bracket 9.75 to
10.25 GHz: the upper bands take the window's bottom level first and the lower bands its top, and a band
takes its other end only while the first is in the range. It judges the unity-gain frequency and phase margin at the smallest and largest local gain of
each, with every gain scaled by the ratio of a 20 mV step from the settled oscillator at lock
(benches/step_gain.sp, 10 ns of settling and 24 ns after the step) to the held curve's slope there, since
the varactor gate taps take up a few per cent of each move and return it only over 80 to 720 ns,
and with the rest of that step's lag beyond the ripple filter as one more pole at the oscillator's
input (relock and cold lock, which run in the time domain, leave that pole out), with the filter measured at the corner, the oscillator's vctrl load and the detector's half-period
delay. The jitter estimate adds the oscillator's phase noise from 20 charge kicks in one transient at the
band used against an unkicked run (the impulse sensitivity) and .noise at ten points along the cycle, the
pump and detector noise from .noise at lock weighted by the reset pulse's share of the period, the filter
resistors, the buffer's threshold noise over its slope, the dividers' gates along fb's first rising
edge (each held at its crossing in a transient of the real chain, its .noise current gathered over its
transition and divided by the current that slews it, benches/divider_noise.sp and
benches/divider_noise_held.sp), and the reference at
-130 dBc/Hz at 10 kHz falling to a -150 dBc/Hz floor at 1 MHz. Each source is shaped by the loop's
transfer functions and printed on its own. The pump current is the bias cell's at the locked vctrl (benches/loop_pump.sp).
The detector's gain is the pump deck's, taken linearly between its three cp levels at the locked vctrl: the
charge per cycle over the lag at the detector's pins, from two cycles 5 ps either side of the zero of
charge (detector_gain_030_ua, detector_gain_057_ua and detector_gain_084_ua). The open loop takes it in
place of the pump current, the pump's noise is referred to phase through it, and the time domain
lengthens the first flop's pulse by the lag times the gain over the pump current, less one. The model
bench prints it as detector_gain_ua and its ratio to the pump current as detector_gain_ratio. The spur
takes the worst static error that the pump deck prints in the bench's own run as the charge cancelled once
a period, which overstates a mismatch that cancels within the reset pulse. It leaves out the ripple that
the pump's switching puts on vctrl every reference cycle, so it understates the spur. Relock and cold lock
follow the logic's own schedule, read from the RTL's register values and state leads: the wake deck's
precharge time and level, the precharge register, div_en and restart inside the precharge, fb running
free at its band's frequency error from restart to the fall of prech, and the first fb edge
at the earliest and latest offsets of the first_edge deck, taken from its generated case files. The
detector starts clean at the fall of prech, a logic clock-to-output after its reference edge. Cold lock
adds the search windows, the acquisition wait and one tracking window, as the logic bench does.
A loop that has not settled by the end of the model's run is printed at the run's length, which fails its
row.

## Run time

Steps and seconds of each deck in the clean-clone check of 86267e7, on an 8-core
machine with the other benches of the check running beside it. ngspice runs one thread a deck, so each
figure is close to its CPU time. Seconds of a deck are the time between its first and last file in its
run folder; those of the loop and model benches' own decks are the CPU times that the benches print, and
steps are given where a bench prints them. The osc, tuning and standby decks run without KLU (see Buffer
layout).

| Deck | Time steps | Seconds |
|---|---|---|
| benches/osc.sp, eight bands at seven held levels, band ends run on for stress | not printed | 424 at tt, 449 at ss, 595 at ff, 73 at ss and -40 C (band ends alone) |
| benches/pump.sp, one mismatch sample, three cp levels, each held at its zero and a 15 ps lead and then 5 ps either side of the zero | not printed | 30 at tt, 24 at ss, 23 at ff |
| benches/pump_current.sp | not printed | 7 to 9 |
| benches/near.sp, 15 offsets | not printed | 30 at tt, 27 at ss, 32 at ff, 27 at ff, 125 C and 1.14 V |
| benches/buffer.sp | not printed | 2 to 3 |
| benches/standby.sp, standby, wake, entry and 1.0 us after it | 24,104 at tt | 576 at tt, 398 at ss, 1,103 at ff |
| benches/standby_logic.sp, the logic's moving cells over six logic cycles and the held cells' operating point | 8,085 | 42 at tt, 32 at ss and ff |
| benches/wake.sp, two starting levels | not printed | 12 to 16 |
| benches/divider.sp, both end bands, the swept copy in the lowest-band run only | not printed | 209 at tt, 200 at ss, 360 at ff |
| benches/divider.sp, the highest band alone, a cold mismatch sample | not printed | 111 and 94 at ss and -40 C |
| benches/first_edge.sp, three restarts in one run | not printed | 291 at tt, 165 at ss, 568 at ff, 168 at each of ss's reference ends |
| benches/bias.sp and benches/band_step.sp | not printed | 15 to 21 and 11 |
| benches/tuning.sp, band search in the loop bench | 5,856 at tt | 33 at tt, 38 at ss, 46 at ff |
| benches/tuning.sp, one band at seven levels | 4,405 at tt | 27 at tt, 34 at ss, 39 at ff in the loop bench; 21 to 36 in the model bench |
| benches/step_gain.sp, in the loop and model benches | 17,040 | 69 and 77 at tt, 62 and 75 at ss, 102 and 119 at ff |
| benches/divider_noise.sp and divider_noise_held.sp, in the model bench | not printed | 17 at tt, 16 at ss, 27 at ff |
| benches/loop_settle.sp, 0.6 us | 40,960 at tt | 333 at tt, 306 at ss, 328 at ff |
| benches/loop_transistor.sp, settled hold and ten reference cycles | 24,000 at tt | 372 at tt, 350 at ss, 534 at ff |
| benches/osc_isf.sp, 20 kicks 6.05 periods apart and the unkicked run | not printed | 91 at tt, 104 at ss, 114 at ff |
| flow/flow.sh, the stock OpenROAD flow from an empty build/flow on 2 cores and its two timing runs | | 226 to 279 wall, 340 to 417 CPU (`signoff sim` of 7fb972c and ff01144, outside a clean-clone check) |
| tests/logic/run.py, 38 cases on the RTL and again on the routed netlist | not printed | 84 CPU on the RTL and 98 on the netlist (check of c85f9c7) |

A loop bench took 881, 830 and 1,089 s at tt, ss and ff, and a model bench 441, 455 and 561 s. The
filter fault moves the nominal bandwidth row, which the model judges at tt alone, so it runs one model
bench. The logic bench spends most of its time in the plant's Python, so its netlist run costs about as
much as its RTL run. The check runs that bench twice, for its rows and for the planted search fault.
The standby deck takes about 1.9 times its tt time at ff (1,103 against 576 s).

The pump deck's cycles 5 ps either side of the zero, which give the detector and pump's gain near lock,
about double its time: in a scratch pair at tt (`signoff sim` of one bench, two mismatch samples each,
run side by side on this machine) it took 61 s against 31 s for the detector and deck of 289d9e0, which
lacks them. Over the check's 60 samples and the seven nominal runs of the loop and model benches that is
about 1,000 CPU s. The settling run's 0.6 us, against 0.45 us before, takes a third more, some 80 to
110 s at each corner.

The check took 40.3 minutes of wall time and 3.71 CPU hours (13,294 s user and 80 s system time of
.ci/run): pytest 76 s, the specification's rows 1,710 s and the three faults 441 s. That is over the 35
minutes and the 3 CPU hours that the check must keep, listed as run_time. Decks that did not change took
about 1.2 times as long as in the check of c94efcf, run on another machine (osc_isf 91 against 75 s,
step_gain 69 against 61 s and osc 424 against 341 s at tt), which took 34.0 minutes and 3.08 CPU hours.
Two later clean-clone checks, whose changes after 86267e7 are documents and comments alone, gave every
row the same figure: that of c951c2c in 42.3 minutes and 4.05 CPU hours (14,488 s user and 81 s system
time), and that of 28e9da9 in 36.6 minutes and 3.46 CPU hours (12,388 s user and 69 s system time; pytest
64 s, the rows 1,602 s, the faults 363 s). The check named under Results, of c85f9c7, which mends the
register block and adds one logic-bench case, was green in 38.8 minutes and 3.46 CPU hours (12,368 s
user and 71 s system time; pytest 58 s, the rows 1,625 s, the faults 447 s), and that of 5dd6f2b, which
changes documents alone after it, gave every row the same figure in 42.8 minutes and 3.97 CPU hours
(14,209 s user and 76 s system time; pytest 58 s, the rows 1,877 s, the faults 448 s). The checks of
07eeeef (a logic-bench assertion and documents) and 09e5031 (documents and comments) gave every row the
same figure in 46.9 minutes and 4.33 CPU hours (15,485 s user and 90 s system time; pytest 86 s, the rows
2,037 s, the faults 424 s) and in 43.6 minutes and 4.06 CPU hours (14,547 s user and 86 s system time;
pytest 84 s, the rows 1,888 s, the faults 411 s). The same work thus took 3.46 to 4.33 CPU hours on this
machine from run to run. On a 2-core machine that would take about 104 to 130 minutes, past the 120
minutes for a landing in the slower runs.

The logic's flow, which `make check` runs before `signoff run`, adds 340 to 420 CPU s to the check.
`signoff run` then reuses the routed design and spends about 6 s on its two timing runs.

`make crossings`, outside CI, took 42.4 minutes and 4.4 CPU hours on 8 cores for doc/crossings.rst
(commit cc6142c).

## Open items

Every row not yet met, and every part of the specification not yet built, stands in signoff/pending with
its reason, and `make check` prints that list. The design review of the plan is kept in
doc/design_review.rst, and the faults met during design in doc/design_failures.rst.
