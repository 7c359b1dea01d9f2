.subckt buffer inp inn outp outn en ibuf vcc vss
* drawn by layout/buffer.py; its wiring capacitance comes from the extraction, so none is estimated here
* tails of several emitters (nx=4, nx=8) are drawn as that many of the kit's one-emitter npn13G2 cells

* reference diode
xqd ibuf ibuf bd vss npn13G2 Nx=1  $ one emitter takes the 25 ua reference
xmd bd en vss vss sg13_lv_nmos w=0.5u l=1.2u  $ unit degeneration, about 0.18 v at 25 ua

* the bias cell cuts ibuf some nanoseconds after en falls; until it does, bd is clamped to ground,
* so ibuf stays one vbe up and no tail emitter rides up behind its open switch.
xnoff off en vss vss sg13_hv_nmos w=4u l=0.45u  $ holds off low while enabled, also at vdd 1.14 v
xroff vcc off vss rhigh w=0.5u l=37.5u  $ 100 kohm, 25 ua only while enabled, fast enough to clamp in 1 ns
xnclamp bd off vss vss sg13_hv_nmos w=1u l=0.45u  $ sinks the 25 ua reference at a few mv

* input stage, 0.3 ma
* the shared resistor drops about 0.33 v so that no pair device reaches 1.6 v vce at ff.
xrc1 vcc top1 vss rppd w=2u l=8u  $ 1.2 kohm common drop
xr1p top1 o1n vss rppd w=1u l=2.55u  $ 780 ohm, 0.23 v swing
xr1n top1 o1p vss rppd w=1u l=2.55u  $ 780 ohm, 0.23 v swing
xq1p o1n inp a1p vss npn13G2 Nx=1  $ smallest device, least load on the oscillator
xq1n o1p inn a1n vss npn13G2 Nx=1  $ smallest device, least load on the oscillator
xre1p a1p e1 vss rppd w=1u l=1.1u  $ 360 ohm cuts the gain at the crossing to about 1.4
xre1n a1n e1 vss rppd w=1u l=1.1u  $ 360 ohm cuts the gain at the crossing to about 1.4
xqt1 e1 ibuf t1 vss npn13G2 Nx=4  $ 75 ua an emitter
xmt1 t1 en vss vss sg13_lv_nmos w=8u l=1.2u ng=16  $ 16 units, sized at tt for 0.3 ma

* output stage, 1.88 ma
* the slope at the crossing is about this tail current over the output load, so this tail sets the jitter.
xr2p vcc outn vss rppd w=2u l=1.6u  $ 250 ohm, widest swing that still settles at 10 ghz
xr2n vcc outp vss rppd w=2u l=1.6u  $ 250 ohm, widest swing that still settles at 10 ghz
xq2p outn o1p a2p vss npn13G2 Nx=1  $ one emitter, least collector load
xq2n outp o1n a2n vss npn13G2 Nx=1  $ one emitter, least collector load
xre2p a2p e2 vss rppd w=7u l=0.5u  $ 26 ohm trims the noise gain, keeps full switching
xre2n a2n e2 vss rppd w=7u l=0.5u  $ 26 ohm trims the noise gain, keeps full switching
xqt2a e2 ibuf t2 vss npn13G2 Nx=8  $ half the tail, 117 ua an emitter
xqt2b e2 ibuf t2 vss npn13G2 Nx=8  $ half the tail, 117 ua an emitter
xmt2 t2 en vss vss sg13_lv_nmos w=55u l=1.2u ng=110  $ 110 units, sized at tt for 1.88 ma

* standby hold of the tail emitters
* with the tails off, the tail collectors rest a vbe under vcc, so their emitters are lifted to about 0.42 of vcc
* to keep vce under 1.6 v, and under 1.26 v at the switches' drains; the hold is stiff enough for the output
* switch's leakage at 125 c
xrh1 vcc th vss rhigh w=0.5u l=97u  $ 286 kohm
xrh2 th vss vss rhigh w=0.5u l=70u  $ 207 kohm, 5 ua from vcc
xrt1 th t1 vss rhigh w=0.5u l=338u  $ 1 mohm, about 1 ua off the 0.3 ma tail
xrt2 th t2 vss rhigh w=0.5u l=17u  $ 50 kohm, about 6 ua off the 1.88 ma tail
xct1 t1 vss cap_cmim w=10u l=10u  $ 0.15 pf, so the enable's edge through the switch's overlap does not lift t1 past 1.26 v
xct2 t2 vss cap_cmim w=14u l=14u  $ 0.3 pf for the wide output switch; more costs swing at 10 ghz

.ends buffer
