bias cell with the oscillator attached: taps and currents over the band code, power, start-up

* supplies: dc for the operating points, a 1 us ramp for the start-up run
vvdd vdd 0 dc {vdd} pwl(0 0 1u {vdd})
vvcc vcc 0 dc {vcc} pwl(0 0 1u {vcc})
vm_bias_vdd vdd bias_vdd 0
vm_bias_vcc vcc bias_vcc 0

* enables from 1.2 v logic through 1 kohm
ven_vco vco_drive 0 dc {vdd} pwl(0 0 1u {vdd})
ven_div div_drive 0 dc {vdd} pwl(0 0 1u {vdd})
ven_cp cp_drive 0 dc {vdd} pwl(0 0 1u {vdd} 5u {vdd} 5.05u 0 6u 0 6.05u {vdd})
ven_vwin vwin_drive 0 dc {vdd} pwl(0 0 1u {vdd})
rvco vco_drive vco_en 1k
rdiv div_drive div_en 1k
rcp cp_drive cp_en 1k
rvwin vwin_drive vwin_en 1k

* band code through 1 kohm
vb0 b0_drive 0 dc 0
vb1 b1_drive 0 dc 0
vb2 b2_drive 0 dc 0
rb0 b0_drive b0 1k
rb1 b1_drive b1 1k
rb2 b2_drive b2 1k

xbias vco_en div_en cp_en vwin_en icp ivco idiv1 idiv2 iconv ibuf ivwin vpl vpm vph vvar vbank vbg bias_vcc bias_vdd 0 bias

* oscillator with its tail off, vctrl at the precharge level
vm_ivco ivco ivco_pin 0
vvctrl vctrl_drive 0 0.57
rvctrl vctrl_drive vctrl 1k
xvco la lb outp outn vctrl b0 b1 b2 0 ivco_pin vvar vbank vbg vcc vdd 0 vco
xcoil la lb vcc coil
xw_outp outp 0 cparasitic c=20f
xw_outn outn 0 cparasitic c=20f

* receiving diodes: lv nmos in the cmos blocks, npn in the hbt blocks
vm_icp icp icp_pin 0
xd_icp icp_pin icp_pin 0 0 sg13_lv_nmos w=2u l=0.5u
vm_ivwin ivwin ivwin_pin 0
xd_ivwin ivwin_pin ivwin_pin 0 0 sg13_lv_nmos w=2u l=0.5u
vm_ibuf ibuf ibuf_pin 0
xd_ibuf ibuf_pin ibuf_pin 0 0 npn13G2 Nx=1
vm_idiv1 idiv1 idiv1_pin 0
xd_idiv1 idiv1_pin idiv1_pin 0 0 npn13G2 Nx=1
vm_idiv2 idiv2 idiv2_pin 0
xd_idiv2 idiv2_pin idiv2_pin 0 0 npn13G2 Nx=1
vm_iconv iconv iconv_pin 0
xd_iconv iconv_pin iconv_pin 0 0 npn13G2 Nx=1

* tap loads: gate-level estimates
cl_vpl vpl 0 50f
cl_vpm vpm 0 50f
cl_vph vph 0 50f

.options method=trap
.control
op
let icp_ua = i(vm_icp)*1e6
let ivwin_ua = i(vm_ivwin)*1e6
let ivco_ua = i(vm_ivco)*1e6
let ibuf_ua = i(vm_ibuf)*1e6
let idiv1_ua = i(vm_idiv1)*1e6
let idiv2_ua = i(vm_idiv2)*1e6
let iconv_ua = i(vm_iconv)*1e6
let vpl_v = v(vpl)
let vpm_v = v(vpm)
let vph_v = v(vph)
let vvar_v = v(vvar)
let vbank_v = v(vbank)
let vbg_v = v(vbg)
let active_power_mw = (v(bias_vdd)*i(vm_bias_vdd) + v(bias_vcc)*i(vm_bias_vcc))*1e3
echo "icp_ua = $&icp_ua"
echo "ivwin_ua = $&ivwin_ua"
echo "ivco_ua = $&ivco_ua"
echo "ibuf_ua = $&ibuf_ua"
echo "idiv1_ua = $&idiv1_ua"
echo "idiv2_ua = $&idiv2_ua"
echo "iconv_ua = $&iconv_ua"
echo "vpl_v = $&vpl_v"
echo "vpm_v = $&vpm_v"
echo "vph_v = $&vph_v"
echo "vvar_v = $&vvar_v"
echo "vbank_v = $&vbank_v"
echo "vbg_v = $&vbg_v"
echo "active_power_mw = $&active_power_mw"
let supply = v(vdd)
set vlogic = "$&supply"

* every band code; each op makes a new plot, so the values gather in const
* a list variable counts from 1
setplot const
let taps = vector(48)
let currents = vector(56)
foreach code 0 1 2 3 4 5 6 7
  let bit2 = floor($code/4)
  let bit1 = floor(($code - 4*bit2)/2)
  let bit0 = $code - 4*bit2 - 2*bit1
  let level0 = bit0*$vlogic
  let level1 = bit1*$vlogic
  let level2 = bit2*$vlogic
  alter vb0 dc = level0
  alter vb1 dc = level1
  alter vb2 dc = level2
  op
  let row = vector(13)
  let row[0] = v(vpl)
  let row[1] = v(vpm)
  let row[2] = v(vph)
  let row[3] = v(vvar)
  let row[4] = v(vbank)
  let row[5] = v(vbg)
  let row[6] = i(vm_icp)
  let row[7] = i(vm_ivwin)
  let row[8] = i(vm_ivco)
  let row[9] = i(vm_ibuf)
  let row[10] = i(vm_idiv1)
  let row[11] = i(vm_idiv2)
  let row[12] = i(vm_iconv)
  set values = ( )
  foreach k 0 1 2 3 4 5 6 7 8 9 10 11 12
    let value = row[$k]
    set values = ( $values $&value )
  end
  setplot const
  foreach k 1 2 3 4 5 6
    let taps[$code*6 + $k - 1] = $values[$k]
  end
  foreach k 7 8 9 10 11 12 13
    let currents[$code*7 + $k - 7] = $values[$k]
  end
