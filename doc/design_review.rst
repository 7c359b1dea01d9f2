Design review
=============

The plan was read three times before any circuit was drawn, with only the requirements and the plan at
hand. Each reading worked concrete cases through small calculations and kept only the faults
that a failing case could show. Twelve faults stood. The plan was changed for each, and no requirement
was eased. The last column names the run that now covers the case, or says plainly that none does yet.

.. list-table::
   :header-rows: 1
   :widths: 4 8 40 30 30

   * - No.
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - 1
     - high
     - Bands spanning 9.25 to 10.75 GHz at tt reach only 10.2497 GHz at ss (tank 10 % up) and
       9.7503 GHz at ff, with no margin for wiring, the HBT corner or temperature.
     - Bands span about 9.1 to 10.9 GHz at tt, and the oscillator bench must show 2 % beyond each end
       of 9.75 to 10.25 GHz at ss and ff.
     - ``osc`` bench at tt, ss and ff, printing ``margin_low_pct`` and ``margin_high_pct``, and at
       slow-cold (row ``band_overlap_cold``). At ff the lowest band is only 0.95 % beyond 9.75 GHz,
       which is listed. The fast-hot crossing was run on bands 0 to 5 only.
   * - 2
     - high
     - A fixed 6-count cal_fail rule rejects reachable targets (band 7 at ff with a 304.7 MHz reference
       misses by 7.5 counts at vpre yet reaches 9.750 GHz at 0.30 V).
     - Decide from the bracket. An end code that misses by more than 4 counts gets one window at the
       window edge toward the target, and cal_fail follows only if that still falls short.
     - ``logic`` bench: end-band edge windows both ways, a target 5.9 counts from a band's middle, a
       target beyond band 0 and below band 7, and cold lock on the ss and ff curves at 304.7 and
       320.3 MHz.
   * - 3
     - high
     - The first filter gave 51.9 degrees at tt once the detector's half-period delay was counted, and
       43 degrees at ss with a PTAT pump current.
     - A filter sized against the measured oscillator load and gain, with the pump current set by a
       bandgap voltage over rppd matched to R1. The margin includes the delay and the varactor load,
       and the model measures the filter at each corner (see R1 below).
     - ``model`` bench at every corner, rows ``phase_margin`` and ``loop_bandwidth`` over every
       band used.
   * - 4
     - high
     - A varactor gate swinging 0.55 V must sit under 0.71 V, which puts its C-V transition near
       vctrl = 0.13 V and leaves a third of its tuning inside the window.
     - The varactor sees about 0.2 V of swing through its coupling divider, and vvar centres the
       transition in the window.
     - ``osc`` bench, 20 mV steps of vctrl in every band, and row ``lv_stress_oscillator``.
   * - 5
     - high
     - At ff an on bank switch with its gate at vdd exceeds 1.26 V, and TSPC dynamic nodes rise about
       0.2 V above vdd through clock feedthrough.
     - Bank gates are driven from the 1.1 V level vbg, and the TSPC nodes have keepers. The loop's
       stress figure counts voltages held for 20 ps or more.
     - ``osc`` bench stress runs at vctrl 0 and vdd, and the ten-cycle transistor run with row
       ``lv_stress_loop``.
   * - 6
     - high
     - The buffer had an enable that nothing drove, so its 10 mW stayed on in standby.
     - The buffer's en is vco_en.
     - ``standby`` bench on the top netlist, whose buffer enable is wired to vco_en, and the
       ``logic`` bench, which checks every enable low in standby.
   * - 7
     - high
     - A running logic clock and the bias legs of gated blocks add up to 0.18 mW in standby, and the
       standby bench could not see the logic.
     - The logic clock is gated in standby, each enable cuts its block's bias leg, and the standby
       bench takes the logic's gates once the flow exists.
     - ``standby`` bench for the analog share. The logic's share is not covered yet and is listed
       in ``signoff/pending``.
   * - 8
     - high
     - A 1.5 us settling run with a behavioural 10 GHz oscillator needs about 750,000 steps, two hours
       a corner.
     - The settling run replaces oscillator and dividers by one phase accumulator that emits fb, and
       runs 1.0 us.
     - ``loop`` bench settling run, with its steps and CPU seconds in the README's run-time table.
   * - 9
     - high
     - With lock at 2 counts, a loop whose vctrl sits above 0.84 V, or that slips one cycle a window,
       stays locked.
     - Lock needs an exact count of 512, near high and vctrl inside the window from the vwin block.
     - ``logic`` bench: a band held 20 MHz short never locks, and vhi held high drops lock. The pump
       bench no longer runs vctrl 0.9 and 1.0 V.
   * - 10
     - medium
     - Four 1.64 us windows put lock 6.6 us after a wake, or a lock kept through standby stays high
       while the output is 115 MHz off.
     - Lock is cleared on standby and asserted from near held for 32 logic cycles with the last
       window exact.
     - ``logic`` bench: lock is cleared in standby and regained 0.90 us after a wake, and no case holds
       lock with 50 ps of phase error for longer than 29 reference periods.
   * - 11
     - medium
     - A counter cleared and started through synchronisers clocked by fb leaves a dead fb reading the
       old 512, or hangs.
     - A free-running Gray counter sampled in the logic domain at each window's start and end.
     - ``logic`` bench: a dead fb after lock, across a wake and across a recalibration.
   * - 12
     - medium
     - Standby during a search holds a code the search never chose, and the wake skips the search.
     - Standby is accepted only while locked, and a calibrated flag forces a search on wake.
     - ``logic`` bench: a standby request in every sequencer state before lock, and reset and disable
       in mid-search.

