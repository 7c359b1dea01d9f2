.subckt vco la lb outp outn vctrl b0 b1 b2 en ivco vvar vbank vbg vcc vdd vss

* cross-coupled pair
xq1 la ba e vss npn13G2 Nx=2  $ 2 emitters carry the 3.5 to 4.9 ma tail at full switch
xq2 lb bb e vss npn13G2 Nx=2  $ matched to xq1
xcba lb ba cap_cmim w=10u l=10u  $ 156 ff, several times the base capacitance
xcbb la bb cap_cmim w=10u l=10u  $ matched to xcba
xrba ba vb vss rppd w=0.5u l=19.2u  $ 10 kohm, light load on the tank
xrbb bb vb vss rppd w=0.5u l=19.2u  $ matched to xrba

* base bias about 0.4 v below vcc
* a base close to vcc lifts the common emitter, which holds the collector peak under the model's 1.6 v of vce
xsvb1 vbt vbon vcc vcc sg13_hv_pmos w=40u l=0.45u ng=8  $ about 180 ohm at 2.5 v of gate drive
xrvb1 vbt vb vss rppd w=0.5u l=11.6u  $ 6.7 kohm upper leg with the switch, vb at 0.84 of vcc
xrvb2 vb vbf vss rppd w=0.5u l=72u  $ 37 kohm lower leg, 57 ua divider
xsvb2 vbf foot_gate vss vss sg13_hv_nmos w=8u l=0.45u ng=2  $ about 200 ohm at 2.5 v of gate drive, trimmed with the divider
xcvb vb vss cap_cmim w=20u l=20u  $ 0.6 pf holds vb quiet

* standby hold
* with the divider cut, a weak divider holds vb at 0.74 of vcc and a pull-down draws about 1 ua through the pair,
* so the common emitter stays 0.9 to 1.6 v up and neither the pair nor the tail sees more than 1.6 v of vce
xrhk1 vcc vb vss rhigh w=0.5u l=176u  $ 520 kohm
xrhk2 vb vss vss rhigh w=0.5u l=500u  $ 1.48 mohm, 1.2 ua in all
xrek e vss vss rhigh w=0.5u l=338u  $ 1 mohm sets the pair's current in standby

* divider switch drive
* the foot's gate is vbon inverted with a slow fall, so the top switch always opens first
* with the foot open first, the upper leg pulled vb toward vcc at entry and lifted the tail past 1.6 v of vce
* the latch takes en ahead of its filter, so the divider opens before the tail stops drawing base current from vb
* only thick-oxide gates sit on en
xie_p en_off en vdd vdd sg13_hv_pmos w=1u l=0.45u  $ small inverter
xie_n en_off en vss vss sg13_hv_nmos w=0.5u l=0.45u  $ small inverter
xnvb vbon en vss vss sg13_hv_nmos w=10u l=0.45u  $ wins over xpvb at vdd 1.14 v and 125 c
xnen en_hv en_off vss vss sg13_hv_nmos w=2u l=0.45u  $ wins over xpen at vdd 1.14 v
xpvb vbon en_hv vcc vcc sg13_hv_pmos w=1u l=0.45u  $ lifts the switch gate in 2 to 4 ns at entry
xpen en_hv vbon vcc vcc sg13_hv_pmos w=0.3u l=2u  $ weak latch
xif_p foot_gate vbon vcc vcc sg13_hv_pmos w=2u l=0.45u  $ closes the foot within a nanosecond at wake
xif_n foot_gate vbon vss vss sg13_hv_nmos w=0.3u l=1u  $ weak, so the foot opens about a nanosecond after the top

