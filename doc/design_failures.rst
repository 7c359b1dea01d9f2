Design failures
===============

Each entry is a fault met while a block was designed or the loop was closed, with its cause and the
change that removed it. All were found in schematic simulation with ngspice.

Bias
----

Bandgap overshoot in the supply ramp
   vbg rose to 1.29 V while the supplies ramped, above the 1.26 V device limit, because the mirror
   gate lagged vcc. A 1 pF capacitor from the mirror gate to vcc makes the gate follow, and the peak is
   now 1.20 V.

Latched state at ss
   At ss the cell latched with vbg at 1.71 V and both HBTs saturated. The 4u/2u PMOS loads needed
   1.1 to 1.2 V of source-gate voltage and left the collectors too low. The loads are now 14u/2u.

Temperature drift of vbg
   vbg rose 16 mV from -40 to 125 C because the PTAT share was too large. The tail resistor went from
   28.5 to 26.3 kohm and the top ladder segment was retuned.

Bandgap loop margin
   The loop had 55 degrees of margin with a 1 pF Miller capacitor. It now has 2 pF.

Slow start-up with a gate hold capacitor
   A 4 pF hold capacitor on the mirror gate, added against output glitches, slowed start-up at ss to
   about 3 us. It was taken back to 1 pF.

Taps and currents moved with the band code
   The bank's 500 kohm off-bias resistors drew up to 8.4 uA from the ladder that also set every output
   current, so at tt vpm fell from 0.570 to 0.466 V and icp rose 16 % from code 0 to code 7. The
   ladder now drives gates only, vbank comes from a buffered rail, and the output legs mirror a
   reference diode of their own. The spread is now under 0.005 % (bias deck, tt, ss and ff).

Band step dragged vbg
   The bank gates charged from the core's output node, so a step from code 3 to 7 pulled vbg down
   317 mV and moved every current by up to 72 %. The bank gates now have their own follower rail and
   drivers with 50 ns edges. The droop is 65 to 70 mV and the current step under 0.15 %.

Enables kicked every current
   An enable edge moved gate charge on the leg mirror, which was also the core's node. At wake vpm
   jumped 20 mV and icp took 400 ns to settle. The legs' own reference diode removed the path, and icp
   now settles in 34 ns.

Slow off bias after a band step
   The off drains took hundreds of ns to reach vbank through 500 kohm, so a band-search window 100 ns
   after a step would count on a drifting frequency. A switched follower drives vbank while the
   oscillator runs, and the off-bias resistors are 16, 8 and 4 kohm. The drains settle in 23 to 34 ns
   at a cost of 1.1 % of tank resistance (1.5 kohm resistors settled faster but cost 4.5 %).

Gate kick from a fast drain discharge
   Strong off-node pull-downs dropped the drains in 3 ns and kicked the rising bank gate to -0.3 V,
   1.364 V across its driver. Long pull-downs on the off nodes removed the kick.

vbank follower kicked at wake
   A follower switched at its drain moved its gate 31 mV at wake, and the 370 kohm replica took 0.7 us
   to recover. The switch moved to the source with the drain held on vcc and a keeper near conduction,
   so the gate now moves 5.5 mV.

Current ringing in a series source
   A current read through a 0 V source alternated by 10 % from step to step under trap. The wake deck
   averages the current.

Output buffer
-------------

Mirror ratio lost to emitter density
   The first mirror gave 0.39 and 1.07 mA instead of 0.6 and 1.8 mA, because the tails' higher
   emitter current density used up the 0.13 V of degeneration. The unit NMOS was lengthened to 1.2 um
   (0.18 V) and the tail fingers were sized at tt.

Input-stage noise
   With no emitter resistors the output noise was 2.06 mV and the jitter estimate 0.127 ps at tt,
   because the input stage's noise saw a gain of about 9. Emitter resistors of 360 and 26 ohm cut it.

Swing at ss
   The swing at ss was 333 mV, from a 15 % tail loss to base current and a load-limited output. The
   output tail is now 1.88 mA with 250 ohm loads.

Input pair Vce at ff
   Cutting the first stage to 0.3 mA raised the input pair's Vce to about 1.68 V at ff. The shared
   collector drop resistor went to 1.2 kohm, and the largest Vce is now 1.48 V.

ngspice measures
   ngspice 45 does not take ``meas ... deriv ... when`` in control mode, so the slope is taken with
   ``let dvd = deriv(vd)`` and found at the crossing. A transient run after the noise analysis lost
   the noise result, so the noise analysis runs last.

Standby holds that kicked at wake
   Held by 1 Mohm, the buffer's tail emitter t2 was lifted to 1.41 V by the enable's edge, and at ff
   and 125 C the output switch's leakage pulled it to 0.05 V, a collector-emitter voltage of 2.33 V.
   The hold is now a stiffer divider at 0.42 of vcc with 50 kohm to t2 and 0.3 pF on each tail
   emitter. A 1 pF capacitor cost 2.5 mV of swing at ss and was not kept.

First drawing of the buffer
   The first draw of layout/buffer.py failed the kit's DRC on 192 contacts off the 5 nm grid (spread
   at fractional pitches along the substrate rings) and on two tie links that ended 0.05 um short of
   their tie's Metal1 (M1.b notches); on that draw Magic's extraction for lvs ran 20 minutes without
   ending and was stopped. Every coordinate is now snapped to 5 nm and the contacts step at 0.5 um from
   a centred start; the links overlap their ties. The next draw passed drc and lvs (29 devices and 8
   ports) and extracts in about a second. Segments of rhigh at 1.0 um pitch left pSD, EXTBlock and
   SalBlock gaps under their 0.31 and 0.42 um rules in a trial cell, so the bias resistors use 1.4 um.

Extracted buffer slowed the oscillator's decks
   Magic extracts every finger: 126 tail-switch fingers of 0.5 um and sixteen one-emitter output-tail
   HBTs. With that netlist, the osc bench at tt and at tt and -40 C took 1,146 CPU seconds in a scratch
   run, about twice the schematic's. layout/merge.py now merges parallel MOS fingers into one device
   each, and the HBTs into devices of at most 8 emitters. The kit's model stopped with a too-small time
   step at nx = 16 (buffer deck, ss). The buffer row at ss moved from 0.12743 to 0.12638 ps.

Operating points lost with the extracted buffer
   The clean-clone check of 4469d83 stopped on operating points: the osc deck at ss and the tuning
   deck's band search at ss (model bench) and ff (loop bench) found none after gmin and source
   stepping. The trouble was reported at the bias cell's xq_small and at ibuf. Leaving out the
   resistor-body nets that Magic ties to ground through 1e15 ohm made it worse (osc deck at ss, five
   held levels of band 1 lost). With the 1 Tohm shunt of the vctrl decks added to the osc and tuning
   decks, the clean-clone check of 5ae5620 lost the same operating points at tt instead. The shunt is
   not kept.

   The cause is the KLU solver, not the extraction. With KLU the osc deck at ff and the extracted
   buffer stops at its first operating point (scratch run on d08796d, the HBT's self-heating
   node goes to NaN in gmin stepping), while the default solver finds every held level at tt, ss, ff
   and ss at -40 C, with the same range ends as the schematic buffer within 1 MHz at ss and ff
   (scratch runs on 5820a75). The standby deck lost its operating point at ff with KLU as well (scratch run). The osc,
   tuning and standby decks now run without KLU, at about 1.4 to 1.6 times their CPU time. The
   step_gain and ten-cycle decks keep KLU, which finds their operating points at every corner.
   signoff/opal.toml simulates the extraction again.

Detector and pump
-----------------

Mirror output current
   A wide single-finger mirror output gave 50 % more current than the narrow diode. Every mirror is
   now built of one unit device, with outputs as fingers of the same width.

Source current against cp
   The NMOS-derived source current moved 16 % between cp = 0.3 and 0.8 V. A replica loop now sets the
   PMOS gate so that up equals dn at the cp voltage.

Switch drive
   Slow switch-gate edges (100 ps) and small switches with 0.2 V of drop gave -52 ps of static error.
   Matched three-stage drivers and switches of 8 um and 16 um removed it.

Dump amplifier offset at 0.84 V
   The dump amplifier sat 44 mV low at 0.84 V, giving 20 to 80 ps of static error there. A short, wide
   output PMOS with a matched first-stage mirror fixed it.

Replica amplifier floor
   The replica amplifier could not drive below about 0.42 V, which starved the PMOS source at ss and
   0.84 V. The PMOS units were widened.

near flag timing
   The near clock line either swallowed the pulse (30 fF loads) or sampled too early (8 fF). It is now
   five stages of 10 fF each.

Start-up with a set flop
   The operating point could start with a detector flop set, which railed the dump node for 30 ns.
   The pump bench now holds the detector in reset for its first 0.2 ns.