Second reading of the plan
--------------------------

Four more cases were found by a second reading of the plan and the specification, with nothing
simulated. Each held against the first loop, except that case 2 was not seen in the static standby
state.

.. list-table::
   :header-rows: 1
   :widths: 4 40 30 30

   * - No.
     - Failing case
     - Fix
     - Covered by
   * - 1
     - The pump's amplifiers take their bias through cp_en, but the first wake order raised prech alone
       and enabled the pump last, and band search ran with the pump off, so the filter would sit
       wherever leakage left it.
     - prech, cp_en, vwin_en and vco_en rise together, and prech alone holds the current switches off.
       Band search runs with prech and cp_en high.
     - ``wake`` deck at every corner (precharge within 5 mV in 120 to 194 ns, rows
       ``wake_precharge_time`` and ``wake_precharge_level``), read by the model's relock.
       ``pump_current`` deck with prech high. ``logic`` bench.
   * - 2
     - With the currents cut at ff, CML loads and level shifters can pull nodes toward vcc onto thin-oxide
       devices, and no bench measured stress outside the running loop.
     - Every gated node between a vcc circuit and a thin-oxide device has a defined level in standby.
     - ``standby`` deck through entry, standby and wake at every corner, row ``lv_stress_standby``.
       The vcc interfaces hold within the limit, and the entry stacks of vwin, div8 and retime and
       div8's keeper node are mended. The row is still missed through the detector's stack node at
       entry and the switching bumps of the detector, retime and div8, and is listed.
   * - 3
     - The dividers were benched at 10 GHz only. At ss the TSPC stage dropped edges at 10.6 GHz while the
       top band reaches 10.56 GHz at 0.84 V and more toward vdd.
     - The chain counts exactly 32 from the lowest band at vctrl = 0 to the highest at vctrl = vdd, at
       every corner, driven by the oscillator.
     - ``divider`` deck, rows ``divider_periods_low``, ``divider_periods_high`` and ``divider_margin``
       at every corner.
   * - 4
     - The buffer's jitter row must come from the extracted layout, but only a schematic configuration
       exists, and no DRC or LVS runs on a landing.
     - A configuration of kind analog for the drawn buffer, and the extracted buffer in every bench.
     - Not covered yet. The buffer is not drawn, and this is listed.

Reading of the first loop
-------------------------

The first loop was read as a designer reads it: every netlist, the benches and the figures of a
clean-clone run. R11 and R12 were confirmed by an operating point of the bias cell and the oscillator
together, R13 by a 200 ns transient of the same pair, and R16 by the ten-cycle waveforms at tt and ss.

