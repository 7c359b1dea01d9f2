Design review
=============

The plan was read three times before any circuit was drawn, with only the requirements and the plan at
hand. Each reading worked concrete cases by hand or with small calculations and kept only the faults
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
     - ``osc`` bench at tt, ss and ff, printing ``margin_low_pct`` and ``margin_high_pct``. The
       cold-slow and hot-fast crossings are not run yet.
   * - 2
     - high
     - A fixed 6-count cal_fail rule rejects reachable targets (band 7 at ff with a 304.7 MHz reference
       misses by 7.5 counts at vpre yet reaches 9.750 GHz at 0.30 V).
     - Decide from the bracket. An end code that misses by more than 4 counts gets one window at the
       window edge toward the target, and cal_fail follows only if that still falls short.
     - Not covered yet. The logic and its bench are not built.
   * - 3
     - high
     - The first filter gave 51.9 degrees at tt once the detector's half-period delay was counted, and
       43 degrees at ss with a PTAT pump current.
     - R1 10.5 kohm, C1 16 pF, C2 0.5 pF, R3 8 kohm, C3 0.15 pF, with the pump current set by a
       bandgap voltage over rppd matched to R1. The margin includes the delay and the varactor load.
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
     - ``standby`` bench on the top netlist, whose buffer enable is wired to vco_en.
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
     - Partly: the ``pump`` bench prints the static phase error at vctrl 0.9 and 1.0 V. The logic
       bench is not built.
   * - 10
     - medium
     - Four 1.64 us windows put lock 6.6 us after a wake, or a lock kept through standby stays high
       while the output is 115 MHz off.
     - Lock is cleared on standby and asserted from near held for 32 logic cycles with the last
       window exact.
     - Not covered yet. The logic and the model's wake with the logic in the loop are not built.
   * - 11
     - medium
     - A counter cleared and started through synchronisers clocked by fb leaves a dead fb reading the
       old 512, or hangs.
     - A free-running Gray counter sampled in the logic domain at each window's start and end.
     - Not covered yet. The logic is not built.
   * - 12
     - medium
     - Standby during a search holds a code the search never chose, and the wake skips the search.
     - Standby is accepted only while locked, and a calibrated flag forces a search on wake.
     - Not covered yet. The logic is not built.