Replica loop ringing in the closed loop
   In the first settling run the loop never settled: vctrl rang at 15 MHz with 12 mV of amplitude and
   the phase error cycled from -3 to -15 ps. The replica loop read the raw cp node, whose ripple of
   16 to 24 mV a cycle moved the source current from cycle to cycle and closed a second, fast path
   around the loop. The replica amplifier now reads cp through a 100 kohm and 1 pF low-pass, and the
   same run settles smoothly.

Pump switch width past the model's scaling
   The kit's lv model stops scaling with width above about 10 um a finger, so 16 and 8 um single-finger
   switches did not track their replica and gave 1.3 % of up and dn mismatch at ss. Every switch is now
   fingers of the replica's width.

Replica amplifier at 0.84 V and ss
   The replica's output bottomed out near 0.5 V, which left up at 190 uA against dn at 199 uA. A wider
   up source in 9 um fingers keeps the replica within 3 mV of cp.

Reset gate input order
   A reset gate with its series pair in fixed order reset 12 to 35 ps sooner when ref came last, which
   split the near window's edges. Two pairs in opposite order make both flops see the same gate.

near window spread over the corners
   A window made of gate delays alone doubled from ff to ss (62 to 125 ps). The near flop now samples
   the second flop against the first, delayed partly through an rppd and cap_cmim stage, and the window
   spans 58 to 97 ps over the corners.

nsrc pumped to 2 V at the release of precharge
   The dn switch sat below the sink mirror, so the mirror's channel collapsed during precharge and its
   charge landed on nsrc when the switch closed (1.98 V at ss). The switch now sits above the mirror.

db lifted on wake
   drv decayed to 0 V in standby while C1 held its level, and the step at wake reached db through the
   Miller capacitor (1.76 V at ff). drv is now tied to cp while the pump is disabled.

Slow precharge at ss
   Precharge took 427 ns at ss, because 10 uA amplifier tails slewed the Miller capacitor and 1.5 kohm
   gates sat in series with C1. 20 uA tails, a 120 uA sink and wider gates bring it to 194 ns.

Precharge gates near threshold when slow and cold
   At 0.57 V both halves of the precharge gates sat near threshold with body effect, so C1 settled
   through several kohm and the wake took 411 ns at ss and -40 C. The gates are twice as wide, with
   their pmos wells on drv, and the dump amplifier's first stage runs at 40 uA. The slowest wake is now
   189 ns (wake deck, ss at -40 C, commit 389f516).

Near read low when fast, hot and low
   The near flop sampled the nor of the flops' copies on nck, but the reset ended that nor about 48 ps
   after nck rose at ff, 125 C and 1.14 V, before the flop had taken it, so near read low at zero offset
   and lock was never declared there. The flop now samples a held copy of the nor, kept high while busy
   or nck is high, and the rc delay was retrimmed. Sampling nck on the nor's edge gave a 218 ps window,
   and a copy built from the flops' outputs gave up to 169 ps at ss and -40 C, so neither was kept.

Static error redrawn with the bias cell
   On the bias cell the pump deck's worst sample at ss once read 23.1 ps. Mismatch is drawn in netlist
   order, so the devices placed ahead of the detector redrew every sample, and the spread (about 5.9 ps
   of standard deviation at ss) is mostly the detector's up and dn on-times. An ideal reference in the
   same draw gave 13.75 ps against the bias cell's 14.20 ps. No pump change followed.

Detector gain 1.7 times the pump current near lock
   The charge per cycle against the lag at the detector's pins rose 344, 293 and 415 uA per second of
   lag within 5 ps of the zero at tt, ss and ff (pump deck at the locked vctrl), against 204, 182 and
   230 uA from the bias cell. The model had taken the pump current as the detector's gain. With the
   measured gain its bandwidth at 10 GHz was 8.24 MHz at tt, the bands used reached 9.93, 10.34 and
   10.12 MHz at tt, ss and ff, and the phase margin fell to 44.9 and 38.6 deg at tt and ss (model
   bench on commit 4136859). Two effects added up. The oai reset gate sat on the flops' output nodes,
   and its kickback slowed the second flop's edge by more the longer the first flop had led, so the
   pulses' starts moved about 1.3 ps per ps of lag. The switch drives, with near's gates on uqb and
   dqb, settled over 100 ps and more, so a flop set longer released its switch later, about 0.4 ps per
   ps of lag. The reset now comes from a tap inverter on each flop into a nand, then a nand with act,
   and near reads copies of uq and dq of its own. The flop stacks, pull-ups, uq and the drives are
   wider, so every node settles inside the pulse, and the up drive's last inverter was resized to keep
   the charge at zero lag balanced. The gain is now 205, 172 and 243 uA at tt, ss and ff, 1.01, 0.95
   and 1.06 of the bias cell's current (model bench, clean-clone check of 86267e7).
   At ff the pump alone, driven by ideal 30 ps edges, gives 240 uA against its 204 uA held current, so
   most of what is left there is the pump's own. The nand's stack nodes first had pmos ties to vdd,
   which let the upper gate lift them to 1.46 V, then none, which let the falling gates pull them
   under vss while rstb was high (1.48 V across xra1 in the ten transistor cycles at tt). They are now
   tied through an nmos to rstb. near's copies at the size of the drives' buffer gave held bumps of
   1.45 V, and at a third of it a window of 47.9 ps at ff, 125 C and 1.14 V, so they sit between.
   Variants tried in scratch runs and not kept: a reset gate on uq itself, whose kickback still raised
   the gain by 12 % at tt; the reset loop skewed for speed, which cut the pulse to 133 ps at tt but let
   the drives' tails back in (1.14 at tt, 1.31 at ff); and the whole detector 1.5 times wider, which
   moved the mismatch samples' spread by under 5 %, since the kit's length mismatch (2 nm at any
   width) dominates the short devices. With the lower gain the same charge offsets turn into more
   phase, so the pump row's worst sample at ss reads 15.6 ps, against 13.6 ps before.
   At the lower gain the loop settles more slowly, and after the settling run's 0.45 us the phase
   error still moved 0.91 ps at tt and 1.00 ps at ff over the last ten cycles, against the 1 ps that
   locked allows. The settling run now lasts 0.6 us, and the move is 0.39 to 0.43 ps.
   The wider detector costs elsewhere, as the clean-clone check of 86267e7 shows against that of
   3f6b082. The reference keeps running into the detector in standby, and its clock inverters and
   flop stacks load it more: the detector alone in its standby state (scratch runs of the schematics
   of 86267e7 and 289d9e0, en, prech and fb low, ref through a kit inverter) draws 33.1 uW at tt and 43.5 uW at ff, against 26.5 and 36.0 uW
   before, so the standby power rose from 0.245 to 0.252 mW at tt and from 0.295 to 0.302 mW at ff.
   The held stress through standby at ff, from dy to the dn flop's stack node dnb1, rose from 1.474
   to 1.548 V, now after the release, a listed miss 5 % worse. Active power rose by 0.23 mW at tt. The
   pump deck's gain cycles and the longer settling run add about 1,300 CPU s to the check.

Oscillator
----------

Tail starved by the mirror step
   The tail delivered 1.2 mA instead of 3 mA, because the current density rose 30 times from the
   25 uA diode to the tail and ate the degeneration. The degeneration was sized for the step, and the
   mirror became two stages with matched densities.

Tail current lost to base current at ss
   At ss the tail was 42 % low, because base current (beta 218) took 55 % of ivco. A two-stage mirror
   (an npn times 8, an hv PMOS mirror times 1.2 and a second diode) brought the loss to 14 %.

Varactor quality factor
   One large rfmode=1 varactor had a Q of 0.4, from the model's fixed 40 ohm gate resistance per
   instance. The varactor is now repeated 40 um cells, and the bank switch is differential with its
   gate at virtual ground.

Wrong oscillation frequency
   The first core oscillated at 13.5 GHz. A fixed 300 fF cap_cmim per side brought it into range.

Gain peak from one C-V step
   A single varactor group gave a 2.1 GHz/V peak. Three groups on a vvar ladder, 0.15 V apart, spread
   the step. A spacing of 0.17 V cut the overlap to 24.8 %, so 0.15 V was kept.

Tuning curve moved by the gate bias
   The curve shifted about 0.15 V during the ramp, through the 50 kohm gate bias and the 10 kohm vvar
   source. The gate resistors are now 2.5 kohm, with 3 pF of decoupling on vvar.

Swing in the low bands and at ss
   The tank swing was 0.27 V in the lowest band, and 0.275 V (output 0.258 V) at ss. b1 and b2 now
   switch extra tail legs, and the tail and follower currents went up 20 %.

Bottom band at ff
   At ff the bottom band reached only 0.64 % below 9.75 GHz. The bank and varactor grew 6 % and the
   fixed capacitor was trimmed.

