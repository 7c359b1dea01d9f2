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
* takes long steps. vco_en rises at its end. div_en follows the kick that starts the oscillator by half a
* reference period. Restart comes two periods after div_en, since at ss the converter's coupling settles
* and clk25 starts about 6 ns after div_en, so fb's first edge after restart falls before the entry. The
* release of prech follows one period later, and the entry comes on the next reference edge, which holds
* the pump's first edges.
vcp_en cp_en_src 0 pwl(0 0 16.5n 0 16.55n {vdd} 346.1n {vdd} 346.15n 0)
rcp_en cp_en_src cp_en 1k
vvwin_en vwin_en_src 0 pwl(0 0 16.5n 0 16.55n {vdd} 346.1n {vdd} 346.15n 0)
rvwin_en vwin_en_src vwin_en 1k
vprech prech_src 0 pwl(0 0 16.5n 0 16.55n {vdd} 344.5n {vdd} 344.55n 0)
rprech prech_src prech 1k
vvco_en vco_en_src 0 pwl(0 0 323.7n 0 323.75n {vdd} 346.1n {vdd} 346.15n 0)
rvco_en vco_en_src vco_en 1k
vdiv_en div_en_src 0 pwl(0 0 334.9n 0 334.95n {vdd} 346.1n {vdd} 346.15n 0)
rdiv_en div_en_src div_en 1k
vrestart restart_src 0 pwl(0 0 341.3n 0 341.35n {vdd} 346.1n {vdd} 346.15n 0)
rrestart restart_src restart 1k

* reference, 30 ps edges through 100 ohm, running through standby
* The reference pauses from 28 to 310 ns, where its edges would take most of the precharge's steps. The
* pump's switches are held off there and fb is still, so those edges would only repeat the detector's
* response to the standby and later edges.
vref ref_src 0 pwl(0n 0 0.20n 0 0.23n {vdd} 1.80n {vdd} 1.83n 0 3.40n 0 3.43n {vdd} 5n {vdd} 5.03n 0
+ 6.60n 0 6.63n {vdd} 8.20n {vdd} 8.23n 0 9.80n 0 9.83n {vdd} 11.40n {vdd} 11.43n 0 13n 0 13.03n {vdd}
+ 14.60n {vdd} 14.63n 0 16.20n 0 16.23n {vdd} 17.80n {vdd} 17.83n 0 19.40n 0 19.43n {vdd} 21n {vdd}
+ 21.03n 0 22.60n 0 22.63n {vdd} 24.20n {vdd} 24.23n 0 25.80n 0 25.83n {vdd} 27.40n {vdd} 27.43n 0
+ 310.60n 0 310.63n {vdd} 312.20n {vdd} 312.23n 0 313.80n 0 313.83n {vdd} 315.40n {vdd} 315.43n 0 317n 0
+ 317.03n {vdd} 318.60n {vdd} 318.63n 0 320.20n 0 320.23n {vdd} 321.80n {vdd} 321.83n 0 323.40n 0
+ 323.43n {vdd} 325n {vdd} 325.03n 0 326.60n 0 326.63n {vdd} 328.20n {vdd} 328.23n 0 329.80n 0
+ 329.83n {vdd} 331.40n {vdd} 331.43n 0 333n 0 333.03n {vdd} 334.60n {vdd} 334.63n 0 336.20n 0
+ 336.23n {vdd} 337.80n {vdd} 337.83n 0 339.40n 0 339.43n {vdd} 341n {vdd} 341.03n 0 342.60n 0
+ 342.63n {vdd} 344.20n {vdd} 344.23n 0 345.80n 0 345.83n {vdd} 347.40n {vdd} 347.43n 0)
rref ref_src ref 100

xtop ref outp outn fb near vlo vhi b0 b1 b2 vco_en div_en cp_en vwin_en prech vsel0 vsel1 restart vdd vcc vss
+ opal_top
xload_p outp vss cap_cmim w=7.3u l=7.3u
xload_n outn vss cap_cmim w=7.3u l=7.3u

* A transient holds no device noise, so a 20 fC kick across the tank starts the oscillator once its
* tail is on, 9.6 ns after vco_en. At ss a kick 3.2 or 6.4 ns after vco_en dies away before the tail has
* come up.
ikick xtop.la xtop.lb pulse(0 1m 333.3n 10p 10p 10p 1)

* trtol=3 keeps the steps near 2 ps while the oscillator runs, where the varactors' internal equations
* diverge at the default, and leaves the quiet precharge its long steps.
.options method=trap trtol=3
.save i(vdd) i(vcc) v(vcc) v(xtop.la) v(xtop.lb) v(outp) v(outn) v(xtop.vop) v(xtop.von) v(xtop.d1p) v(xtop.d1n)
+ v(xtop.d2p) v(xtop.d2n)
.tran 10p 348.1n 0 1n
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
