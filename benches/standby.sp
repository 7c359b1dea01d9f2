standby power of the top level, every enable low
.include spice/opal_top.sp

vdd vdd 0 {vdd}
vcc vcc 0 {vcc}
vss vss 0 0

* logic outputs in standby, band code held
vb0 b0 0 {vdd}
vb1 b1 0 {vdd}
vb2 b2 0 0
vvco_en vco_en 0 0
vdiv_en div_en 0 0
vcp_en cp_en 0 0
vvwin_en vwin_en 0 0
vprech prech 0 0
vsel0 vsel0 0 {vdd}
vsel1 vsel1 0 0
vrestart restart 0 0

* the reference keeps running
vref ref_src 0 pulse(0 {vdd} 0.2n 30p 30p 1.57n 3.2n)
rref ref_src ref 100

xtop ref outp outn fb near vlo vhi b0 b1 b2 vco_en div_en cp_en vwin_en prech vsel0 vsel1 restart vdd vcc vss
+ opal_top
xload_p outp vss cap_cmim w=7.3u l=7.3u
xload_n outn vss cap_cmim w=7.3u l=7.3u

.options method=trap
.tran 2p 16.2n 0 20p
.control
run
meas tran idd_avg avg i(vdd) from=3.2n to=16.0n
meas tran icc_avg avg i(vcc) from=3.2n to=16.0n
meas tran vdd_avg avg v(vdd) from=3.2n to=16.0n
meas tran vcc_avg avg v(vcc) from=3.2n to=16.0n
let vdd_mw = -idd_avg*vdd_avg*1e3
let vcc_mw = -icc_avg*vcc_avg*1e3
let total_mw = vdd_mw + vcc_mw
echo "vdd_power_mw = $&vdd_mw"
echo "vcc_power_mw = $&vcc_mw"
echo "power_mw = $&total_mw"
.endc
.end
