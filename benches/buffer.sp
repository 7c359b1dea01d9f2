buffer: slope, swing and duty from a transient, noise at the crossing
.options method=trap

* supplies and bias
vvcc vcc 0 {vcc}
ven enable 0 {vdd}
ren enable en 1k
ibias 0 ibuf 25u

* oscillator emitter followers, 0.3 v peak about vcc - 0.9 v
* their 50 ohm stands in for the followers' output impedance; it is noiseless
* because the followers' noise belongs to the oscillator, not to the buffer.
.param cm = {vcc - 0.9}
vsp sp 0 dc {cm} ac 1 sin({cm} 0.3 10g 0 0 0)
vsn sn 0 dc {cm} sin({cm} 0.3 10g 0 0 180)
rsp sp inp 50 noisy=0
rsn sn inn 50 noisy=0

* divider input on the same nets
xdivp inp 0 cparasitic c=25f
xdivn inn 0 cparasitic c=25f

xdut inp inn outp outn en ibuf vcc 0 buffer

* serializer clock load and route
xlp outp 0 cap_cmim w=7.25u l=7.25u
xln outn 0 cap_cmim w=7.25u l=7.25u
xrp outp 0 cparasitic c=10f
xrn outn 0 cparasitic c=10f

.control

* 30 cycles at 200 steps a cycle, measured over the last ten
tran 0.5p 3n 0 0.5p
let vd = v(outp) - v(outn)
let dvd = deriv(vd)
meas tran slope_r1 find dvd when vd=0 rise=20
meas tran slope_r2 find dvd when vd=0 rise=21
meas tran slope_r3 find dvd when vd=0 rise=22
meas tran slope_f1 find dvd when vd=0 fall=20
meas tran slope_f2 find dvd when vd=0 fall=21
meas tran slope_f3 find dvd when vd=0 fall=22
meas tran t_rise1 when vd=0 rise=20
meas tran t_rise2 when vd=0 rise=25
meas tran t_fall1 when vd=0 fall=1 td=$&t_rise1
meas tran v_high max vd from=2n to=3n
meas tran v_low min vd from=2n to=3n
meas tran i_avg avg i(vvcc) from=2n to=3n

* a measure that misses its event leaves its figure empty, and the row fails
let slope_v_per_ps = (slope_r1 + slope_r2 + slope_r3 - slope_f1 - slope_f2 - slope_f3)/6*1e-12
let period = (t_rise2 - t_rise1)/5
let duty_error_pct = abs((t_fall1 - t_rise1)/period - 0.5)*100
let swing_mvppd = (v_high - v_low)*1e3
let icc_ma = -i_avg*1e3
echo "swing_mvppd = $&swing_mvppd"
echo "duty_error_pct = $&duty_error_pct"
echo "slope_v_per_ps = $&slope_v_per_ps"
echo "icc_ma = $&icc_ma"

* noise at the crossing
* both inputs rest at the common mode in the operating point, which is the
* balanced state of every pair at the output's zero crossing. each crossing
* samples the whole noise spectrum (it all aliases into the nyquist band), so
* the band runs from 10 khz to 100 ghz, well past the output pole near 6 ghz.
* devices are silent in a transient, so jitter_ps is an estimate, not a
* measured random jitter.
noise v(outp,outn) vsp dec 20 10k 100g
let vn_uv_rms = onoise_total*1e6
let jitter_ps = onoise_total/tran1.slope_v_per_ps
echo "vn_uv_rms = $&vn_uv_rms"
echo "jitter_ps = $&jitter_ps"
.endc
.end
