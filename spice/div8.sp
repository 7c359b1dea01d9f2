.subckt div8 clk rstn out vdd vss
* reset
xmrp rst rstn vdd vdd sg13_lv_pmos w=0.5u l=0.13u $ small, rst is slow
xmrn rst rstn vss vss sg13_lv_nmos w=0.3u l=0.13u $ small, rst is slow

* The enable is latched while clk is low, so that ck starts with a whole high phase on the
* first clk rising edge after rstn rises and never gets a runt pulse.
xmlc1 clkb clk vdd vdd sg13_lv_pmos w=0.6u l=0.13u $ drives the latch pass gates
xmlc2 clkb clk vss vss sg13_lv_nmos w=0.3u l=0.13u $ drives the latch pass gates
* clk reaches the latch through a pass gate of the clkb inverter's delay, so both
* clocks cross together and their feedthrough into gate_en cancels
xmlc3 clk vdd clkd vss sg13_lv_nmos w=0.15u l=0.13u $ delay of the clkb inverter
xmlc4 clk vss clkd vdd sg13_lv_pmos w=0.3u l=0.13u $ delay of the clkb inverter
xml1 rstn clkb gate_en vss sg13_lv_nmos w=0.6u l=0.13u $ wide pass gate, rstn to gate_en is timing critical
xml2 rstn clkd gate_en vdd sg13_lv_pmos w=0.6u l=0.13u $ wide pass gate, rstn to gate_en is timing critical
* A low rstn forces gate_enb high, so the hold gate clears gate_en even with clk stopped high
* and ck falls without another clk edge. Otherwise clk held high at entry keeps ck high, and the
* t1 and q1 pull-downs fight the reset devices for as long as standby lasts.
xml3 gate_enb gate_en vdd vdd sg13_lv_pmos w=0.3u l=0.13u $ minimum nand
xml9 gate_enb rstn vdd vdd sg13_lv_pmos w=0.3u l=0.13u $ minimum nand
xml4 gate_enb rstn nl vss sg13_lv_nmos w=0.3u l=0.13u $ stacked nmos, 2x, rstn next to the output so nl stays low at entry
xml10 nl gate_en vss vss sg13_lv_nmos w=0.3u l=0.13u $ stacked nmos, 2x
xml11 nl rst vss vss sg13_lv_nmos w=0.15u l=0.13u $ ties nl low in reset, where gate_en falls
xml5 gate_enf gate_enb vdd vdd sg13_lv_pmos w=0.4u l=0.13u $ feedback inverter
xml6 gate_enf gate_enb vss vss sg13_lv_nmos w=0.2u l=0.13u $ feedback inverter
xml7 gate_enf clkd gate_en vss sg13_lv_nmos w=0.3u l=0.13u $ hold gate
xml8 gate_enf clkb gate_en vdd sg13_lv_pmos w=0.3u l=0.13u $ hold gate
xmgp1 gb clk vdd vdd sg13_lv_pmos w=2u l=0.13u $ clock gate nand
xmgp2 gb gate_en vdd vdd sg13_lv_pmos w=2u l=0.13u $ clock gate nand
xmgn1 gb clk gm vss sg13_lv_nmos w=2u l=0.13u $ stacked pair, 2x
xmgn2 gm gate_en vss vss sg13_lv_nmos w=2u l=0.13u $ stacked pair, 2x
xmgk gm clkb vss vss sg13_lv_nmos w=0.5u l=0.13u $ ties gm low while clk is low, where gate_en falls
xmcp ck gb vdd vdd sg13_lv_pmos w=4u l=0.13u $ drives the six tspc clock gates
xmcn ck gb vss vss sg13_lv_nmos w=2u l=0.13u $ drives the six tspc clock gates