Bench start-up and windows
   Duplicate instance names stopped ngspice. The last 20 mV window found no edge, because vctrl lags
   12 mV through its 1 kohm drive, so the ramp now runs to 0.86 V. The stress reading saw 2.0 V from
   the start-up kick, so stress is read after 2 ns.

Gain collapse at the top of the window
   The first tuning curves were S-shaped, with about 350 MHz/V at vctrl 0.30 V, up to 900 MHz/V in
   the middle and 50 to 100 MHz/V at 0.84 V, so the loop bandwidth fell to 0.8 MHz where a band was
   used near the top of the window. A varactor group centred there would need its gate near 1.3 V,
   past the thin-oxide limit once the swing is added. The upper four of seven groups now take their
   channel from an lv NMOS follower one threshold below vctrl, and the group widths taper so the gain
   stays flat along a band. The gain now stays within 380 to 773 MHz/V at tt, ss and ff.

Capacitance on vctrl
   Twelve large varactor cells behind small coupling capacitors put 0.83 pF on vctrl, which cost the
   loop about 15 degrees of phase margin. Smaller cells behind larger coupling capacitors, with only
   three groups on vctrl itself, brought it to 0.27 pF at 0.57 V.

Band range below the bank step
   The first run of the new varactors overlapped adjacent bands by 1.8 %, because each band's range
   was smaller than the bank step. Wider cells and a smaller fixed capacitor restored the overlap.

Control ripple on logic-level gates
   en and the band bits sat at vdd plus 3 mV of ripple. They now pass through a 0.98 divider with
   150 fF before any gate.

Varactor junctions at vctrl = vdd
   2.6 mV of ripple on vctrl put 1.2626 V across the lower varactors' junctions at ff. A 6 kohm and
   0.25 pF filter feeds those varactors from a node vt, a clamp holds vt just under vdd, and the
   follower's drain sits about 60 mV below vdd. The oscillator's stress is now vdd itself.

HBT collector-emitter voltage
   The follower sinks reached 2.02 V and the core 1.84 V at ss, past the model's 1.6 V. 400 ohm
   collector resistors on the sinks and a base bias at 0.84 of vcc bring the largest value to 1.54 V.

Starved follower
   A 20 and 200 kohm divider for the follower's drain put it in triode at the top of the window and
   cut the tt overlap to 14.9 %. A 5 and 100 kohm divider fixed it.

Tuning read on the lagging node
   With the ripple filter, vt lags vctrl by about 70 mV on a 20 mV/ns ramp, and the curve read against
   the pin showed 150 MHz/V at 0.31 V. The osc deck reads its windows on vt.

Lower taps on a fixed ladder
   The lower groups' transitions moved with the threshold, emptying the bottom of the window at
   slow-cold (7.4 % overlap) and piling gain up at fast-hot (904 MHz/V). Their taps now sit on an lv
   diode of the varactors' length, fed from vcc, so they follow the threshold.

Clamp leakage
   A first clamp gated from a vvar tap leaked 227 nA into vctrl at fast-hot. A weak-inversion reference
   from vdd brings it to about 12 nA.

Base divider drew current in standby
   The 6.9 and 37 kohm divider that sets vb stayed across vcc in standby, 57 uA or 0.14 mW of the
   0.277 mW standby figure at tt. It and the follower-drain divider are now switched by the enable, and
   vb settles within 39 to 165 ns of the enable, inside the precharge (wake deck, commit 389f516).
   The first top switch, 10 um wide, dropped 41 mV, so it is 40 um wide with the divider retrimmed.

Emitters lifted in standby kicked at start
   With the mirror emitter s9 held from vdd, the start of the oscillator coupled it to 1.50 V. It is now
   lifted by 1 Mohm from vbg with 0.3 pF. Lifting the follower sinks s7 and s8 as well stopped the
   standby deck at ss with a time step too small in three attempts, so they still sit at 2.08 to
   2.42 V collector-emitter in standby, with no current.

Start at -40 C on the bias cell
   With its currents from the bias cell, the osc deck's .ic kick left the operating point at -40 C with
   no solution. A 0.5 mA current pulse of 100 ps across the tank starts it, as in the divider deck.

Staircase curves picked the wrong band
   A staircase of held levels read 40 to 61 MHz below a settled hold, from the steps' lag and the
   varactor taps that vctrl drags, and at tt the model chose band 3 for 10 GHz. Each band's staircase
   is now moved onto a settled hold at 0.57 V.

Staircase gain above the small step
   Later steps of the staircase carry part of the taps' slow relaxation, so its gain lies between a
   20 mV step's and that of settled levels. Reading the step at 40 ns rather than 24 ns brought tt to
   4.57 %, and ff is still 6.33 % off (step_gain row, listed).

Base divider lifted vb at standby entry
   The divider's foot switch opened as soon as eg fell, while the top switch's gate rose through
   1 Mohm and left the upper leg on for about 200 ns. The upper leg pulled vb toward vcc, and the
   common emitter lifted the tail behind its open switch. In a scratch run (bias cell and oscillator,
   band code 3, vctrl held at 0.57 V, the four enables falling together with 100 ps edges) vb peaked
   at 2.49, 2.36 and 2.61 V at tt, ss and ff, and xq3 and xq11 reached 1.70, 1.66 and 1.78 V
   collector-emitter. A latch on en, ahead of its filter, now drives the top switch, and the foot's
   gate is the latch output inverted with a slow fall. The top switch opens first, within 4 ns of
   the edge and before the tail stops drawing base current, so vb rises at most 2 mV above its
   running level and then falls toward its hold. The tail HBTs now peak at 1.26, 1.13 and 1.46 V
   through the entry, and vb is back within 5 mV of its running level 24, 55 and 14 ns after the
   wake edge. The latch draws no static current, and the 1 Mohm pull-up's 2.5 uA while enabled is
   gone. A 4 um foot switch raised vb by 1.5 mV, and the osc deck at tt then found no operating point
   for bands 4 and 5 at 0.84 V (scratch run). At 8 um vb keeps its former level within 0.6 mV and
   every operating point converges. The mirror HBT xq9 still reaches 1.97, 1.77 and 2.05 V some tens
   of ns into standby. The bias cell cuts ivco while eg still holds s9 near ground, and the 1 Mohm
   lift from vbg then takes hundreds of ns. That does not depend on vb and is not changed here.

Divider chain
-------------

Tail saturation
   The first tail degeneration saturated the tail HBTs (Vbc 0.43 V). The tails are now Nx=4 with
   220 ohm and a wide switch.

cml2cmos swing and duty
   The converter gave only 0.4 to 1.13 V of swing and 75 % duty at ss. The second and output stages
   were enlarged and cross-coupled inverters tie the two sides.

Transmission gates
   Transmission gates were written with gate and source swapped. The pin order was corrected.

Retime race
   A falling-edge retime with a plain clock gate raced the clock edge with 14 ps of margin at tt. The
   retime flop now works on the rising edge, and div8 has an enable latch.

Retime delay at slow and cold
   A clock-to-q of 310 ps at slow and -40 C made the restart count 3 instead of 2. Wider pass gates,
   the clock on the NMOS gates directly, an inverter output and a shorter latch path brought it back.

Gate latch metastability
   A weak master pass gate let the enable latch go metastable at ss. The master pass gates are now
   0.6 um wide.

retime output at power-up
   At start-up the retime output sat at mid-rail and fb pulsed before restart. The flop now clears
   asynchronously while d is low.

Disabled converter current
   The disabled cml2cmos drew 0.30 mA. Its first stage now runs from a switched supply and its outputs
   are clamped to opposite rails when disabled. Putting the second stage on that supply too cut the
   clock swing at ss and stopped div8, so only the first stage is switched.

TSPC dynamic nodes
   At ff the TSPC node n2 sat at -0.24 V for 188 ps and t1 at 1.38 V for 316 ps. n1 is now tied to vdd
   while the clock is high, n2 to vss while x is low, and t1 has a strong clocked keeper.

Divider bench start
   The operating point failed with en low and ideal 25 uA sources into gated diodes, so the divider
   bench holds en high.

Converter at 2.7 GHz
   The converter's second stage tripped away from the first stage's bias, and a cross-coupled latch
   held it there, so at ss the output lost its swing above about 2.7 GHz. Two identical self-biased
   stages on switched rails with a restoring inverter replace it, with no latch.

TSPC stage above 2.6 GHz
   The sense node rose through two stacked 1 um pmos to only 0.8 V within the low phase at 2.65 GHz,
   and the stage dropped edges (second review case 3). The stage, its clock gate and driver are about
   twice as wide, and the chain now divides past 14 GHz at tt, ss and ff.

