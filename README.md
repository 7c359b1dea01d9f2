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
commit efa3fa3 on 2026-12-22, with every block as a schematic (no layout is extracted yet). The model rows
come from the phase-domain model fitted to schematic block benches at the same corner. Random jitter and
phase noise are estimates from the oscillator's impulse sensitivity, .noise and the model's transfer
functions, since ngspice devices are silent in a transient. That run ended in SIGNOFF OPEN, with every
failing item in signoff/pending and the three planted faults caught.

| Row | Limit | Worst | Corner | Source | Status |
|---|---|---|---|---|---|
| lowest band frequency, vctrl 0.30 to 0.84 V | at most 9.75 GHz | 9.657 GHz | ff | schematic, osc deck | met |
| highest band frequency | at least 10.25 GHz | 10.565 GHz | ss | schematic, osc deck | met |
| adjacent-band overlap | at least 25 % | 30.7 % | ss | schematic, osc deck | met |
| adjacent-band overlap at -40 C (own row) | at least 25 % | 30.8 % | ss, -40 C | schematic, osc deck | met |
| largest local oscillator gain, osc deck's ramp (own row) | at most 800 MHz/V | 777 MHz/V | ff | schematic, osc deck | met; held vctrl reads 881 to 887 MHz/V, listed |
| thin-oxide stress in the oscillator | at most 1.26 V | 1.26 V | ff | schematic, osc deck | met, vdd itself |
| HBT collector-emitter voltage (own row) | at most 1.6 V | 1.54 V | ff | schematic, osc deck | met |
| integrated random jitter, 10 kHz to 100 MHz (estimate) | at most 1.5 ps | 0.217 ps | tt | model | met |
| reference spur | at most -42 dBc | -77.1 dBc | ss | model | met |
| relock from standby | at most 1.5 us | 1.196 us | ss | model | met |
| cold lock (stretch) | at most 10 us | 9.74 us | ss | model | met |
| unity-gain frequency, every band used | 3 to 8 MHz | 3.03 to 6.80 MHz | ff, ss | model | met |
| unity-gain frequency at 10 GHz | 4.5 to 5.5 MHz | 4.61 MHz | tt | model | met |
| phase margin, every band used | at least 45 deg | 54.3 deg | ss | model | met |
| static phase error, 20 mismatch samples | at most 20 ps | 15.2 ps | ss sample 17 | schematic, pump deck | met |
| lock at tt | 1 | 1 | tt | schematic, loop bench | met |
| lock at every corner | 1 | 1 | tt, ss, ff | schematic, loop bench | met |
| model against transistors, phase step | at most 20 % | 10.4 % | ss | model and schematic, loop bench | met |
| active power | at most 45 mW | 31.68 mW | tt | schematic, loop bench | met |
| thin-oxide stress in the loop, held 20 ps | at most 1.26 V | 1.430 V | ff (1.388 V at tt) | schematic, loop bench | missed, out of reach after three attempts |
| standby power | at most 0.3 mW | 0.277 mW | tt | schematic, standby deck | met |
| thin-oxide stress through standby, held 20 ps (own row) | at most 1.26 V | 1.377 V | tt (1.365 V at ff, 1.293 V at ss) | schematic, standby deck | missed |
| buffer-added random jitter (estimate) | at most 0.2 ps | 0.126 ps | ss | schematic, buffer deck | met |
| buffer swing (stretch) | at least 400 mV | 412 mV | ss | schematic, buffer deck | met |
| buffer duty-cycle error (stretch) | at most 2 % | 0.006 % | ss | schematic, buffer deck | met |
| logic bench failures | 0 | 0 of 37 cases | RTL | logic bench around the model | met |
| unknown outputs after reset | 0 | 0 | RTL | Icarus | met |
| precharge time at wake (own row) | at most 300 ns | 194.5 ns | ss | schematic, wake deck | met |
| precharge level (own row) | 0.56 to 0.58 V | 0.567 to 0.571 V | ff, ss | schematic, wake deck | met |
| near window, either sign (own rows) | 50 to 100 ps | 57.6 to 96.7 ps | ff, ss | schematic, near deck | met |
| pump currents with the detector held (own rows) | 180 to 220 uA | 195.6 to 204.0 uA | ss, ff | schematic, pump_current deck | met |
| fb periods, lowest band at vctrl 0 and highest at vdd (own rows) | exactly 32 | 32 | every corner | schematic, divider deck | met |
| divider frequency margin above the highest band (own row) | at least 10 % | 24.5 % | ff | schematic, divider deck | met |
| bias tap and current spread over band codes (own rows) | at most 1 % | 0.004 % and 0 % | ss, tt | schematic, bias deck | met |
| band step: current excursion, vbg droop, stress, bank settling (own rows) | 1 %, 100 mV, 1.26 V, 50 ns | 0.09 %, 70 mV, 1.26 V, 33.6 ns | ss, ff | schematic, band_step deck | met |

