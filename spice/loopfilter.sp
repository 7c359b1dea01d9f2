.subckt loopfilter cp vctrl drv prech vdd vss

* filter
xc2 cp vss cap_cmim w=18.2u l=18.2u  $ 0.5 pF
xr1 cp zero vss rppd w=1u l=40.6u  $ 10.5 kohm
xc1a zero vss cap_cmim w=51.6u l=51.6u  $ quarter of 16 pF
xc1b zero vss cap_cmim w=51.6u l=51.6u  $ quarter of 16 pF
xc1c zero vss cap_cmim w=51.6u l=51.6u  $ quarter of 16 pF
xc1d zero vss cap_cmim w=51.6u l=51.6u  $ quarter of 16 pF
xr3 cp vctrl vss rppd w=1u l=30.86u  $ 8 kohm
xc3 vctrl vss cap_cmim w=9.95u l=9.95u  $ 0.15 pF

* precharge gates
xi1 prechb prech vss vss sg13_lv_nmos w=0.5u l=0.13u
xi2 prechb prech vdd vdd sg13_lv_pmos w=1u l=0.13u
xg1 cp prech drv vss sg13_lv_nmos w=1u l=0.13u  $ small, adds little charge to cp when it opens
xg2 cp prechb drv vdd sg13_lv_pmos w=2u l=0.13u
xg3 zero prech drv vss sg13_lv_nmos w=2u l=0.13u  $ about 1.5 kohm, isolates 16 pF from the amplifier above 7 MHz
xg4 zero prechb drv vdd sg13_lv_pmos w=4u l=0.13u

* wire loads
xw1 cp vss cparasitic c=10f
xw2 vctrl vss cparasitic c=20f
xw3 drv vss cparasitic c=10f
.ends loopfilter