* tail and mirror, in two stages so the tail's base current is a small share of ivco
xq4 ivco ivco e4 vss npn13G2 Nx=1  $ reference diode at 25 ua
xre4 e4 s4 vss rppd w=0.5u l=15.3u  $ 8 kohm, 0.2 v
xm4 s4 vdd vss vss sg13_lv_nmos w=1u l=0.13u  $ always-on copy of xm9 at 1/8
xq9 pm ivco e9 vss npn13G2 Nx=8  $ 200 ua, 8 times ivco at the same density
xre9 e9 s9 vss rppd w=0.5u l=1.6u  $ 1 kohm, 0.2 v
xm9 s9 eg vss vss sg13_lv_nmos w=8u l=0.13u ng=2  $ gate switch
xru9 vbg s9 vss rhigh w=0.5u l=338u  $ 1 mohm from vbg lifts the emitter in standby, so xq9 under its diode's open collector stays below 1.6 v of vce
xcu9 s9 vss cap_cmim w=14u l=14u  $ 0.3 pf, so the base's step at wake does not couple the lifted emitter past 1.26 v
xpm1 pm pm vcc vcc sg13_hv_pmos w=20u l=0.5u ng=4  $ thick oxide, since it spans vcc
xpm2 dm pm vcc vcc sg13_hv_pmos w=24u l=0.5u ng=4  $ 1.2 times xpm1, 240 ua
xq10 dm dm e10 vss npn13G2 Nx=1  $ second diode at 240 ua
xre10 e10 s10 vss rppd w=0.5u l=1.8u  $ 1.04 kohm, 0.25 v
xm10 s10 vdd vss vss sg13_lv_nmos w=8u l=0.13u ng=2  $ always-on copy of xmte at 1/15
xrfil dm tb vss rppd w=0.5u l=3.6u  $ 2 kohm tail noise filter
xcfil tb vss cap_cmim w=25u l=25u  $ 0.94 pf filter cap
xq3 e tb te vss npn13G2 Nx=8  $ 3.5 ma, 8 emitters keep its density near xq10's
xrte te ts vss rppd w=10u l=2.1u  $ 57 ohm degeneration, 0.2 v
xmte ts eg vss vss sg13_lv_nmos w=120u l=0.13u ng=24  $ gate switch, about 6 ohm on
xwe e vss cparasitic c=5f

* tail boost for the lower bands, where the tank resistance falls
xq11 e tb e11 vss npn13G2 Nx=1  $ 1/8 of xq3 with b1
xre11 e11 s11 vss rppd w=0.5u l=0.85u  $ 8 times xrte
xm11 s11 eg m11 vss sg13_lv_nmos w=15u l=0.13u ng=3  $ 1/8 of xmte
xm11b m11 bi1 vss vss sg13_lv_nmos w=15u l=0.13u ng=3  $ band bit in series
xq12 e tb e12 vss npn13G2 Nx=2  $ 1/4 of xq3 with b2
xre12 e12 s12 vss rppd w=1u l=0.85u  $ 4 times xrte
xm12 s12 eg m12 vss sg13_lv_nmos w=30u l=0.13u ng=6  $ 1/4 of xmte
xm12b m12 bi2 vss vss sg13_lv_nmos w=30u l=0.13u ng=6  $ band bit in series
xwtb tb vss cparasitic c=5f

* emitter followers
xq5 vcc la outp vss npn13G2 Nx=2  $ follower sized for 25 ff loads at 10 ghz
xq6 vcc lb outn vss npn13G2 Nx=2  $ matched to xq5
xq7 c7 tb e7 vss npn13G2 Nx=2  $ 1.3 ma sink, enough to pull 50 ff through the falling half
xrc7 outp c7 vss rppd w=2u l=2.8u  $ 400 ohm drops 0.5 v, so the sink's vce stays under 1.6 v
xre7 e7 s7 vss rppd w=2u l=0.96u  $ 160 ohm
xm7 s7 eg vss vss sg13_lv_nmos w=44u l=0.13u ng=8  $ gate switch, 0.37 of xmte
xq8 c8 tb e8 vss npn13G2 Nx=2  $ matched to xq7
xrc8 outn c8 vss rppd w=2u l=2.8u  $ matched to xrc7
xre8 e8 s8 vss rppd w=2u l=0.96u  $ matched to xre7
xm8 s8 eg vss vss sg13_lv_nmos w=44u l=0.13u ng=8  $ matched to xm7
xwop outp vss cparasitic c=5f
xwon outn vss cparasitic c=5f

* varactor source and drain for the upper groups, one threshold below vctrl, so their gates stay low
* the follower and the varactors share the threshold, so the upper groups keep their place on vctrl over process and temperature
xpm3 nd pm vcc vcc sg13_hv_pmos w=6u l=0.5u  $ 60 ua, three tenths of xpm1, so the follower's gm moves vf within about 1.5 ns
xmnd nd nd vss vss sg13_lv_nmos w=30u l=0.5u  $ sink diode, long for matching, three times the width for three times the current
xmns vf nd vss vss sg13_lv_nmos w=30u l=0.5u  $ 60 ua sink; below vctrl 0.45 v it drops out and the upper groups rest fully on
xmfo fd vt vf vss sg13_lv_nmos w=60u l=0.3u ng=6  $ same length as the varactors, so the thresholds track; three times the width at three times the current keeps vf's level
xcvf vf vss cap_cmim w=16u l=16u  $ absorbs the varactors' second-harmonic charge
xwvf vf vss cparasitic c=5f