.. list-table::
   :header-rows: 1
   :widths: 4 40 30 30

   * - No.
     - Failing case
     - Fix
     - Covered by
   * - R1
     - Phase margin 47.96 deg at ss, from the varactors' load beside C3 behind R3 = 8 kohm.
     - Filter re-sized for the measured load: R1 8.1 kohm, C1 28 pF, C2 0.1 pF, R3 0.5 kohm, C3 0.05 pF.
     - ``model`` bench, row ``phase_margin``, every corner (54.3 deg at ss against a 55 deg aim,
       listed).
   * - R2
     - Nominal unity-gain frequency 5.47 MHz at tt against 4.5 to 5.5 MHz.
     - Re-centred as far as the oscillator's gain spread allows.
     - ``model`` bench, row ``loop_bandwidth_nominal``. It is 4.6 MHz, not 5.0 MHz, because the
       lowest gain at ff must still cross at 3 MHz, which is listed.
   * - R3
     - Static phase error 27.4 ps at ss, from a 220 ps reset pulse.
     - Reset from the flops' own nodes, matched switch fingers and a wider up source.
     - ``pump`` deck, 20 samples at every corner, row ``static_phase_error``. The pulse is 109 to
       242 ps over the corners, longer than the planned 100 ps, which is listed.
   * - R4
     - Thin-oxide stress held 20 ps in the loop, 1.287 V at tt and 1.352 V at ff, in the detector.
     - Three attempts are recorded in the design failures. None met the limit with the other rows held.
     - ``loop`` bench, row ``lv_stress_loop``, listed as out of reach with the kept detector's figure.
   * - R5
     - Oscillator stress 1.2626 V at ff from ripple on vctrl.
     - An RC filter to the varactors and a clamp just under vdd.
     - ``osc`` bench, row ``lv_stress_oscillator``.
   * - R6
     - near read low at ff at zero phase error.
     - The near flop samples the second flop against the first through a gate and rc delay.
     - ``near`` deck, rows ``near_window_lead`` and ``near_window_lag``, every corner.
   * - R7
     - Oscillator HBTs at 1.76 to 1.99 V collector-emitter at ff.
     - Sink collector resistors and a higher base bias.
     - ``osc`` bench, row ``hbt_vce_oscillator``, every corner.
   * - R8
     - Model agreement 18.9 % at ss with the cause unnamed.
     - The loop bench measures the pump current at the locked vctrl from the bias cell, the filter at
       the corner and the pump's capacitance at cp.
     - ``loop`` bench, row ``model_agreement``.
   * - R9
     - The crossings were run once, with 7.4 % overlap at slow-cold and 904 MHz/V at fast-hot.
     - Lower varactor taps that follow the threshold. ``make crossings`` records every block bench at
       four crossings.
     - ``osc`` bench rows ``band_overlap_cold`` and ``kvco_max``. ``make crossings`` ran on commit
       cc6142c, whose design is that of c3b7616 (doc/crossings.rst), and its misses are listed.
       The held-vctrl gain exceeds the ``kvco_max`` row that the osc deck's ramp meets, which is
       listed.
   * - R10
     - The first loop's check took 69 minutes and 3.8 CPU hours on 8 cores.
     - Benches measure only the bands they use, the pump deck runs the window points only, and the
       settling run is shorter.
     - The README's run-time table. The clean-clone check of efa3fa3 took 29.9 minutes and 2.17 CPU
       hours on 8 cores.
   * - R11
     - The bank's off-bias resistors loaded the ladder, so every tap moved with the band code.
     - The ladders drive gates only. vbank and the bank gates take buffered rails.
     - ``bias`` deck, row ``bias_tap_spread``, every corner.
   * - R12
     - Every output current followed the ladder's load, 26.3 to 30.5 uA at tt.
     - The output legs mirror a reference diode of their own.
     - ``bias`` deck, row ``bias_current_spread``. The loop bench measures the pump current from the
       bias cell. The osc and pump decks still take an ideal 25 uA.
   * - R13
     - A band step dragged vbg by 181 mV and icp by 41 %.
     - The bank gates have their own follower rail and drivers with 50 ns edges.
     - ``band_step`` deck, rows ``band_step_vbg_droop``, ``band_step_current``,
       ``band_step_lv_stress`` and ``band_step_bank_settle``, every corner.
   * - R14
     - Standby left vwin_en out, and a disabled vwin read inside the window.
     - vwin_en falls at entry and rises at wake. A disabled vwin reads vhi high.
     - ``logic`` bench (every enable in standby) and the ``standby`` deck's logic levels. No row holds
       the disabled vwin's output, which was read from an operating point.
   * - R15
     - A whole-top wake with the oscillator running costs about 40 CPU minutes.
     - The precharge runs with the tail off, and the mode edges follow in the same transient.
     - ``standby`` deck, 84 to 235 s a corner in the clean-clone check of efa3fa3. The kick comes
       9.6 ns after vco_en and restart two reference periods after div_en, so that the slow corner's
       fb edge follows restart before the entry.
   * - R16
     - The ten cycles passed their sign test through the restart latency at ss.
     - The reference leads the steady fb timing, and the correction is judged against the free run's
       drift beside the model's.
     - ``loop`` bench, ``correction_ps_per_cycle`` and ``model_correction_ps_per_cycle``. The
       transistors correct 2.4 and 2.9 ps a cycle at tt and ss against the model's 0.7 and 0.4, and
       1.2 against 1.8 at ff, which is listed.

