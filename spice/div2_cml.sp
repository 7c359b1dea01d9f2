.subckt div2_cml inp inn outp outn en idiv vcc vss
* bias mirror
xqd idiv idiv ed vss npn13G2 Nx=1  $ one emitter at 25 uA
xrd ed sd vss rppd w=0.5u l=7u  $ about 3.7 kohm lifts the base line so the tails carry 0.3 mA
xmd sd en vss vss sg13_lv_nmos w=0.3u l=0.13u  $ matches the tail switch drop at 25 uA

* The bias cell cuts idiv some nanoseconds after en falls. Until it does, the diode's emitter is
* clamped to ground, so idiv stays one vbe up and no tail emitter rides up behind its open switch.
xnoff off en vss vss sg13_hv_nmos w=4u l=0.45u  $ holds off low while enabled, also at vdd 1.14 V
xroff vcc off vss rhigh w=0.5u l=37.5u  $ 100 kohm, 25 uA only while enabled, fast enough to clamp in 1 ns
xnclamp ed off vss vss sg13_hv_nmos w=1u l=0.45u  $ sinks the 25 uA reference at a few mV

* master latch, tracks while inp is high
xrmp vcc mp vss rppd w=1u l=6.4u  $ 1.7 kohm, 0.5 V swing at 0.3 mA
xrmn vcc mn vss rppd w=1u l=6.4u  $ 1.7 kohm, 0.5 V swing at 0.3 mA
xqmd1 mn sn em1 vss npn13G2 Nx=1  $ one emitter near peak ft at 0.3 mA
xqmd2 mp sp em1 vss npn13G2 Nx=1  $ one emitter near peak ft at 0.3 mA
xqml1 mn mp em2 vss npn13G2 Nx=1  $ one emitter near peak ft at 0.3 mA
xqml2 mp mn em2 vss npn13G2 Nx=1  $ one emitter near peak ft at 0.3 mA
xqmc1 em1 inp tm vss npn13G2 Nx=1  $ one emitter, small input load
xqmc2 em2 inn tm vss npn13G2 Nx=1  $ one emitter, small input load
xqmt tm idiv et1 vss npn13G2 Nx=4  $ 4 emitters keep the tail vbe low for headroom
xrmt et1 st1 vss rppd w=1u l=0.6u  $ 220 ohm degeneration
xmmt st1 en vss vss sg13_lv_nmos w=4u l=0.13u  $ wide switch, small drop at 0.3 mA

* slave latch, tracks while inp is low
xrsp vcc sp vss rppd w=1u l=6.4u  $ 1.7 kohm, 0.5 V swing at 0.3 mA
xrsn vcc sn vss rppd w=1u l=6.4u  $ 1.7 kohm, 0.5 V swing at 0.3 mA
xqsd1 sn mp es1 vss npn13G2 Nx=1  $ one emitter near peak ft at 0.3 mA
xqsd2 sp mn es1 vss npn13G2 Nx=1  $ one emitter near peak ft at 0.3 mA
xqsl1 sn sp es2 vss npn13G2 Nx=1  $ one emitter near peak ft at 0.3 mA
xqsl2 sp sn es2 vss npn13G2 Nx=1  $ one emitter near peak ft at 0.3 mA
xqsc1 es1 inn ts vss npn13G2 Nx=1  $ one emitter, small input load
xqsc2 es2 inp ts vss npn13G2 Nx=1  $ one emitter, small input load
xqst ts idiv et2 vss npn13G2 Nx=4  $ 4 emitters keep the tail vbe low for headroom
xrst et2 st2 vss rppd w=1u l=0.6u  $ 220 ohm degeneration
xmst st2 en vss vss sg13_lv_nmos w=4u l=0.13u  $ wide switch, small drop at 0.3 mA

* output followers
xqfp vcc sp outp vss npn13G2 Nx=1  $ one emitter at 0.2 mA
xqfn vcc sn outn vss npn13G2 Nx=1  $ one emitter at 0.2 mA

* The sink collectors sit behind a resistor because an output high of 1.75 V at ff would
* otherwise put the sinks at the 1.6 V vce limit.
xrcp outp cp vss rppd w=0.5u l=3u  $ about 1.7 kohm vce relief
xrcn outn cn vss rppd w=0.5u l=3u  $ about 1.7 kohm vce relief
xqkp cp idiv ek1 vss npn13G2 Nx=2  $ 2 emitters for 0.2 mA
xqkn cn idiv ek2 vss npn13G2 Nx=2  $ 2 emitters for 0.2 mA
xrk1 ek1 sk1 vss rppd w=1u l=1u  $ 330 ohm degeneration
xrk2 ek2 sk2 vss rppd w=1u l=1u  $ 330 ohm degeneration
xmk1 sk1 en vss vss sg13_lv_nmos w=3u l=0.13u  $ wide switch at 0.2 mA
xmk2 sk2 en vss vss sg13_lv_nmos w=3u l=0.13u  $ wide switch at 0.2 mA

* wire loads
xw1 mp vss cparasitic c=2f
xw2 mn vss cparasitic c=2f
xw3 sp vss cparasitic c=2f
xw4 sn vss cparasitic c=2f
xw5 tm vss cparasitic c=2f
xw6 ts vss cparasitic c=2f
xw7 outp vss cparasitic c=5f
xw8 outn vss cparasitic c=5f
xw9 off vss cparasitic c=1f
.ends div2_cml
