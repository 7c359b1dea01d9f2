.subckt vco la lb outp outn vctrl b0 b1 b2 en ivco vvar vbank vbg vcc vdd vss

* cross-coupled pair
xq1 la ba e vss npn13G2 Nx=2  $ 2 emitters carry the 3.5 to 4.9 ma tail at full switch
xq2 lb bb e vss npn13G2 Nx=2  $ matched to xq1
xcba lb ba cap_cmim w=10u l=10u  $ 156 ff, several times the base capacitance
xcbb la bb cap_cmim w=10u l=10u  $ matched to xcba
xrba ba vb vss rppd w=0.5u l=19.2u  $ 10 kohm, light load on the tank
xrbb bb vb vss rppd w=0.5u l=19.2u  $ matched to xrba

* base bias about 0.65 v below vcc
xrvb1 vcc vb vss rppd w=0.5u l=26.4u  $ 13.7 kohm upper leg
xrvb2 vb vss vss rppd w=0.5u l=72u  $ 37 kohm lower leg, 50 ua divider
xcvb vb vss cap_cmim w=20u l=20u  $ 0.6 pf holds vb quiet

* tail and mirror, in two stages so the tail's base current is a small share of ivco
xq4 ivco ivco e4 vss npn13G2 Nx=1  $ reference diode at 25 ua
xre4 e4 s4 vss rppd w=0.5u l=15.3u  $ 8 kohm, 0.2 v
xm4 s4 vdd vss vss sg13_lv_nmos w=1u l=0.13u  $ always-on copy of xm9 at 1/8
xq9 pm ivco e9 vss npn13G2 Nx=8  $ 200 ua, 8 times ivco at the same density
xre9 e9 s9 vss rppd w=0.5u l=1.6u  $ 1 kohm, 0.2 v
xm9 s9 en vss vss sg13_lv_nmos w=8u l=0.13u ng=2  $ gate switch
xpm1 pm pm vcc vcc sg13_hv_pmos w=20u l=0.5u ng=4  $ thick oxide, since it spans vcc
xpm2 dm pm vcc vcc sg13_hv_pmos w=24u l=0.5u ng=4  $ 1.2 times xpm1, 240 ua
xq10 dm dm e10 vss npn13G2 Nx=1  $ second diode at 240 ua
xre10 e10 s10 vss rppd w=0.5u l=1.8u  $ 1.04 kohm, 0.25 v
xm10 s10 vdd vss vss sg13_lv_nmos w=8u l=0.13u ng=2  $ always-on copy of xmte at 1/15
xrfil dm tb vss rppd w=0.5u l=3.6u  $ 2 kohm tail noise filter
xcfil tb vss cap_cmim w=25u l=25u  $ 0.94 pf filter cap
xq3 e tb te vss npn13G2 Nx=8  $ 3.5 ma, 8 emitters keep its density near xq10's
xrte te ts vss rppd w=10u l=2.1u  $ 57 ohm degeneration, 0.2 v
xmte ts en vss vss sg13_lv_nmos w=120u l=0.13u ng=24  $ gate switch, about 6 ohm on
xwe e vss cparasitic c=5f

* tail boost for the lower bands, where the tank resistance falls
xq11 e tb e11 vss npn13G2 Nx=1  $ 1/8 of xq3 with b1
xre11 e11 s11 vss rppd w=0.5u l=0.85u  $ 8 times xrte
xm11 s11 en m11 vss sg13_lv_nmos w=15u l=0.13u ng=3  $ 1/8 of xmte
xm11b m11 b1 vss vss sg13_lv_nmos w=15u l=0.13u ng=3  $ band bit in series
xq12 e tb e12 vss npn13G2 Nx=2  $ 1/4 of xq3 with b2
xre12 e12 s12 vss rppd w=1u l=0.85u  $ 4 times xrte
xm12 s12 en m12 vss sg13_lv_nmos w=30u l=0.13u ng=6  $ 1/4 of xmte
xm12b m12 b2 vss vss sg13_lv_nmos w=30u l=0.13u ng=6  $ band bit in series
xwtb tb vss cparasitic c=5f

