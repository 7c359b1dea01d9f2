pump noise: output current noise with both sources on, cp held at the lock voltage
.include @HEADER@
.include @NETLIST@

* supplies, bias and taps, as in the pump bench
vsup vdd 0 {vdd} ac 1
iicp 0 icp 25u
vtl tl 0 0.30
vtm tm 0 0.57
vth th 0 0.84
rtl tl vpl 20k
rtm tm vpm 20k
rth th vph 20k

* both switches steered to cp, as during the reset pulse at lock
ven ena 0 {vdd}
ren ena en 1k
vup upa 0 {vdd}
rup upa up 1k
vupb upba 0 0
rupb upba upb 1k
vdn dna 0 {vdd}
rdn dna dn 1k
vdnb dnba 0 0
rdnb dnba dnb 1k
vpr prea 0 0
rpr prea prech 1k
vs0 s0a 0 {vdd}
rs0 s0a vsel0 1k
vs1 s1a 0 0
rs1 s1a vsel1 1k

* the filter is left out so that its own resistor noise is not counted twice; the held source stands for cp
xcp up upb dn dnb en prech vsel0 vsel1 icp vpl vpm vph cp drv vdd 0 chargepump
xwd drv 0 cparasitic c=20f
vhcp cp 0 @VLOCK@
hs sense 0 vhcp 1

.control
op
let icp_net = i(vhcp)*1e6
echo "held_current_ua = $&icp_net"
noise v(sense) vsup dec 10 1k 1g
setplot noise1
wrdata pump_noise.txt onoise_spectrum
.endc
.end