First static stage at ss
   t1 rose a stage later than it fell, which left a 200 ps phase on q1 and failed the first static
   divide-by-2 near 1.5 GHz. A skewed q1 inverter and doubled pass gates fixed it.

Late first fb edge after restart
   The first fb edge came from the first ck pulse, which is late when restart lands near a clk25 edge,
   so the first fb period counted 31 at ss and -40 C. t1 now resets low, and over eight restart phases
   the first edge moves 1 ps (61 ps before).

Divider deck start
   A 0.1 V .ic kick on the tank left the ff operating point without a solution. A 100 ps current pulse
   across the tank starts the oscillator instead.

Reset with q1 high held t1 low
   With t1 reset high for a later first edge, a reset that came while q1 was high left t1 at 0.15 V,
   because the t1 keeper beat the reset device, and the next restart came one clk25 period early. q1
   is now pulled low in reset too. Sixteen restarts from different counter states agreed at tt, ss
   and ff.

First fb edge off the reference edge
   With the logic's own delays (0.62 to 1.49 ns of clock-to-output from the kit's Liberty) the first fb
   edge after restart came 1.9 to 2.4 ns after the launching reference edge. div8 now resets with t1 and
   q2 high, so the first edge comes one clk25 period later, which meets the 400 ps row at tt only
   (-213 to +28 ps). ss gives +573 to +840 ps and ff -816 to -609 ps, since the logic's delay and
   div8's latency spread 1.3 ns over the corners against an 0.8 ns window. Moving the retime's capture
   two inverters later moved it by more than 130 ps and was not kept. These are two attempts.

Converter duty in the top band when slow and cold
   clk25 came from one side of the converter alone, with 40 % duty at ss and -40 C in the top band and
   34 % in mismatch sample 2, whose 120 ps high phase stopped div8's TSPC stage after three toggles.
   Both sides are now restored to the rails and tied by a half-size cross-coupled pair, which gives
   47 % in that sample. The sample's first fb edge still comes at 6.4 ns, and the row stays listed.

Clock stopped high at standby entry
   The disabled converter rests high, so clk25 stops high at the entry, and retime's q falls while
   clk25 is high. The enable latch was transparent only while clk was low, so gate_en and ck stayed
   high. Where the TSPC stage was pulling t1 low, xmt8 and xmt9 then held t1 against xmtr, and xmtq
   fought xmq1 for q1, as long as standby lasted. The standby deck at ff ended in that state 2 ns after
   the entry (t1 at 0.074 V, q1 at 0.425 V). The latch's forward inverter is now a nand with rstn, so a
   low rstn clears gate_en through the hold gate and ck falls without another clk edge. The clk to ck
   path is unchanged. In a scratch run of div8 alone, with clk stopped high and rstn falling 150 ps
   later, the old block drew 276, 186 and 420 uA at tt, ss and ff when stopped in the phase that pulls
   t1 low, and 2.4, 11.0 and 3.3 nA in the other phase. The new one draws 2.5, 11.1 and 3.3 nA in
   either phase and rests with t1 and q2 high and q1 low. The divider deck's margin at ss stays at
   21.39 %, and the first_edge deck at tt still gives -238 to +23 ps. The same scratch run at ff
   holds 1.348 V after the entry in both blocks, at q3 as the last stage's master resets, and 1.269 V
   across the new nand.

Thin-oxide stress in the logic blocks
-------------------------------------

Floating stack nodes past the rails
   The first closed loop at tt held 1.485 V across the detector's reset nand (its inner node rn1 fell
   to -0.29 V), 1.42 V across the series PMOS pairs of the detector flops (una and dna rose to 1.43 V),
   and 1.43 V across div8's TSPC keeper (nk rose to 1.44 V), each for more than 20 ps. These inner
   nodes floated while a switching gate coupled into them. una and dna are now tied low during reset,
   rn1 is tied high while dq is low, nk is tied low while q1 is high, and the clocked device of the
   TSPC stack sits next to its output so n4 is always tied. The worst held voltage fell to 1.32 V
   in the detector and 1.28 V in div8 at tt, which still fails. The rest comes from internal edges
   of 40 to 70 ps that bump 50 to 100 mV past a rail, and is listed as open.

Keeper against the reset
   A PMOS keeper on the detector's sense node ux fought the reset, which grew to 254 ps and turned
   near low at +20 ps. It was replaced by a clocked keeper that holds ux low after reset.

Slower reset from the stack tie
   Tying rn1 high slowed the reset nand and flipped near. xra1 and xra2 went to 1.5 um and xrb3 to
   3 um, and the reset is now 217 ps at tt against 227 ps before. Widening the reset NMOS instead
   loaded the reset net and made it slower (268 ps), so that change was undone.

Keeper on the divide-by-2 sense node
   A strong keeper on x made the undershoot on xb, its sense inverter's output, much worse. The weak
   keeper was kept.

Detector stress at ff, first attempt
   The first loop held 1.352 V at ff in the near flop and reset gates. A detector with a one-gate reset
   from the flops' own nodes, buffered switch drives and a six-nand near flop with every stack node
   held met static phase error and the near window but held 1.434 V at ff (pfd and pump deck, 20 ps
   hold). The near flop's f2 floats while its inputs rise together near setup and is kicked 210 mV
   above vdd; nearly every logic node bumps 30 to 120 mV past a rail for more than 20 ps, because vdd
   at ff equals the limit.

Detector stress at ff, second attempt
   The detector's logic was put on a local rail from a flipped-voltage follower (set at 0.4 of vdd
   through an rhigh divider, 10 pF of decoupling), with a raised floor for the up switch drivers. The
   detector held 1.2603 V at ff, 0.3 mV over, and 1.229 V at tt, but the rail sat at 1.00 V at ss,
   the reset pulses grew to 378 to 417 ps, and static phase error reached 21.07 ps in one of five ss
   samples. The change was not kept. A rail near vdd at ss and low at ff, or a shorter reset path, is
   still needed.

Detector stack node at standby entry
   When the entry falls while fb is low, the reset pulls the dn flop's sense node dx low with fclk
   low, and the fall couples the stack node dnb1 between xda5 and xda6 to -0.17 V, where it stays into
   standby (1.377 V from dy to dnb1 at tt with commit c3b7616, 1.293 V at ss with 154bdad). Two ties
   were tried and not kept. A small PMOS from dnb1 to dy while dx is low let the reference edges in
   standby push unb, the up flop's copy, to 1.43 V through xua5's gate. A weak NMOS from each stack
   node to vss while reset is high met the row at ss (1.258 V) and took tt to 1.319 V, but it fought
   the flop during every reset, which raised the worst static phase error at ss from 15.24 to
   19.35 ps (pump deck, 20 samples), and it drew 19 uW more in standby at tt through xua5 while the
   reference runs. The node is listed under the standby row, which the detector's switching bumps
   miss at tt and ff in any case.

Detector stress at ff, third attempt
   The detector's logic went on a local rail near 1.1 V from a follower with a fixed NMOS reference,
   with a thick-oxide enable inverter, charge-return devices on up and upb, 8 fF on f2 and f3 and wider
   holders. Scratch runs of the detector at ff held 1.280 V against 1.437 V before, and the loop bench
   at ff held 1.348 V between f1n and f2. But the near window's edge reached 116.2 ps at ss against
   100 ps, the second ss pump sample found no operating point, the reset pulse at ss grew from 226 to
   255 ps and the detector drew 9 uA more. The change was not kept. After three attempts the row is
   listed as out of reach with the kept detector's figure. The same runs showed div8's output pushing
   fb to about 1.31 V, the pump's run node kicked 10 to 12 mV above vdd by its switch, and the
   detector's charge at zero lead moving 0.47 fC from cycle to cycle at tt.

Loop benches
------------

Two transistor runs from different operating points
   The first ten-cycle run placed the reference 20 ps ahead of the fb edge found by a free run, yet
   measured -184 ps at the first edge. The free run had the pump disabled, and that small change moved
   the operating point enough to start the first CML divider in its other state, one 5 GHz period
   away. The free run now holds the same circuit as the ten-cycle run, with the pump enabled and no
   reference edges, so both runs start from one operating point.

Detector state at the operating point
   The operating point could leave a detector flop set, or both, an unstable state that a noiseless
   transient does not leave. The settling run then dumped several hundred millivolts onto cp before
   the first reference edge, and its phase step response missed the model by 65 to 76 %. Presetting
   the detector's output pins was not enough, and at ff it stopped the operating point from
   converging. Both loop decks now preset the flops' own nodes (uq, dq low, uy, dy high) to the reset
   state, and the same run then follows the model edge by edge over its first cycles.

Stress from the preset state
   The ten-cycle run counted a 1.49 V reading from the first nanosecond, while the circuit left its
   preset state. Stress now counts from the first reference edge.

