.subckt bias vco_en div_en cp_en vwin_en icp ivco idiv1 idiv2 iconv ibuf ivwin vpl vpm vph vvar vbank vbg vcc vdd vss

* brokaw core
xq_small load core core_emit vss npn13G2 Nx=1  $ unit emitter, the reference side
xq_large mirror core large_emit vss npn13G2 Nx=8  $ 8 emitters for ln 8 of delta vbe
xr_delta large_emit core_emit vss rppd w=1u l=33.9u  $ 8.8 kohm, 55 mv of delta vbe gives 6.25 ua
xr_tail core_emit vss vss rppd w=1u l=101.4u  $ 26.3 kohm, sets the ptat share of the bandgap
xp_load load load vcc vcc sg13_hv_pmos w=14u l=2u  $ unit mirror cell, 6.25 ua; vsg sets vce of both hbts
xp_mirror mirror load vcc vcc sg13_hv_pmos w=14u l=2u  $ unit mirror cell

* output device and miller compensation
xp_out vref mirror vcc vcc sg13_hv_pmos w=28u l=2u ng=2  $ two units for the main ladder, same density as the load
xc_miller mirror vref cap_cmim w=36u l=36u  $ 2 pf, splits the poles of mirror and vref
xc_hold vcc mirror cap_cmim w=26u l=26u  $ 1 pf, the gate follows vcc in a supply ramp
xw_mirror mirror vss cparasitic c=5f
xw_vref vref vss cparasitic c=10f

* main ladder, 12.5 ua from vref
* its current sets every output current, so its taps drive gates only
xs_top vref core vss rppd w=1u l=17.6u  $ 4.6 kohm, lifts vref above the bandgap
xs_high core vph vss rppd w=1u l=62.33u  $ 16.2 kohm
xs_bank vph bank_tap vss rppd w=1u l=74.02u  $ 19.2 kohm
xs_mid bank_tap vpm vss rppd w=1u l=9.02u  $ 2.4 kohm
xs_low vpm vpl vss rppd w=1u l=83.3u  $ 21.6 kohm
xs_bottom vpl vss vss rppd w=1u l=92.59u  $ 24 kohm
xw_vph vph vss cparasitic c=10f
xw_vpm vpm vss cparasitic c=10f
xw_vpl vpl vss cparasitic c=10f

* bank gate rail
* an amplifier copies vref onto vbg through a follower, which sources the bank gates' charge,
* so a band step leaves vref and the output legs alone
xa_tail rail_tail monitor vss vss sg13_hv_nmos w=1u l=2u  $ copy of the start-up sense diode, 1.6 ua
xa_ref rail_mirror vref rail_tail vss sg13_hv_nmos w=4u l=1u  $ input pair at 1.1 v leaves the tail saturated
xa_sense rail_out vbg rail_tail vss sg13_hv_nmos w=4u l=1u  $ matched to xa_ref
xa_load rail_mirror rail_mirror vcc vcc sg13_hv_pmos w=2u l=2u  $ mirror load
xa_copy rail_out rail_mirror vcc vcc sg13_hv_pmos w=2u l=2u  $ matched to xa_load
xa_comp rail_out vss cap_cmim w=18.2u l=18.2u  $ 0.5 pf, dominant pole; holds the follower off in a supply ramp
xf_rail vcc rail_out vbg vss sg13_hv_nmos w=40u l=0.5u ng=4  $ wide, so 50 ua of gate charge costs little gate voltage
xc_vbg vbg vss cap_cmim w=36u l=36u  $ 2 pf reservoir for the first edge of a band step
xw_vbg vbg vss cparasitic c=20f

