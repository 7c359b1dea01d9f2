band step: bank rail droop, bias currents and the off bias's settling as the band code steps, oscillator tail off

vvdd vdd 0 {vdd}
vvcc vcc 0 {vcc}

* bias enables high through 1 kohm; the oscillator's own enable stays low, so its tail is off
ven ven_drive 0 {vdd}
rvco ven_drive vco_en 1k
rdiv ven_drive div_en 1k
rcp ven_drive cp_en 1k
rvwin ven_drive vwin_en 1k

* code 3, then 4, 0, 7 and 0 again, 50 ps edges through 1 kohm
vb0 b0_drive 0 pwl(0 {vdd} 100n {vdd} 100.05n 0 1100n 0 1100.05n {vdd} 1600n {vdd} 1600.05n 0)
vb1 b1_drive 0 pwl(0 {vdd} 100n {vdd} 100.05n 0 1100n 0 1100.05n {vdd} 1600n {vdd} 1600.05n 0)
vb2 b2_drive 0 pwl(0 0 100n 0 100.05n {vdd} 600n {vdd} 600.05n 0 1100n 0 1100.05n {vdd} 1600n {vdd} 1600.05n 0)
rb0 b0_drive b0 1k
rb1 b1_drive b1 1k
rb2 b2_drive b2 1k

xbias vco_en div_en cp_en vwin_en icp ivco idiv1 idiv2 iconv ibuf ivwin vpl vpm vph vvar vbank vbg vcc vdd 0 bias

* oscillator at the precharge level
vm_ivco ivco ivco_pin 0
vvctrl vctrl_drive 0 0.57
rvctrl vctrl_drive vctrl 1k
xvco la lb outp outn vctrl b0 b1 b2 0 ivco_pin vvar vbank vbg vcc vdd 0 vco
xcoil la lb vcc coil
xw_outp outp 0 cparasitic c=20f
xw_outn outn 0 cparasitic c=20f

* receiving diodes for the other legs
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
tran 0.1n 2100n 0 1n
set wr_singlescale
set wr_vecnames
wrdata band_step.txt all

* levels before the first step
meas tran vbg_rest find v(vbg) at=95n
meas tran vpm_rest find v(vpm) at=95n
meas tran vbank_rest find v(vbank) at=95n
meas tran vvar_rest find v(vvar) at=95n
meas tran vbg_low min v(vbg) from=100n to=2100n
meas tran vbg_high max v(vbg) from=100n to=2100n
meas tran vpm_low min v(vpm) from=100n to=2100n
meas tran vpm_high max v(vpm) from=100n to=2100n
meas tran vbank_low min v(vbank) from=100n to=2100n
meas tran vvar_low min v(vvar) from=100n to=2100n
let vbg_droop_mv = (vbg_rest - vbg_low)*1e3
let vbg_rise_mv = (vbg_high - vbg_rest)*1e3
let vpm_step_mv = max(vpm_high - vpm_rest, vpm_rest - vpm_low)*1e3
let vbank_droop_mv = (vbank_rest - vbank_low)*1e3
let vvar_droop_mv = (vvar_rest - vvar_low)*1e3

* largest excursion of any output current from its level before the first step
* unlet first, since a failed measure would keep the last leg's value
let bias_current_step_pct = 0
foreach leg vm_icp vm_ivwin vm_ivco vm_ibuf vm_idiv1 vm_idiv2 vm_iconv
  unlet rest low high
  meas tran rest find i($leg) at=95n
  meas tran low min i($leg) from=100n to=2100n
  meas tran high max i($leg) from=100n to=2100n
  let excursion = 100*max(high - rest, rest - low)/rest
  let bias_current_step_pct = max(bias_current_step_pct, excursion)
end

* bit 2's gate edge at the step from code 3 to 4
let gate_low = 0.1*vbg_rest
let gate_high = 0.9*vbg_rest
meas tran gate_start when v(xvco.g2)=gate_low rise=1 from=100n to=600n
meas tran gate_end when v(xvco.g2)=gate_high rise=1 from=100n to=600n
let gate_rise_ns = (gate_end - gate_start)*1e9

echo "vbg_droop_mv = $&vbg_droop_mv"
echo "vbg_rise_mv = $&vbg_rise_mv"
echo "vpm_step_mv = $&vpm_step_mv"
echo "vbank_droop_mv = $&vbank_droop_mv"
echo "vvar_droop_mv = $&vvar_droop_mv"
echo "bias_current_step_pct = $&bias_current_step_pct"
echo "gate_rise_ns = $&gate_rise_ns"
.endc
.end
