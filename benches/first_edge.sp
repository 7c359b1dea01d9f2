first fb edge after the logic's restart, top level with the oscillator free at its band
.include spice/opal_top.sp

.param fref=312.5e6
.param period={1/fref}

* The band is the one nearest 10 GHz at 0.57 V in the corner's curves (tests/cases), picked by vdd.
.param band={vdd < 1.17 ? 2 : (vdd > 1.23 ? 6 : 3)}

vdd vdd 0 {vdd}
vcc vcc 0 {vcc}
vss vss 0 0

* band code and the 0.57 V tap
vb0 b0_src 0 {vdd*(band - 2*floor(band/2))}
rb0 b0_src b0 1k
vb1 b1_src 0 {vdd*(floor(band/2) - 2*floor(band/4))}
rb1 b1_src b1 1k
vb2 b2_src 0 {vdd*floor(band/4)}
rb2 b2_src b2 1k
vsel0 vsel0_src 0 {vdd}
rsel0 vsel0_src vsel0 1k
vsel1 vsel1_src 0 0
rsel1 vsel1_src vsel1 1k

* wake step 1 in progress
* prech, cp_en, vwin_en and vco_en are high from the operating point, so the pump's amplifier
* holds the filter at the tap and the oscillator runs at its band's frequency there.
ven en_src 0 {vdd}
rprech en_src prech 1k
rcp_en en_src cp_en 1k
rvwin_en en_src vwin_en 1k
rvco_en en_src vco_en 1k

