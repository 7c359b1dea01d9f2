oscillator impulse sensitivity: charge kicks into la against an unkicked run
.include @HEADER@
.include @NETLIST@
.include @ROOT@/spice/coil.sp

.param kick=1

* supplies and bias stimulus, as in the tuning bench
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
vbit0 b0_s 0 @B0@
rbit0 b0_s b0 1k
vbit1 b1_s 0 @B1@
rbit1 b1_s b1 1k
vbit2 b2_s 0 @B2@
rbit2 b2_s b2 1k
vctl vctrl_s 0 @VLOCK@
rctl vctrl_s vctrl 1k

* oscillator, coil, first divider and output buffer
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

* kicks: triangles of 1 mA a volt on kickwave
vkick kickwave 0 pwl(@KICKS@)
gkick 0 la kickwave 0 {kick*1m}

.ic v(la)={vcc+0.1} v(lb)={vcc-0.1}
.options method=trap

* both runs take the same 1 ps steps and breakpoints, so the trapezoidal rule's phase error cancels
.control
save la lb xvco.ba xvco.bb
tran 1p @TSTOP@ 0 1p
wrdata isf_kicked.txt v(la) v(lb)
let steps = length(time)
echo "kicked_steps = $&steps"
alterparam kick=0
reset
tran 1p @TSTOP@ 0 1p
wrdata isf_free.txt v(la) v(lb) v(xvco.ba) v(xvco.bb)
let steps = length(time)
echo "free_steps = $&steps"
.endc
.end