* tspc divide by 2
xmt1 n1 t1 vdd vdd sg13_lv_pmos w=2u l=0.13u $ stacked pmos, x rises within a 150 ps low phase at ss
xmt2 x ck n1 vdd sg13_lv_pmos w=2u l=0.13u $ stacked pmos, x rises within a 150 ps low phase at ss
xmt3 x t1 vss vss sg13_lv_nmos w=1u l=0.13u $ single nmos
xmt10 n1 t1 vss vss sg13_lv_nmos w=0.5u l=0.13u $ with xmt1 an inverter, so n1 never floats; as xmt3
xmt4 y ck vdd vdd sg13_lv_pmos w=2u l=0.13u $ precharge within the low phase at ss
xmt5 y x n2 vss sg13_lv_nmos w=3u l=0.13u $ stacked nmos, y falls early in the high phase
xmt6 n2 ck vss vss sg13_lv_nmos w=3u l=0.13u $ stacked nmos, y falls early in the high phase
xmt7 t1 y vdd vdd sg13_lv_pmos w=4u l=0.13u  $ fast t1 rise, which comes a stage later than its fall
xmt8 t1 ck n3 vss sg13_lv_nmos w=2.5u l=0.13u  $ stacked nmos, sharp t1 edge
xmt9 n3 y vss vss sg13_lv_nmos w=2.5u l=0.13u  $ stacked nmos, sharp t1 edge
* Reset holds t1 high and q2 high, so q1 rises on the first ck edge, q2 falls, and the first fb
* edge comes from the third ck edge, about a reference period after the logic's restart edge. Every
* fb edge then follows a whole clock pulse. Started from the first ck pulse, the first fb period
* read 31 at ss and -40 C when restart landed near a clk edge.
xmtr t1 rstn vdd vdd sg13_lv_pmos w=0.5u l=0.13u $ sets t1 while ck is gated low, the clocked keeper then holds it
* A reset that comes with q1 high finds t1 held low by xmkt2, which the small pmos alone cannot
* overcome, so q1 is pulled low as well and the keeper lets go.
xmtq q1 rst vss vss sg13_lv_nmos w=0.6u l=0.13u $ beats the q1 pull-up, small to keep q1 fast

* Keepers hold every dynamic node and the stack nodes are tied, so
* clock feedthrough and leakage can neither hold a node past the rail for long nor flip
* it. Keepers that fight a stage are long and narrow. The t1 keeper is clocked, so it
* can be strong enough to clip the bump that the y precharge couples into t1.
xmkn2 n2 xb vss vss sg13_lv_nmos w=0.15u l=0.13u  $ ties n2 to vss while x is low
xmkx1 xb x vdd vdd sg13_lv_pmos w=0.6u l=0.13u $ sense inverter at twice minimum shortens the xb bump
xmkx2 xb x vss vss sg13_lv_nmos w=0.3u l=0.13u $ sense inverter at twice minimum shortens the xb bump
xmkx3 x xb vdd vdd sg13_lv_pmos w=0.15u l=0.5u $ weak keeper
xmkx4 x xb vss vss sg13_lv_nmos w=0.15u l=0.5u $ weak keeper
xmky1 y t1 vdd vdd sg13_lv_pmos w=0.15u l=0.4u $ weak keeper for y high
* the clocked device sits next to y, so n4 is tied to vss or to y whenever ck couples it
xmky2 y ck n4 vss sg13_lv_nmos w=0.15u l=0.13u $ keeps the low keeper off during precharge
xmky3 n4 t1 vss vss sg13_lv_nmos w=0.15u l=0.4u $ weak keeper for y low
xmky4 n4 t1 y vdd sg13_lv_pmos w=0.15u l=0.13u $ ties n4 to y while t1 is low, so t1's fall under reset, with ck gated low, cannot pull n4 under vss
* t1 rises a stage later than it falls, so the q1 inverter is skewed to even out q1's phases.
* With a 200 ps phase the first static stage failed near 1.5 GHz at ss.
xmq1 q1 t1 vdd vdd sg13_lv_pmos w=1u l=0.13u  $ weak pull-up delays the q1 rise
xmq2 q1 t1 vss vss sg13_lv_nmos w=1.5u l=0.13u  $ strong pull-down advances the q1 fall
xmkt1 t1 ck nk vdd sg13_lv_pmos w=1.5u l=0.13u  $ clocked keeper, on only while stage 3 is off
xmkt3 nk q1 vdd vdd sg13_lv_pmos w=1.5u l=0.13u  $ clocked keeper, strong
xmkt4 nk q1 vss vss sg13_lv_nmos w=0.15u l=0.13u  $ ties nk low while q1 is high, else q1 lifts it past vdd
xmkt2 t1 q1 vss vss sg13_lv_nmos w=0.6u l=0.13u  $ shortens the t1 dip that the ck fall couples through xmt8