The routing and slack rows of the logic wait for its flow, and stand in signoff/pending. The standby
figure holds the analog blocks only; the logic's share is added once the logic has been through the flow.

Per corner, the loop bench of the same run gives these figures.

| Figure | tt | ss | ff |
|---|---|---|---|
| band, locked vctrl | 4, 0.691 V | 2, 0.635 V | 6, 0.587 V |
| pump current at the locked vctrl, from the bias cell | 204 uA | 182 uA | 230 uA |
| settled static error, movement over the last ten cycles | -12.1 ps, 0.48 ps | -11.4 ps, 0.47 ps | -8.3 ps, 0.42 ps |
| model error on the 200 ps step | 7.2 % | 10.4 % | 5.1 % |
| ten cycles: correction against the free run, model's | -2.40, -0.69 ps a cycle | -2.85, -0.39 ps a cycle | -1.18, -1.79 ps a cycle |
| ten cycles: oscillator periods from the second to the eleventh fb edge | 288 | 288 | 288 |
| active power | 31.68 mW | 22.71 mW | 40.89 mW |
| held thin-oxide stress, worst pair | 1.388 V, detector f1n to f2 | 1.321 V, detector rn1 to vdd | 1.430 V, detector f1n to f2 |

The model bench of the same run gives these figures. The jitter shares are estimates, and the dividers'
share is the plan's budget figure, not a simulation.

| Figure | tt | ss | ff |
|---|---|---|---|
| unity-gain frequency at 10 GHz, range over the bands used | 4.61, 3.52 to 5.77 MHz | 5.22, 4.12 to 6.80 MHz | 4.34, 3.03 to 5.05 MHz |
| phase margin over the bands used | 59.9 to 64.4 deg | 54.3 to 62.8 deg | 62.1 to 63.4 deg |
| jitter: oscillator, pump, filter, dividers, buffer, reference (ps) | 0.067, 0.120, 0.089, 0.060, 0.099, 0.083 | 0.086, 0.175, 0.108, 0.060, 0.126, 0.087 | 0.058, 0.086, 0.078, 0.060, 0.086, 0.082 |
| integrated jitter, estimate | 0.217 ps | 0.277 ps | 0.186 ps |
| reference spur | -83.3 dBc | -77.1 dBc | -82.0 dBc |
| precharge time and level from the wake deck | 150 ns, 0.569 V | 194.5 ns, 0.571 V | 119 ns, 0.567 V |
| relock | 0.89 to 1.05 us | 1.01 to 1.20 us | 0.72 to 0.85 us |
| cold lock | 7.99 to 8.37 us | 8.22 to 9.74 us | 7.96 to 8.34 us |

The logic bench of the same run measured cold lock from reset release at 8.38 to 8.81 us on every
corner's curves, except 10.11 us at ss with a 320.3 MHz reference, where the search ends on band 1. The
model's cold lock at that point is 9.74 us, within one 1.74 us window.