* emitter followers
xq5 vcc la outp vss npn13G2 Nx=2  $ follower sized for 25 ff loads at 10 ghz
xq6 vcc lb outn vss npn13G2 Nx=2  $ matched to xq5
xq7 outp tb e7 vss npn13G2 Nx=2  $ 1.3 ma sink, enough to pull 50 ff through the falling half
xre7 e7 s7 vss rppd w=2u l=0.96u  $ 160 ohm
xm7 s7 en vss vss sg13_lv_nmos w=44u l=0.13u ng=8  $ gate switch, 0.37 of xmte
xq8 outn tb e8 vss npn13G2 Nx=2  $ matched to xq7
xre8 e8 s8 vss rppd w=2u l=0.96u  $ matched to xre7
xm8 s8 en vss vss sg13_lv_nmos w=44u l=0.13u ng=8  $ matched to xm7
xwop outp vss cparasitic c=5f
xwon outn vss cparasitic c=5f

* fine tuning varactors in three groups whose gate biases step about 0.15 v, so their c-v steps spread the gain over the window
xcta la fta cap_cmim w=6.8u l=6.8u  $ 70 ff coupling, smallest on the top group whose gate sits highest
xctb lb ftb cap_cmim w=6.8u l=6.8u  $ matched to xcta
xrta fta vvar vss rppd w=0.5u l=4.6u  $ 2.5 kohm keeps the gate bias pole near 70 mhz, well above the loop
xrtb ftb vvar vss rppd w=0.5u l=4.6u  $ matched to xrta
xcma la fma cap_cmim w=7.3u l=7.3u  $ 81 ff coupling
xcmb lb fmb cap_cmim w=7.3u l=7.3u  $ matched to xcma
xrma fma vmid vss rppd w=0.5u l=4.6u  $ matched to xrta
xrmb fmb vmid vss rppd w=0.5u l=4.6u  $ matched to xrta
xcla la fla cap_cmim w=7.3u l=7.3u  $ 81 ff coupling
xclb lb flb cap_cmim w=7.3u l=7.3u  $ matched to xcla
xrla fla vlow vss rppd w=0.5u l=4.6u  $ matched to xrta
xrlb flb vlow vss rppd w=0.5u l=4.6u  $ matched to xrta

* gate bias ladder, about 1 ua from vvar
xrmid vvar vmid vss rhigh w=0.5u l=50.7u  $ 150 kohm
xrlow vmid vlow vss rhigh w=0.5u l=50.7u  $ same step again
xrgnd vlow vss vss rhigh w=0.5u l=236.8u  $ 700 kohm
xcvvar vvar vss cap_cmim w=44.7u l=44.7u  $ 3 pf holds the bias while vctrl moves the channel charge
xcvmid vmid vss cap_cmim w=44.7u l=44.7u  $ same for the middle tap
xcvlow vlow vss cap_cmim w=44.7u l=44.7u  $ same for the low tap

* small cells, because each cell's fixed gate resistance spoils the q of one large device
xvta0 vctrl fta vctrl vss sg13_lv_nmos w=40u l=0.3u ng=4 rfmode=1  $ 40 um cell
xvta1 vctrl fta vctrl vss sg13_lv_nmos w=40u l=0.3u ng=4 rfmode=1  $ same cell
xvtb0 vctrl ftb vctrl vss sg13_lv_nmos w=40u l=0.3u ng=4 rfmode=1  $ same cell
xvtb1 vctrl ftb vctrl vss sg13_lv_nmos w=40u l=0.3u ng=4 rfmode=1  $ same cell
xvma0 vctrl fma vctrl vss sg13_lv_nmos w=40u l=0.3u ng=4 rfmode=1  $ same cell
xvma1 vctrl fma vctrl vss sg13_lv_nmos w=40u l=0.3u ng=4 rfmode=1  $ same cell
xvmb0 vctrl fmb vctrl vss sg13_lv_nmos w=40u l=0.3u ng=4 rfmode=1  $ same cell
xvmb1 vctrl fmb vctrl vss sg13_lv_nmos w=40u l=0.3u ng=4 rfmode=1  $ same cell
xvla0 vctrl fla vctrl vss sg13_lv_nmos w=40u l=0.3u ng=4 rfmode=1  $ same cell
xvla1 vctrl fla vctrl vss sg13_lv_nmos w=40u l=0.3u ng=4 rfmode=1  $ same cell
xvlb0 vctrl flb vctrl vss sg13_lv_nmos w=40u l=0.3u ng=4 rfmode=1  $ same cell
xvlb1 vctrl flb vctrl vss sg13_lv_nmos w=40u l=0.3u ng=4 rfmode=1  $ same cell