* two static divide by 2
xs2 q1 rstn rst q2 vdd vss div8_toggle_set
xs3 q2 rstn rst q3 vdd vss div8_toggle

* output buffer
xmo1 ob q3 vdd vdd sg13_lv_pmos w=0.6u l=0.13u $ taper stage
xmo2 ob q3 vss vss sg13_lv_nmos w=0.3u l=0.13u $ taper stage
xmo3 out ob vdd vdd sg13_lv_pmos w=1.6u l=0.13u $ 15 fF of fb load
xmo4 out ob vss vss sg13_lv_nmos w=0.8u l=0.13u $ 15 fF of fb load

* wire loads
xw1 ck vss cparasitic c=2f
xw2 q1 vss cparasitic c=2f
xw3 q2 vss cparasitic c=2f
xw4 rst vss cparasitic c=2f
.ends div8

.subckt div8_toggle c rstn rst q vdd vss
* local clock
xmc1 cb c vdd vdd sg13_lv_pmos w=2u l=0.13u  $ sharp cb into four pass gates
xmc2 cb c vss vss sg13_lv_nmos w=1u l=0.13u  $ sharp cb into four pass gates
* The pass gates take c through a pass gate of one inverter's delay, so their two
* clocks cross together and the edge feedthrough into m and s cancels.
xmc3 c vdd cd vss sg13_lv_nmos w=0.6u l=0.13u  $ delay of the cb inverter
xmc4 c vss cd vdd sg13_lv_pmos w=1.2u l=0.13u  $ delay of the cb inverter

* master, transparent while c is low, reset to m low
xma1 s cb m vss sg13_lv_nmos w=0.6u l=0.13u $ pass gate
xma2 s cd m vdd sg13_lv_pmos w=0.6u l=0.13u $ pass gate
xma3 mb m vdd vdd sg13_lv_pmos w=0.8u l=0.13u $ reset nand
xma4 mb rstn vdd vdd sg13_lv_pmos w=0.8u l=0.13u $ reset nand
xma6 mb rstn na vss sg13_lv_nmos w=0.8u l=0.13u $ stacked nmos, 2x
xma5 na m vss vss sg13_lv_nmos w=0.8u l=0.13u $ stacked nmos, 2x
xma11 na rst vss vss sg13_lv_nmos w=0.3u l=0.13u $ ties na low in reset
xma7 mf mb vdd vdd sg13_lv_pmos w=0.4u l=0.13u $ feedback inverter
xma8 mf mb vss vss sg13_lv_nmos w=0.2u l=0.13u $ feedback inverter
xma9 mf cd m vss sg13_lv_nmos w=0.3u l=0.13u $ hold gate
xma10 mf cb m vdd sg13_lv_pmos w=0.3u l=0.13u $ hold gate