Numerical noise in the settling run
   With reltol at 1e-3 the settling run's phase error carried 1 to 2 ps of step-to-step noise, from
   the charge of each pump pulse, which the 1 ps settling test cannot tolerate. The run uses 3e-4, at
   about twice the CPU time, and keeps the accumulated phase near zero by moving its constant part into
   the fb delay. A 40 ps step limit made the noise worse and was not kept.

Tuning post-processing in the wrong folder
   The oscillator bench's post script read its waveform files from the folder it was started in, which
   for the sign-off tool is the project root. It now reads the run folder given as an argument or in
   SIGNOFF_DIR.

Tuning ramp read the curve low
   The varactor gate taps lag a ramp, so a ramped reading depended on the rate: band 0 at tt gave
   725 MHz/V at 20 mV/ns and 580 MHz/V at 100 mV/ns, and one ss run preset vctrl 89 mV off the
   oscillator's real point. The loop and model benches read held-vctrl points, and the preset now
   lands within 0.4 mV.

Held tuning against the osc deck's ramp
   The held-vctrl tuning deck gives 881 MHz/V at tt and 887 MHz/V at ff in band 0 at 0.39 to 0.41 V,
   where the osc deck's 20 mV/ns ramp reads 749 MHz/V and 689 to 777 MHz/V: the ramp reads the gain
   15 to 22 % low and the frequency up to 0.63 % low, since the varactor gate taps and the filtered
   node trail the ramp. The own row on the largest local gain (800 MHz/V) is judged on the ramp and
   passes only on that reading, so the held figure is listed.

Fewer tuning levels
   Five or seven held levels instead of ten, or holds shorter than 1.4 to 2.0 ns, moved the fitted
   gain by 0.3 to 6.6 %. The loop and model benches keep ten levels and those holds.

Settling run stepped over fb edges
   The settling run's fb comes from a tanh of the accumulated phase, which sets no breakpoints, and a
   40 ps step could cross a leading fb edge. A source that drives nothing now sets breakpoints 120 and
   60 ps before each reference edge, with chgtol at 1e-15, and the run takes about 27,000 steps
   against 50,860.

Integration error of the pump deck
   The pump deck's earlier form was itself up to 1.3 ps off a run at trtol 1. Each window point is now
   one run with the lead step in it, at a 200 ps step limit and reltol 1e-3 on the current runs, and
   is within 0.3 ps of the reference run except one sample at 0.59 ps.

A failed noise run read as the next one
   When .noise failed at one bias point of the oscillator noise deck, the deck printed the previous
   point's spectrum again and the model took it as new. A failed analysis now prints no reading, and
   the tuning and noise decks step gmin without the direct iteration that failed at ff.

Ten cycles passed through the restart latency
   At ss the first fb edge after restart came about 49 ps later than every later one, so the sign test
   passed on the restart latency and the free-running drift. The reference now leads the steady fb
   timing from the second edge on, the free run ties the reference to fb, and the correction is judged
   against that run's drift beside the model's.

Model agreement at ss
   The model was 18.9 % off at ss because it took the pump current from the pump deck's ideal 25 uA
   bias (195 uA) where the loop has 181 uA from the bias cell at the locked vctrl, nominal filter
   values at every corner, and no pump capacitance at cp. The loop bench now measures all three, and
   the agreement is 9.3 % at ss.

Phase margin lost to the varactor load
   The oscillator's 0.27 to 0.64 pF on vctrl sat beside C2 at the crossover, and R3 = 8 kohm added a
   47 MHz pole, leaving 47.96 deg at ss (42.5 deg with the filter at ss resistor values). The filter is
   now R1 8.1 kohm, C1 28 pF, C2 0.1 pF, R3 0.5 kohm and C3 0.05 pF, measured at each corner. A C1 of
   32 pF reached 55 deg at ss but pushed relock to 1.517 us.

Model runaway
   The fitted quintic turned back past its data and drove the model's vctrl to -3.8 V, and the event
   loop once hung without a bound. The curve is held flat past its data and the loop is bounded.

Split lines in the noise log
   Solver notes on stderr split the noise deck's printed values. The deck prints them after its last
   run.

Late first period in the drift
   The first version of the settled hold took the steady fb period over three held periods, one of
   them the late first period after restart (3206.3 against 3200.3 ps at tt), and read the drift as
   2.44 instead of 0.29 ps a cycle. The steady period is now the last held one.

Model fed the preset at the pins
   The detector acts on the error at the pump's switches, where a 30 ps reference edge against fb's
   89 ps edge is seen about 32 ps earlier than the mid-rail crossings show. Fed the error at the pins,
   the model predicted -1.24 against the transistors' -3.07 ps a cycle at tt. It now takes the error
   from dn's rise after up's at the switches, and gives -3.17 against -3.05.

Divider noise runs that found no operating point
   The dividers' share from .noise was tried gate by gate along fb's rising edge. Gates sharing one
   ngspice run stopped finding operating points after thirteen runs, so each had its own run. At ss
   the gate that drives div8's ck, held at its threshold, found no operating point in five attempts
   (gmin and source stepping, rshunt, a nodeset), so the model bench prints the budget's 0.06 ps and
   the row of the dividers' share stays listed. At tt the gate-by-gate estimate was 0.150 ps.

Settled staircases past the run-time budget
   Settled staircases of every used band cost 160,400 steps and 752 CPU s at tt, the step deck 116 s
   more, and the osc deck with held band ends 652 s at tt and about 35 minutes at ff on a loaded
   machine. The ff model bench ran past signoff's 30 minutes. Holds of 4 ns in place of 8 ns widened
   the tt bandwidth range from 3.72 to 5.82 MHz to 2.63 to 5.25 MHz, because the oscillator follows
   vctrl with a time constant of about 8 ns. The benches keep their fresh-point reads and the ramp,
   and the settled curves are listed.

First-edge deck inside the model bench
   Run inside the model bench, the first_edge deck added 330 to 660 CPU s a corner, once more under the
   filter fault. The model now takes the offsets from the deck's generated case files, as the logic
   bench's plant does.

Logic
-----

Stale window across standby
   A count window running at standby entry resumed on wake and ended during tracking with a short count,
   which started a needless search. Windows are now enabled only in the states that use them.

Pull-in counted as a count loss
   After a search fb runs at an arbitrary phase, so the first tracking window counted the slip (518) and
   started a search again without end. div8 is restarted on a reference edge at release, and the first
   window follows an acquisition wait of 80 logic cycles.

Cold lock past 10 us with four windows
   With an acquisition wait of 80 logic cycles, a search of four windows at 320.3 MHz locked in
   10.06 us. The pull-in needs at most 0.87 us after the release, so the wait is now 72 cycles and
   the model and the logic bench give 9.96 us there.

Override code written from the wrong bits
   Register 1 took the override code from a write's bits 2:0 but read it back, as the register map
   gives it, in bits 6:4. An override written by the map (0x20 for code 2) read back as 0x04, and with
   that read-back check left out it loaded band 0 on the next wake (logic bench, RTL and routed
   netlist, on c04175e). Band 0 runs from 10.61 to 11.05 GHz at tt (schematic osc deck,
   tests/cases/tuning_tt.csv), and override keeps the search from recovering. The bench's override
   case wrote 3 into bits 2:0 and never read register 1 back. A write now takes the override code from
   bits 6:4; the logic bench writes by the map, reads register 1 back and checks the band that a wake
   with override loads (38 of 38 cases on both designs, clean-clone check of c85f9c7).

Logic flow
----------

These were found by OpenSTA, in the stock flow's two-corner sessions and in the flow bench's own
timing runs with one corner's Liberty.

Hold buffers from generated clocks on the clock gates
   With a -combinational generated clock on each clock gate's AND output, the flow's two-corner
   session timed the fast corner's capture clocks with the slow corner's latency from clk_ref through
   the divider and the gate. It saw 316 endpoints under its 0.05 ns hold margin where either corner
   alone showed 2, and inserted 302 hold buffers, 20 % of the cell area. Those on addr left rdata[5]
   with 0.21 ns of setup slack at the slow corner. The gates now carry no clocks of their own,
   clk_logic reaches clk_core, clk_power and clk_registers through them, and the flow inserts 23 hold
   buffers. Each corner alone gave the same slack before repair with either definition.

Synchroniser inputs left unconstrained
   A set_max_delay from near, vlo, vhi and standby alone gave those ports no arrival, and check_setup
   reported the four first synchroniser stages as unconstrained endpoints. A zero input delay on
   clk_ref now starts the bound.

Reset release bound that counted the port budget
   A bound of one reference period from rst_n to the divider and the Gray counter also counted the
   port's 3.746 ns input delay, and missed by 2.9 ns in the flow's timing, which repair could not
   mend. The release into those two counters is asynchronous and nothing reads them until the logic
   has left reset, so it is now a false path with that reason in the SDC.

