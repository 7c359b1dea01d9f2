.subckt opal_top ref outp outn fb near vlo vhi b0 b1 b2 vco_en div_en cp_en vwin_en prech vsel0 vsel1
+ restart vdd vcc vss

* reference and currents
xbias vco_en div_en cp_en vwin_en icp ivco idiv1 idiv2 iconv ibuf ivwin vpl vpm vph vvar vbank vbg
+ vcc vdd vss bias

* detector, pump and filter
xpfd ref fb cp_en prech up upb dn dnb near vdd vss pfd
xpump up upb dn dnb cp_en prech vsel0 vsel1 icp vpl vpm vph cp drv vdd vss chargepump
xfilter cp vctrl drv prech vdd vss loopfilter
xwin vctrl vwin_en ivwin vpl vph vlo vhi vdd vss vwin

* oscillator and coil
xvco la lb vop von vctrl b0 b1 b2 vco_en ivco vvar vbank vbg vcc vdd vss vco
xcoil la lb vcc coil

* output buffer
xbuffer vop von outp outn vco_en ibuf vcc vss buffer

* feedback divider
xdiv1 vop von d1p d1n div_en idiv1 vcc vss div2_cml
xdiv2 d1p d1n d2p d2n div_en idiv2 vcc vss div2_cml
xconv d2p d2n clk25 div_en iconv vcc vdd vss cml2cmos
xretime restart clk25 run vdd vss retime
xdiv8 clk25 run fb vdd vss div8

* top-level wiring
xwire_vop vop vss cparasitic c=12f  $ oscillator to buffer and first divider, about 60 um
xwire_von von vss cparasitic c=12f
xwire_vctrl vctrl vss cparasitic c=8f  $ filter to varactors, about 40 um
xwire_fb fb vss cparasitic c=10f  $ divider to detector, about 50 um
xwire_clk25 clk25 vss cparasitic c=6f
.ends opal_top
