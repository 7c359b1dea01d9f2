pump bench: static phase error of pfd and charge pump against a held cp

.param period=3.2n

* supplies
vsup vdd 0 {vdd}
vcc vcc 0 {vcc}

* bias cell with the pump leg on, which also gives the taps
xbias 0 0 en 0 icp 0 0 0 0 0 0 vpl vpm vph vvar vbank vbg vcc vdd 0 bias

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

* clocks, inverted by their kit drivers; the control section moves fb's edge. These drivers stand in
* for div8's output stage and the 10 fF fb wire, which give a slower edge; signoff/pending lists the
* gain that such a drive reads (pump_deck_drive).
vref refa 0 pulse({vdd} 0 {period/2} 30p 30p {period/2-30p} {period})
vfb fba 0 pulse({vdd} 0 {period/2} 30p 30p {period/2-30p} {period})
xrn ref refa 0 0 sg13_lv_nmos w=1u l=0.13u
xrp ref refa vdd vdd sg13_lv_pmos w=2u l=0.13u
xfn fb fba 0 0 sg13_lv_nmos w=1u l=0.13u
xfp fb fba vdd vdd sg13_lv_pmos w=2u l=0.13u

* A source that drives nothing puts breakpoints on the moved fb edge's first corner when it leads and
* its last when it lags. vfb's next corner is armed before the alter, so without them the edge moved
* 16.1 to 16.4 ps instead of 15 at tt and ss.
vmark mark 0 pwl(0 0 {2.5*period-15p} 0 {2.5*period+45p} 0)
rmark mark 0 1k

* device under test, cp held at the window point
xpfd ref fb enp prech up upb dn dnb near vdd 0 pfd
xcp up upb dn dnb en prech vsel0 vsel1 icp vpl vpm vph cp drv vdd 0 chargepump
xlf cp vctrl drv prech vdd 0 loopfilter
vcp cp 0 0.57
xwn near 0 cparasitic c=20f

* At the default reltol of 1e-3 a point moved by up to 10 ps. At 1e-4 and a 200 ps maximum step each
* point is within 0.4 ps of a run at reltol 1e-5, trtol 1 and a 50 ps step.
* The operating point goes straight to gmin stepping, since the direct iteration never converges here.
.options method=trap reltol=1e-4 noopiter
.tran 2p 16n 0 200p

.control
* One run a point. The first cycle settles the detector's pulse widths, the second is measured at
* lead 0, and the run stops there so that fb's next edge moves 15 ps toward the zero before the
* third; the charge is linear in lead on each side of 0. The fourth and fifth cycles sit 5 ps either
* side of that zero, and their charges over the leads measured at the pins give the detector and
* pump's gain near lock.
* A cycle's charge is the trapezoidal integral of i(vcp). meas integ takes Simpson's rules wherever
* steps are equal, and on the current that the trapezoidal method leaves alternating at the held cp
* that read up to 1.3 fC off.
* sources are altered, not reparsed, so no run reloads the models; shell variables carry the results,
* since each run starts a new plot
let vhigh = @vsup[dc]
let fbstart = 1.6e-9
let fbhigh = 1.57e-9
set zeros = ( )
set gains = ( )
set missing = 0
set resetps = 0
foreach vc 0.30 0.57 0.84
  alter vcp dc = $vc
  alter @vfb[pulse] = [ $&vhigh 0 $&fbstart 30p 30p $&fbhigh 3.2n ]
  stop when time > 6.5n
  run
  let charge = integ(i(vcp))
  let before = 1e30
  let after = 1e30
  meas tran before find charge at=3.2n
  meas tran after find charge at=6.4n
  if before > 1e29
    set missing = 1
  end
  if after > 1e29
    set missing = 1
  end
  let q0 = after - before
  if $vc = 0.57
    let width = 1e30
    meas tran width trig v(up) val=0.6 rise=2 targ v(up) val=0.6 fall=2
    if width > 1e29
      set missing = 1
    end
    let widthps = width*1e12
    set resetps = "$&widthps"
  end
  let step = 15
  if q0 > 0
    let step = -15
  end
  set charge0 = "$&q0"
  set stepps = "$&step"
  let fbmoved = fbstart + step*1e-12
  alter @vfb[pulse] = [ $&vhigh 0 $&fbmoved 30p 30p $&fbhigh 3.2n ]
  delete all
  stop when time > 9.7n
  resume

  * a run that did not stop or end, or an edge that did not move by the step, fails the deck
  let lead0 = 1e30
  let lead1 = 1e30
  meas tran lead0 trig v(ref) val=0.6 rise=2 targ v(fb) val=0.6 rise=2
  meas tran lead1 trig v(ref) val=0.6 rise=3 targ v(fb) val=0.6 rise=3
  if abs((lead1 - lead0)*1e12 - step) > 1
    set missing = 1
  end
  let charge = integ(i(vcp))
  let before = 1e30
  let after = 1e30
  meas tran before find charge at=6.4n
  meas tran after find charge at=9.6n
  if before > 1e29
    set missing = 1
  end
  if after > 1e29
    set missing = 1
  end
  let q1 = after - before
  let zero = -1*($charge0)*($stepps)/(q1 - ($charge0))
  set zeros = ( $zeros "$&zero" )

  * gain near the zero
  let fbmoved = fbstart + (zero - 5)*1e-12
  alter @vfb[pulse] = [ $&vhigh 0 $&fbmoved 30p 30p $&fbhigh 3.2n ]
  delete all
  stop when time > 12.9n
  resume
  let fbmoved = fbstart + (zero + 5)*1e-12
  alter @vfb[pulse] = [ $&vhigh 0 $&fbmoved 30p 30p $&fbhigh 3.2n ]
  delete all
  resume

  let ended = time[length(time)-1]
  if ended < 15.999e-9
    set missing = 1
  end
  let lead2 = 1e30
  let lead3 = 1e30
  meas tran lead2 trig v(ref) val=0.6 rise=4 targ v(fb) val=0.6 rise=4
  meas tran lead3 trig v(ref) val=0.6 rise=5 targ v(fb) val=0.6 rise=5
  let charge = integ(i(vcp))
  let at2 = 1e30
  let at3 = 1e30
  meas tran at2 find charge at=12.8n
  meas tran at3 find charge at=16n
  if lead2 > 1e29
    set missing = 1
  end
  if lead3 > 1e29
    set missing = 1
  end
  if at2 > 1e29
    set missing = 1
  end
  if at3 > 1e29
    set missing = 1
  end
  * the moved edges have no breakpoints, so they land within about 1 ps of their aim, and the gain takes
  * the leads measured at the pins
  if abs((lead3 - lead2)*1e12 - 10) > 3
    set missing = 1
  end
  let gain = ((at3 - at2) - (at2 - after))/(lead3 - lead2)*1e6
  set gains = ( $gains "$&gain" )
end

if $missing = 1
  echo "error: a measure found no event"
  quit 1
end

let spe030 = $zeros[1]
let spe057 = $zeros[2]
let spe084 = $zeros[3]
let worst = max(abs(spe030), max(abs(spe057), abs(spe084)))
echo "static_phase_error_ps = $&worst"
echo "spe_030_ps = $&spe030"
echo "spe_057_ps = $&spe057"
echo "spe_084_ps = $&spe084"
echo "reset_pulse_ps = $resetps"
echo "detector_gain_030_ua = $gains[1]"
echo "detector_gain_057_ua = $gains[2]"
echo "detector_gain_084_ua = $gains[3]"
.endc
.end
