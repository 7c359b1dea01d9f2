.subckt retime d clk q vdd vss
* local clocks
xmc1 cb clk vdd vdd sg13_lv_pmos w=1u l=0.13u  $ drives four pass gates
xmc2 cb clk vss vss sg13_lv_nmos w=0.5u l=0.13u  $ drives four pass gates
* The master takes clk through a pass gate of the cb inverter's delay, so its two
* clocks cross together and their feedthrough into m cancels. The slave keeps clk
* itself for a short clk to q.
xmc3 clk vdd ckd vss sg13_lv_nmos w=0.15u l=0.13u  $ delay of the cb inverter, two gates to drive
xmc4 clk vss ckd vdd sg13_lv_pmos w=0.3u l=0.13u  $ delay of the cb inverter, two gates to drive

* master, transparent while clk is low
xma1 d cb m vss sg13_lv_nmos w=0.6u l=0.13u  $ wide pass gate, m carries the nand load
xma2 d ckd m vdd sg13_lv_pmos w=0.6u l=0.13u  $ wide pass gate, m carries the nand load
xma3 mb m vdd vdd sg13_lv_pmos w=1u l=0.13u  $ nand with d, drives the wide slave pass gate
xma4 mb d vdd vdd sg13_lv_pmos w=1u l=0.13u  $ a low d forces mb high with the clock stopped high
xma6n mb d na vss sg13_lv_nmos w=1u l=0.13u  $ stacked nmos, 2x
xma5n na m vss vss sg13_lv_nmos w=1u l=0.13u  $ stacked nmos, 2x
xmd1 db d vdd vdd sg13_lv_pmos w=0.3u l=0.13u  $ minimum inverter
xmd2 db d vss vss sg13_lv_nmos w=0.15u l=0.13u  $ minimum inverter
xma10 na db vss vss sg13_lv_nmos w=0.3u l=0.13u  $ ties na low while d is low, where m falls on a clear
xma5 mf mb vdd vdd sg13_lv_pmos w=0.4u l=0.13u  $ feedback inverter
xma6 mf mb vss vss sg13_lv_nmos w=0.2u l=0.13u  $ feedback inverter
xma7 mf ckd m vss sg13_lv_nmos w=0.3u l=0.13u  $ hold gate
xma8 mf cb m vdd sg13_lv_pmos w=0.3u l=0.13u  $ hold gate
xma9 d m d vss sg13_lv_nmos w=1u l=0.13u  $ gate cap, takes back the charge that mb's rise puts on m as d clears

* slave, transparent while clk is high
xsl1 mb clk s vss sg13_lv_nmos w=0.6u l=0.13u  $ wide pass gate for clk to q
xsl2 mb cb s vdd sg13_lv_pmos w=0.6u l=0.13u  $ wide pass gate for clk to q
xsl3 sb s vdd vdd sg13_lv_pmos w=0.4u l=0.13u  $ forward inverter
xsl4 sb s vss vss sg13_lv_nmos w=0.2u l=0.13u  $ forward inverter
xsl5 sf sb vdd vdd sg13_lv_pmos w=0.4u l=0.13u  $ feedback inverter
xsl6 sf sb vss vss sg13_lv_nmos w=0.2u l=0.13u  $ feedback inverter
xsl7 sf cb s vss sg13_lv_nmos w=0.3u l=0.13u  $ hold gate
xsl8 sf clk s vdd sg13_lv_pmos w=0.3u l=0.13u  $ hold gate

* output
* A low d clears q without a clock edge (nand in the master, pull-up on s), so a stopped
* clock can never leave div8 running after restart falls.
xmo1 q s vdd vdd sg13_lv_pmos w=2u l=0.13u  $ drives rstn across div8
xmo2 q s vss vss sg13_lv_nmos w=1u l=0.13u  $ drives rstn across div8
xmclr s d vdd vdd sg13_lv_pmos w=1u l=0.13u  $ overrides the hold gate with the clock stopped low
xw1 q vss cparasitic c=3f
.ends retime