The standby deck of the same run holds 1.377 V at tt and 1.293 V at ss between dy and the stack node
dnb1 of the detector's dn flop at the entry, and 1.365 V at ff from uy to vdd in the detector while the
oscillator starts. Its fb edge follows restart by 1.6 to 2.1 ns at every corner, before the entry.

![Tuning curves at tt](doc/tuning_tt.png)

The tuning curves above are drawn by `python3 -m opal.plots tuning` from the osc_tuning.csv of the osc
deck at tt in the run named above (schematic, the osc deck's 20 mV/ns ramp). The 9.75 to 10.25 GHz range
is shaded. The logic bench's curves in tests/cases/ come from the same oscillator (commit 1f91d05).

![Settling run at tt](doc/settle_tt.png)

The settling run above is drawn by `python3 -m opal.plots settle` from the loop bench's settle.txt of the
run named above (tt, schematic detector, pump, filter and bias with the fitted phase accumulator). It
settles toward the detector and pump's static error and moves 0.48 ps over its last ten cycles.

![Phase noise by source at tt](doc/phase_noise_tt.png)

The phase noise above (an estimate, model on schematic block benches at tt, the run named above) is drawn
by `python3 -m opal.plots phase_noise` from the model bench's phase-noise table.

## Blocks

| Block | File | Supply | Design |
|---|---|---|---|
| pfd | spice/pfd.sp | vdd | two resettable flip-flops reset by one gate from their own nodes, held in reset while prech is high, buffered switch drives, equal paths from ref and fb, and a near flop that samples a held copy of the flops' nor against the first flop through a gate and rc delay; every stack node is tied while its gates are off |
| chargepump | spice/chargepump.sp | vdd | current-steering, 200 uA each way in fingers of the replica's width, dump node held at cp by a replica amplifier that also drives the precharge; the amplifier follows the selected tap whenever the pump is not running, and drv is tied to cp while it is disabled |
| loopfilter | spice/loopfilter.sp | vdd | R1 9.9 kohm, C1 28 pF, C2 0.05 pF, R3 0.3 kohm, C3 0.05 pF of rppd and cap_cmim, with precharge gates whose pmos wells sit on drv |
| vwin | spice/vwin.sp | vdd | two comparators against the 0.30 and 0.84 V taps; disabled, it reads vhi high |
| vco | spice/vco.sp | vcc | npn13G2 cross-coupled pair, sg13_lv_nmos varactors in staggered groups behind a 6 kohm and 0.25 pF ripple filter with a clamp under vdd, binary cap_cmim bank with buffered off bias, emitter followers; the base and follower-drain dividers are switched by the enable, so nothing of it draws current in standby |
| coil | spice/coil.sp | | differential pi model of 0.6 nH with a Q of 11 at 10 GHz, outside every block |
| div2_cml | spice/div2_cml.sp | vcc | HBT master-slave divide-by-2, placed twice, mirror diode clamped while disabled |
| cml2cmos | spice/cml2cmos.sp | vcc, vdd | AC-coupled converter of two self-biased stages to a rail-to-rail clock, both sides restored and tied by a half-size cross-coupled pair for a clock near half duty; disabled inputs rest one threshold below vdd |
| div8 | spice/div8.sp | vdd | TSPC divide-by-2 with keepers, then two static divide-by-2 stages; reset holds t1 and q2 high and q1 low, so the first fb edge comes from the third clock edge after restart and every fb edge follows a whole clock pulse |
| retime | spice/retime.sp | vdd | flip-flop on the 2.5 GHz clock that releases div8 |
| bias | spice/bias.sp | vcc, vdd | Brokaw delta-Vbe cell, ladders that drive gates only, output legs from a reference diode of their own, a follower rail for the bank gates, vvar and vbank, and a switched vbank follower while the oscillator runs; each enable pin returns through a small capacitor the gate-bus charge that its legs' switches take, so switching a leg leaves the other currents within 3.5 % |
| buffer | spice/buffer.sp | vcc | two CML stages sized for slope at the crossing into 80 fF per side, mirror diode clamped while disabled |

The control logic is synthesisable SystemVerilog in rtl/, one module a file, described in doc/logic.md.

The top level, spice/opal_top.sp, connects the blocks and the coil. Its ports are these.

| Port | Direction | Meaning |
|---|---|---|
| ref | in | 312.5 MHz reference |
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

## Tools

The project needs ngspice 45, the IHP SG13G2 kit (ihp-sg13g2 under `$PDK_ROOT`), GNU make, patch, Icarus
Verilog, Python 3.11 with NumPy, SciPy, matplotlib, pytest and cocotb (requirements.txt), and `signoff`,
the project's sign-off command. `signoff run` ends with one verdict line, and only SIGNOFF PASS is signed
off. SIGNOFF OPEN means that every failing item stands in signoff/pending with its reason.

## Use

| Command | What it does |
|---|---|
| `make check` | the test command: pytest, then `signoff run` on every configuration in signoff/, then the pending list |
| `make loop CORNER=tt` | the loop bench at one corner: fitting benches, settling run, ten reference cycles on transistors |
| `make benches CORNER=ss` | the block benches at one corner |
| `make model CORNER=tt` | the model bench: the block benches that feed the model, then its rows |
| `make logic` | the logic bench around the model, on the RTL |
| `make crossings` | every block bench at four crossings of the ranges, outside CI, written to doc/crossings.rst |
| `make test` | pytest alone |

`.ci/run` installs what the check uses and runs `make check`. `python3 -m opal.cases` reruns the osc bench
at tt, ss and ff and writes the logic bench's tuning curves into tests/cases/. `python3 -m opal.cases
--bench near` and `--bench first_edge` write the near window and the first fb edge's offsets there, which
the logic bench's plant and the model bench take.

## Loop bench

The loop bench (`python3 -m opal.characterise loop`) runs at every corner. benches/tuning.sp holds the
oscillator on the bias cell with the osc deck's loads at fixed vctrl, each level from its own operating
point and read 0.8 to 1.4 ns later, since a ramp reads the curve stretched while the varactor taps lag.
It counts every band at 0.57 V, then measures the band nearest 10 GHz at seven levels from 0.30 to
0.84 V. The pump
current at the locked vctrl comes from the bias cell (benches/loop_pump.sp), the filter's elements at the
corner from benches/filter_values.sp, and the oscillator's load on vctrl as a series R and C from
benches/vctrl_impedance.sp.

The settling run (benches/loop_settle.sp) holds the detector, pump, filter and bias as transistors. The
oscillator and dividers are replaced by one phase accumulator that emits fb directly, with the fitted
tuning curve of the chosen band and the measured vctrl load. It starts in lock with a 200 ps phase step
and runs 0.45 us, with breakpoints from a source that drives nothing 120 and 60 ps before each reference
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
the varactor gate taps take up about a tenth of each move and return it only over 40 to 360 ns, with the filter measured at the corner, the oscillator's vctrl load and the detector's half-period
delay. The jitter estimate adds the oscillator's phase noise from 20 charge kicks in one transient at the
band used against an unkicked run (the impulse sensitivity) and .noise at ten points along the cycle, the
pump and detector noise from .noise at lock weighted by the reset pulse's share of the period, the filter
resistors, the buffer's threshold noise over its slope, the dividers' gates along fb's first rising
edge (each held at its crossing in a transient of the real chain, its .noise current gathered over its
transition and divided by the current that slews it, benches/divider_noise.sp and
benches/divider_noise_held.sp), and the reference at
-130 dBc/Hz at 10 kHz falling to a -150 dBc/Hz floor at 1 MHz. Each source is shaped by the loop's
transfer functions and printed on its own. The pump current is the bias cell's at the locked vctrl (benches/loop_pump.sp). The spur takes the worst static error that the pump deck prints in the bench's own run as the
charge cancelled once a period, which overstates a mismatch that cancels within the reset pulse. Relock
and cold lock follow the logic's own schedule, read from the RTL's register values and state leads: the
wake deck's precharge time and level, the precharge register, div_en and restart inside the precharge,
fb running free at its band's frequency error from restart to the fall of prech, and the first fb edge
at the earliest and latest offsets of the first_edge deck, taken from its generated case files. The
detector starts clean at the fall of prech, a logic clock-to-output after its reference edge. Cold lock
adds the search windows, the acquisition wait and one tracking window, as the logic bench does.
A loop that has not settled by the end of the model's run is printed at the run's length, which fails its
row.

## Run time

Steps and seconds of each deck at tt in the clean-clone check named under Results, on this 8-core machine
with the other benches of the check running beside it. ngspice runs one thread a deck, so each figure is
close to its CPU time. Seconds of a deck are the time between its command and its log; those of the
loop and model benches' own decks are the CPU times that the benches print.

| Deck | Time steps | Seconds |
|---|---|---|
| benches/osc.sp, eight ramped bands and four stress runs | 132,388 | 372 (384 at ss, 552 at ff) |
| benches/pump.sp, one mismatch sample, three vctrl points | not recorded | 12 to 18 |
| benches/pump_current.sp | not recorded | 11 |
| benches/near.sp, 15 offsets | not recorded | 26 |
| benches/buffer.sp | not recorded | 1 |
| benches/standby.sp, standby, wake and entry | 7,362 | 132 (84 at ss, 235 at ff) |
| benches/wake.sp, two starting levels | not recorded | 9 |
| benches/divider.sp, both end bands and the swept copy | 15,179 | 204 (305 at ff) |
| benches/bias.sp and benches/band_step.sp | not recorded | 5 and 6 |
| benches/tuning.sp, band search in the loop bench | 8,188 | 30 |
| benches/tuning.sp, one band at ten levels | 10,250 | 30 |
| benches/loop_settle.sp, 0.45 us | 27,130 | 188 |
| benches/loop_transistor.sp, free run | 3,534 | 42 |
| benches/loop_transistor.sp, ten reference cycles | 17,630 | 218 (297 at ff) |
| benches/osc_isf.sp, 20 kicks 6.05 periods apart and the unkicked run | not recorded | 62 (112 at ff) |

A loop bench takes 515 to 667 s at one corner and a model bench 263 to 432 s, and the filter fault runs
the model bench again at every corner. The whole check took 29.9 minutes of wall time and 2.17 CPU hours
(7,769 s user and 53 s system time of .ci/run): pytest about 75 s, the specification's rows 1,017 s and
the three faults 632 s. That is within the 35 minutes and 3 CPU hours that it must keep. On a 2-core
machine the same CPU time would take about 65 to 75 minutes, within the 120 minutes for a landing.
A second clean-clone check, of commit cc6142c, where only documents, the pending list and `make crossings`
had changed, gave the same figures in 30.8 minutes and 2.21 CPU hours.

`make crossings`, outside CI, took 42.4 minutes and 4.4 CPU hours on 8 cores for doc/crossings.rst
(commit cc6142c).

The last clean-clone check, of commit 80cd558 on this 8-core machine, took 39.5 minutes of wall time and
3.28 CPU hours (11,794 s user time), over the 35 minutes and 3 CPU hours that the check must keep, and is
listed as run_time. The table above holds the earlier efa3fa3 figures, not yet redone per deck.

## Open items

Every row not yet met, and every part of the specification not yet built, stands in signoff/pending with
its reason, and `make check` prints that list. The design review of the plan is kept in
doc/design_review.rst, and the faults met during design in doc/design_failures.rst.
