pump bench: static phase error of pfd and charge pump against a held cp

.param lead=0
.param vcp=0.57
.param refon=1
.param fbon=1
.param period=3.2n

* supplies, bias and taps
vsup vdd 0 {vdd}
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

* clocks, inverted by their kit drivers; ref leads fb by lead (ps)
vref refa 0 pulse({vdd*refon} 0 {period/2} 30p 30p {period/2-30p} {period})
vfb fba 0 pulse({vdd*fbon} 0 {period/2+lead*1p} 30p 30p {period/2-30p} {period})
xrn ref refa 0 0 sg13_lv_nmos w=1u l=0.13u
xrp ref refa vdd vdd sg13_lv_pmos w=2u l=0.13u
xfn fb fba 0 0 sg13_lv_nmos w=1u l=0.13u
xfp fb fba vdd vdd sg13_lv_pmos w=2u l=0.13u

* device under test, cp held at vcp
xpfd ref fb enp up upb dn dnb near vdd 0 pfd
xcp up upb dn dnb en prech vsel0 vsel1 icp vpl vpm vph cp drv vdd 0 chargepump
xlf cp vctrl drv prech vdd 0 loopfilter
vcp cp 0 {vcp}
xwn near 0 cparasitic c=20f

.options method=trap
.tran 2p 16n 0 20p

.control
* two runs a point: lead 0, then 15 ps toward the zero; the charge is linear in lead on each side of 0
* shell variables carry the results, since each run starts a new plot
set zeros = ( )
set missing = 0
set resetps = 0
foreach vc 0.30 0.57 0.84 0.90 1.00
  alterparam vcp = $vc
  alterparam lead = 0
  reset
  run
  let q0 = 1e30
  meas tran q0 integ i(vcp) from=9.6n to=16n
  if q0 > 1e29
    set missing = 1
  end
  if $vc = 0.57
    let width = 1e30
    meas tran width trig v(up) val=0.6 rise=4 targ v(up) val=0.6 fall=4
    if width > 1e29
      set missing = 1
    end
    let widthps = width*1e12
    set resetps = "$&widthps"
  end
  let charge0 = q0/2
  let step = 15
  if charge0 > 0
    let step = -15
  end
  set c0 = "$&charge0"
  set stepps = "$&step"
  alterparam lead = $stepps
  reset
  run
  let q1 = 1e30
  meas tran q1 integ i(vcp) from=9.6n to=16n
  if q1 > 1e29
    set missing = 1
  end
  let zero = -1*($c0)*($stepps)/(q1/2 - ($c0))
  set zeros = ( $zeros "$&zero" )
end

* pump currents at 0.57 V: a stopped clock leaves one flop up
alterparam vcp = 0.57
alterparam lead = 0
alterparam fbon = 0
reset
tran 10p 5n
let iup = 1e30
meas tran iup avg i(vcp) from=4n to=5n
if iup > 1e29
  set missing = 1
end
let upua = iup*1e6
set pumpup = "$&upua"
alterparam fbon = 1
alterparam refon = 0
reset
tran 10p 5n
let idn = 1e30
meas tran idn avg i(vcp) from=4n to=5n
if idn > 1e29
  set missing = 1
end
let dnua = -idn*1e6
set pumpdn = "$&dnua"

if $missing = 1
  echo "error: a measure found no event"
  quit 1
end

let spe030 = $zeros[1]
let spe057 = $zeros[2]
let spe084 = $zeros[3]
let spe090 = $zeros[4]
let spe100 = $zeros[5]
let worst = max(abs(spe030), max(abs(spe057), abs(spe084)))
echo "static_phase_error_ps = $&worst"
echo "spe_030_ps = $&spe030"
echo "spe_057_ps = $&spe057"
echo "spe_084_ps = $&spe084"
echo "spe_090_ps = $&spe090"
echo "spe_100_ps = $&spe100"
echo "pump_up_ua = $pumpup"
echo "pump_dn_ua = $pumpdn"
echo "reset_pulse_ps = $resetps"
.endc
.end