* follower drain about 60 mv below vdd, so the follower's gate at vctrl = 0 sees less than vdd
xrfd vdd fd vss rppd w=0.5u l=2.8u  $ 1.7 kohm, drops only 0.1 v with the follower's 60 ua, so the follower stays saturated at 0.84 v
xrfg fd fdg vss rhigh w=0.5u l=33.8u  $ 100 kohm holds fd at 0.95 of vdd while the follower is off
xsfg fdg eg vss vss sg13_hv_nmos w=2u l=0.45u  $ cuts 11 ua in standby, where fd may rest at vdd
xcfd fd vss cap_cmim w=18.4u l=18.4u  $ 0.5 pf holds fd against the follower's rf current

* ripple filter between the vctrl pin and the varactor channels
xrvt vctrl vt vss rppd w=0.5u l=3.6u  $ 2 kohm, about 1.3 ns with the 0.6 pf on vt; 6 kohm took some 9 deg of phase margin at the steepest band, and the spur stays near -91 dbc without it
xcvt vt vss cap_cmim w=13u l=13u  $ 0.25 pf, with the varactors' own channel capacitance it takes the tank's second harmonic off vt
xwvt vt vss cparasitic c=5f

* clamp on vt near vdd
* with vctrl at vdd = 1.26 v the lower varactors' junctions would sit at the limit plus the ripple, so vt is held about 15 mv lower
xmcr cg cg vdd vdd sg13_lv_pmos w=10u l=0.5u ng=2  $ reference diode in weak inversion, so the clamp's knee sits at vdd
xrcg cg vss vss rhigh w=0.5u l=338u  $ 1 mohm, about 0.7 ua in the diode
xmcl vss cg vt vt sg13_lv_pmos w=40u l=0.5u ng=8  $ 4 times the diode, a few ua at vdd and under 15 na at 0.84 v

* upper group gate taps, about 1 ua from vvar
xrl0 vvar t0 vss rhigh w=0.5u l=15.2u  $ 45 kohm, down to 0.955 of vvar
xrl1 t0 t1 vss rhigh w=0.5u l=42.2u  $ 125 kohm, down to 0.830 of vvar
xrl3 t1 t3 vss rhigh w=0.5u l=40.5u  $ 120 kohm, down to 0.710 of vvar
xrl5 t3 t5 vss rhigh w=0.5u l=40.5u  $ 120 kohm, down to 0.590 of vvar
xrl7 t5 vss vss rhigh w=0.5u l=199.3u  $ 590 kohm, foot of the ladder
xct0 t0 vss cap_cmim w=36.8u l=36.8u  $ 2 pf holds the tap while vctrl moves the channel charge, so the gain of a fast step stays within 5 % of the settled curve
xct1 t1 vss cap_cmim w=36.8u l=36.8u  $ same for the next tap
xct3 t3 vss cap_cmim w=36.8u l=36.8u  $ same for the next tap
xct5 t5 vss cap_cmim w=36.8u l=36.8u  $ same for the next tap

* lower group gate taps, stacked on a threshold
* the lower groups' channels sit on vt itself, so their taps ride on a diode of the varactors' length and follow its threshold over process and temperature
xrkt vcc k0 vss rhigh w=0.5u l=574u  $ 1.7 mohm from vcc, about 1 ua nearly independent of the diode
xrk0 k0 k1 vss rhigh w=0.5u l=55.7u  $ 165 kohm, k0 at the diode plus 0.46 v
xrk1 k1 k2 vss rhigh w=0.5u l=54u  $ 160 kohm, k1 at the diode plus 0.30 v
xrk2 k2 kd vss rhigh w=0.5u l=45.6u  $ 135 kohm, k2 at the diode plus 0.14 v
xmkd kd kd vss vss sg13_lv_nmos w=1u l=0.3u  $ 0.32 v at 1 ua and tt, the varactors' length
xck0 k0 vss cap_cmim w=36.8u l=36.8u  $ 2 pf holds the tap while vctrl moves the channel charge, so the gain of a fast step stays within 5 % of the settled curve
xck1 k1 vss cap_cmim w=36.8u l=36.8u  $ same for the next tap
xck2 k2 vss cap_cmim w=36.8u l=36.8u  $ same for the next tap

