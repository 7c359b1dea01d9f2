pump current bench: up and dn currents into cp with the detector held

* supplies, bias and taps
vsup vdd 0 {vdd}
* The reference is ideal here because the rows judge the pump's own mirror ratio and switches. The bias
* cell's current follows rppd over the corners, and the model and pump bench take theirs from the cell.
iicp 0 icp 25u
vtl tl 0 0.30
vtm tm 0 0.57
vth th 0 0.84
rtl tl vpl 20k
rtm tm vpm 20k
rth th vph 20k

* logic levels through 1 kohm; the pfd starts from reset
ven ena 0 {vdd}
ren ena en 1k
vep epa 0 pwl(0 0 0.2n 0 0.25n {vdd})
rep epa enp 1k
vpr prea 0 0
rpr prea prech 1k
vs0 s0a 0 {vdd}
rs0 s0a vsel0 1k
vs1 s1a 0 0
rs1 s1a vsel1 1k

* clocks, inverted by their kit drivers; fb stays high, so one ref edge sets the up flop for good
vref refa 0 pulse({vdd} 0 1.6n 30p 30p 1.57n 3.2n)
vfb fba 0 pulse(0 0 1.6n 30p 30p 1.57n 3.2n)
xrn ref refa 0 0 sg13_lv_nmos w=1u l=0.13u
xrp ref refa vdd vdd sg13_lv_pmos w=2u l=0.13u
xfn fb fba 0 0 sg13_lv_nmos w=1u l=0.13u
xfp fb fba vdd vdd sg13_lv_pmos w=2u l=0.13u

* detector, pump and filter, cp held at the middle tap
xpfd ref fb enp prech up upb dn dnb near vdd 0 pfd
xcp up upb dn dnb en prech vsel0 vsel1 icp vpl vpm vph cp drv vdd 0 chargepump
xlf cp vctrl drv prech vdd 0 loopfilter
vcp cp 0 0.57
xwn near 0 cparasitic c=20f

.options method=trap
.tran 10p 5n

.control
* up held, then dn held with ref stopped instead, then up held again with prech high
let vhigh = @vsup[dc]
set missing = 0

run
let iup = 1e30
meas tran iup avg i(vcp) from=4n to=5n
if iup > 1e29
  set missing = 1
end
let upua = iup*1e6
set upcurrent = "$&upua"

alter @vref[pulse] = [ 0 0 1.6n 30p 30p 1.57n 3.2n ]
alter @vfb[pulse] = [ $&vhigh 0 1.6n 30p 30p 1.57n 3.2n ]
run
let idn = 1e30
meas tran idn avg i(vcp) from=4n to=5n
if idn > 1e29
  set missing = 1
end
let dnua = -idn*1e6
set dncurrent = "$&dnua"

* prech alone must hold the current switches off; the dump amplifier, biased through en, holds drv at the tap
alter @vref[pulse] = [ $&vhigh 0 1.6n 30p 30p 1.57n 3.2n ]
alter @vfb[pulse] = [ 0 0 1.6n 30p 30p 1.57n 3.2n ]
alter vpr dc = $&vhigh
run
let iprech = 1e30
let vtap = 1e30
meas tran iprech avg i(vcp) from=4n to=5n
meas tran vtap avg v(drv) from=4n to=5n
if iprech > 1e29
  set missing = 1
end
if vtap > 1e29
  set missing = 1
end
let prechua = iprech*1e6
let tapmv = (vtap - 0.57)*1e3
set prechcurrent = "$&prechua"
set taperror = "$&tapmv"

if $missing = 1
  echo "error: a measure found no event"
  quit 1
end
echo "pump_up_current_ua = $upcurrent"
echo "pump_dn_current_ua = $dncurrent"
echo "pump_prech_current_ua = $prechcurrent"
echo "prech_drv_error_mv = $taperror"
.endc
.end
