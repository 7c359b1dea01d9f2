standby entry, standby and wake of the top level
.include spice/opal_top.sp
.include benches/standby_saves.sp

vdd vdd 0 {vdd}
vcc vcc 0 {vcc}
vss vss 0 0

* band code held
vb0 b0 0 {vdd}
vb1 b1 0 {vdd}
vb2 b2 0 0
vsel0 vsel0 0 {vdd}
vsel1 vsel1 0 0

* logic outputs through 1 kohm, each edge 0.3 ns after a reference edge
* The run starts in standby. The oscillator's tail stays off through the 307 ns precharge, which then
* takes long steps. vco_en rises at its end, div_en five reference periods later once the oscillator
* runs, and every later edge one reference period apart.
vcp_en cp_en_src 0 pwl(0 0 16.5n 0 16.55n {vdd} 349.3n {vdd} 349.35n 0)
rcp_en cp_en_src cp_en 1k
vvwin_en vwin_en_src 0 pwl(0 0 16.5n 0 16.55n {vdd} 349.3n {vdd} 349.35n 0)
rvwin_en vwin_en_src vwin_en 1k
vprech prech_src 0 pwl(0 0 16.5n 0 16.55n {vdd} 346.1n {vdd} 346.15n 0)
rprech prech_src prech 1k
vvco_en vco_en_src 0 pwl(0 0 323.7n 0 323.75n {vdd} 349.3n {vdd} 349.35n 0)
rvco_en vco_en_src vco_en 1k
vdiv_en div_en_src 0 pwl(0 0 339.7n 0 339.75n {vdd} 349.3n {vdd} 349.35n 0)
rdiv_en div_en_src div_en 1k
vrestart restart_src 0 pwl(0 0 342.9n 0 342.95n {vdd} 349.3n {vdd} 349.35n 0)
rrestart restart_src restart 1k

* reference, 30 ps edges through 100 ohm, running through standby
vref ref_src 0 pulse(0 {vdd} 0.2n 30p 30p 1.57n 3.2n)
rref ref_src ref 100

xtop ref outp outn fb near vlo vhi b0 b1 b2 vco_en div_en cp_en vwin_en prech vsel0 vsel1 restart vdd vcc vss
+ opal_top
xload_p outp vss cap_cmim w=7.3u l=7.3u
xload_n outn vss cap_cmim w=7.3u l=7.3u

* A transient holds no device noise, so a 20 fC kick across the tank starts the oscillator once its
* tail is on.
ikick xtop.la xtop.lb pulse(0 1m 333.3n 10p 10p 10p 1)

* trtol=3 keeps the steps near 2 ps while the oscillator runs, where the varactors' internal equations
* diverge at the default, and leaves the quiet precharge its long steps.
.options method=trap trtol=3
.save i(vdd) i(vcc) v(vcc) v(xtop.la) v(xtop.lb) v(outp) v(outn) v(xtop.vop) v(xtop.von) v(xtop.d1p) v(xtop.d1n)
+ v(xtop.d2p) v(xtop.d2n)
.tran 10p 353.5n 0 1n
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
let steps = length(time)
echo "tran_steps = $&steps"
write standby.raw
.endc
.end