Clock tree running in standby
   With the stock clock tree, the routed netlist's logic drew 217 uW in standby at tt (standby bench,
   scratch run on ca64a44, wires left out), so standby_power read 0.387 mW against 0.3. Of the cells
   that move in standby, ten sg13g2_buf_8 delay buffers from the tree builder's latency balancing sat on
   clk_logic's ungated leaves at 78 MHz, and three sg13g2_buf_8 and two dummy loads served clk_ref's
   two divider flops at 312.5 MHz. Buffers of drive 1 to 4 and no dummy loads (CTS_ARGS) brought the
   share to 140 uW with the routed wires counted (0.310 mW in all). -delay_buffer_derate 0 left the
   latency balancer's eight delay buffers in place. flow/post_cts.tcl now removes them and clk_ref's
   tree before timing repair, which pads the data paths instead.

Logic bench on the netlist
--------------------------

Reset released early in the zero-delay netlist
   With the kit's cell models at zero delay and three buffers after each clock gate, as clock-tree
   synthesis places them, a stand-in netlist locked one logic cycle early in all nine cold-lock cases
   (8.371 against 8.384 us at tt and 312.5 MHz). rst_logic_n comes from the reset synchroniser on the
   ungated logic clock and reached the gated flops' resets before their buffered clock edge, so they left
   reset one edge sooner than in the RTL. No case failed, since the schedule allows 0.1 us. The bench now
   gives every flop and latch of its copy of the cell models 1 fs of clock-to-output with the gates left
   at zero, and the netlist's figures equal the RTL's. In silicon the same path is a removal check that
   the flow's timing must meet.

Standby
-------

Divider and buffer tail drains on entry
   The bias cell sourced 25 uA for about 5 ns after an enable fell, and the tail drains behind the open
   switches rose to 1.26 to 1.30 V at tt. The mirror diode's emitter is now clamped to ground while
   disabled, and the drains stay under 1.0 V.

Converter input gates at wake
   When the second divider's tails start, its output common mode falls about 0.85 V through the
   converter's coupling capacitors, which took the input gates to -0.34 V (1.5 V gate to bulk). The
   old disabled state also drew 44 to 67 uA from vdd. The disabled inputs now rest one threshold below
   vdd with no standby path.

Oscillator start in a noiseless transient
   The oscillator and the CML latches do not start by themselves in the standby deck. A 20 fC kick
   across the tank follows vco_en, and div_en follows 16 ns later.

Wake timing of the standby deck at ss
   With the kick 3.2 or 6.4 ns after vco_en, the ss oscillator's tail had not come up, the kick died
   away and the dividers started on their own from div_en. The converter's coupling then needs about
   6 ns from div_en before clk25 runs, so with restart 3.2 ns after div_en the ss run either found no
   fb edge after restart or found one only after the entry had begun. The kick now comes 9.6 ns after
   vco_en and restart two reference periods after div_en, and at ss fb's first edge comes 2.1 ns after
   restart, before the entry (standby deck at ss, tt and ff, commit 154bdad).

Breakpoints that stopped the dividers
   A pulse source that set a breakpoint every 6 ps, to keep the steps short while the oscillator grew,
   stopped the ss standby run with a time step too small in an HBT of the CML dividers, each time on
   one of its breakpoints, in eleven timings of the wake (with trap or gear, trtol 3 or the default,
   and itl4 raised to 100). It was not kept. A kick after the tail is up grows under the default step
   control.

Entry stacks in vwin, div8 and retime
   At entry the stack nodes of vwin's flag gates, div8's reset and clock-gate stacks and retime's
   clear floated while their gates fell, and held 1.526, 1.469 and 1.457 V at ff. They are now tied or
   reordered so that the falling enable leaves each node at a rail. Once the standby deck's dividers
   ran before the entry, div8's keeper node n4 showed the same fault: with ck gated low, t1's fall under
   reset pulled n4 to -0.17 V, where it stayed into standby (1.427 V from y to n4 at ff). A small PMOS
   now ties n4 to y while t1 is low. In the standby deck of commit c3b7616, the worst
   held pairs at ff are 1.365 V in the detector, 1.339 V in retime, 1.338 V in div8 and 1.290 V in
   vwin, each from a switching edge that bumps a node past a rail while vdd at ff equals the limit,
   and the row stays listed.

Model's wake on its own timeline
   The model started the pump 0.17 to 0.25 us after the standby pin, while the logic released prech on
   its 32nd edge, about 0.41 us. The model now reads the register values and the wake's leads from the
   RTL, and the logic bench checks every wake edge against the same schedule. div_en and restart now
   come inside the precharge, which shortens the wake by four logic cycles, and the precharge register
   is 20 cycles.

Early first fb edge read as a lag of a period
   Through the precharge the reference runs with fb stopped, so the detector's up flop is set when fb
   starts. A first fb edge earlier than its reference edge clears that flop, the next reference edge
   pairs with the following fb edge, and the detector reads a lag of almost a period, which put relock
   at 2.0 us at tt and 1.6 us at ff (model bench, first edges of the old divider). The detector is now
   held in reset while prech is high. prech falls a logic clock-to-output (0.63 to 1.49 ns) after its
   reference edge, at least 0.54 ns clear of the nearest fb edge at every corner, so the next pair is
   read whatever the sign of the offset.

Wake deck with the oscillator enabled
   Enabled with the other blocks, the oscillator started from rounding noise after 2.5 minutes of
   simulation with vb drifting, so the tank sides are now tied by a small rppd in the deck, and the
   deck runs with gmin at 1e-11, since a tighter reltol broke the slow and cold operating point.

Held divider points that needed gmin stepping
   The dividers' share now comes from each gate held at its crossing along fb's rising edge. With the
   whole chain in one held deck and its stack and emitter nets solved from zero, 34 of the 40
   operating points went through gmin stepping and the deck took 24 CPU s at tt. Nodesets from one
   instant did not help, because the emitters of the CML dividers follow their clock's phase and the
   path spans 0.7 ns. Holding every net outside the block under test as well stopped the ss deck with
   a singular matrix in div1's follower sinks. Each block now has a held deck of its own, with its free
   nets started from their state at its first crossing, 0.2 to 1.1 CPU s a block.

HBT emitters held at the transient's values
   With its emitters also held at their transient values, div1's slave latch drew a static 624 uA at
   its crossing against a 0.3 mA tail, because static currents at the transient's terminal voltages
   leave out the HBTs' charge currents. The emitter nets are left free, which gives 382 uA at tt.

Divider noise deck past the run-time budget
   Waiting for fb's second rising edge took a 6.6 ns transient, 49 CPU s at tt with 2 ps steps and
   26 s with 5 ps. The first edge after restart already comes from the third ck edge through every
   gate of the counter, and its jitter at fb was within 1 % of the second edge's (660.5 against
   664.8 fs at tt), so the deck stops 0.2 ns after it. A fixed stop at 3.0 ns missed the ss edge at
   2.90 ns, since clk25 starts only at 0.73 ns there, so the stop follows fb itself. Without the
   detector as fb's load the transient took a third less time, and the detector was kept.

Dividers' share over the plan's budget
   The gate-by-gate estimate of the dividers' share is 0.221 ps at tt, 0.363 ps at ss and 0.148 ps at
   ff against the plan's budget of 0.06 ps, for a total of 0.306, 0.460 and 0.230 ps against the
   1.5 ps row (model bench on the schematic, commit a4a03ed, estimates). At fb each rising edge
   carries 0.66, 1.10 and 0.44 ps. div8's static toggle stages give most of it: q1, the two slave
   nodes and q2 slew at 6 to 14 mV/ps with 39 to 216 uA, 140 to 420 fs an edge each. The flicker
   noise of the gates lifts the density of fb's time error 110 times over its white floor at 10 kHz
   and twice at 1 MHz (tt), so about half of the share's power at the output is flicker noise. The
   blocks are unchanged.

Pump deck's charge integral and moved fb edge
   The pump deck read each cycle's charge with meas integ, which takes Simpson's rules wherever
   successive steps are equal. With cp held by a source, the trapezoidal method leaves the current
   into cp alternating by up to 42 uA from step to step through the 200 ps steps between edges. The
   trapezoidal rule cancels that current and Simpson's rules do not, so a cycle read up to 1.3 fC off.
   The fb edge that the control section moves had also lost a breakpoint, because ngspice arms a
   source's next corner before the alter, and the lead moved by 16.1 to 16.4 ps at tt and ss where the
   deck assumed 15 ps. Together they put a point off by up to 15.7 ps: ff sample 2 read 16.03 ps at
   0.84 V, and 0.36 ps at reltol 1e-5, trtol 1 and a 50 ps step. The deck now takes the trapezoidal
   integral of i(vcp), and a source that drives nothing puts breakpoints on the moved edge's corners.
   At tt, ss and ff (samples 1 and 2) its points are within 0.4 ps of the tight run, the largest at ss.
   The measured cycle's charge still creeps by 0.03 fC after the third cycle, which is under 0.1 ps,
   and measuring the second cycle instead moved no point by more than 0.2 ps.

