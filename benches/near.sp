near bench: window of the detector's near flag against the ref to fb offset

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

* clocks, inverted by their kit drivers; the control section moves fb's edge
vref refa 0 pulse({vdd} 0 {period/2} 30p 30p {period/2-30p} {period})
vfb fba 0 pulse({vdd} 0 {period/2} 30p 30p {period/2-30p} {period})
xrn ref refa 0 0 sg13_lv_nmos w=1u l=0.13u
xrp ref refa vdd vdd sg13_lv_pmos w=2u l=0.13u
xfn fb fba 0 0 sg13_lv_nmos w=1u l=0.13u
xfp fb fba vdd vdd sg13_lv_pmos w=2u l=0.13u

* detector loaded by the pump and filter, cp held at the middle tap
xpfd ref fb enp prech up upb dn dnb near vdd 0 pfd
xcp up upb dn dnb en prech vsel0 vsel1 icp vpl vpm vph cp drv vdd 0 chargepump
xlf cp vctrl drv prech vdd 0 loopfilter
vcp cp 0 0.57
xwn near 0 cparasitic c=20f

.options method=trap
.tran 2p 6.4n 0 60p

.control
* near is read before the third reference edge, so it holds the second cycle's sample
* each side is bisected between 0 and 250 ps; an edge that never falls reads 250
let vhigh = @vsup[dc]
let fbstart = 1.6e-9
let fbhigh = 1.57e-9
set missing = 0

run
let centre = 1e30
meas tran centre find v(near) at=6.3n
if centre > 1e29
  set missing = 1
end
if centre < vhigh/2
  echo "error: near is low at zero offset"
  quit 1
end

foreach side 1 -1
  set inside = 0
  set outside = 250
  repeat 7
    let middle = ($inside + $outside)/2
    let fbmoved = fbstart + $side*middle*1e-12
    set trial = "$&middle"
    alter @vfb[pulse] = [ $&vhigh 0 $&fbmoved 30p 30p $&fbhigh 3.2n ]
    run
    let level = 1e30
    meas tran level find v(near) at=6.3n
    if level > 1e29
      set missing = 1
    end
    if level > vhigh/2
      set inside = $trial
    else
      set outside = $trial
    end
  end
  let edge = ($inside + $outside)/2
  if $side = 1
    set leadedge = "$&edge"
  else
    set lagedge = "$&edge"
  end
end

if $missing = 1
  echo "error: a measure found no event"
  quit 1
end
echo "near_edge_lead_ps = $leadedge"
echo "near_edge_lag_ps = $lagedge"
.endc
.end