* varactor ladder on the bank rail, eleven 16 kohm units of 0.1 v
* vvar sits ten units up at 1.0 v and vbank six units up at 0.6 v
* the bank draws on vbank only while a bit turns off
xu1 vbg vvar vss rppd w=0.5u l=30.87u  $ 16 kohm unit
xu2 vvar var9 vss rppd w=0.5u l=30.87u  $ 16 kohm unit
xu3 var9 var8 vss rppd w=0.5u l=30.87u  $ 16 kohm unit
xu4 var8 var7 vss rppd w=0.5u l=30.87u  $ 16 kohm unit
xu5 var7 vbank vss rppd w=0.5u l=30.87u  $ 16 kohm unit
xu6 vbank var5 vss rppd w=0.5u l=30.87u  $ 16 kohm unit
xu7 var5 var4 vss rppd w=0.5u l=30.87u  $ 16 kohm unit
xu8 var4 var3 vss rppd w=0.5u l=30.87u  $ 16 kohm unit
xu9 var3 var2 vss rppd w=0.5u l=30.87u  $ 16 kohm unit
xu10 var2 var1 vss rppd w=0.5u l=30.87u  $ 16 kohm unit
xu11 var1 vss vss rppd w=0.5u l=30.87u  $ 16 kohm unit
xc_vbank vbank vss cap_cmim w=18.2u l=18.2u  $ 0.5 pf for the first edge of a band step, since more would slow the follower's last few mv
xw_vvar vvar vss cparasitic c=10f
xw_vbank vbank vss cparasitic c=10f

* off-bias follower on vbank
* while the oscillator is enabled, a follower sources the off drains' charge, so a bit turning off settles in a few ns
* in standby the switch and the sink open and the ladder holds vbank, while the replica stays on so the gate is ready at wake
xp_replica replica_gate mirror vcc vcc sg13_hv_pmos w=3.5u l=2u  $ an eighth of xp_out, 1.56 ua
xn_replica replica_gate replica_gate replica vss sg13_hv_nmos w=2u l=0.5u  $ a 64th of the follower, near its density
xr_replica replica vss vss rppd w=1u l=1424u  $ 370 kohm, so the follower leaves vbank at the ladder's level
xc_replica replica_gate vss cap_cmim w=36u l=36u  $ 2 pf holds the follower's gate through a band step
* the switch sits at the follower's source, so the drain stays on vcc and a wake moves little of the gate's charge
xn_follow vcc replica_gate follow vss sg13_hv_nmos w=128u l=0.5u ng=16  $ 64 times the replica at about 90 ua
xs_follow follow vco_on_hv vbank vss sg13_hv_nmos w=40u l=0.45u ng=4  $ 1.9 v of gate drive, well under the follower's 1/gm
xr_sink follow sink vss rppd w=1u l=23u  $ 6 kohm, about 90 ua
xs_sink sink vco_on_hv vss vss sg13_hv_nmos w=2u l=0.45u  $ switch, about 0.1 v at the sink's current
xn_keep follow copy vss vss sg13_hv_nmos w=0.3u l=6u  $ about 0.15 ua holds the follower near conduction in standby
xw_follow follow vss cparasitic c=10f

* reference leg of the output legs
* a copy of the ladder current feeds a diode of its own, so the charge that an enable's switch
* moves on the legs' gates stays off the core and the ladder taps
xp_copy copy mirror vcc vcc sg13_hv_pmos w=3.5u l=2u  $ a quarter of xp_out's unit, 1.56 ua
xn_copy copy copy vss vss sg13_hv_nmos w=1u l=2u  $ diode for the copy
xn_legs legs copy vss vss sg13_hv_nmos w=1u l=2u  $ matched to xn_copy
xp_legs legs legs vcc vcc sg13_hv_pmos w=1.75u l=1u  $ a sixteenth of a leg, same length
xw_legs legs vss cparasitic c=20f  $ gate bus to seven legs

* gate bus charge return
* A leg that is switched on drops its drain from vcc to the pin and pulls the shared gate bus down,
* which raised every leg 11 % for each leg switched, decaying over about 60 ns (36 % at div_en).
* Each enable's rising edge returns that charge through a small capacitor.
xk_div legs div_en cap_cmim w=4.3u l=4.3u  $ three legs: idiv1, idiv2, iconv
xk_vco legs vco_en cap_cmim w=3.5u l=3.5u  $ two legs: ivco, ibuf
xk_cp legs cp_en cap_cmim w=2.5u l=2.5u  $ one leg
xk_vwin legs vwin_en cap_cmim w=2.5u l=2.5u  $ one leg