Reading of the logic, model and corners
---------------------------------------

The landing of the logic, the model and the corners was read against the logic, the standby deck, the
model and a clean-clone run. R17 and R18 were measured with the model on the logic's timeline, R19 by
transistor runs of the oscillator held and stepped at tt and ff, R22 by the ten-cycle waveforms, and
R25 by the crossings' record.

.. list-table::
   :header-rows: 1
   :widths: 4 40 30 30

   * - No.
     - Failing case
     - Fix
     - Covered by
   * - R17
     - The first fb edge after restart came 1.9 to 2.4 ns after the launching reference edge, and the
       standby deck drove the logic's outputs after falling reference edges.
     - div8 resets with t1 and q2 high, one clk25 period later. The detector is held in reset while
       prech is high, so the pair after the release is read whatever the offset's sign. The standby
       deck drives every output a Liberty clock-to-output after a rising reference edge.
     - ``first_edge`` deck, own rows at every corner and at ss for both reference ends: met at tt,
       missed at ss and ff (listed, four attempts, the last two a reference-edge capture of restart and
       fb resynchronised to ck, measured in scratch decks and not kept). The model and the logic bench's plant take the
       offsets from ``tests/cases/first_edge_*.csv``, written by their generator.
   * - R18
     - The model's wake released the pump 0.17 to 0.25 us after the standby pin, the logic's about
       0.41 us, and the precharge register did not cover the slow and cold precharge.
     - The model reads the register values and the wake's leads from the RTL. div_en and restart come
       inside the precharge, the register is 20 cycles (256 ns), and the slowest precharge is 189 ns.
     - ``model`` bench rows ``relock`` and ``cold_lock``; the ``logic`` bench checks every wake edge and
       each cold lock against the same schedule; ``wake`` deck at ss and -40 C.
   * - R19
     - Tuning curves read 1.4 to 2.0 ns after a fresh operating point run 6 to 7 % steep against the
       settled oscillator, and the osc deck's ramp reads kvco_max 15 to 22 % low.
     - Settled staircases of every band cost 1,000 to 1,400 CPU s a model bench and were dropped. The
       varactor gate taps took up about a tenth of each move and returned it over 40 to 360 ns; they
       now hold 2 pF each, and vf's follower runs at three times its current, so a 20 mV step from
       the settled oscillator at lock reads within 3 % of the held curve's slope. The model and loop
       benches scale the locked band's gain by that step's ratio (0.975 at tt, 0.971 at ss, 0.994 at
       ff in the loop bench of the clean-clone check of 1c318c6), the model carries the step's remaining lag as a pole, and the filter is
       re-centred on those gains (R1 9.0 kohm, ripple filter 2 kohm). kvco_max reads held levels.
     - ``step_gain`` deck inside the ``model`` and ``loop`` benches, own row ``settled_gain_gap`` (met,
       2.5 to 3.0 %); ``phase_margin`` met at 50.9 deg at ss (both model, schematic, same check); ``osc`` deck own row ``kvco_max`` on held
       levels (missed, listed); settled_gain listed for the logic bench's curves, which keep the held
       slopes.
   * - R20
     - The pump, pump_current and osc decks took ideal 25 uA references.
     - The model's pump current comes from the bias cell at the locked vctrl (loop_pump deck), and the
       sampled pump deck runs on the bias cell. pump_current keeps an ideal reference for the mirror
       test and says so. The osc, tuning and step decks run on the bias cell.
     - ``pump`` deck row ``static_phase_error`` with 20 samples; ``osc`` deck rows and the ``model``
       bench's tuning runs.
   * - R21
     - The oscillator's base divider drew 57 uA from vcc in standby.
     - Gated by the enable with the follower-drain divider; vb settles within the precharge.
     - ``standby`` deck row ``standby_power``; ``wake`` deck prints vb's settling time.
   * - R22
     - The ten cycles started from a fresh operating point, with the oscillator still settling.
     - One run holds the loop with the reference copying fb until fb's period settles, then places the
       reference 20 ps ahead and releases it. The model starts from the error seen at the pump's
       switches, which explains the gap.
     - ``loop`` bench, ``correction_ps_per_cycle`` beside ``model_correction_ps_per_cycle``.
   * - R23
     - The plant held near's window at 50 ps, the spur took the last static error, and the dividers'
       jitter was a budget figure.
     - The plant takes near's window from ``tests/cases/near_*.csv``, and the spur the worst static
       error of the run. The dividers' share is estimated gate by gate along fb's first rising edge,
       each gate held at its crossing in a transient of the real chain, at every corner.
     - ``logic`` bench; ``model`` bench rows ``spur`` and ``jitter`` (``jitter_divider_ps``); the share
       over the plan's 0.06 ps budget is listed.
   * - R25
     - near read low at zero offset at ff, 125 C and 1.14 V, and at ss and -40 C a mismatch sample's
       top band gave 1 fb edge of 4.
     - The near flop samples a held copy of the flops' nor. The converter restores both sides with a
       cross-coupled pair.
     - ``near`` own rows at ff, 125 C and 1.14 V; ``divider`` own row at ss and -40 C with two
       samples, missed in sample 2 (listed).

