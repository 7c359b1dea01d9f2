.subckt loopfilter cp vctrl drv prech vdd vss

* filter
xc2 cp vss cap_cmim w=5.71u l=5.71u  $ 0.05 pf, small because the pump's 0.12 pf and the varactors' load sit beside it at the crossover
xr1 cp zero vss rppd w=1u l=34.8u  $ 9.0 kohm, about 5.1 mhz at 10 ghz at tt on the gain of a step from the settled oscillator and the bias cell's current, above 3 mhz at the flattest band used at ff
xc1a zero vss cap_cmim w=51.6u l=51.6u  $ seventh of 28 pf, which puts the zero low enough for the ripple filter's pole
xc1b zero vss cap_cmim w=51.6u l=51.6u  $ seventh of 28 pf
xc1c zero vss cap_cmim w=51.6u l=51.6u  $ seventh of 28 pf
xc1d zero vss cap_cmim w=51.6u l=51.6u  $ seventh of 28 pf
xc1e zero vss cap_cmim w=51.6u l=51.6u  $ seventh of 28 pf
xc1f zero vss cap_cmim w=51.6u l=51.6u  $ seventh of 28 pf
xc1g zero vss cap_cmim w=51.6u l=51.6u  $ seventh of 28 pf
xr3 cp vctrl vss rppd w=2u l=2.04u  $ 0.3 kohm, the oscillator's own ripple filter does the spur filtering
xc3 vctrl vss cap_cmim w=5.71u l=5.71u  $ 0.05 pf at the oscillator's pin

* precharge gates
* the pmos wells sit on drv, since at 0.57 v and the slow, cold corner both halves are near threshold and
* the body effect left C1 settling through several kohm; the wells forward-bias only where cp or C1 leaves drv
* by more than about 0.5 v, which the pump's pulses do not reach in lock
xi1 prechb prech vss vss sg13_lv_nmos w=0.5u l=0.13u
xi2 prechb prech vdd vdd sg13_lv_pmos w=1u l=0.13u
xg1 cp prech drv vss sg13_lv_nmos w=8u l=0.13u  $ holds cp within 5 mV of drv against the oscillator taps' slow pull; its charge on opening spreads onto C1
xg2 cp prechb drv drv sg13_lv_pmos w=16u l=0.13u
xg3 zero prech drv vss sg13_lv_nmos w=12u l=0.13u  $ about 250 ohm at tt with the pmos; four times this width with the well on vdd let the amplifier ring into C1
xg4 zero prechb drv drv sg13_lv_pmos w=24u l=0.13u

* wire loads
xw1 cp vss cparasitic c=10f
xw2 vctrl vss cparasitic c=20f
xw3 drv vss cparasitic c=10f
.ends loopfilter
