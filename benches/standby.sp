standby entry, standby and wake of the top level
.include spice/opal_top.sp
.include benches/standby_saves.sp

vdd vdd 0 {vdd}
vcc vcc 0 {vcc}
vss vss 0 0

* band code held
vb0 b0 0 {vdd}
vb1 b1 0 {vdd}
vb2 b2 0 0
vsel0 vsel0 0 {vdd}
vsel1 vsel1 0 0

* logic edges
* The logic clock is the reference divided by 4, so logic edge m falls on reference edge 5 + 4m, and
* every output follows it by the logic's clock-to-output. That delay is the Liberty estimate of
* benches/first_edge.sp (clock divider flop, clock gate, controller flop and output buffer), picked
* by vdd, since the logic has not been through its flow.
.param ref_start=0.2n ref_period=3.2n ref_edge=30p
.param logic_delay={vdd < 1.17 ? 1.489n : (vdd > 1.23 ? 0.615n : 0.945n)}
.param logic_ramp={(vdd < 1.17 ? 96p : (vdd > 1.23 ? 41p : 62p))/0.6}
.param logic_zero={ref_start + 5*ref_period + ref_edge/2 + logic_delay - logic_ramp/2}
.param logic_cycle={4*ref_period}

* sequence in logic cycles
* Cycle 0 is the wake edge, the third logic edge after the standby pin, and the counts are those of
* rtl/standby_controller.sv with the 20-cycle precharge register of rtl/registers.sv. Wake: prech,
* cp_en and vwin_en at cycle 0, div_en and ready at 19, restart at 20, and prech falls at 21 as the
* timer ends with the sequencer already active. Entry: ready falls one cycle after the request and
* every enable on the next. The request is placed on the first cycle after release, with lock taken
* as given, which is the earliest entry the controller allows.
.param wake_cycle=0 divide_cycle=19 restart_cycle=20 release_cycle=21 entry_cycle=23
* The logic raises vco_en with prech. It is held back to one cycle before div_en, so that the
* precharge keeps its long steps with the oscillator's tail off. At div_en the tank swing is 84 % of
* its final level at ff and 60 % at tt. At ss the kick's ring dies and the oscillator grows by itself
* about 5 ns after div_en, so there the dividers start before the oscillator.
.param oscillator_cycle=18
.param wake_at={logic_zero + wake_cycle*logic_cycle}
.param oscillator_at={logic_zero + oscillator_cycle*logic_cycle}
.param divide_at={logic_zero + divide_cycle*logic_cycle}
.param restart_at={logic_zero + restart_cycle*logic_cycle}
.param release_at={logic_zero + release_cycle*logic_cycle}
.param entry_at={logic_zero + entry_cycle*logic_cycle}
.param settle_cycles=80
.param end_edge={5 + 4*(entry_cycle + settle_cycles)}
.param stop_at={ref_start + end_edge*ref_period + ref_period/4}

* phase lengths
* Each phase after the wake edge is as long as the logic makes it, and the entry is the earliest one,
* so the oscillator runs only from one cycle before div_en to the entry (about 64 ns). The operating
* point is the standby state before any wake. The run goes on 80 logic cycles (1.0 us) past the entry,
* where the power at ss and ff reads within 0.3 % of the power before the wake. The drains
* of the off tail switches and the open collectors above them are held by leakage alone and still
* creep back towards their operating point levels by a few mV per us at 5 us, which no practical run
* can follow, so hbt_vce_before_wake_v stands for their settled level.

* logic outputs through 1 kohm
vcp_en cp_en_src 0 pwl(0 0 {wake_at} 0 {wake_at + logic_ramp} {vdd} {entry_at} {vdd} {entry_at + logic_ramp} 0)
rcp_en cp_en_src cp_en 1k
vvwin_en vwin_en_src 0 pwl(0 0 {wake_at} 0 {wake_at + logic_ramp} {vdd} {entry_at} {vdd} {entry_at + logic_ramp} 0)
rvwin_en vwin_en_src vwin_en 1k
vprech prech_src 0 pwl(0 0 {wake_at} 0 {wake_at + logic_ramp} {vdd} {release_at} {vdd} {release_at + logic_ramp} 0)
rprech prech_src prech 1k
vvco_en vco_en_src 0 pwl(0 0 {oscillator_at} 0 {oscillator_at + logic_ramp} {vdd} {entry_at} {vdd}
+ {entry_at + logic_ramp} 0)
rvco_en vco_en_src vco_en 1k
vdiv_en div_en_src 0 pwl(0 0 {divide_at} 0 {divide_at + logic_ramp} {vdd} {entry_at} {vdd} {entry_at + logic_ramp} 0)
rdiv_en div_en_src div_en 1k
vrestart restart_src 0 pwl(0 0 {restart_at} 0 {restart_at + logic_ramp} {vdd} {entry_at} {vdd}
+ {entry_at + logic_ramp} 0)
rrestart restart_src restart 1k

* reference, 30 ps edges through 100 ohm
* The reference pauses through most of the precharge, where its edges would take most of the
* steps. The pump's switches are held off there and fb is still, so those edges would only repeat
* the detector's response to the standby and later edges. It resumes in phase, 8 reference periods
* before vco_en. The chip's reference keeps running in standby, but here it pauses again 8 periods
* after the entry while the hold networks settle, since its edges would only repeat the standby
* response of the detector's inputs. It resumes 8 periods before the run's last logic cycle, over
* which the standby power is averaged.
vref_early ref_early 0 pulse(0 {vdd} {ref_start} {ref_edge} {ref_edge} {ref_period/2 - ref_edge} {ref_period} 9)
vref_late ref_late ref_early pulse(0 {vdd} {ref_start + (5 + 4*oscillator_cycle - 8)*ref_period} {ref_edge} {ref_edge}
+ {ref_period/2 - ref_edge} {ref_period} {4*(entry_cycle - oscillator_cycle) + 17})
vref_end ref_src ref_late pulse(0 {vdd} {ref_start + (end_edge - 12)*ref_period} {ref_edge} {ref_edge}
+ {ref_period/2 - ref_edge} {ref_period})
rref ref_src ref 100

xtop ref outp outn fb near vlo vhi b0 b1 b2 vco_en div_en cp_en vwin_en prech vsel0 vsel1 restart vdd vcc vss
+ opal_top
xload_p outp vss cap_cmim w=7.3u l=7.3u
xload_n outn vss cap_cmim w=7.3u l=7.3u

* A transient holds no device noise, so a 20 fC kick across the tank starts the oscillator once its
* tail is on, 9.6 ns after vco_en. At ss a kick 3.2 or 6.4 ns after vco_en dies away before the tail has
* come up.
ikick xtop.la xtop.lb pulse(0 1m {oscillator_at + logic_ramp/2 + 9.6n} 10p 10p 10p 1)

* trtol=3 keeps the steps near 2 ps while the oscillator runs and leaves the quiet precharge its long
* steps. At the default trtol the ss oscillator grew by itself through 50 ps steps, and the run stopped
* with a time step too small in its tail. KLU is not used, because with the buffer's extraction it lost
* the operating point at ff (gmin and source stepping failed), which the default solver finds.
.options method=trap trtol=3
.save i(vdd) i(vcc) v(xtop.xvco.vb)
.tran 10p {stop_at} 0 1n
.control
run
let steps = length(time)
echo "tran_steps = $&steps"
write standby.raw
.endc
.end