Bias legs lifted by their own enables
   A leg that is switched on drops its drain from vcc to its pin and drags the shared pmos gate bus
   down, so every output of the bias cell rose about 11 % for each leg switched and decayed over some
   60 ns. At div_en, which switches three legs, the currents rose 36 to 40 % at tt and ss and 56 % at
   ff (scratch deck of the bias cell with diode loads, schematic). At ff and -40 C the CML tails then
   carried about 0.6 mA instead of 0.38 mA, the latch nodes swung 1.2 V with their peaks 0.2 V above
   vcc, and the latch pairs sat in deep saturation, where the standby deck stopped with a time step too
   small in the second divider's xqml1 at 270.6 ns, at the end of a reference edge (standby deck,
   commit 80cd558). Each enable now returns the charge through a small MIM capacitor from its pin to
   the bus, sized by the number of legs it switches. A div_en step leaves every leg within 1 % at tt,
   3.3 % at ff and 3.5 % at ss, the first divider's output swing at ff falls from 1.16 to 0.77 V, and
   the ff standby deck runs to the end (commit 1ab7c7c). The overshoot had also sped up the precharge,
   which now takes 171 ns at tt, 221 ns at ss, 207 ns at ss and -40 C and 129 ns at ff against 151 ns
   at tt before (wake deck, commit 9eba101).

Detector keep gate stack node
   In the near window's keep gate, nk2 sits between the series pmos xnk5 and xnk6 and floats while
   busy and nck are both high. Their rising gates couple it to about 1.43 V while keep is low, on the
   cycles where the window closes. It sets the standby deck's stress at tt (1.415 V from keep to nk2)
   and ss (1.314 V), and reads 1.447 V at ff (standby deck, commit 9eba101, schematic). No tie has
   been tried first. An nmos from nk2 to keep, gated by busy, still left nk2 at 1.404 V at tt,
   because while held is low keep is high and the nmos cannot pull nk2 down to it. A pmos from nk2 to
   keep, gated by held, now ties it in that state too. The standby deck at tt then reads 1.322 V, at
   the held node of the same gate, and the near windows stay 55.7 to 92.8 ps at tt, ss and ff and at
   ff, 125 C and 1.14 V (standby and near decks, commit fcc8289, schematic).

Standby deck at the default trtol
   With KLU and the default trtol, the standby deck took 252 s at tt against 660 s at trtol=3 with
   the default solver, but at ss the kick's ring fell below what the step control follows, the
   oscillator grew by itself through 50 ps steps about 5 ns after div_en, and the run stopped with a
   time step too small in the oscillator's tail (xq3) at 266.6 ns. A 100 fC kick ran through, but the
   start still rested on steps of that size, so trtol=3 was kept with KLU. The same runs showed that
   the ss oscillator does not start from the kick at all, before the bias fix as well: it started at
   div_en from the legs' overshoot, and now grows by itself after div_en.

Tuning curves against the settled oscillator's gain
   The model, loop and logic benches read their curves from levels held each from its own operating
   point, which run at the slope of the settled oscillator held at a level. A 20 mV step from the settled
   oscillator reads less: 553.6 against 625 MHz/V at tt (band 4, 0.653 V) and 475.8 against
   562.1 MHz/V at ff (band 6, 0.572 V), 12.9 and 18.15 % (model bench, branch commit ea55485, schematic).
   Three things settle after a start or a step. The start-up moves the frequency 2.0 MHz at tt and
   8.7 MHz at ff over about 10 ns, the same at every level to about 1 % of the slope, so it only offsets
   the curves. The oscillator follows a step with a time constant of 6.75 ns at tt and 5.25 ns at ff,
   of which the model carries the ripple filter's 3.5 and 3.1 ns. The varactor gate taps take up about a
   tenth of any move of the channels (0.8 to 2.1 mV for a 20 mV step at tt) and hold it for 40 to 360 ns,
   so at the loop's crossover the gain is the step's. A 20 mV/ns ramp from a settled start, read on vt,
   gave 539 against the step's 560 MHz/V at 0.691 V at tt, but the taps rose 21 to 50 mV over the ramp, so
   ramps and staircases read the curve stretched about their start, and a settled staircase of every used
   band costs several times the model bench's budget on the bias cell. The model bench now takes the step's
   ratio for every loop gain, and the row on the curve's slope against the step stays listed. Larger tap
   capacitors would bring the curves and the step together.

Bias cell in the tuning decks
   With the bias cell's 69 MOSFETs beside the oscillator, a 20 ns run at tt took 53.5 CPU s against
   31.3 s on ideal references, so the osc deck's ramps would have cost about 520 s at tt against 372 s.
   The KLU solver gives the same frequencies to 50 Hz at about 0.7 of the time. The osc deck now holds
   seven levels a band, each from its own operating point, read 0.8 to 1.4 ns after the start (2.6 MHz
   above the settled frequency at tt), with the band ends run on to 4 ns for the HBT stress and the
   swings. Held levels read gains that the ramp read 15 to 22 % low, and kvco_max reads 891 MHz/V at
   tt against its 800 MHz/V row, which stays listed. In the first version the band code was altered
   before ngspice's reset, which undoes every alter, and every band ran as band 0.

Whole logic netlist in one transient
   The logic's 1,120 cells as 12,204 transistors needed 6.6 minutes of gmin stepping for the operating
   point, after a singular matrix at a flop's stack node, and 31 minutes for six logic cycles, since
   every time step evaluates every transistor (2,250 CPU s at tt, stand-in netlist). Started from the
   gate-level values without an operating point (uic), the logic left ASLEEP at once, raised vco_en
   and drew 639 uW. The logic deck now holds only the 17 cells whose inputs move in ASLEEP and takes
   every other cell's leakage from one operating point of each group. It reads 44.71 uW in 37 CPU s,
   as the whole netlist did.

Divider count and first fb edge
-------------------------------

Period count read across an oscillator edge
   The clean-clone check of 80cd558 read 33 oscillator periods in one fb period at ss in the lowest
   band and at tt in the highest. The circuit divides by 32 in every period. The divider post counted
   the oscillator edges between two fb edges, and in both runs the fb edges land within 0.7 ps after
   an oscillator edge (0.05 ps at tt). The first fb edge after restart comes 1.6 ps (tt) and about
   3 ps (ss) earlier against the oscillator than the later ones, while the chain settles from the
   oscillator's start, so its period held one more edge although it lasted 32.02 and 32.03 oscillator
   periods. The post now reads each fb period as the difference of the fb edges' fractional positions
   among the oscillator edges, rounds it, and fails a period more than 0.4 from a whole number. The
   same runs (divider deck on the design of 3c5595e, branch commits a5d9760 at ss and 8ff60a0 at tt)
   read 32 in every period, at most 0.018 from a whole count at tt and 0.059 at ss, and 0.175 in the
   first period of ss, -40 C, mismatch sample 1.

First fb edge off the reference edge, third attempt
   A flop on the reference edge ahead of the retime removes the logic's clock-to-output from the first
   edge. It was tried as a second retime flop, clocked by ref, that captures restart and feeds the
   retime to clk25. In a scratch deck of that flop, the retime and div8 on a buffered ideal 2.5 GHz
   clock (schematic, div8 and retime of commit 3c5595e, four clock phases a corner), the flop's
   clock-to-output is 86, 117 and 167 ps at ff, tt and ss, and div8's latency from the capturing clk25
   edge to fb is 1670, 1856 and 2115 ps at every phase. These two terms spread 525 ps over the corners,
   the clk25 phase adds one clk25 period (390 to 410 ps over the reference range) and the retime's
   setup some 30 ps, so the first edge spans about 950 ps against the 800 ps window, or about 475 ps
   either side at best. The flop also moves the first fb edge one reference period later, since it
   captures on the reference edge after the launching one. It was not kept. Holding 400 ps needs
   div8's own spread below about 250 ps, which the ripple through the two static stages (470 ps at ff
   against 915 ps at ss after the third ck edge) does not allow. A last stage clocked by ck itself,
   a synchronous count, would be needed.