* logic clock-to-output
* The logic has not been through its flow, so its delay from a rising clk_ref edge to div_en or
* restart is taken from the kit's Liberty files for the path sg13g2_dfrbp_1 (clock divider, 40 fF
* of clock load), sg13g2_and2_2 (the clock gate's AND, 21 flops and wire, 80 fF), sg13g2_dfrbp_1
* (standby controller, 5 fF) and sg13g2_buf_2 (output, 25 fF of wire and retime input).
* typ 1.20 V 25 C: 310 + 270 + 264 + 101 = 945 ps, 62 ps output slew (20 to 80 %)
* slow 1.08 V 125 C: 475 + 431 + 422 + 162 = 1489 ps, 96 ps
* fast 1.32 V -40 C: 206 + 175 + 168 + 66 = 615 ps, 41 ps
* The file is picked by vdd, so ss takes the slow file at 1.08 V and reads its delay long.
.param logic_delay={vdd < 1.17 ? 1.489n : (vdd > 1.23 ? 0.615n : 0.945n)}
.param logic_ramp={(vdd < 1.17 ? 96p : (vdd > 1.23 ? 41p : 62p))/0.6}

* reference segments
* Each restart sees its own clk25 phase, since the oscillator runs free. The reference is moved by
* shift1 and shift2 while restart is low, so the three restarts step across one clk25 period. The
* control section sets the shifts from the oscillator's frequency early in the run, to cancel the
* drift between the oscillator and the reference, and moves the later edges before they come.
.param edge=30p first=0.5n
.param launch0={first + 4*period}
.param launch1={first + 6*period}
.param launch2={first + 8*period}
vref0 ref_a 0 pulse(0 {vdd} {first} {edge} {edge} {period/2 - edge} {period} 6)
vref1 ref_b ref_a pulse(0 {vdd} {launch1} {edge} {edge} {period/2 - edge} {period} 2)
vref2 ref_c ref_b pulse(0 {vdd} {launch2} {edge} {edge} {period/2 - edge} {period} 2)
rref ref_c ref 100

* div_en and restart from logic edges
* div_en rises on the logic edge at the first reference edge and restart one logic cycle later.
* Restart then falls a period and 0.8 ns after each rise, past the first fb edge that it launches, and
* rises again on the reference edge two periods after its last launch, to keep the run short. Its low
* time of 1.6 ns or more is shorter than the logic's cycle, which is enough because the retime clears
* run, and with it div8, without a clock. Only the rise is measured.
.param rise0={launch0 + edge/2 + logic_delay - logic_ramp/2}
.param rise1={launch1 + edge/2 + logic_delay - logic_ramp/2}
.param rise2={launch2 + edge/2 + logic_delay - logic_ramp/2}
.param high={period + 0.8n}
.param div_rise={first + edge/2 + logic_delay - logic_ramp/2}
vdiv_en div_en 0 pwl(0 0 {div_rise} 0 {div_rise + logic_ramp} {vdd})
vrestart restart 0 pwl(0 0 {rise0} 0 {rise0 + logic_ramp} {vdd}
+ {rise0 + high} {vdd} {rise0 + high + logic_ramp} 0 {rise1} 0 {rise1 + logic_ramp} {vdd}
+ {rise1 + high} {vdd} {rise1 + high + logic_ramp} 0 {rise2} 0 {rise2 + logic_ramp} {vdd})
xwire_div_en div_en vss cparasitic c=20f
xwire_restart restart vss cparasitic c=20f

xtop ref outp outn fb near vlo vhi b0 b1 b2 vco_en div_en cp_en vwin_en prech vsel0 vsel1 restart vdd vcc vss
+ opal_top
xload_p outp vss cap_cmim w=7.3u l=7.3u
xload_n outn vss cap_cmim w=7.3u l=7.3u

* start the oscillator from the operating point
ikick xtop.lb xtop.la pulse(0 0.5m 10p 10p 10p 100p 1)

* trtol=3 keeps the steps near 2 ps while the oscillator runs, where the varactors' internal
* equations diverge at the default
.options method=trap trtol=3
.save v(ref) v(fb) v(restart) v(div_en) v(vdd) v(xtop.clk25) v(xtop.run) v(xtop.vop) v(xtop.von)

* values for the moved edges
.csparam vlogic={vdd}
.csparam period={period}
.csparam edge={edge}
.csparam ramp={logic_ramp}
.csparam high={high}
.csparam launch1={launch1}
.csparam launch2={launch2}
.csparam rise0={rise0}
.csparam rise1={rise1}
.csparam rise2={rise2}

.control
* oscillator and reference periods, dividers running
* The run pauses at 6 ns, well before the second launch, and goes on once the shifted edges are set. The
* stop after the third restart ends it, ahead of the bound given to tran.
let bound = launch2 + 2*period + 2n
set run_bound = "$&bound"
stop when time > 6n
tran 10p $run_bound 0 1n
let vl = v(vdd)[0]
let half = vl/2
meas tran osc_a when v(xtop.vop)=v(xtop.von) rise=20
meas tran osc_b when v(xtop.vop)=v(xtop.von) rise=50
meas tran ref_a when v(ref)=half rise=1
meas tran ref_b when v(ref)=half rise=2
let clk_period = 4*(osc_b - osc_a)/30
let ref_period = ref_b - ref_a

* shifts for steps of a third of clk25, net of the drift between restarts
let drift = 2*ref_period/clk_period
let frac1 = 1/3 - drift
let frac2 = 2/3 - 2*drift
let shift1 = clk_period*(frac1 - floor(frac1))
let shift2 = clk_period*(frac2 - floor(frac2))
let stop_time = ref_a + 9*ref_period + shift2 + 1.5n
set half_level = $&half
set stop = $&stop_time

* second and third launches and their restart rises, moved
let start1 = launch1 + shift1
let start2 = launch2 + shift2
let width = period/2 - edge
let up0 = rise0 + ramp
let down0 = rise0 + high
let low0 = down0 + ramp
let rise1_at = rise1 + shift1
let up1 = rise1_at + ramp
let down1 = rise1_at + high
let low1 = down1 + ramp
let rise2_at = rise2 + shift2
let up2 = rise2_at + ramp
alter @vref1[pulse] = [ 0 $&vlogic $&start1 $&edge $&edge $&width $&period 2 ]
alter @vref2[pulse] = [ 0 $&vlogic $&start2 $&edge $&edge $&width $&period 2 ]
alter @vrestart[pwl] = [ 0 0 $&rise0 0 $&up0 $&vlogic $&down0 $&vlogic $&low0 0 $&rise1_at 0 $&up1 $&vlogic $&down1 $&vlogic $&low1 0 $&rise2_at 0 $&up2 $&vlogic ]
delete all
stop when time > $stop
resume

* three restarts
let count = 1
while count <= 3
  meas tran restart_at when v(restart)=$half_level rise=$&count
  meas tran target when v(ref)=$half_level rise=1 from=$&restart_at
  meas tran first_fb when v(fb)=$half_level rise=1 from=$&restart_at
  meas tran first_clk when v(xtop.clk25)=$half_level rise=1 from=$&restart_at
  let offset = 1e12*(first_fb - target)
  let wait = 1e12*(first_clk - restart_at)
  echo "first_edge_offset_ps = $&offset"
  echo "restart_to_clk25_ps = $&wait"
  let count = count + 1
end
let steps = length(time)
echo "tran_steps = $&steps"
.endc
.end
