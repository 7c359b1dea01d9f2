oscillator load on vctrl as a series resistance and capacitance
.include @HEADER@
.include @NETLIST@
.include @ROOT@/spice/coil.sp

vdd vdd 0 {vdd}
vcc vcc 0 {vcc}
vss vss 0 0
vb0 b0 0 @B0@
vb1 b1 0 @B1@
vb2 b2 0 @B2@
ven en 0 {vdd}
vctrl vctrl 0 dc @VLOCK@ ac 1

xbias en 0 0 0 0 ivco 0 0 0 0 0 vpl vpm vph vvar vbank vbg vcc vdd vss bias
xvco la lb vop von vctrl b0 b1 b2 en ivco vvar vbank vbg vcc vdd vss vco
xcoil la lb vcc coil

* 1 tohm from every node to ground, as in benches/vctrl_load.sp, whose operating point of the same still
* oscillator failed at ff at 0.57178 v and 0.58 v without it
.options rshunt=1e12

.control
* the ripple filter puts a resistance in series with most of the load, so both parts are read at 20 mhz
ac lin 1 20meg 20meg
let z = -1/i(vctrl)
let rload = real(z)
let cload = -1/(2*pi*20e6*imag(z))
echo "rload = $&rload"
echo "cload = $&cload"
.endc
.end
