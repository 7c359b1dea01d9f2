.subckt chargepump up upb dn dnb en prech vsel0 vsel1 icp vpl vpm vph cp drv vdd vss

* control
xc1 enb en vss vss sg13_lv_nmos w=0.5u l=0.13u
xc2 enb en vdd vdd sg13_lv_pmos w=1u l=0.13u
xc3 prechb prech vss vss sg13_lv_nmos w=0.5u l=0.13u
xc4 prechb prech vdd vdd sg13_lv_pmos w=1u l=0.13u
xc5 runb en rc1 vss sg13_lv_nmos w=1u l=0.13u  $ run = en and not prech
xc6 rc1 prechb vss vss sg13_lv_nmos w=1u l=0.13u
xc7 runb en vdd vdd sg13_lv_pmos w=1u l=0.13u
xc8 runb prechb vdd vdd sg13_lv_pmos w=1u l=0.13u
xc9 run runb vss vss sg13_lv_nmos w=1u l=0.13u  $ drives the 8-finger source switch
xc10 run runb vdd vdd sg13_lv_pmos w=2u l=0.13u

* tap select
xc11 s1b vsel1 vss vss sg13_lv_nmos w=0.5u l=0.13u
xc12 s1b vsel1 vdd vdd sg13_lv_pmos w=1u l=0.13u
xc13 s0b vsel0 vss vss sg13_lv_nmos w=0.5u l=0.13u
xc14 s0b vsel0 vdd vdd sg13_lv_pmos w=1u l=0.13u
xl1 selpb runb lx1 vss sg13_lv_nmos w=1u l=0.13u  $ nand3 for the 0.30 V tap
xl2 lx1 s1b lx2 vss sg13_lv_nmos w=1u l=0.13u
xl3 lx2 s0b vss vss sg13_lv_nmos w=1u l=0.13u
xl4 selpb runb vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xl5 selpb s1b vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xl6 selpb s0b vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xl7 selp selpb vss vss sg13_lv_nmos w=0.5u l=0.13u
xl8 selp selpb vdd vdd sg13_lv_pmos w=1u l=0.13u
xm1 selmb runb mx1 vss sg13_lv_nmos w=1u l=0.13u  $ nand3 for the 0.57 V tap
xm2 mx1 s1b mx2 vss sg13_lv_nmos w=1u l=0.13u
xm3 mx2 vsel0 vss vss sg13_lv_nmos w=1u l=0.13u
xm4 selmb runb vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xm5 selmb s1b vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xm6 selmb vsel0 vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xm7 selm selmb vss vss sg13_lv_nmos w=0.5u l=0.13u
xm8 selm selmb vdd vdd sg13_lv_pmos w=1u l=0.13u
xh1 selhb runb hx1 vss sg13_lv_nmos w=1u l=0.13u  $ nand2 for the 0.84 V tap
xh2 hx1 vsel1 vss vss sg13_lv_nmos w=1u l=0.13u
xh3 selhb runb vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xh4 selhb vsel1 vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xh5 selh selhb vss vss sg13_lv_nmos w=0.5u l=0.13u
xh6 selh selhb vdd vdd sg13_lv_pmos w=1u l=0.13u

* amplifier input: cp while running, else the selected tap
* The tap also holds ain through standby, so ain does not step on wake and kick the first stage's fold nodes below vss.
xt1 cp run ain vss sg13_lv_nmos w=1u l=0.13u  $ drives only gates, so small
xt2 cp runb ain vdd sg13_lv_pmos w=2u l=0.13u
xt3 vpl selp ain vss sg13_lv_nmos w=1u l=0.13u
xt4 vpl selpb ain vdd sg13_lv_pmos w=2u l=0.13u
xt5 vpm selm ain vss sg13_lv_nmos w=1u l=0.13u
xt6 vpm selmb ain vdd sg13_lv_pmos w=2u l=0.13u
xt7 vph selh ain vss sg13_lv_nmos w=1u l=0.13u
xt8 vph selhb ain vdd sg13_lv_pmos w=2u l=0.13u

