oscillator load on vctrl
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

* 1 tohm from every node to ground lets the operating point of the still oscillator converge: without it
* gmin and source stepping both failed at ff at 0.57178 v and 0.58 v, and at 0.5718 v the load moves by
* under 0.01 % with it
.options rshunt=1e12

.control
ac lin 1 10meg 10meg
let cload = -imag(i(vctrl))/(2*pi*10e6)
print cload
.endc
.end