Converter stops in cold mismatch sample 2
   On the design of 3c5595e, ss at -40 C, mismatch sample 2 gives no fb edge in the top band (divider
   deck). clk25 toggles four times from 3.9 ns and then stops, because the cross-coupled pair holds a3
   high and b3 low. b3 then swings only from 0 to 0.8 V and clk25 from 0.9 to 1.18 V, so div8's ck
   gets one edge. The second stage's outputs sit 77 mV apart in that sample (means of 0.46 and
   0.54 V), and sample 1 runs with 39 % clk25 duty. Scratch runs of the top band alone at ss and -40 C
   (both samples, not kept) tried three changes. A pair of 0.6 and 0.3 um gave sample 2 fb edges from
   11.0 ns, but sample 1 fell to 32 % duty and stopped after two fb edges. No pair gave 21 and 16 %
   duty. Third-stage NMOS of 2.5 um (pair NMOS of 1.25 um), which move the trip point down to the
   second stage's output, gave sample 1 48 % duty and four fb edges, but sample 2's clk25 fell only to
   0.5 V after 5 ns. None was kept. A third stage that trips at the level the second stage is biased
   to, without a latch strong enough to hold an offset, is still needed.

First fb edge off the reference edge, fourth attempt
   fb was to follow ck alone, with restart captured on the reference edge as in the third attempt and
   the target moved to the second reference edge after the launching one. Scratch decks (schematic,
   div8 and retime of 2cba4b0 with the changes below, buffered ideal 2.5 GHz clock, ideal 312.5 MHz
   reference, restart at the first_edge deck's logic delay, eight clk25 phases 50 ps apart) gave the
   figures here. None of the changes was kept, and the model, plant and first_edge deck still place
   the first edge on the reference edge after the launching one.

   In the unchanged div8, q3 settles 330, 460 and 637 ps after the third ck rise at ff, tt and ss
   (fb 418, 590 and 829 ps), q2 225, 313 and 432 ps, and ck rises 55, 77 and 119 ps after its clk25
   edge. A flop on ck that samples q3 directly cannot work, because q3's 310 ps spread plus the flop's
   setup and hold does not fit between two ck edges at any phase. q3 was therefore taken first on a
   q1 rise (flop clocked by t1 and q1, which has over 240 ps of hold and 300 ps of setup there) and
   that copy on the next ck rise by a second flop clocked by ck and gb, which drove the output taper.
   The copy settled 163 ps (ff) and 335 ps (ss) after its ck edge, and fb came 147 and 325 ps after
   the second flop's ck edge. At ss the second flop took the copy one ck period late, since its setup
   there exceeds 65 ps. With its own small local clock the first flop settled 214, 325 and 451 ps
   after the ck edge. With the reference capture ahead of the retime, the first fb edge came -440 to
   -90 ps from its target at ff, -337 to +13 ps at tt and +280 to +630 ps at ss (-120 to +230 ps had
   the ss flop sampled on time).

   The fixed part of the path spreads about 330 ps over the corners: the capture flop 81 ps, ck's
   gate 64 ps, the second flop about 80 ps and the output buffer 104 ps. With the clk25 phase's 400 ps
   the first edge spans about 720 ps of the 800 ps window, and the span needs a shift of about
   +100 ps to be centred. A ck rise moves it by 400 ps, a ck fall by 200 ps (and by the converter's
   duty error), and q1 and q2 are not stable at the ck falls, so neither gives the shift. A delay
   element adds about half its delay to the spread, which leaves under 20 ps either side. The path
   from the capturing clk25 edge to fb needs about 150 ps less spread over the corners than ck's gate,
   a flop and the output buffer give, for example a last stage clocked by clk25 itself that drives the
   output inverter without the taper.

   That last stage was tried next, in the same scratch decks. A flop on ck took q3 only at the odd ck
   edges of the right count (select from t1, and from q2 retimed on q1), and a flop on clk25 itself
   took its copy a clock later and drove the output inverter through a reset nand. The count was
   reset with q2 low, so q3 toggled on the first ck edge. fb came 134 ps after its clk25 edge at ff
   and 194 ps at tt, in 3200 ps periods of 1590 ps high at ff, against 418 and 590 ps after the
   third ck edge in the unchanged div8. At ss the first flop never took q3. q1 rises 206 ps after
   its ck edge there, and the select reached the first flop's master 324 ps after the even ck edge
   (248 ps from the and-or-invert select alone), too late for the next edge 400 ps on. Widening the
   and-or-invert gate loaded t1 and made it later still. The select of the right ck edge has to come
   from a signal that settles well inside the first half of a ck period at ss, which no node of the
   TSPC stage does. None of these changes was kept.

Bias deck step across the enable edges
   Once the enable pins couple into the legs' gate bus, the bias deck at ss stopped with a too-small
   time step in the oscillator's tail HBT at 5.015 us, as cp_en fell over its 50 ns edge under a 10 ns
   maximum step (clean-clone check of 1564d5c). A 5 ns step ran but read the oscillator leg's glitch
   at 2.7 % against 3.5 % at 2 ns, so the start-up and enable run now takes a 2 ns maximum step,
   15 to 16 CPU s a corner.

Oscillator's lag outside the loop model
   The step deck shows the oscillator's frequency following a vctrl step with 63 % after 6.75 ns at tt,
   7.75 ns at ss and 5.25 ns at ff, while the ripple filter that the model carried accounts for 3.5, 4.1
   and 3.1 ns. The rest comes from vf's follower ahead of the varactors. The clean-clone check of
   1564d5c judged phase margin without it, 49.8 deg at ss in the steepest band at 6.89 MHz. Carried
   as one more pole, the same loop gives about 41.7 deg there (model of that run's ss figures, 3.6 ns
   pole), under the 45 deg row. The model bench now carries the difference of the two lags as a pole
   in the open loop. The filter alone cannot restore the margin, because the bands' gains spread 2.3
   to 1 over the range at ss and ff, and the flattest band at ff already sits at 3.05 MHz against the
   3 MHz row. A flatter gain over the bands, or a pump current set by the band, is needed.

Operating point of the still oscillator at ff
   The CI check of caa5baa failed where the clean-clone checks had passed: the vctrl load deck at ff
   found no operating point (gmin and source stepping both failed, with NaN in every node) at the
   locked level 0.5717782917 V, so the model and loop benches stopped at ff. CI's venv came from the
   machine's Python 3.11, which resolves NumPy 2.4.6 and SciPy 1.17.1; the local checks had run under
   Python 3.13 with NumPy 2.5.5 and SciPy 1.18.1, whose fit gave a level that differed in its last
   digits and converged. Swept at ff, the deck failed at that level and at 0.58 V and converged at
   0.5717, 0.5718 and 0.57 V. The decks that analyse the still oscillator (vctrl load and impedance)
   now carry a 1 Tohm shunt from every node, with which all of those levels converge and the load
   moves by under 0.01 %; vlock is rounded to 0.1 mV before a deck takes it; requirements.txt pins the
   versions that the machine's Python 3.11 resolves; and a failed signoff run reprints its failed
   items at the end of the check's log, where CI's excerpt shows them.

Oscillator's lag outside the loop model, mended
   With the step deck's saves widened to vf, fd and the gate taps (ss, scratch run), vf reached 63 %
   of its move some 3 ns after vt: the follower's 20 uA charged vf's 0.4 pF and the upper varactors'
   channels, and its drain node dipped 10 mV through the 5 kohm drain resistor. The follower now runs
   at 60 uA with three times the width of its device, sink and sink diode, so vf keeps its level, and
   its drain resistor is 1.7 kohm. The ripple filter's resistor is 2 kohm instead of 6 kohm (no DC
   flows through it, so the tuning curves stay as they were). The step deck's 1 kohm source had added
   about 0.6 ns of its own to the measured lag; a 10 ohm source stands in for the filter now, whose own
   impedance the model carries. The step's lag fell from 6.75, 7.75 and 5.25 ns to 2.75, 3.25 and
   2.25 ns at tt, ss and ff, and the worst phase margin at ss rose from 41.2 to 50.9 deg at 7.08 MHz
   (model bench at each corner, schematic, clean-clone check of 1c318c6). The spur rose from -104 to about
   -91 dBc against -42. R1 is now 9.0 kohm for 5.21 MHz at tt.

Varactor gate taps that followed the channels
   With the follower fast, a 20 mV step still read 6.4 to 6.6 % below the held levels' slope (row at
   most 5 %). In the scratch step run the upper taps t0 to t5 rose 1.9 mV and the lower taps k0 to k2
   0.9 mV through the varactors' gate capacitance, and gave it back over their ladders' 40 to 360 ns.
   Each tap now holds 2 pF instead of 1 pF, and the gap is 2.5, 3.0 and 0.7 % at tt, ss and ff (model
   bench, schematic, clean-clone check of 1c318c6).

Run time
--------

KLU in the first_edge deck
   With KLU the first_edge deck's oscillator crossed its 20th and 50th rising edges about 99 ps later
   than with the default solver at tt (scratch run of the deck's first 6 ns on 27ee9a9), which would
   move every restart's offset, for 18 % less CPU time, and at ff it found no operating point (gmin and
   source stepping failed). The deck keeps the default solver.
