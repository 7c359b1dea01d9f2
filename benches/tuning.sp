oscillator tuning for the loop and model benches, each band held at fixed vctrl levels
.include @HEADER@
.include @NETLIST@
.include @ROOT@/spice/coil.sp

* supplies and bias stimulus, as in the osc bench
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

vctl vctrl_s 0 0.57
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

.ic v(la)={vcc+0.1} v(lb)={vcc-0.1}
.options method=trap
* direct iteration seldom finds this operating point, so it goes straight to gmin stepping
.options noopiter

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
