.subckt vwin vctrl en ivwin vpl vph vlo vhi vdd vss

* bias
xv1 enb en vss vss sg13_lv_nmos w=0.5u l=0.13u
xv2 enb en vdd vdd sg13_lv_pmos w=1u l=0.13u
xb1 ivwin ivwin vss vss sg13_lv_nmos w=8u l=2u  $ 25 uA reference diode
xb2 ivwin enb vss vss sg13_lv_nmos w=1u l=0.13u  $ clamps the bias off when disabled
xb3 bp ivwin vss vss sg13_lv_nmos w=0.8u l=2u  $ 2.5 uA for the pmos tail
xb4 bp bp vdd vdd sg13_lv_pmos w=2u l=2u

* vhi: nmos pair, vctrl against vph
xh1 ha vctrl ht vss sg13_lv_nmos w=2u l=1u  $ nmos pair works up to 1 V, above the 0.84 V tap
xh2 hb vph ht vss sg13_lv_nmos w=2u l=1u
xh3 ht ivwin vss vss sg13_lv_nmos w=0.8u l=2u  $ 2.5 uA tail
xh4 ha ha vdd vdd sg13_lv_pmos w=1u l=1u
xh5 hb hb vdd vdd sg13_lv_pmos w=1u l=1u
xh6 ha hb vdd vdd sg13_lv_pmos w=1.05u l=1u  $ 1.05 times the diode: a few mV of hysteresis
xh7 hb ha vdd vdd sg13_lv_pmos w=1.05u l=1u  $ 1.05 times the diode
xh8 hm ha vdd vdd sg13_lv_pmos w=1u l=1u  $ output stage, about 1 uA
xh9 ho hb vdd vdd sg13_lv_pmos w=1u l=1u
xh10 hm hm vss vss sg13_lv_nmos w=1u l=1u
xh11 ho hm vss vss sg13_lv_nmos w=1u l=1u
xh12 vhi en hn1 vss sg13_lv_nmos w=1u l=0.13u  $ nand with en: a disabled vwin reads above the window, the safe default
xh13 hn1 ho vss vss sg13_lv_nmos w=1u l=0.13u
xh14 vhi ho vdd vdd sg13_lv_pmos w=1u l=0.13u
xh15 vhi en vdd vdd sg13_lv_pmos w=1u l=0.13u
xh16 hn1 enb vss vss sg13_lv_nmos w=0.3u l=0.13u  $ ties the stack node low while en is low
xh17 en ho en vss sg13_lv_nmos w=0.3u l=0.13u  $ gate cap, takes back the charge that vhi's rise puts on ho

* vlo: pmos pair, vctrl against vpl
xl1 la vctrl lt vdd sg13_lv_pmos w=4u l=1u  $ pmos pair works down to 0, below the 0.30 V tap
xl2 lb vpl lt vdd sg13_lv_pmos w=4u l=1u
xl3 lt bp vdd vdd sg13_lv_pmos w=2u l=2u  $ 2.5 uA tail
xl4 la la vss vss sg13_lv_nmos w=0.5u l=1u
xl5 lb lb vss vss sg13_lv_nmos w=0.5u l=1u
xl6 la lb vss vss sg13_lv_nmos w=0.525u l=1u  $ 1.05 times the diode: a few mV of hysteresis
xl7 lb la vss vss sg13_lv_nmos w=0.525u l=1u  $ 1.05 times the diode
xl8 lm la vss vss sg13_lv_nmos w=0.5u l=1u  $ output stage, about 1 uA
xl9 lo lb vss vss sg13_lv_nmos w=0.5u l=1u
xl10 lm lm vdd vdd sg13_lv_pmos w=1u l=1u
xl11 lo lm vdd vdd sg13_lv_pmos w=1u l=1u
xl12 lob en ln1 vss sg13_lv_nmos w=1u l=0.13u  $ nand with en
xl13 ln1 lo vss vss sg13_lv_nmos w=1u l=0.13u
xl14 lob lo vdd vdd sg13_lv_pmos w=1u l=0.13u
xl15 lob en vdd vdd sg13_lv_pmos w=1u l=0.13u
xl16 vlo lob vss vss sg13_lv_nmos w=0.5u l=0.13u
xl17 vlo lob vdd vdd sg13_lv_pmos w=1u l=0.13u

* wire loads
xw1 vlo vss cparasitic c=10f
xw2 vhi vss cparasitic c=10f
xw3 ivwin vss cparasitic c=5f
.ends vwin
