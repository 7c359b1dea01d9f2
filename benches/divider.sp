opal divider chain bench

* supplies and enable
vcc vcc 0 {vcc}
vdd vdd 0 {vdd}
vhalf half 0 {vdd/2}
ven enraw 0 {vdd}
ren enraw en 1k

* oscillator stand-in through 50 ohm, buffer input estimate on each side
.param fin=10e9 amp=0.35 cm={vcc-0.9}
vsp sp 0 sin({cm} {amp} {fin} 0 0 0)
vsn sn 0 sin({cm} {-amp} {fin} 0 0 0)
rsp sp inp 50
rsn sn inn 50
xbufp inp 0 cparasitic c=25f
xbufn inn 0 cparasitic c=25f

* bias currents
iidiv1 0 idiv1 25u
iidiv2 0 idiv2 25u
iiconv 0 iconv 25u

* restart from the logic
vrestart rsraw 0 pwl(0 0 4.1n 0 4.15n {vdd})
rrestart rsraw restart 1k

* divider chain
xdiv1 inp inn d1p d1n en idiv1 vcc 0 div2_cml
xdiv2 d1p d1n d2p d2n en idiv2 vcc 0 div2_cml
xconv d2p d2n clk25 en iconv vcc vdd 0 cml2cmos
xwclk clk25 0 cparasitic c=10f
xretime restart clk25 run vdd 0 retime
xdiv8 clk25 run fb vdd 0 div8
xload fb 0 cparasitic c=15f

.options method=trap
.tran 0.5p 24n 0 2p

.control
run

* fb frequency over four periods
meas tran fb1 when v(fb)=v(half) rise=2
meas tran fb5 when v(fb)=v(half) rise=6
let fb_freq_mhz=4/(fb5-fb1)/1e6
echo "fb_freq_mhz = $&fb_freq_mhz"

* restart to first fb edge, counted in clk25 rising edges from the one that samples restart
meas tran trs when v(restart)=v(half) rise=1
meas tran trun when v(run)=v(half) rise=1
meas tran tgate when v(xdiv8.ck)=v(half) rise=1
meas tran tfb when v(fb)=v(half) rise=1
meas tran tsample when v(clk25)=v(half) rise=last to=$&trun
meas tran tlaunch when v(clk25)=v(half) rise=last to=$&tgate
meas tran tnext when v(clk25)=v(half) rise=1 from=$&tsample
let first_edge_clk_count=1+floor((tlaunch-tsample)/(tnext-tsample)+0.5)
let restart_to_fb_ns=(tfb-trs)*1e9
let clk_to_fb_ps=(tfb-tlaunch)*1e12
echo "first_edge_clk_count = $&first_edge_clk_count"
echo "restart_to_fb_ns = $&restart_to_fb_ns"
echo "clk_to_fb_ps = $&clk_to_fb_ps"

* supply currents while dividing
meas tran icc avg i(vcc) from=14n to=24n
meas tran idd avg i(vdd) from=14n to=24n
let icc_ma=-icc*1e3
let idd_ma=-idd*1e3
echo "icc_ma = $&icc_ma"
echo "idd_ma = $&idd_ma"
.endc
.end
