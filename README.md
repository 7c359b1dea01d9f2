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

Every figure below comes from one `make check` run of `signoff run signoff/opal.toml` on 2026-12-21, with
every block as a schematic (no layout is extracted yet). The model rows come from the phase-domain model
fitted to schematic block benches at the same corner. Random jitter figures are estimates from .noise and
transient slopes, since ngspice devices are silent in a transient.

| Row | Limit | Worst | Corner | Source | Status |
|---|---|---|---|---|---|
| lowest band frequency, vctrl 0.30 to 0.84 V | at most 9.75 GHz | 9.507 GHz | ff | schematic, osc deck | met |
| highest band frequency | at least 10.25 GHz | 10.559 GHz | ss | schematic, osc deck | met |
| adjacent-band overlap | at least 25 % | 29.7 % | ss | schematic, osc deck | met |
| thin-oxide stress in the oscillator | at most 1.26 V | 1.2626 V | ff | schematic, osc deck | missed |
| integrated random jitter, 10 kHz to 100 MHz | at most 1.5 ps | not computed | tt | model | open |
| reference spur | at most -42 dBc | not computed | ss | model | open |
| relock from standby | at most 1.5 us | 0.977 us | ss | model | met |
| unity-gain frequency, every band used | 3 to 8 MHz | 3.94 to 6.24 MHz | ff, ss | model | met |
| unity-gain frequency at 10 GHz | 4.5 to 5.5 MHz | 5.47 MHz | tt | model | met |
| phase margin, every band used | at least 45 deg | 47.96 deg | ss | model | met |
| static phase error, 20 mismatch samples | at most 20 ps | 27.4 ps | ss sample 19 | schematic, pump deck | missed, 3 of 60 samples |
| lock at tt | 1 | 1 | tt | schematic, loop bench | met |
| lock at every corner | 1 | 1 | tt, ss, ff | schematic, loop bench | met |
| model against transistors, phase step | at most 20 % | 18.9 % | ss | model and schematic, loop bench | met |
| active power | at most 45 mW | 34.95 mW | tt | schematic, loop bench | met |
| thin-oxide stress in the loop, held 20 ps | at most 1.26 V | 1.352 V | ff (1.287 V at tt) | schematic, loop bench | missed |
| standby power | at most 0.3 mW | 0.2225 mW | tt | schematic, standby deck | met |
| buffer-added random jitter (estimate) | at most 0.2 ps | 0.126 ps | ss | schematic, buffer deck | met |
| buffer swing (stretch) | at least 400 mV | 412 mV | ss | schematic, buffer deck | met |
| buffer duty-cycle error (stretch) | at most 2 % | 0.006 % | ss | schematic, buffer deck | met |

The standby figure holds the analog blocks only; the logic's share is added once the logic has been
through the flow. The rows of the logic, its flow and its bench are not built yet.

![Tuning curves at tt](doc/tuning_tt.png)

The tuning curves above are drawn by `python3 -m opal.plots tuning` from the osc deck's osc_tuning.csv
in the loop bench of that run (tt, schematic). The 9.75 to 10.25 GHz range is shaded.

![Settling run at tt](doc/settle_tt.png)

The settling run above (tt, schematic detector, pump, filter and bias with the fitted phase accumulator)
is drawn by `python3 -m opal.plots settle` from the loop bench's settle.txt of the run named above. It
settles to -7.7 ps, which is the detector and pump's static error in this run, and moves 0.014 ps over
its last ten cycles. In the ten transistor cycles of the same run the preset error of +19.8 ps fell to
+9.7 ps at tt, with vctrl rising 29 mV and 320 oscillator periods between the first and eleventh fb
edges.

## Blocks

| Block | File | Supply | Design |
|---|---|---|---|
| pfd | spice/pfd.sp | vdd | two resettable flip-flops with a reset-delay path, equal paths from ref and fb, and the near flag |
| chargepump | spice/chargepump.sp | vdd | current-steering, 200 uA each way, dump node held at cp by a replica amplifier that also drives the precharge |
| loopfilter | spice/loopfilter.sp | vdd | third-order passive filter of rppd and cap_cmim with precharge gates |
| vwin | spice/vwin.sp | vdd | two comparators against the 0.30 and 0.84 V taps |
| vco | spice/vco.sp | vcc | npn13G2 cross-coupled pair, sg13_lv_nmos varactors in staggered groups, binary cap_cmim bank, emitter followers |
| coil | spice/coil.sp | | differential pi model of 0.6 nH with a Q of 11 at 10 GHz, outside every block |
| div2_cml | spice/div2_cml.sp | vcc | HBT master-slave divide-by-2, placed twice |
| cml2cmos | spice/cml2cmos.sp | vcc, vdd | AC-coupled converter to a rail-to-rail 2.5 GHz clock |
| div8 | spice/div8.sp | vdd | TSPC divide-by-2 with keepers, then two static divide-by-2 stages |
| retime | spice/retime.sp | vdd | flip-flop on the 2.5 GHz clock that releases div8 |
| bias | spice/bias.sp | vcc, vdd | Brokaw delta-Vbe cell, bandgap-referenced 25 uA outputs, rppd ladders |
| buffer | spice/buffer.sp | vcc | two CML stages sized for slope at the crossing into 80 fF per side |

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