* slave, transparent while c is high, reset to q low
xsl1 mb cd s vss sg13_lv_nmos w=0.6u l=0.13u $ pass gate
xsl2 mb cb s vdd sg13_lv_pmos w=0.6u l=0.13u $ pass gate
xsl3 q s nb vdd sg13_lv_pmos w=1.2u l=0.13u  $ stacked pmos of the reset nor, sharp q
xsl4 nb rst vdd vdd sg13_lv_pmos w=1.2u l=0.13u  $ stacked pmos of the reset nor, sharp q
xsl11 nb q vdd vdd sg13_lv_pmos w=0.6u l=0.13u  $ ties nb high while q is low
xsl5 q s vss vss sg13_lv_nmos w=0.5u l=0.13u  $ reset nor, sharp q
xsl6 q rst vss vss sg13_lv_nmos w=0.5u l=0.13u  $ reset nor
xsl7 sf q vdd vdd sg13_lv_pmos w=0.4u l=0.13u $ feedback inverter
xsl8 sf q vss vss sg13_lv_nmos w=0.2u l=0.13u $ feedback inverter
xsl9 sf cb s vss sg13_lv_nmos w=0.3u l=0.13u $ hold gate
xsl10 sf cd s vdd sg13_lv_pmos w=0.3u l=0.13u $ hold gate
.ends div8_toggle

.subckt div8_toggle_set c rstn rst q vdd vss
* local clock
xmc1 cb c vdd vdd sg13_lv_pmos w=2u l=0.13u  $ sharp cb into four pass gates
xmc2 cb c vss vss sg13_lv_nmos w=1u l=0.13u  $ sharp cb into four pass gates
xmc3 c vdd cd vss sg13_lv_nmos w=0.6u l=0.13u  $ delay of the cb inverter
xmc4 c vss cd vdd sg13_lv_pmos w=1.2u l=0.13u  $ delay of the cb inverter

* master, transparent while c is low, reset to m low
xma1 s cb m vss sg13_lv_nmos w=0.6u l=0.13u $ pass gate
xma2 s cd m vdd sg13_lv_pmos w=0.6u l=0.13u $ pass gate
xma3 mb m vdd vdd sg13_lv_pmos w=0.8u l=0.13u $ reset nand
xma4 mb rstn vdd vdd sg13_lv_pmos w=0.8u l=0.13u $ reset nand
xma6 mb rstn na vss sg13_lv_nmos w=0.8u l=0.13u $ stacked nmos, 2x
xma5 na m vss vss sg13_lv_nmos w=0.8u l=0.13u $ stacked nmos, 2x
xma11 na rst vss vss sg13_lv_nmos w=0.3u l=0.13u $ ties na low in reset
xma7 mf mb vdd vdd sg13_lv_pmos w=0.4u l=0.13u $ feedback inverter
xma8 mf mb vss vss sg13_lv_nmos w=0.2u l=0.13u $ feedback inverter
xma9 mf cd m vss sg13_lv_nmos w=0.3u l=0.13u $ hold gate
xma10 mf cb m vdd sg13_lv_pmos w=0.3u l=0.13u $ hold gate

* slave, transparent while c is high, reset to q high
xsl1 mb cd s vss sg13_lv_nmos w=0.6u l=0.13u $ pass gate
xsl2 mb cb s vdd sg13_lv_pmos w=0.6u l=0.13u $ pass gate
xsl3 q s vdd vdd sg13_lv_pmos w=1u l=0.13u  $ reset nand, sharp q
xsl4 q rstn vdd vdd sg13_lv_pmos w=1u l=0.13u  $ reset nand
xsl5 q s nb vss sg13_lv_nmos w=1u l=0.13u  $ stacked nmos of the reset nand, sharp q
xsl6 nb rstn vss vss sg13_lv_nmos w=1u l=0.13u  $ stacked nmos of the reset nand, sharp q
xsl11 nb q vss vss sg13_lv_nmos w=0.3u l=0.13u  $ ties nb low while q is high
xsl7 sf q vdd vdd sg13_lv_pmos w=0.4u l=0.13u $ feedback inverter
xsl8 sf q vss vss sg13_lv_nmos w=0.2u l=0.13u $ feedback inverter
xsl9 sf cb s vss sg13_lv_nmos w=0.3u l=0.13u $ hold gate
xsl10 sf cd s vdd sg13_lv_pmos w=0.3u l=0.13u $ hold gate
.ends div8_toggle_set
