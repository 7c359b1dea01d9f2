loop settling run, detector, pump, filter and bias on transistors
.include @HEADER@
.include @NETLIST@
* a looser reltol lets the filter's charge drift, by 27 ps of phase in 30 cycles at 1e-3.
* chgtol at 1e-15 keeps the phase within 0.7 ps of a run at 1e-16 with 30 % fewer steps
.options method=trap reltol=3e-4 abstol=1e-12 vntol=1e-7 chgtol=1e-15 itl1=500 itl6=500

* supplies
vdd vdd 0 {vdd}
vcc vcc 0 {vcc}
vss vss 0 0

* logic outputs, settled in lock
vcp_en cp_en_src 0 {vdd}
rcp_en cp_en_src cp_en 1k
vprech prech 0 0
vsel0 vsel0 0 {vdd}
vsel1 vsel1 0 0

* reference, 30 ps edges through 100 ohm
vref ref_src 0 pulse(0 {vdd} @TREF0@ 30p 30p @THIGH@ @TREF@)
rref ref_src ref 100

* breakpoints 120 and 60 ps before each reference edge keep the step short where a leading fb edge comes.
* bfb sets no breakpoints, and a 40 ps step can cross its edge. this source drives nothing
vguide guide 0 pulse(0 1 {@TREF0@-120e-12} 60p 60p {@TREF@/2-60e-12} @TREF@)

xbias 0 0 cp_en 0 icp 0 0 0 0 0 0 vpl vpm vph vvar vbank vbg vcc vdd vss bias
xpfd ref fb cp_en prech up upb dn dnb near vdd vss pfd
xpump up upb dn dnb cp_en prech vsel0 vsel1 icp vpl vpm vph cp drv vdd vss chargepump
xfilter cp vctrl drv prech vdd vss loopfilter
xwire_vctrl vctrl vss cparasitic c=8f
xwire_fb fb vss cparasitic c=10f

* oscillator and dividers as one phase accumulator fitted to their benches
* phase is held as the offset from an ideal clock at fref, so the integrated node stays small
* the oscillator's load is its ripple resistance and varactor capacitance, and the frequency follows the far end
rvarload vctrl vtune @RRIPPLE@
cvarload vtune 0 @CVCTRL@
bphase 0 phase i='@FOSC@/@N@ - @FREF@'
cphase phase 0 1
rphase phase 0 1e12
bfb fb_src 0 v='{vdd}/2*(1+tanh(@SHARP@*sin(2*pi*(@FREF@*time + v(phase) - @FBDELAY@))))'
rfb fb_src fb 100

* detector flops preset to their reset state: left free, the operating point can leave a flop set,
* which dumps charge into the filter before the first edge
.ic v(phase)=@PHI0@ v(cp)=@VLOCK@ v(vctrl)=@VLOCK@ v(vtune)=@VLOCK@ @IC_EXTRA@
+ v(xpfd.uq)=0 v(xpfd.dq)=0 v(xpfd.uy)={vdd} v(xpfd.dy)={vdd}
.tran 1p @TSTOP@ 0 @TMAX@
.control
run
wrdata settle.txt v(ref) v(fb) v(vctrl) v(cp) v(phase) v(near) v(xfilter.zero)
.endc
.end