The pump's replica amplifier is biased from icp, so cp_en must be high during precharge.

## Tools

The project needs ngspice 45, the IHP SG13G2 kit (ihp-sg13g2 under `$PDK_ROOT`), GNU make, Python 3.11
with NumPy, SciPy, matplotlib and pytest (requirements.txt), and `signoff`, the project's sign-off
command. `signoff run` ends with one verdict line, and only SIGNOFF PASS is signed off. SIGNOFF OPEN
means that every failing item stands in signoff/pending with its reason.

## Use

| Command | What it does |
|---|---|
| `make check` | the test command: pytest, then `signoff run` on every configuration in signoff/, then the pending list |
| `make loop CORNER=tt` | the loop bench at one corner: fitting benches, settling run, ten reference cycles on transistors |
| `make benches CORNER=ss` | the block benches (osc, pump, buffer, standby) at one corner |
| `make model CORNER=tt` | the model bench: oscillator and pump benches, then the model's rows |
| `make test` | pytest alone |

`.ci/run` installs what the check uses and runs `make check`.

## Loop bench

The loop bench (`python3 -m opal.characterise loop`) runs at every corner. It measures the oscillator's
tuning curves with benches/osc.sp, the pump currents with benches/pump.sp and the oscillator's load on
vctrl with benches/vctrl_load.sp. It then picks the band and vctrl for 10 GHz from the fitted curves.

The settling run (benches/loop_settle.sp) holds the detector, pump, filter and bias as transistors. The
oscillator and dividers are replaced by one phase accumulator that emits fb directly, with the fitted
tuning curve of the chosen band and the measured vctrl load. It starts in lock with a 200 ps phase step
and runs 1.0 us. Both loop decks preset the detector's flops to their reset state, because the
operating point can otherwise leave a flop set. The model runs the same step from the same state, and `model_error_pct` is the largest
difference between the two phase errors at the reference edges, as a share of the largest error.

The transistor run (benches/loop_transistor.sp) holds every analog block as transistors, with the logic's
outputs as sources. A first, shorter run with the pump off finds the first fb edge after the restart and
the oscillator frequency, and corrects the preset vctrl if the frequency is more than 0.2 % off. The
second run places the reference 20 ps ahead of that fb edge and runs ten reference cycles. `locked` is 1
when the settling run's phase error over its last ten cycles stays within 20 ps and moves less than
1 ps, the ten transistor cycles count 320 oscillator periods between fb edges, and vctrl moves in the
direction that shrinks the preset error. `active_power_mw` is the mean power from vdd and vcc over those
ten cycles, with the buffer driving 80 fF per side. `lv_stress_v` is the largest voltage held for 20 ps
or more across any two terminals of any sg13_lv device in that run, counted from the first reference
edge, since the preset state before it is no operating point.

## Run time

Steps and CPU seconds of each deck at tt. The osc, pump and loop decks were measured inside the loop
bench of the run named above, on an 8-core machine with the other benches running beside it; the buffer
and standby decks were timed alone with the same netlists. ngspice runs one thread a deck.

| Deck | Time steps | CPU seconds |
|---|---|---|
| benches/osc.sp, eight ramped bands and four stress runs | 136,358 | 322 |
| benches/pump.sp, one mismatch sample | about 9,000 | 36 |
| benches/buffer.sp | 6,008 | 2 |
| benches/standby.sp | 894 | 13 |
| benches/loop_settle.sp, 1.0 us | 129,600 | 622 |
| benches/loop_transistor.sp, free run to the first fb edge | not recorded separately | not recorded separately |
| benches/loop_transistor.sp, ten reference cycles | 17,510 | 224 |

A loop bench at one corner takes about 30 minutes of CPU (oscillator, pump, settling run, two or three
transistor runs), and a model bench about 8. The whole check took about 40 minutes on 8 cores; on 2
cores it would take about three times as long.

## Open items

Every row not yet met, and every part of the specification not yet built, stands in signoff/pending with
its reason, and `make check` prints that list. The design review of the plan is kept in
doc/design_review.rst, and the faults met during design in doc/design_failures.rst.