end

* spread of each quantity over the codes, against its mean
setplot const
let tap_spread_pct = 0
let current_spread_pct = 0
foreach k 0 1 2 3 4 5
  let column = taps[$k]
  let low = column
  let high = column
  let total = 0
  foreach code 0 1 2 3 4 5 6 7
    let value = taps[$code*6 + $k]
    let low = min(low, value)
    let high = max(high, value)
    let total = total + value
  end
  let spread = 100*(high - low)/(total/8)
  let tap_spread_pct = max(tap_spread_pct, spread)
  set spread$k = "$&spread"
end
foreach k 0 1 2 3 4 5 6
  let column = currents[$k]
  let low = column
  let high = column
  let total = 0
  foreach code 0 1 2 3 4 5 6 7
    let value = currents[$code*7 + $k]
    let low = min(low, value)
    let high = max(high, value)
    let total = total + value
  end
  let spread = 100*(high - low)/(total/8)
  let current_spread_pct = max(current_spread_pct, spread)
  set current$k = "$&spread"
end
echo "vpl_spread_pct = $spread0"
echo "vpm_spread_pct = $spread1"
echo "vph_spread_pct = $spread2"
echo "vvar_spread_pct = $spread3"
echo "vbank_spread_pct = $spread4"
echo "vbg_spread_pct = $spread5"
echo "icp_spread_pct = $current0"
echo "ivwin_spread_pct = $current1"
echo "ivco_spread_pct = $current2"
echo "ibuf_spread_pct = $current3"
echo "idiv1_spread_pct = $current4"
echo "idiv2_spread_pct = $current5"
echo "iconv_spread_pct = $current6"
echo "tap_spread_pct = $&tap_spread_pct"
echo "current_spread_pct = $&current_spread_pct"

* standby: every enable low, code 0
alter vb0 dc = 0
alter vb1 dc = 0
alter vb2 dc = 0
alter ven_vco dc = 0
alter ven_div dc = 0
alter ven_cp dc = 0
alter ven_vwin dc = 0
op
let standby_power_mw = (v(bias_vdd)*i(vm_bias_vdd) + v(bias_vcc)*i(vm_bias_vcc))*1e3
let standby_vcc_ua = i(vm_bias_vcc)*1e6
let standby_vdd_ua = i(vm_bias_vdd)*1e6
let standby_ileak_ua = (i(vm_icp) + i(vm_ivwin) + i(vm_ivco) + i(vm_ibuf) + i(vm_idiv1) + i(vm_idiv2) + i(vm_iconv))*1e6
let standby_vbg_v = v(vbg)
let standby_vpm_v = v(vpm)
let standby_vbank_v = v(vbank)
echo "standby_power_mw = $&standby_power_mw"
echo "standby_vcc_ua = $&standby_vcc_ua"
echo "standby_vdd_ua = $&standby_vdd_ua"
echo "standby_ileak_ua = $&standby_ileak_ua"
echo "standby_vbg_v = $&standby_vbg_v"
echo "standby_vpm_v = $&standby_vpm_v"
echo "standby_vbank_v = $&standby_vbank_v"

* start-up: supplies and enables ramp from 0 in 1 us
alter ven_vco dc = {vdd}
alter ven_div dc = {vdd}
alter ven_cp dc = {vdd}
alter ven_vwin dc = {vdd}
* The step stays well under the enables' 50 ns edges, since a 10 ns step across the cp_en fall at ss
* stopped in the oscillator's tail HBT once the enable pins couple into the legs' gate bus.
tran 1n 8u 0 2n
meas tran startup_vbg_v find v(vbg) at=4.9u
meas tran startup_icp find i(vm_icp) at=4.9u
meas tran vbg_peak_v max v(vbg) from=0 to=4.9u
let vbg_band = 0.99*startup_vbg_v
meas tran startup_settle when v(vbg)=vbg_band rise=last from=0 to=4.9u
meas tran icp_gated find i(vm_icp) at=5.9u
let icp_band = 0.99*startup_icp
meas tran cp_enable_settle when i(vm_icp)=icp_band rise=last from=6u to=6.9u
meas tran ivco_low min i(vm_ivco) from=5u to=5.9u
meas tran ivco_high max i(vm_ivco) from=6u to=6.9u
let startup_icp_ua = startup_icp*1e6
let startup_settle_us = startup_settle*1e6
let icp_gated_ua = icp_gated*1e6
let cp_enable_settle_ns = (cp_enable_settle - 6u)*1e9
let ivco_glitch_pct = 100*max(startup_icp - ivco_low, ivco_high - startup_icp)/startup_icp
echo "startup_vbg_v = $&startup_vbg_v"
echo "startup_icp_ua = $&startup_icp_ua"
echo "startup_settle_us = $&startup_settle_us"
echo "vbg_peak_v = $&vbg_peak_v"
echo "icp_gated_ua = $&icp_gated_ua"
echo "cp_enable_settle_ns = $&cp_enable_settle_ns"
echo "ivco_glitch_pct = $&ivco_glitch_pct"
.endc
.end
