pump currents and capacitance at the locked vctrl, biased as in the settling run, filter left off
.include @HEADER@
.include @NETLIST@

* supplies
vdd vdd 0 {vdd}
vcc vcc 0 {vcc}
vss vss 0 0

* logic outputs, settled in lock
vcp_en cp_en_src 0 {vdd}
rcp_en cp_en_src cp_en 1k
vprech prech 0 0
vsel0 vsel0 0 {vdd}
vsel1 vsel1 0 0

* switch drives in place of the detector, up on to start
vup up_src 0 {vdd}
rup up_src up 1k
vupb upb_src 0 0
rupb upb_src upb 1k
vdn dn_src 0 0
rdn dn_src dn 1k
vdnb dnb_src 0 {vdd}
rdnb dnb_src dnb 1k

xbias 0 0 cp_en 0 icp 0 0 0 0 0 0 vpl vpm vph vvar vbank vbg vcc vdd vss bias
xpump up upb dn dnb cp_en prech vsel0 vsel1 icp vpl vpm vph cp drv vdd vss chargepump

vcp cp 0 dc @VLOCK@ ac 1

.control
op
let upua = 1e6*i(vcp)
echo "loop_pump_up_ua = $&upua"

* down on
let vl = v(vdd)
set vlogic = $&vl
alter vup dc = 0
alter vupb dc = $vlogic
alter vdn dc = $vlogic
alter vdnb dc = 0
op
let dnua = -1e6*i(vcp)
echo "loop_pump_dn_ua = $&dnua"

* capacitance at cp with both switches off, above the replica's 1.6 mhz input filter
alter vdn dc = 0
alter vdnb dc = $vlogic
ac lin 1 50meg 50meg
let ccp = -imag(i(vcp))/(2*pi*50e6)
echo "loop_pump_cp_f = $&ccp"
.endc
.end