* group u0, gate at 0.95 of vvar, channel on vf
xcu0a la u0a cap_cmim w=4.84u l=4.84u  $ 35 ff, about the cell's depleted capacitance, so the gate stays under 1.26 v with vctrl at vdd
xcu0b lb u0b cap_cmim w=4.84u l=4.84u  $ matched to xcu0a
xru0a u0a t0 vss rppd w=0.5u l=27.6u  $ 15 kohm gate feed, light load on the tank
xru0b u0b t0 vss rppd w=0.5u l=27.6u  $ matched to xru0a
xvu0a vf u0a vf vss sg13_lv_nmos w=28u l=0.3u ng=2 rfmode=1  $ 28 um, the groups taper so the gain stays flat as f rises along vctrl
xvu0b vf u0b vf vss sg13_lv_nmos w=28u l=0.3u ng=2 rfmode=1  $ matched to xvu0a

* group u1, gate at 0.83 of vvar, channel on vf
xcu1a la u1a cap_cmim w=5.27u l=5.27u  $ 42 ff, 1.4 times the cell's depleted capacitance
xcu1b lb u1b cap_cmim w=5.27u l=5.27u  $ matched to xcu1a
xru1a u1a t1 vss rppd w=0.5u l=27.6u  $ 15 kohm gate feed, light load on the tank
xru1b u1b t1 vss rppd w=0.5u l=27.6u  $ matched to xru1a
xvu1a vf u1a vf vss sg13_lv_nmos w=26u l=0.3u ng=2 rfmode=1  $ 26 um, the groups taper so the gain stays flat as f rises along vctrl
xvu1b vf u1b vf vss sg13_lv_nmos w=26u l=0.3u ng=2 rfmode=1  $ matched to xvu1a

* group u2, gate at 0.71 of vvar, channel on vf
xcu2a la u2a cap_cmim w=5.37u l=5.37u  $ 43 ff, 1.4 times the cell's depleted capacitance
xcu2b lb u2b cap_cmim w=5.37u l=5.37u  $ matched to xcu2a
xru2a u2a t3 vss rppd w=0.5u l=27.6u  $ 15 kohm gate feed, light load on the tank
xru2b u2b t3 vss rppd w=0.5u l=27.6u  $ matched to xru2a
xvu2a vf u2a vf vss sg13_lv_nmos w=28.6u l=0.3u ng=2 rfmode=1  $ 28.6 um, the groups taper so the gain stays flat as f rises along vctrl
xvu2b vf u2b vf vss sg13_lv_nmos w=28.6u l=0.3u ng=2 rfmode=1  $ matched to xvu2a

* group u3, gate at 0.59 of vvar, channel on vf
xcu3a la u3a cap_cmim w=5.46u l=5.46u  $ 45 ff, 1.4 times the cell's depleted capacitance, which keeps the fast and cold gain under 800 mhz/v
xcu3b lb u3b cap_cmim w=5.46u l=5.46u  $ matched to xcu3a
xru3a u3a t5 vss rppd w=0.5u l=27.6u  $ 15 kohm gate feed, light load on the tank
xru3b u3b t5 vss rppd w=0.5u l=27.6u  $ matched to xru3a
xvu3a vf u3a vf vss sg13_lv_nmos w=29.7u l=0.3u ng=2 rfmode=1  $ 29.7 um, the groups taper so the gain stays flat as f rises along vctrl
xvu3b vf u3b vf vss sg13_lv_nmos w=29.7u l=0.3u ng=2 rfmode=1  $ matched to xvu3a

* group d0, gate on k0, channel on vt
xcd0a la d0a cap_cmim w=6.18u l=6.18u  $ 57 ff, 1.65 times the cell's depleted capacitance, for range at the slow and cold crossing
xcd0b lb d0b cap_cmim w=6.18u l=6.18u  $ matched to xcd0a
xrd0a d0a k0 vss rppd w=0.5u l=27.6u  $ 15 kohm gate feed, light load on the tank
xrd0b d0b k0 vss rppd w=0.5u l=27.6u  $ matched to xrd0a
xvd0a vt d0a vt vss sg13_lv_nmos w=30u l=0.3u ng=2 rfmode=1  $ 30 um, the groups taper so the gain stays flat as f rises along vctrl
xvd0b vt d0b vt vss sg13_lv_nmos w=30u l=0.3u ng=2 rfmode=1  $ matched to xvd0a

