oscillator tuning for the loop and model benches, each band held at fixed vctrl levels
.include @HEADER@
.include @NETLIST@
.include @ROOT@/spice/coil.sp

* supplies and logic levels, as in the osc bench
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

vctl vctrl_s 0 0.57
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

.control
save la lb vctrl vdd
op
let vl = v(vdd)
set vlogic = $&vl
destroy all
set steps = 0

* one run a band and vctrl, each from its own operating point
foreach code @CODES@
  foreach level @LEVELS@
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
    alter vctl dc = $level
    tran 2p @TSTOP@ 0 2p
    let vdiff = v(la) - v(lb)
    wrdata band{$code}_{$level}.txt vdiff vctrl
    let n = $steps + length(time)
    set steps = $&n
    destroy all
  end
end

echo "tran_steps = $steps"
.endc
.end
