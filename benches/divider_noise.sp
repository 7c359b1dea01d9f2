divider noise: edge slopes from a transient, then each gate's own noise at its threshold
.include @HEADER@
.include @NETLIST@
.include @ROOT@/spice/coil.sp

* supplies
vcc vcc 0 {vcc}
vdd vdd 0 {vdd}

* logic outputs through 1 kohm, the pump and window off
vvco_en vco_en_s 0 {vdd}
rvco_en vco_en_s vco_en 1k
vdiv_en div_en_s 0 {vdd}
rdiv_en div_en_s div_en 1k
vbit0 b0_s 0 @B0@
rbit0 b0_s b0 1k
vbit1 b1_s 0 @B1@
rbit1 b1_s b1 1k
vbit2 b2_s 0 @B2@
rbit2 b2_s b2 1k
vrestart restart_s 0 pwl(0 0 1.5n 0 1.55n {vdd})
rrestart restart_s restart 1k
vctl vctrl_s 0 @VLOCK@
rctl vctrl_s vctrl 1k

* bias, oscillator, coil and buffer as in the top level
xbias vco_en div_en 0 0 icp ivco idiv1 idiv2 iconv ibuf ivwin vpl vpm vph vvar vbank vbg vcc vdd 0 bias
xvco la lb vop von vctrl b0 b1 b2 vco_en ivco vvar vbank vbg vcc vdd 0 vco
xcoil la lb vcc coil
xbuffer vop von outp outn vco_en ibuf vcc 0 buffer
xload_p outp 0 cap_cmim w=7.3u l=7.3u
xload_n outn 0 cap_cmim w=7.3u l=7.3u
xwire_vop vop 0 cparasitic c=12f
xwire_von von 0 cparasitic c=12f

* divider chain
xdiv1 vop von d1p d1n div_en idiv1 vcc 0 div2_cml
xdiv2 d1p d1n d2p d2n div_en idiv2 vcc 0 div2_cml
xconv d2p d2n clk25 div_en iconv vcc vdd 0 cml2cmos
xretime restart clk25 run vdd 0 retime
xdiv8 clk25 run fb vdd 0 div8
xwire_clk25 clk25 0 cparasitic c=6f
xwire_fb fb 0 cparasitic c=10f

* detector input buffer as the load on fb
xfb_load_n fbb fb 0 0 sg13_lv_nmos w=1u l=0.13u
xfb_load_p fbb fb vdd vdd sg13_lv_pmos w=2u l=0.13u
xfb_clk_n fclk fbb 0 0 sg13_lv_nmos w=2u l=0.13u
xfb_clk_p fclk fbb vdd vdd sg13_lv_pmos w=4u l=0.13u

* A current pulse across the tank starts the oscillator.
ikick lb la pulse(0 0.5m 10p 10p 10p 100p 1)

* Hold sources reach their nodes through 1 Tohm, altered to 1 ohm while a node is held. They set one
* gate's input at its threshold and its neighbours at their state at the edge, as read from the
* transient, in the way the oscillator noise deck holds its tank. They are noiseless, so each run
* reads the held gate's own devices.
@HOLDS@

.options method=trap
.options noopiter

.control
@CONTROL@
.endc
.end
