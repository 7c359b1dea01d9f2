oscillator gain from a small vctrl step once the oscillator has settled, at the band and level of lock
.include @HEADER@
.include @NETLIST@
.include @ROOT@/spice/coil.sp

* supplies and logic levels
vcc vcc 0 {vcc}
vdd vdd 0 {vdd}
ven en_s 0 {vdd}
ren en_s en 1k
vbit0 b0 0 @B0@
vbit1 b1 0 @B1@
vbit2 b2 0 @B2@

* bias cell with the oscillator, first divider and buffer legs on, pump and window legs off
xbias en en 0 0 0 ivco idiv 0 0 ibuf 0 vpl vpm vph vvar vbank vbg vcc vdd 0 bias

* one step across the locked level once the start-up has settled
* an ideal source stands in for the filter, whose own impedance the model carries; 10 ohm keeps the pin
* within 10 ps of the source, so the lag read here is the oscillator's alone (1 kohm added 0.6 ns)
vctl vctrl_s 0 pwl(0 @LOW@ @TSTEP@ @LOW@ @TEDGE@ @HIGH@)
rctl vctrl_s vctrl 10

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
.options method=trap noopiter
* klu gives the same waveforms as the default solver here at about 0.7 of its cpu time
.options klu

.control
save la lb vctrl xvco.vt
tran 2p @TSTOP@ 0 2p
let vdiff = v(la) - v(lb)
wrdata step.txt vdiff vctrl xvco.vt
let steps = length(time)
echo "tran_steps = $&steps"
.endc
.end