* reference diode and bias legs
* every mirror nmos is a 8u/4u unit at 25 uA (or a width share of it): long and wide for matching
xb1 bd0 icp vss vss sg13_lv_nmos w=8u l=4u  $ unit, 25 uA
xb2 icp vdd bd0 vss sg13_lv_nmos w=2u l=0.13u  $ matches the switch above the sink
xb3 icp enb vss vss sg13_lv_nmos w=1u l=0.13u  $ clamps the bias off when disabled
xb4 pb icp vss vss sg13_lv_nmos w=3.2u l=4u  $ 10 uA for the pmos tails
xb5 pb pb vdd vdd sg13_lv_pmos w=4.8u l=2u  $ 10 uA for the tails
xb6 pb en vdd vdd sg13_lv_pmos w=1u l=0.13u  $ clamps the pmos tails off when disabled

* dn sink, 8 units
* The switch sits above the mirror, so that the mirror's channel stays formed while prech holds it off.
* With the switch below, the channel formed only at release and its drain share pumped nsrc to 2 V at ss.
xn1 nsd icp vss vss sg13_lv_nmos w=64u l=4u ng=8  $ 8 units, 200 uA
xn2 nsrc run nsd vss sg13_lv_nmos w=16u l=0.13u ng=8  $ 8 copies of the diode's switch
xn3 cp dn nsrc vss sg13_lv_nmos w=8u l=0.13u ng=8  $ under 60 mV at 200 uA keeps the sink saturated at 0.30 V; fingers of the replica's switch
xn4 drv dnb nsrc vss sg13_lv_nmos w=8u l=0.13u ng=8  $ twin of the cp switch

* up source, 8 units of the replica
xp1 psrc pctl psd vdd sg13_lv_pmos w=216u l=1u ng=24  $ 8 units, 200 uA
xp2 psd runb vdd vdd sg13_lv_pmos w=32u l=0.13u ng=8  $ 8 copies of the replica's switch
xp3 cp upb psrc vdd sg13_lv_pmos w=16u l=0.13u ng=8  $ about the nmos switch's drop; fingers of the replica's switch
xp4 drv up psrc vdd sg13_lv_pmos w=16u l=0.13u ng=8  $ twin of the cp switch

* replica branch, one unit each way with on switches, held at cp by the replica loop
xr1 rpsd vss vdd vdd sg13_lv_pmos w=4u l=0.13u  $ one finger of the up source switch
xr2 rps pctl rpsd vdd sg13_lv_pmos w=27u l=1u ng=3  $ pmos unit, 25 uA: low overdrive keeps the replica loop in range at 0.84 V and ss; the model's fingers stay under 10 um
xr3 rep vss rps vdd sg13_lv_pmos w=2u l=0.13u  $ an eighth of the up cp switch
xr4 rep vdd rns vss sg13_lv_nmos w=1u l=0.13u  $ an eighth of the dn cp switch
xr5 rnsd icp vss vss sg13_lv_nmos w=8u l=4u  $ nmos unit, 25 uA
xr6 rns vdd rnsd vss sg13_lv_nmos w=2u l=0.13u  $ one finger of the dn switch above the sink

