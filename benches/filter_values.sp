loop filter element values at the corner, precharge gates off
.include @HEADER@
.include @NETLIST@

vsup vdd 0 {vdd}
vpr prech 0 0
vdrv drv 0 0.57
vcp cp 0 dc 0.60 ac 0
vzero xlf.zero 0 dc 0.50 ac 0
vctl vctrl 0 dc 0.55 ac 0
xlf cp vctrl drv prech vdd 0 loopfilter

.control
op
let r1 = 0.10/i(vzero)
let r3 = 0.05/i(vctl)
echo "r1_ohm = $&r1"
echo "r3_ohm = $&r3"

* each capacitance from the quadrature current at 1 MHz with the other nodes held
alter vcp ac = 1
ac lin 1 1meg 1meg
let c2 = imag(-i(vcp))/(2*pi*1e6)
echo "c2_f = $&c2"
alter vcp ac = 0
alter vzero ac = 1
ac lin 1 1meg 1meg
let c1 = imag(-i(vzero))/(2*pi*1e6)
echo "c1_f = $&c1"
alter vzero ac = 0
alter vctl ac = 1
ac lin 1 1meg 1meg
let c3 = imag(-i(vctl))/(2*pi*1e6)
echo "c3_f = $&c3"
.endc
.end