* group d1, gate on k1, channel on vt
xcd1a la d1a cap_cmim w=6.28u l=6.28u  $ 59 ff, 1.65 times the cell's depleted capacitance
xcd1b lb d1b cap_cmim w=6.28u l=6.28u  $ matched to xcd1a
xrd1a d1a k1 vss rppd w=0.5u l=27.6u  $ 15 kohm gate feed, light load on the tank
xrd1b d1b k1 vss rppd w=0.5u l=27.6u  $ matched to xrd1a
xvd1a vt d1a vt vss sg13_lv_nmos w=31u l=0.3u ng=2 rfmode=1  $ 31 um, the groups taper so the gain stays flat as f rises along vctrl
xvd1b vt d1b vt vss sg13_lv_nmos w=31u l=0.3u ng=2 rfmode=1  $ matched to xvd1a

* group d2, gate on k2, channel on vt
xcd2a la d2a cap_cmim w=6.48u l=6.48u  $ 62 ff, 1.65 times the cell's depleted capacitance
xcd2b lb d2b cap_cmim w=6.48u l=6.48u  $ matched to xcd2a
xrd2a d2a k2 vss rppd w=0.5u l=27.6u  $ 15 kohm gate feed, light load on the tank
xrd2b d2b k2 vss rppd w=0.5u l=27.6u  $ matched to xrd2a
xvd2a vt d2a vt vss sg13_lv_nmos w=33u l=0.3u ng=2 rfmode=1  $ 33 um, the groups taper so the gain stays flat as f rises along vctrl
xvd2b vt d2b vt vss sg13_lv_nmos w=33u l=0.3u ng=2 rfmode=1  $ matched to xvd2a

* coarse bank, bit 0
xc0a la x0a cap_cmim w=6.95u l=6.32u  $ 67 ff, 1 unit, a step small enough for 25 % overlap at the slow and cold crossing
xc0b lb x0b cap_cmim w=6.95u l=6.32u  $ matched to xc0a
xs0 x0a g0 x0b vss sg13_lv_nmos w=105u l=0.13u ng=21  $ differential switch, its gate sits at the tank's virtual ground
xp0a x0a g0 vss vss sg13_lv_nmos w=10u l=0.13u ng=2  $ pull-down sets the on switch's source to ground
xp0b x0b g0 vss vss sg13_lv_nmos w=10u l=0.13u ng=2  $ matched to xp0a
xr0a x0a off0 vss rppd w=0.5u l=30.7u  $ 16 kohm off bias, a few ns into the drain and about 1 % off the tank's resistance with all bits off
xr0b x0b off0 vss rppd w=0.5u l=30.7u  $ matched to xr0a

* coarse bank, bit 1
xc1a la x1a cap_cmim w=6.95u l=12.52u  $ 132 ff, 2 units
xc1b lb x1b cap_cmim w=6.95u l=12.52u  $ matched to xc1a
xs1 x1a g1 x1b vss sg13_lv_nmos w=210u l=0.13u ng=42  $ differential switch, its gate sits at the tank's virtual ground
xp1a x1a g1 vss vss sg13_lv_nmos w=20u l=0.13u ng=4  $ pull-down sets the on switch's source to ground
xp1b x1b g1 vss vss sg13_lv_nmos w=20u l=0.13u ng=4  $ matched to xp1a
xr1a x1a off1 vss rppd w=0.5u l=15.3u  $ 8 kohm, half of bit 0's for twice its junctions
xr1b x1b off1 vss rppd w=0.5u l=15.3u  $ matched to xr1a

* coarse bank, bit 2
xc2a la x2a cap_cmim w=13.9u l=12.39u  $ 260 ff, 4 units
xc2b lb x2b cap_cmim w=13.9u l=12.39u  $ matched to xc2a
xs2 x2a g2 x2b vss sg13_lv_nmos w=420u l=0.13u ng=84  $ differential switch, its gate sits at the tank's virtual ground
xp2a x2a g2 vss vss sg13_lv_nmos w=40u l=0.13u ng=8  $ pull-down sets the on switch's source to ground
xp2b x2b g2 vss vss sg13_lv_nmos w=40u l=0.13u ng=8  $ matched to xp2a
xr2a x2a off2 vss rppd w=0.5u l=7.6u  $ 4 kohm, a quarter of bit 0's for four times its junctions
xr2b x2b off2 vss rppd w=0.5u l=7.6u  $ matched to xr2a

