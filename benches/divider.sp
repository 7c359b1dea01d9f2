divider chain across the tuning range

* supplies, with a source of its own for each divider block
vcc vcc 0 {vcc}
vdd vdd 0 {vdd}
vcc_div1 vcc_div1 0 {vcc}
vcc_div2 vcc_div2 0 {vcc}
vcc_conv vcc_conv 0 {vcc}
vdd_conv vdd_conv 0 {vdd}
vdd_retime vdd_retime 0 {vdd}
vdd_div8 vdd_div8 0 {vdd}

* logic outputs through 1 kohm
vvco_en vco_en_s 0 {vdd}
rvco_en vco_en_s vco_en 1k
vdiv_en div_en_s 0 {vdd}
rdiv_en div_en_s div_en 1k
vbit0 b0_s 0 0
rbit0 b0_s b0 1k
vbit1 b1_s 0 0
rbit1 b1_s b1 1k
vbit2 b2_s 0 0
rbit2 b2_s b2 1k
vrestart restart_s 0 pwl(0 0 1.5n 0 1.55n {vdd})
rrestart restart_s restart 1k

* vctrl at vdd for the top band and at 0 for the lowest, through 1 kohm
vctl vctrl_s 0 {vdd}
rctl vctrl_s vctrl 1k

* bias with the pump and window legs off
xbias vco_en div_en 0 0 icp ivco idiv1 idiv2 iconv ibuf ivwin vpl vpm vph vvar vbank vbg vcc vdd 0 bias

* oscillator, coil, buffer and their wiring as in the top level
xvco la lb vop von vctrl b0 b1 b2 vco_en ivco vvar vbank vbg vcc vdd 0 vco
xcoil la lb vcc coil
xbuffer vop von outp outn vco_en ibuf vcc 0 buffer
xload_p outp 0 cap_cmim w=7.3u l=7.3u
xload_n outn 0 cap_cmim w=7.3u l=7.3u
xwire_vop vop 0 cparasitic c=12f
xwire_von von 0 cparasitic c=12f

* divider chain
xdiv1 vop von d1p d1n div_en idiv1 vcc_div1 0 div2_cml
xdiv2 d1p d1n d2p d2n div_en idiv2 vcc_div2 0 div2_cml
xconv d2p d2n clk25 div_en iconv vcc_conv vdd_conv 0 cml2cmos
xretime restart clk25 run vdd_retime 0 retime
xdiv8 clk25 run fb vdd_div8 0 div8
xwire_clk25 clk25 0 cparasitic c=6f
xwire_fb fb 0 cparasitic c=10f

* detector input buffer as the load on fb, its flops left out
xfb_load_n fbb fb 0 0 sg13_lv_nmos w=1u l=0.13u
xfb_load_p fbb fb vdd vdd sg13_lv_pmos w=2u l=0.13u
xfb_clk_n fclk fbb 0 0 sg13_lv_nmos w=2u l=0.13u
xfb_clk_p fclk fbb vdd vdd sg13_lv_pmos w=4u l=0.13u

* A copy of the chain takes a sine swept from 10 to 14.6 GHz beside the lowest-band run, at the
* oscillator's level and swing from the top-band run, so the margin is read past the top band.
* Its 25 uA bias currents come from sources that stay at 0 until the sweep. The copy is placed only
* for the lowest-band run (sweep = 1), since its idle devices were still evaluated at every step of the
* top-band run.
.param fsweep=10e9 rate=2.78e17 sweep=0
.if (sweep == 1)
vsweep_cm sweep_cm 0 0
vsweep_amp sweep_amp 0 0
bsweep_p sweep_ps 0 v = v(sweep_cm) + v(sweep_amp)*sin(6.283185307*({fsweep} + 0.5*{rate}*time)*time)
bsweep_n sweep_ns 0 v = v(sweep_cm) - v(sweep_amp)*sin(6.283185307*({fsweep} + 0.5*{rate}*time)*time)
rsweep_p sweep_ps mp 50
rsweep_n sweep_ns mn 50
xwire_mp mp 0 cparasitic c=12f
xwire_mn mn 0 cparasitic c=12f
xbuffer_mp mp 0 cparasitic c=25f  $ buffer input estimate
xbuffer_mn mn 0 cparasitic c=25f
vmdiv_en mdiv_en_s 0 0
rmdiv_en mdiv_en_s mdiv_en 1k
vmrestart mrestart_s 0 pwl(0 0 1.5n 0 1.55n {vdd})
rmrestart mrestart_s mrestart 1k
imdiv1 0 midiv1 0
imdiv2 0 midiv2 0
imconv 0 miconv 0
xmdiv1 mp mn m1p m1n mdiv_en midiv1 vcc 0 div2_cml
xmdiv2 m1p m1n m2p m2n mdiv_en midiv2 vcc 0 div2_cml
xmconv m2p m2n mclk25 mdiv_en miconv vcc vdd 0 cml2cmos
xmretime mrestart mclk25 mrun vdd 0 retime
xmdiv8 mclk25 mrun mfb vdd 0 div8
xwire_mclk25 mclk25 0 cparasitic c=6f
xwire_mfb mfb 0 cparasitic c=10f
xmfb_load_n mfbb mfb 0 0 sg13_lv_nmos w=1u l=0.13u
xmfb_load_p mfbb mfb vdd vdd sg13_lv_pmos w=2u l=0.13u
xmfb_clk_n mfclk mfbb 0 0 sg13_lv_nmos w=2u l=0.13u
xmfb_clk_p mfclk mfbb vdd vdd sg13_lv_pmos w=4u l=0.13u
.endif