Reading of the relock, the loop gain and the buffer's first drawing
-------------------------------------------------------------------

The landings of the relock and loop gain work and of the buffer's first drawing were read against the
changed netlists, the mode-change decks, the buffer's layout and a clean-clone run. R26 was found by
operating points with and without KLU, R31 by a run of div8 alone from the ff standby deck's last
state, and R32 by a run of the bias cell and oscillator through an entry.

.. list-table::
   :header-rows: 1
   :widths: 4 40 30 30

   * - No.
     - Failing case
     - Fix
     - Covered by
   * - R26
     - With the buffer's extraction beside the oscillator, the osc and tuning decks lost operating
       points at ss and ff. KLU loses them; the default solver finds them all.
     - The osc, tuning and standby decks run without KLU. signoff/opal.toml simulates the buffer's
       extraction in every bench. The 23 nets that reach no terminal are the resistors' bodies.
     - Every bench of ``opal.toml`` at every corner, on the extraction; README, buffer layout.
   * - R27
     - The ten transistor cycles start 10.7 MHz fast at ss and 5.1 MHz slow at ff.
     - Not yet mended.
     - None yet.
   * - R28
     - No logic-bench case has a divider that drops fb edges with vctrl at the rail.
     - Not yet mended.
     - None yet.
   * - R29
     - The check's CPU time nears its 3 hours before the flow and the logic's netlist are added.
     - Partly mended. Runs that no row reads are cut (about 900 CPU s), but with the flow, the netlist
       run and the logic's standby deck the check of 3f6b082 took 3.14 CPU hours and 34.0 minutes,
       listed as run_time.
     - Run-time table of the README.
   * - R30
     - opal/characterise.py holds both command benches and the deck runner.
     - Not yet mended.
     - None yet.
   * - R31
     - A standby entry with clk25 stopped high left div8's ck high, its t1 and q1 fought over, and
       276 uA drawn at tt; the standby power was read before any entry.
     - A low rstn clears div8's enable latch, so ck falls without a clock edge. The standby deck runs
       1.0 us past a real entry and reads its power there.
     - ``standby`` deck row ``standby_power`` after the entry, with the power before the wake beside it.
   * - R32
     - At entry the base divider's foot opened first, vb rose to vcc and the tail HBTs reached 1.66 to
       1.78 V collector-emitter.
     - A latch from the enable opens the top switch within a few ns, and the foot follows it.
     - ``standby`` deck figures ``hbt_vce_entry_v`` and ``hbt_vce_settled_v`` (listed with
       standby_hbt_vce, set by other HBTs).
   * - R33
     - Near lock the detector and pump's gain was 1.7 times the pump current, so the loop crossed
       over near 8 MHz at tt.
     - Reset from tap inverters, and drives that settle within the pulse.
     - ``pump`` deck's ``detector_gain`` figures, which the model takes.
   * - R34
     - Register 1 took the override code from a write's bits 2:0 but mapped it in bits 6:4.
     - A write takes it from bits 6:4.
     - ``logic`` bench case ``override_by_the_map_loads_its_code_on_wake``.