* bank gate drivers from vbg
* the pull-ups are long, so a bit's gate charge leaves vbg over about 50 ns
* the pull-downs are short, since a bit turning off only dumps its gate to ground and its off bias waits on that edge
xn0i n0 bi0 vss vss sg13_lv_nmos w=0.5u l=0.13u  $ minimum inverter
xp0i n0 bi0 vbg vbg sg13_lv_pmos w=1u l=0.13u  $ twice the nmos
xn0o g0 n0 vss vss sg13_lv_nmos w=0.3u l=0.26u  $ a quarter of bit 2's pull-down for a quarter of its gate
xp0o g0 n0 vbg vbg sg13_lv_pmos w=0.5u l=2u  $ a quarter of bit 2's drive
xn1i n1 bi1 vss vss sg13_lv_nmos w=0.5u l=0.13u  $ minimum inverter
xp1i n1 bi1 vbg vbg sg13_lv_pmos w=1u l=0.13u  $ twice the nmos
xn1o g1 n1 vss vss sg13_lv_nmos w=0.3u l=0.13u  $ half of bit 2's pull-down for half its gate
xp1o g1 n1 vbg vbg sg13_lv_pmos w=1u l=2u  $ half of bit 2's drive
xn2i n2 bi2 vss vss sg13_lv_nmos w=0.5u l=0.13u  $ minimum inverter
xp2i n2 bi2 vbg vbg sg13_lv_pmos w=1u l=0.13u  $ twice the nmos
xn2o g2 n2 vss vss sg13_lv_nmos w=0.6u l=0.13u  $ empties 1 pf of switch gate in a few ns
xp2o g2 n2 vbg vbg sg13_lv_pmos w=2u l=2u  $ about 20 ua from vbg

* off bias of each bit
* the resistors see vbank only while their bit is off, so the bank draws no dc current from vbank
xoff0n off0 bi0 vss vss sg13_lv_nmos w=0.3u l=2u  $ long, so the drains fall over tens of ns and kick the rising gate little
xoff0p off0 bi0 vbank vbank sg13_lv_pmos w=8u l=0.13u ng=2  $ only 0.6 v of gate drive from vbank, so wide against the 8 kohm pair
xoff1n off1 bi1 vss vss sg13_lv_nmos w=0.3u l=1u  $ twice bit 0's
xoff1p off1 bi1 vbank vbank sg13_lv_pmos w=16u l=0.13u ng=4  $ twice bit 0's
xoff2n off2 bi2 vss vss sg13_lv_nmos w=0.6u l=1u  $ four times bit 0's
xoff2p off2 bi2 vbank vbank sg13_lv_pmos w=32u l=0.13u ng=8  $ four times bit 0's

* fixed tank capacitance
xcfa la vss cap_cmim w=13.28u l=13.28u  $ 265 ff sets the top band
xcfb lb vss cap_cmim w=13.28u l=13.28u  $ matched to xcfa

* enable and band bits
xren en eg vss rhigh w=0.5u l=3.4u  $ 10 kohm
xreg eg vss vss rhigh w=0.5u l=166u  $ 490 kohm, so the gates sit at 0.98 of the logic level and rf ripple cannot lift them past 1.26 v
xcen eg vss cap_cmim w=10u l=10u  $ 150 ff keeps the tail's rf off the enable gates
xrb0 b0 bi0 vss rhigh w=0.5u l=3.4u  $ same divider for band bit 0
xrbi0 bi0 vss vss rhigh w=0.5u l=166u  $ matched to xreg
xcb0 bi0 vss cap_cmim w=10u l=10u  $ matched to xcen
xrb1 b1 bi1 vss rhigh w=0.5u l=3.4u  $ same divider for band bit 1
xrbi1 bi1 vss vss rhigh w=0.5u l=166u  $ matched to xreg
xcb1 bi1 vss cap_cmim w=10u l=10u  $ matched to xcen
xrb2 b2 bi2 vss rhigh w=0.5u l=3.4u  $ same divider for band bit 2
xrbi2 bi2 vss vss rhigh w=0.5u l=166u  $ matched to xreg
xcb2 bi2 vss cap_cmim w=10u l=10u  $ matched to xcen

* tank wiring
xwla la vss cparasitic c=10f
xwlb lb vss cparasitic c=10f
.ends vco
