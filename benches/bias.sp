bias cell: output currents, ladder taps, power, start-up

* supplies: dc for the operating points, a 1 us ramp for the start-up run
vvdd vdd 0 dc {vdd} pwl(0 0 1u {vdd})
vvcc vcc 0 dc {vcc} pwl(0 0 1u {vcc})

* enables from 1.2 v logic through 1 kohm
ven_vco vco_drive 0 dc {vdd} pwl(0 0 1u {vdd})
ven_div div_drive 0 dc {vdd} pwl(0 0 1u {vdd})
ven_cp cp_drive 0 dc {vdd} pwl(0 0 1u {vdd} 5u {vdd} 5.05u 0 6u 0 6.05u {vdd})
ven_vwin vwin_drive 0 dc {vdd} pwl(0 0 1u {vdd})
rvco vco_drive vco_en 1k
rdiv div_drive div_en 1k
rcp cp_drive cp_en 1k
rvwin vwin_drive vwin_en 1k

xbias vco_en div_en cp_en vwin_en icp ivco idiv1 idiv2 iconv ibuf ivwin vpl vpm vph vvar vbank vbg vcc vdd 0 bias

* receiving diodes: lv nmos in the cmos blocks, npn in the hbt blocks
vm_icp icp icp_pin 0
xd_icp icp_pin icp_pin 0 0 sg13_lv_nmos w=2u l=0.5u
vm_ivwin ivwin ivwin_pin 0
xd_ivwin ivwin_pin ivwin_pin 0 0 sg13_lv_nmos w=2u l=0.5u
vm_ivco ivco ivco_pin 0
xd_ivco ivco_pin ivco_pin 0 0 npn13G2 Nx=1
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
cl_vvar vvar 0 100f
cl_vbank vbank 0 100f
cl_vbg vbg 0 100f

* bank inverters switching on vbg: 30 fc in 1 ns
iload_vbg vbg 0 dc 0 pulse(0 30u 7u 40p 40p 1n 1)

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
let active_power_mw = -(v(vdd)*i(vvdd) + v(vcc)*i(vvcc))*1e3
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

* standby: every enable low
alter ven_vco dc = 0
alter ven_div dc = 0
alter ven_cp dc = 0
alter ven_vwin dc = 0
op
let standby_power_mw = -(v(vdd)*i(vvdd) + v(vcc)*i(vvcc))*1e3
let standby_vcc_ua = -i(vvcc)*1e6
let standby_vdd_ua = -i(vvdd)*1e6
let standby_ileak_ua = (i(vm_icp) + i(vm_ivwin) + i(vm_ivco) + i(vm_ibuf) + i(vm_idiv1) + i(vm_idiv2) + i(vm_iconv))*1e6
let standby_vbg_v = v(vbg)
let standby_vpm_v = v(vpm)
echo "standby_power_mw = $&standby_power_mw"
echo "standby_vcc_ua = $&standby_vcc_ua"
echo "standby_vdd_ua = $&standby_vdd_ua"
echo "standby_ileak_ua = $&standby_ileak_ua"
echo "standby_vbg_v = $&standby_vbg_v"
echo "standby_vpm_v = $&standby_vpm_v"

* start-up: supplies and enables ramp from 0 in 1 us
alter ven_vco dc = {vdd}
alter ven_div dc = {vdd}
alter ven_cp dc = {vdd}
alter ven_vwin dc = {vdd}
tran 5n 8u 0 10n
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
meas tran vbg_min min v(vbg) from=7u to=7.5u
meas tran icp_max max i(vm_icp) from=7u to=7.5u
let startup_icp_ua = startup_icp*1e6
let startup_settle_us = startup_settle*1e6
let icp_gated_ua = icp_gated*1e6
let cp_enable_settle_ns = (cp_enable_settle - 6u)*1e9
let vbg_droop_mv = (startup_vbg_v - vbg_min)*1e3
let ivco_glitch_pct = 100*max(startup_icp - ivco_low, ivco_high - startup_icp)/startup_icp
let icp_bump_pct = (icp_max/startup_icp - 1)*100
echo "startup_vbg_v = $&startup_vbg_v"
echo "startup_icp_ua = $&startup_icp_ua"
echo "startup_settle_us = $&startup_settle_us"
echo "vbg_peak_v = $&vbg_peak_v"
echo "icp_gated_ua = $&icp_gated_ua"
echo "cp_enable_settle_ns = $&cp_enable_settle_ns"
echo "vbg_droop_mv = $&vbg_droop_mv"
echo "icp_bump_pct = $&icp_bump_pct"
echo "ivco_glitch_pct = $&ivco_glitch_pct"
.endc
.end
