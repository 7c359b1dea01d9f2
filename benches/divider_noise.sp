divider noise: the divider chain behind the running oscillator, its state along fb's rising edge
.include @HEADER@
.include @NETLIST@
.include @ROOT@/spice/coil.sp

* supplies
vcc vcc 0 {vcc}
vdd vdd 0 {vdd}

* logic outputs through 1 kohm, pump and window off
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
* restart comes before clk25 runs, and retime passes it on at clk25's first rising edge
vrestart restart_s 0 pwl(0 0 0.4n 0 0.45n {vdd})
rrestart restart_s restart 1k

* The control voltage is held at the lock point that the model found, since the loop adds nothing
* to the dividers' own noise.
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

* The detector is only fb's load here, so its reference input and enable are tied low.
xpfd 0 fb 0 0 up upb dn dnb near vdd 0 pfd

* a current pulse across the tank starts the oscillator
ikick lb la pulse(0 0.5m 10p 10p 10p 100p 1)

.options method=trap

.control
save @NODES@

* the run ends a little after fb's first rising edge
stop when v(fb) > @LEVEL@
tran 5p @TSTOP@ 0 5p
let ending = time[length(time) - 1] + @AFTER@
delete all
stop when time > $&ending
resume
wrdata divider_chain.txt @WAVES@
.endc
.end
