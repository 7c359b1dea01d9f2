oscillator tuning bench

* supplies and logic levels
vcc vcc 0 {vcc}
vdd vdd 0 {vdd}
ven en_s 0 {vdd}
ren en_s en 1k
vbit0 b0_s 0 0
rbit0 b0_s b0 1k
vbit1 b1_s 0 0
rbit1 b1_s b1 1k
vbit2 b2_s 0 0
rbit2 b2_s b2 1k

* bias cell with the oscillator, first divider and buffer legs on, pump and window legs off
xbias en en 0 0 0 ivco idiv 0 0 ibuf 0 vpl vpm vph vvar vbank vbg vcc vdd 0 bias

vctl vctrl_s 0 0.30
rctl vctrl_s vctrl 1k

* oscillator, coil and its two real loads, the first divider and the output buffer
xvco la lb outp outn vctrl b0 b1 b2 en ivco vvar vbank vbg vcc vdd 0 vco
xcoil la lb vcc coil
xwire_p outp 0 cparasitic c=12f
xwire_n outn 0 cparasitic c=12f
xdiv outp outn d1p d1n en idiv vcc 0 div2_cml
xbuffer outp outn bufp bufn en ibuf vcc 0 buffer
xdiv_load_p d1p 0 cparasitic c=20f
xdiv_load_n d1n 0 cparasitic c=20f
xbuf_load_p bufp 0 cap_cmim w=7.3u l=7.3u
xbuf_load_n bufn 0 cap_cmim w=7.3u l=7.3u

* a current pulse across the tank starts the oscillator, since with the bias cell an .ic kick left
* the transient's operating point without a solution
ikick lb la pulse(0 0.5m 10p 10p 10p 100p 1)
.options method=trap
* direct iteration seldom finds this operating point, so it goes straight to gmin stepping
.options noopiter
* no klu: with the extracted buffer beside the oscillator it lost operating points at ss and ff
* (every one at ff), where the default solver finds them all; klu took about 0.6 of the cpu time

* ends_only = 1 runs each band's two ends to 1.4 ns alone, for the rows that read only the band edges
.param ends_only=0
.csparam ends_only={ends_only}

.control
save vcc#branch vcc vctrl xvco.vt xvco.vf xvco.nd xvco.fd xvco.cg xvco.kd xvco.u0a xvco.u0b xvco.u1a xvco.u1b xvco.u2a xvco.u2b xvco.u3a xvco.u3b xvco.d0a xvco.d0b xvco.d1a xvco.d1b xvco.d2a xvco.d2b xvco.x0a xvco.x0b xvco.g0 xvco.x1a xvco.x1b xvco.g1 xvco.x2a xvco.x2b xvco.g2 xvco.n0 xvco.n1 xvco.n2 xvco.bi0 xvco.bi1 xvco.bi2 xvco.off0 xvco.off1 xvco.off2 vbank vbg xvco.eg vdd xvco.ts xvco.s4 xvco.s9 xvco.s10 xvco.s11 xvco.m11 xvco.s12 xvco.m12 xvco.s7 xvco.s8 la lb xvco.e ivco xvco.e4 xvco.pm xvco.e9 xvco.dm xvco.e10 xvco.te xvco.e11 xvco.e12 outp outn xvco.c7 xvco.c8 xvco.e7 xvco.e8
op
let vl = v(vdd)
set vlogic = $&vl
destroy all
set steps = 0

* seven held levels in mv a band, each from its own operating point
* the ends of every band run on to 4 ns for the hbt stress, the swings and the supply current, since the
* start-up lifts vce for about 3 ns
* reset before each run, since carried-over state once stopped an ff band on a too-small time step, and
* alter after it, since reset undoes every alter
set levels = ( 300 390 480 570 660 750 840 )
if ends_only = 1
  set levels = ( 300 840 )
end
foreach code 0 1 2 3 4 5 6 7
  foreach level $levels
    reset
    let b2 = floor($code/4)
    let b1 = floor(($code - 4*b2)/2)
    let b0 = $code - 4*b2 - 2*b1
    let v0 = b0*$vlogic
    let v1 = b1*$vlogic
    let v2 = b2*$vlogic
    alter vbit0 dc = $&v0
    alter vbit1 dc = $&v1
    alter vbit2 dc = $&v2
    let vlevel = $level/1000
    alter vctl dc = $&vlevel
    set stop = 1.4n
    if ends_only = 0
      if $level = 300
        set stop = 4n
      end
      if $level = 840
        set stop = 4n
      end
    end
    tran 2p $stop 0 2p
    let vdiff = v(la) - v(lb)
    let vout = v(outp) - v(outn)
    wrdata band{$code}_{$level}.txt vdiff v(la) vout
    if $stop = 4n
      wrdata hbt_band{$code}_{$level}.txt la lb xvco.e ivco xvco.e4 xvco.pm xvco.e9 xvco.dm xvco.e10 xvco.te xvco.e11 xvco.e12 vcc outp outn xvco.c7 xvco.c8 xvco.e7 xvco.e8
      meas tran icc avg vcc#branch from=3n to=4n
      let icc_ma = -1000*icc
      echo "icc_band{$code}_{$level}_ma = $&icc_ma"
    end
    let n = $steps + length(time)
    set steps = $&n
    destroy all
  end
end

if ends_only = 1
  echo "ends" > osc_runs.txt
  echo "tran_steps = $steps"
  quit
end
echo "all" > osc_runs.txt

* lv stress at the vctrl extremes with every bank switch on and off
foreach vc 0 1
  foreach code 0 7
    reset
    let v0 = $vlogic*$code/7
    alter vbit0 dc = $&v0
    alter vbit1 dc = $&v0
    alter vbit2 dc = $&v0
    let vcv = $vc*$vlogic
    alter vctl dc = $&vcv
    tran 2p 4n 0 2p
    wrdata stress_v{$vc}_c{$code}.txt vctrl xvco.vt xvco.vf xvco.nd xvco.fd xvco.cg xvco.kd xvco.u0a xvco.u0b xvco.u1a xvco.u1b xvco.u2a xvco.u2b xvco.u3a xvco.u3b xvco.d0a xvco.d0b xvco.d1a xvco.d1b xvco.d2a xvco.d2b xvco.x0a xvco.x0b xvco.g0 xvco.x1a xvco.x1b xvco.g1 xvco.x2a xvco.x2b xvco.g2 xvco.n0 xvco.n1 xvco.n2 xvco.bi0 xvco.bi1 xvco.bi2 xvco.off0 xvco.off1 xvco.off2 vbank vbg xvco.eg vdd xvco.ts xvco.s4 xvco.s9 xvco.s10 xvco.s11 xvco.m11 xvco.s12 xvco.m12 xvco.s7 xvco.s8 la
    wrdata hbt_v{$vc}_c{$code}.txt la lb xvco.e ivco xvco.e4 xvco.pm xvco.e9 xvco.dm xvco.e10 xvco.te xvco.e11 xvco.e12 vcc outp outn xvco.c7 xvco.c8 xvco.e7 xvco.e8
    let n = $steps + length(time)
    set steps = $&n
    destroy all
  end
end

echo "tran_steps = $steps"
.endc
.end