* start-up
* a quarter copy of the core current holds kick low; with no core current
* the weak pull-up raises kick, which pulls the mirror gate down
xp_monitor monitor load vcc vcc sg13_hv_pmos w=3.5u l=2u  $ about a quarter of the core current
xn_monitor monitor monitor vss vss sg13_hv_nmos w=1u l=2u  $ diode for the sense mirror
xn_sense kick monitor vss vss sg13_hv_nmos w=1u l=2u  $ sinks ten times the pull-up
xp_pullup kick vss vdd vdd sg13_hv_pmos w=0.3u l=10u  $ weak, about 0.1 ua
xn_kick mirror kick vss vss sg13_hv_nmos w=0.3u l=2u  $ a few ua, enough to open the output device

* enables to the vcc domain
xi_vco_p vco_off vco_en vdd vdd sg13_lv_pmos w=0.6u l=0.13u  $ small inverter
xi_vco_n vco_off vco_en vss vss sg13_lv_nmos w=0.3u l=0.13u  $ small inverter
xl_vco_a vco_off_hv vco_en vss vss sg13_hv_nmos w=2u l=0.45u  $ wins over the pmos at vdd 1.14 v
xl_vco_b vco_on_hv vco_off vss vss sg13_hv_nmos w=2u l=0.45u  $ wins over the pmos at vdd 1.14 v
xl_vco_c vco_off_hv vco_on_hv vcc vcc sg13_hv_pmos w=0.3u l=2u  $ weak latch
xl_vco_d vco_on_hv vco_off_hv vcc vcc sg13_hv_pmos w=0.3u l=2u  $ weak latch

xi_div_p div_off div_en vdd vdd sg13_lv_pmos w=0.6u l=0.13u  $ small inverter
xi_div_n div_off div_en vss vss sg13_lv_nmos w=0.3u l=0.13u  $ small inverter
xl_div_a div_off_hv div_en vss vss sg13_hv_nmos w=2u l=0.45u  $ wins over the pmos at vdd 1.14 v
xl_div_b div_on_hv div_off vss vss sg13_hv_nmos w=2u l=0.45u  $ wins over the pmos at vdd 1.14 v
xl_div_c div_off_hv div_on_hv vcc vcc sg13_hv_pmos w=0.3u l=2u  $ weak latch
xl_div_d div_on_hv div_off_hv vcc vcc sg13_hv_pmos w=0.3u l=2u  $ weak latch

xi_cp_p cp_off cp_en vdd vdd sg13_lv_pmos w=0.6u l=0.13u  $ small inverter
xi_cp_n cp_off cp_en vss vss sg13_lv_nmos w=0.3u l=0.13u  $ small inverter
xl_cp_a cp_off_hv cp_en vss vss sg13_hv_nmos w=2u l=0.45u  $ wins over the pmos at vdd 1.14 v
xl_cp_b cp_on_hv cp_off vss vss sg13_hv_nmos w=2u l=0.45u  $ wins over the pmos at vdd 1.14 v
xl_cp_c cp_off_hv cp_on_hv vcc vcc sg13_hv_pmos w=0.3u l=2u  $ weak latch
xl_cp_d cp_on_hv cp_off_hv vcc vcc sg13_hv_pmos w=0.3u l=2u  $ weak latch