* replica loop amplifier: rep against cp, drives pctl, so up equals dn at the cp voltage
* the loop sees cp through a 100 ns low-pass; fed the raw cp ripple, it rang with the pll at 15 MHz
xrf1 cp cpf vss rppd w=0.5u l=200u  $ 100 kohm, with the 1 pf below a pole at 1.6 MHz
xcf1 cpf vss cap_cmim w=26u l=26u  $ 1 pf
* nmos and pmos input pairs sum into one mirror, for inputs from 0.3 to 0.9 V
xqa1 qa rep qtn vss sg13_lv_nmos w=4u l=1u  $ 1.4 mV offset sigma is 0.1 % of current
xqa2 pctl cpf qtn vss sg13_lv_nmos w=4u l=1u
xqa3 qtn icp vss vss sg13_lv_nmos w=1.6u l=4u  $ 5 uA tail
xqa4 qc rep qtp vdd sg13_lv_pmos w=4u l=1u
xqa5 qd cpf qtp vdd sg13_lv_pmos w=4u l=1u
xqa6 qtp pb vdd vdd sg13_lv_pmos w=2.4u l=2u  $ 5 uA tail
xqa7 qd qd vss vss sg13_lv_nmos w=1u l=2u  $ folds the pmos pair's currents
xqa8 qc qc vss vss sg13_lv_nmos w=1u l=2u
xqa9 qa qd vss vss sg13_lv_nmos w=1u l=2u
xqa10 pctl qc vss vss sg13_lv_nmos w=1u l=2u
xqa11 qa qa vdd vdd sg13_lv_pmos w=3.6u l=1.5u  $ pmos unit density at 5 uA, so pctl rests at the source's gate voltage
xqa12 pctl qa vdd vdd sg13_lv_pmos w=3.6u l=1.5u
xqa13 pctl en vdd vdd sg13_lv_pmos w=1u l=0.13u  $ up source off when disabled
xqc1 rep pctl cap_cmim w=18.2u l=18.2u  $ 0.5 pF miller capacitor across the replica
* dump amplifier: drv follows cp (or the tap), two stages
xda1 da drv dtn vss sg13_lv_nmos w=8u l=1u  $ 1 mV offset sigma, charge sharing under 1 ps
xda2 db ain dtn vss sg13_lv_nmos w=8u l=1u
xda3 dtn icp vss vss sg13_lv_nmos w=12.8u l=4u  $ 40 uA tail, slews db through the miller capacitor, which sets the precharge's overshoot
xda4 dc drv dtp vdd sg13_lv_pmos w=8u l=1u
xda5 dd ain dtp vdd sg13_lv_pmos w=8u l=1u
xda6 dtp pb vdd vdd sg13_lv_pmos w=19.2u l=2u  $ 40 uA tail
xda7 dd dd vss vss sg13_lv_nmos w=4u l=2u  $ folds the pmos pair's currents
xda8 dc dc vss vss sg13_lv_nmos w=4u l=2u
xda9 da dd vss vss sg13_lv_nmos w=4u l=2u
xda10 db dc vss vss sg13_lv_nmos w=4u l=2u
xda11 da da vdd vdd sg13_lv_pmos w=13.2u l=0.5u  $ output stage's density at 40 uA, so db rests at da; short, so da sits high
xda12 db da vdd vdd sg13_lv_pmos w=13.2u l=0.5u
xda13 db en vdd vdd sg13_lv_pmos w=1u l=0.13u  $ output stage off when disabled
xda14 drv db vdd vdd sg13_lv_pmos w=40u l=0.5u ng=4  $ 120 uA at rest against the sink, and the pump's 200 uA more with its gate toward the first stage's 0.5 V floor
xda15 drv icp vss vss sg13_lv_nmos w=19.2u l=2u  $ 120 uA sink, slews the filter down during precharge; short to keep the load on icp small
xdr1 db dz vss rppd w=1u l=6u  $ about 1.6 kohm zero resistor
xdc1 dz drv cap_cmim w=25.8u l=25.8u  $ 1 pF miller capacitor
xdc2 drv vss cap_cmim w=25.8u l=25.8u  $ 1 pF holds the dump node through the switching edges

* standby tie of the dump node
* drv follows cp while disabled, so that it does not step when the precharge gates open on wake and
* couple db above vdd through the miller capacitor
xs1 drv enb cp vss sg13_lv_nmos w=0.5u l=0.13u  $ equalizes over standby, so small
xs2 drv en cp vdd sg13_lv_pmos w=0.5u l=0.13u  $ passes the upper taps

* wire loads
xw1 nsrc vss cparasitic c=5f
xw2 psrc vss cparasitic c=5f
xw3 pctl vss cparasitic c=5f
xw4 icp vss cparasitic c=5f
xw5 drv vss cparasitic c=10f
xw6 ain vss cparasitic c=5f
xw7 run vss cparasitic c=5f
xw8 runb vss cparasitic c=5f
.ends chargepump
