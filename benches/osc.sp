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

* vctrl is a level plus a staircase of 20 mv steps held 4 ns each, from a settled start at 0.22 v
* the staircase starts four steps below the window, so the lag behind vctrl is steady by 0.30 v
vctl vbase 0 pwl(0 0 1n 0)
vstair vctrl_s vbase pwl(0 0.22 10n 0.22 10.1n 0.24 14n 0.24 14.1n 0.26 18n 0.26 18.1n 0.28 22n 0.28
+ 22.1n 0.30 26n 0.30 26.1n 0.32 30n 0.32 30.1n 0.34 34n 0.34 34.1n 0.36 38n 0.36 38.1n 0.38 42n 0.38
+ 42.1n 0.40 46n 0.40 46.1n 0.42 50n 0.42 50.1n 0.44 54n 0.44 54.1n 0.46 58n 0.46 58.1n 0.48 62n 0.48
+ 62.1n 0.50 66n 0.50 66.1n 0.52 70n 0.52 70.1n 0.54 74n 0.54 74.1n 0.56 78n 0.56 78.1n 0.58 82n 0.58
+ 82.1n 0.60 86n 0.60 86.1n 0.62 90n 0.62 90.1n 0.64 94n 0.64 94.1n 0.66 98n 0.66 98.1n 0.68 102n 0.68
+ 102.1n 0.70 106n 0.70 106.1n 0.72 110n 0.72 110.1n 0.74 114n 0.74 114.1n 0.76 118n 0.76 118.1n 0.78
+ 122n 0.78 122.1n 0.80 126n 0.80 126.1n 0.82 130n 0.82 130.1n 0.84 134n 0.84)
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

* a current pulse across the tank starts the oscillator, since an .ic kick left the transient's operating
* point without a solution at -40 c
ikick lb la pulse(0 0.5m 10p 10p 10p 100p 1)
.options method=trap

.control
save vcc#branch vcc vctrl xvco.vt xvco.vf xvco.nd xvco.fd xvco.cg xvco.kd xvco.u0a xvco.u0b xvco.u1a xvco.u1b xvco.u2a xvco.u2b xvco.u3a xvco.u3b xvco.d0a xvco.d0b xvco.d1a xvco.d1b xvco.d2a xvco.d2b xvco.x0a xvco.x0b xvco.g0 xvco.x1a xvco.x1b xvco.g1 xvco.x2a xvco.x2b xvco.g2 xvco.n0 xvco.n1 xvco.n2 xvco.bi0 xvco.bi1 xvco.bi2 xvco.off0 xvco.off1 xvco.off2 vbank vbg xvco.eg vdd xvco.ts xvco.s4 xvco.s9 xvco.s10 xvco.s11 xvco.m11 xvco.s12 xvco.m12 xvco.s7 xvco.s8 la lb xvco.e ivco xvco.e4 xvco.pm xvco.e9 xvco.dm xvco.e10 xvco.te xvco.e11 xvco.e12 outp outn xvco.c7 xvco.c8 xvco.e7 xvco.e8
op
let vl = v(vdd)
set vlogic = $&vl
destroy all
set steps = 0

* band 0 has the least fixed capacitance, so it has the largest gain, and only it takes the staircase
tran 2p 134n 0 2p
let vdiff = v(la) - v(lb)
wrdata stair.txt vdiff vctrl
wrdata hbt_stair.txt la lb xvco.e ivco xvco.e4 xvco.pm xvco.e9 xvco.dm xvco.e10 xvco.te xvco.e11 xvco.e12 vcc outp outn xvco.c7 xvco.c8 xvco.e7 xvco.e8
let n = $steps + length(time)
set steps = $&n
destroy all

* band ends, each held from its own operating point until the oscillator has settled
* reset before each run: carried-over state once stopped an ff band on a too-small time step
foreach code 0 1 2 3 4 5 6 7
  foreach level 0.30 0.84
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
    alter @vstair[pwl] = [ 0 0 1n 0 ]
    alter @vctl[pwl] = [ 0 $level 1n $level ]
    tran 2p 10n 0 2p
    let vdiff = v(la) - v(lb)
    let vout = v(outp) - v(outn)
    wrdata end{$code}_{$level}.txt vdiff v(la) vout
    wrdata hbt_end{$code}_{$level}.txt la lb xvco.e ivco xvco.e4 xvco.pm xvco.e9 xvco.dm xvco.e10 xvco.te xvco.e11 xvco.e12 vcc outp outn xvco.c7 xvco.c8 xvco.e7 xvco.e8
    meas tran icc avg vcc#branch from=6n to=10n
    let icc_ma = -1000*icc
    echo "icc_band{$code}_{$level}_ma = $&icc_ma"
    let n = $steps + length(time)
    set steps = $&n
    destroy all
  end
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
    alter @vstair[pwl] = [ 0 0 1n 0 ]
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