* coarse bank, bit 0
xc0a la x0a cap_cmim w=6.95u l=6.95u  $ 74 ff, 1 unit
xc0b lb x0b cap_cmim w=6.95u l=6.95u  $ matched to xc0a
xs0 x0a g0 x0b vss sg13_lv_nmos w=105u l=0.13u ng=21  $ differential switch, its gate sits at the tank's virtual ground
xp0a x0a g0 vss vss sg13_lv_nmos w=10u l=0.13u ng=2  $ pull-down sets the on switch's source to ground
xp0b x0b g0 vss vss sg13_lv_nmos w=10u l=0.13u ng=2  $ matched to xp0a
xr0a x0a vbank vss rhigh w=0.5u l=169u  $ 500 kohm off bias draws little from vbank when on
xr0b x0b vbank vss rhigh w=0.5u l=169u  $ matched to xr0a

* coarse bank, bit 1
xc1a la x1a cap_cmim w=6.95u l=13.76u  $ 145 ff, 2 units
xc1b lb x1b cap_cmim w=6.95u l=13.76u  $ matched to xc1a
xs1 x1a g1 x1b vss sg13_lv_nmos w=210u l=0.13u ng=42  $ differential switch, its gate sits at the tank's virtual ground
xp1a x1a g1 vss vss sg13_lv_nmos w=20u l=0.13u ng=4  $ pull-down sets the on switch's source to ground
xp1b x1b g1 vss vss sg13_lv_nmos w=20u l=0.13u ng=4  $ matched to xp1a
xr1a x1a vbank vss rhigh w=0.5u l=169u  $ 500 kohm off bias draws little from vbank when on
xr1b x1b vbank vss rhigh w=0.5u l=169u  $ matched to xr1a

* coarse bank, bit 2
xc2a la x2a cap_cmim w=13.9u l=13.62u  $ 286 ff, 4 units
xc2b lb x2b cap_cmim w=13.9u l=13.62u  $ matched to xc2a
xs2 x2a g2 x2b vss sg13_lv_nmos w=420u l=0.13u ng=84  $ differential switch, its gate sits at the tank's virtual ground
xp2a x2a g2 vss vss sg13_lv_nmos w=40u l=0.13u ng=8  $ pull-down sets the on switch's source to ground
xp2b x2b g2 vss vss sg13_lv_nmos w=40u l=0.13u ng=8  $ matched to xp2a
xr2a x2a vbank vss rhigh w=0.5u l=169u  $ 500 kohm off bias draws little from vbank when on
xr2b x2b vbank vss rhigh w=0.5u l=169u  $ matched to xr2a

* bank gate drivers from vbg
xn0i n0 b0 vss vss sg13_lv_nmos w=0.5u l=0.13u  $ minimum inverter
xp0i n0 b0 vbg vbg sg13_lv_pmos w=1u l=0.13u  $ twice the nmos
xn0o g0 n0 vss vss sg13_lv_nmos w=2u l=0.13u  $ slow edges are fine on a static gate
xp0o g0 n0 vbg vbg sg13_lv_pmos w=4u l=0.13u  $ twice the nmos
xn1i n1 b1 vss vss sg13_lv_nmos w=0.5u l=0.13u  $ minimum inverter
xp1i n1 b1 vbg vbg sg13_lv_pmos w=1u l=0.13u  $ twice the nmos
xn1o g1 n1 vss vss sg13_lv_nmos w=2u l=0.13u  $ slow edges are fine on a static gate
xp1o g1 n1 vbg vbg sg13_lv_pmos w=4u l=0.13u  $ twice the nmos
xn2i n2 b2 vss vss sg13_lv_nmos w=0.5u l=0.13u  $ minimum inverter
xp2i n2 b2 vbg vbg sg13_lv_pmos w=1u l=0.13u  $ twice the nmos
xn2o g2 n2 vss vss sg13_lv_nmos w=2u l=0.13u  $ slow edges are fine on a static gate
xp2o g2 n2 vbg vbg sg13_lv_pmos w=4u l=0.13u  $ twice the nmos

* fixed tank capacitance
xcfa la vss cap_cmim w=14.1u l=14.1u  $ 300 ff sets the top band
xcfb lb vss cap_cmim w=14.1u l=14.1u  $ matched to xcfa

* tank wiring
xwla la vss cparasitic c=10f
xwlb lb vss cparasitic c=10f
.ends vco
