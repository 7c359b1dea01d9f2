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
