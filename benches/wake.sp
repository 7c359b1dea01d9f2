wake from standby: filter precharge by the pump's amplifier, with bias, pump, filter and window on transistors

.param start=0

vvdd vdd 0 {vdd}
vvcc vcc 0 {vcc}

* band code 3 held through standby; vsel picks the 0.57 v tap
vb0 b0_drive 0 {vdd}
vb1 b1_drive 0 {vdd}
vb2 b2_drive 0 0
rb0 b0_drive b0 1k
rb1 b1_drive b1 1k
rb2 b2_drive b2 1k
vsel0 sel0_drive 0 {vdd}
vsel1 sel1_drive 0 0
rsel0 sel0_drive vsel0 1k
rsel1 sel1_drive vsel1 1k

* wake step 1 at 20 ns: prech, cp_en, vwin_en and vco_en rise together, 50 ps edges through 1 kohm
vwake wake_drive 0 pwl(0 0 20n 0 20.05n {vdd})
rprech wake_drive prech 1k
rcp_en wake_drive cp_en 1k
rvwin_en wake_drive vwin_en 1k
rvco_en wake_drive vco_en 1k
vdiv div_drive 0 0
rdiv_en div_drive div_en 1k

* detector outputs as the reference leaves them with the dividers off: up held, dn idle
vup up_drive 0 {vdd}
vupb upb_drive 0 0
vdn dn_drive 0 0
vdnb dnb_drive 0 {vdd}
rup up_drive up 1k
rupb upb_drive upb 1k
rdn dn_drive dn 1k
rdnb dnb_drive dnb 1k

xbias vco_en div_en cp_en vwin_en icp_out ivco idiv1 idiv2 iconv ibuf ivwin vpl vpm vph vvar vbank vbg vcc vdd 0 bias
vm_icp icp_out icp 0
xpump up upb dn dnb cp_en prech vsel0 vsel1 icp vpl vpm vph cp drv vdd 0 chargepump
xfilter cp vctrl drv prech vdd 0 loopfilter
xwin vctrl vwin_en ivwin vpl vph vlo vhi vdd 0 vwin

* oscillator enabled with the others, as at wake, so vb's recovery shows beside the precharge
* The tank's sides are tied, so that it cannot start from rounding noise and hold the run at 10 ghz steps.
* It then loads vctrl as a static load, and vb settles about 6 mv above its level with the tank running.
xvco la lb vop von vctrl b0 b1 b2 vco_en ivco vvar vbank vbg vcc vdd 0 vco
xcoil la lb vcc coil
xtie la lb 0 rppd w=10u l=0.5u
xw_vop vop 0 cparasitic c=20f
xw_von von 0 cparasitic c=20f
xw_vctrl vctrl 0 cparasitic c=8f
xw_vlo vlo 0 cparasitic c=10f
xw_vhi vhi 0 cparasitic c=10f

* buffer leg, on with vco_en
xd_ibuf ibuf ibuf 0 0 npn13G2 Nx=1

* filter nodes at the level standby left: discharged, or an old level at the window's top
.ic v(cp)={start} v(xfilter.zero)={start} v(vctrl)={start}

* a 10 ps gmin lets the step control through the tail turning on at ss, where the default stalls; it shifts no level here by more than picoamps
.options method=trap gmin=1e-11
.control
set finish = 820n
set levels = ( )
set times = ( )
foreach begin 0 0.84
  alterparam start = $begin
  reset
  unlet drift_low drift_high run_high bias_current tap vb_high vb_low
  tran 0.2n $finish 0 1n

  * time from the wake edge to the last moment any filter node is more than 5 mv from its final level
  let last = length(time) - 1
  let cp_final = v(cp)[last]
  let zero_final = v(xfilter.zero)[last]
  let level = v(vctrl)[last]
  let outside = (abs(v(cp) - cp_final) gt 5m) | (abs(v(xfilter.zero) - zero_final) gt 5m) | (abs(v(vctrl) - level) gt 5m)
  let precharge = (vecmax(time*outside) - 20n)*1e9

  * vb from the enable's rise until it stays within 5 mv of its final level
  let vb_final = v(xvco.vb)[last]
  let vb_outside = abs(v(xvco.vb) - vb_final) gt 5m
  let vb_settle = (vecmax(time*vb_outside) - 20n)*1e9
  meas tran vb_low min v(xvco.vb) from=620n to=$finish
  meas tran vb_high max v(xvco.vb) from=620n to=$finish
  let vb_drift_mv = (vb_high - vb_low)*1e3

  * the final level must be final, and the pump must stay biased with its switches off
  * the bias current is averaged, since trap rings on the series source from step to step
  meas tran drift_low min v(vctrl) from=620n to=$finish
  meas tran drift_high max v(vctrl) from=620n to=$finish
  meas tran run_high max v(xpump.run) from=21n to=$finish
  meas tran bias_current avg i(vm_icp) from=620n to=$finish
  meas tran tap find v(vpm) at=$finish
  let drift_mv = (drift_high - drift_low)*1e3
  let offset_mv = (level - tap)*1e3
  let icp_ua = bias_current*1e6

  echo "start_v = $begin"
  echo "start_settle_ns = $&precharge"
  echo "start_level_v = $&level"
  echo "start_offset_mv = $&offset_mv"
  echo "start_drift_mv = $&drift_mv"
  echo "switch_run_v = $&run_high"
  echo "amplifier_icp_ua = $&icp_ua"
  echo "vb_settle_ns = $&vb_settle"
  echo "vb_v = $&vb_final"
  echo "vb_drift_mv = $&vb_drift_mv"
  let steps = length(time)
  echo "tran_steps = $&steps"
  set times = ( $times "$&precharge" )
  set levels = ( $levels "$&level" )
end

* the slower start and the level farther from 0.57 v
let first = $times[1]
let second = $times[2]
let precharge_ns = max(first, second)
let low_level = $levels[1]
let high_level = $levels[2]
let precharge_level_v = low_level
if abs(high_level - 0.57) > abs(low_level - 0.57)
  let precharge_level_v = high_level
end
echo "precharge_ns = $&precharge_ns"
echo "precharge_level_v = $&precharge_level_v"
.endc
.end
