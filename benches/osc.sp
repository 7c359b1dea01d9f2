oscillator tuning bench

* supplies and bias stimulus
vcc vcc 0 {vcc}
vdd vdd 0 {vdd}
iivco 0 ivco 25u
vvvar vvar_s 0 1.0
rvvar vvar_s vvar 15k
vvbank vbank_s 0 0.6
rvbank vbank_s vbank 10k
vvbg vbg_s 0 1.1
rvbg vbg_s vbg 10k
ven en_s 0 {vdd}
ren en_s en 1k
vbit0 b0_s 0 0
rbit0 b0_s b0 1k
vbit1 b1_s 0 0
rbit1 b1_s b1 1k
vbit2 b2_s 0 0
rbit2 b2_s b2 1k

* vctrl holds 1.5 ns for start-up, then climbs 20 mv a nanosecond
* the pin first steps up 72 mv, the lag of vt behind it at this slope, so vt starts climbing at once
* the slope stays at 20 mv a nanosecond because vf and the varactor gate taps trail vt, so a steeper ramp reads the band tops
* lower, by 0.065 % at 26 mv a nanosecond in band 0 at tt
vctl vctrl_s 0 pwl(0 0.28 1.5n 0.28 1.6n 0.352 31n 0.94)
rctl vctrl_s vctrl 1k

* oscillator, coil and its two real loads, the first divider and the output buffer
xvco la lb outp outn vctrl b0 b1 b2 en ivco vvar vbank vbg vcc vdd 0 vco
xcoil la lb vcc coil
xwire_p outp 0 cparasitic c=12f
xwire_n outn 0 cparasitic c=12f
iidiv 0 idiv 25u
iibuf 0 ibuf 25u
xdiv outp outn d1p d1n en idiv vcc 0 div2_cml
xbuffer outp outn bufp bufn en ibuf vcc 0 buffer
xdiv_load_p d1p 0 cparasitic c=20f
xdiv_load_n d1n 0 cparasitic c=20f
xbuf_load_p bufp 0 cap_cmim w=7.3u l=7.3u
xbuf_load_n bufn 0 cap_cmim w=7.3u l=7.3u

* a 0.2 v kick left the slow-corner operating point without a solution
.ic v(la)={vcc+0.1} v(lb)={vcc-0.1}
.options method=trap

.control
save vcc#branch vcc vctrl xvco.vt xvco.vf xvco.nd xvco.fd xvco.cg xvco.kd xvco.u0a xvco.u0b xvco.u1a xvco.u1b xvco.u2a xvco.u2b xvco.u3a xvco.u3b xvco.d0a xvco.d0b xvco.d1a xvco.d1b xvco.d2a xvco.d2b xvco.x0a xvco.x0b xvco.g0 xvco.x1a xvco.x1b xvco.g1 xvco.x2a xvco.x2b xvco.g2 xvco.n0 xvco.n1 xvco.n2 xvco.bi0 xvco.bi1 xvco.bi2 xvco.off0 xvco.off1 xvco.off2 vbank vbg xvco.eg vdd xvco.ts xvco.s4 xvco.s9 xvco.s10 xvco.s11 xvco.m11 xvco.s12 xvco.m12 xvco.s7 xvco.s8 la lb xvco.e ivco xvco.e4 xvco.pm xvco.e9 xvco.dm xvco.e10 xvco.te xvco.e11 xvco.e12 outp outn xvco.c7 xvco.c8 xvco.e7 xvco.e8
op
let vl = v(vdd)
set vlogic = $&vl
destroy all
set steps = 0

* tuning sweep, one run a band
* reset before each run: carried-over state once stopped an ff band on a too-small time step
foreach code 0 1 2 3 4 5 6 7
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
  tran 2p 31n 0 2p
  let vdiff = v(la) - v(lb)
  let vout = v(outp) - v(outn)

  * windows are read on vt, which equals vctrl at rest, since the pin leads it during the ramp
  wrdata band{$code}.txt vdiff xvco.vt v(la) vout
  wrdata hbt_band{$code}.txt la lb xvco.e ivco xvco.e4 xvco.pm xvco.e9 xvco.dm xvco.e10 xvco.te xvco.e11 xvco.e12 vcc outp outn xvco.c7 xvco.c8 xvco.e7 xvco.e8
  meas tran icc avg vcc#branch from=15n to=31n
  let icc_ma = -1000*icc
  echo "icc_band{$code}_ma = $&icc_ma"
  let n = $steps + length(time)
  set steps = $&n
  destroy all
end

* lv stress at the vctrl extremes with every bank switch on and off
foreach vc 0 1
  foreach code 0 7
    reset
    let v0 = $vlogic*$code/7
    alter vbit0 dc = $&v0
    alter vbit1 dc = $&v0
    alter vbit2 dc = $&v0
    let vcv = $vc*$vlogic
    alter @vctl[pwl] = [ 0 $&vcv 1n $&vcv ]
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