xi_vwin_p vwin_off vwin_en vdd vdd sg13_lv_pmos w=0.6u l=0.13u  $ small inverter
xi_vwin_n vwin_off vwin_en vss vss sg13_lv_nmos w=0.3u l=0.13u  $ small inverter
xl_vwin_a vwin_off_hv vwin_en vss vss sg13_hv_nmos w=2u l=0.45u  $ wins over the pmos at vdd 1.14 v
xl_vwin_b vwin_on_hv vwin_off vss vss sg13_hv_nmos w=2u l=0.45u  $ wins over the pmos at vdd 1.14 v
xl_vwin_c vwin_off_hv vwin_on_hv vcc vcc sg13_hv_pmos w=0.3u l=2u  $ weak latch
xl_vwin_d vwin_on_hv vwin_off_hv vcc vcc sg13_hv_pmos w=0.3u l=2u  $ weak latch

* output legs: mirror, series switch, pin clamp
xm_icp icp_leg legs vcc vcc sg13_hv_pmos w=28u l=1u ng=4  $ sixteen times xp_legs, 25 ua, short so that it moves little gate charge when switched
xs_icp icp cp_off_hv icp_leg vcc sg13_hv_pmos w=4u l=0.45u  $ switch, small drop
xc_icp icp cp_off vss vss sg13_hv_nmos w=0.3u l=0.45u  $ holds the pin at 0 when off
xw_icp icp vss cparasitic c=30f

xm_ivwin ivwin_leg legs vcc vcc sg13_hv_pmos w=28u l=1u ng=4  $ matched to xm_icp
xs_ivwin ivwin vwin_off_hv ivwin_leg vcc sg13_hv_pmos w=4u l=0.45u  $ switch, small drop
xc_ivwin ivwin vwin_off vss vss sg13_hv_nmos w=0.3u l=0.45u  $ holds the pin at 0 when off
xw_ivwin ivwin vss cparasitic c=30f

xm_ivco ivco_leg legs vcc vcc sg13_hv_pmos w=28u l=1u ng=4  $ matched to xm_icp
xs_ivco ivco vco_off_hv ivco_leg vcc sg13_hv_pmos w=4u l=0.45u  $ switch, small drop
xc_ivco ivco vco_off vss vss sg13_hv_nmos w=0.3u l=0.45u  $ holds the pin at 0 when off
xw_ivco ivco vss cparasitic c=30f

xm_ibuf ibuf_leg legs vcc vcc sg13_hv_pmos w=28u l=1u ng=4  $ matched to xm_icp
xs_ibuf ibuf vco_off_hv ibuf_leg vcc sg13_hv_pmos w=4u l=0.45u  $ switch, small drop
xc_ibuf ibuf vco_off vss vss sg13_hv_nmos w=0.3u l=0.45u  $ holds the pin at 0 when off
xw_ibuf ibuf vss cparasitic c=30f

xm_idiv1 idiv1_leg legs vcc vcc sg13_hv_pmos w=28u l=1u ng=4  $ matched to xm_icp
xs_idiv1 idiv1 div_off_hv idiv1_leg vcc sg13_hv_pmos w=4u l=0.45u  $ switch, small drop
xc_idiv1 idiv1 div_off vss vss sg13_hv_nmos w=0.3u l=0.45u  $ holds the pin at 0 when off
xw_idiv1 idiv1 vss cparasitic c=30f

xm_idiv2 idiv2_leg legs vcc vcc sg13_hv_pmos w=28u l=1u ng=4  $ matched to xm_icp
xs_idiv2 idiv2 div_off_hv idiv2_leg vcc sg13_hv_pmos w=4u l=0.45u  $ switch, small drop
xc_idiv2 idiv2 div_off vss vss sg13_hv_nmos w=0.3u l=0.45u  $ holds the pin at 0 when off
xw_idiv2 idiv2 vss cparasitic c=30f

xm_iconv iconv_leg legs vcc vcc sg13_hv_pmos w=28u l=1u ng=4  $ matched to xm_icp
xs_iconv iconv div_off_hv iconv_leg vcc sg13_hv_pmos w=4u l=0.45u  $ switch, small drop
xc_iconv iconv div_off vss vss sg13_hv_nmos w=0.3u l=0.45u  $ holds the pin at 0 when off
xw_iconv iconv vss cparasitic c=30f
.ends bias