* A current pulse across the tank starts the oscillator, since at ff an .ic kick left the
* transient's operating point without a solution.
ikick lb la pulse(0 0.5m 10p 10p 10p 100p 1)
.options method=trap

* high_only = 1 runs the highest band alone, for the rows that read nothing else
.param high_only=0
.csparam high_only={high_only}

.control
save vop von fb vdd vcc_div1#branch vcc_div2#branch vcc_conv#branch vdd_conv#branch vdd_retime#branch
+ vdd_div8#branch
set steps = 0

* highest band, vctrl at vdd
tran 2p 14.4n 0 2p
wrdata divider_high.txt v(vop) v(von) v(fb) v(vdd)
let vl = v(vdd)[0]
set vlogic = $&vl

* block currents while dividing the top band
meas tran i_div1 avg vcc_div1#branch from=4.5n to=14n
meas tran i_div2 avg vcc_div2#branch from=4.5n to=14n
meas tran i_conv_vcc avg vcc_conv#branch from=4.5n to=14n
meas tran i_conv_vdd avg vdd_conv#branch from=4.5n to=14n
meas tran i_retime avg vdd_retime#branch from=4.5n to=14n
meas tran i_div8 avg vdd_div8#branch from=4.5n to=14n
let div1_vcc_ua = -1e6*i_div1
let div2_vcc_ua = -1e6*i_div2
let conv_vcc_ua = -1e6*i_conv_vcc
let conv_vdd_ua = -1e6*i_conv_vdd
let retime_vdd_ua = -1e6*i_retime
let div8_vdd_ua = -1e6*i_div8
echo "div1_vcc_ua = $&div1_vcc_ua"
echo "div2_vcc_ua = $&div2_vcc_ua"
echo "conv_vcc_ua = $&conv_vcc_ua"
echo "conv_vdd_ua = $&conv_vdd_ua"
echo "retime_vdd_ua = $&retime_vdd_ua"
echo "div8_vdd_ua = $&div8_vdd_ua"

* oscillator level and swing for the sweep
meas tran vop_mean avg v(vop) from=9.5n to=14n
meas tran vop_max max v(vop) from=9.5n to=14n
meas tran vop_min min v(vop) from=9.5n to=14n
let swing = (vop_max - vop_min)/2
set sweep_cm = $&vop_mean
set sweep_amp = $&swing
let n = $steps + length(time)
set steps = $&n
destroy all

if high_only = 1
  echo "high" > divider_runs.txt
  echo "tran_steps = $steps"
  quit
end

* lowest band, vctrl at 0, with the sweep on the second chain
alterparam sweep = 1
reset
save vop von fb vdd mp mn m1p m1n m2p m2n mclk25 xmdiv8.q1 xmdiv8.q2 mfb
alter vbit0 dc = $vlogic
alter vbit1 dc = $vlogic
alter vbit2 dc = $vlogic
alter vctl dc = 0
alter vmdiv_en dc = $vlogic
alter imdiv1 dc = 25u
alter imdiv2 dc = 25u
alter imconv dc = 25u
alter vsweep_cm dc = $sweep_cm
alter vsweep_amp dc = $sweep_amp
tran 2p 16.6n 0 2p
wrdata divider_low.txt v(vop) v(von) v(fb) v(vdd)
wrdata divider_sweep.txt v(mp) v(mn) v(m1p) v(m1n) v(m2p) v(m2n) v(mclk25) v(xmdiv8.q1) v(xmdiv8.q2) v(mfb) v(vdd)
let n = $steps + length(time)
set steps = $&n
echo "high low sweep" > divider_runs.txt
echo "tran_steps = $steps"
.endc
.end
