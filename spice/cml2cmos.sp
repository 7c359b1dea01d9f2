.subckt cml2cmos inp inn out en iconv vcc vdd vss
* bias mirror and enable
xmdio iconv iconv sdio vss sg13_lv_nmos w=1u l=0.5u  $ long diode for mirror accuracy
xmdon sdio vdd vss vss sg13_lv_nmos w=6u l=0.13u  $ matches the enable switch
xmtail tail iconv stail vss sg13_lv_nmos w=24u l=0.5u  $ 24x mirror, a 0.6 mA ceiling over the four inverters
xmten stail en vss vss sg13_lv_nmos w=6u l=0.13u  $ enable switch

* The first two stages share the switched rails, so the second stage trips at the level the
* first one biases itself to. With the tail and head in the first stage alone, the second stage
* sat off centre and stopped toggling at ss.
xmei1 enb en vdd vdd sg13_lv_pmos w=0.3u l=0.13u  $ minimum inverter
xmei2 enb en vss vss sg13_lv_nmos w=0.15u l=0.13u  $ minimum inverter
xmhead vsw enb vdd vdd sg13_lv_pmos w=16u l=0.13u  $ small drop at the four inverters' current
xmdec vss vsw vss vss sg13_lv_nmos w=4u l=2u  $ about 70 fF of local decoupling

* When disabled the switched stages float. a1 and b1, and through the feedback resistors ap and an,
* rest one threshold below vdd, so the dividers' common-mode drop of about 0.85 V at wake leaves the
* gates above ground. a2 is held low and b2 high, so a3 and b3 rest in the state the cross-coupled
* pair holds, no stage conducts in standby and out rests high.
xmoffa a1 enb vdd vss sg13_lv_nmos w=0.3u l=0.13u  $ follower, holds a1 near 1.1 V when disabled
xmoffb b1 enb vdd vss sg13_lv_nmos w=0.3u l=0.13u  $ follower, holds b1 near 1.1 V when disabled
xmoffa2 a2 enb vss vss sg13_lv_nmos w=0.3u l=0.13u  $ holds a2 low when disabled
xmoffb2 b2 en vdd vdd sg13_lv_pmos w=0.3u l=0.13u  $ holds b2 high when disabled

* The input is ac coupled so that no sg13_lv gate sees the vcc-level common mode.
xcp inp ap cap_cmim w=6u l=6u  $ 54 fF, ten times the first-stage gate
xcn inn an cap_cmim w=6u l=6u  $ 54 fF, ten times the first-stage gate

* first stage, self-biased inverters
xmp1a a1 ap vsw vdd sg13_lv_pmos w=4u l=0.13u  $ 2x nmos for a mid-rail trip point
xmn1a a1 ap tail vss sg13_lv_nmos w=2u l=0.13u  $ gain at 3 GHz within the tail current
xrfa a1 ap vss rhigh w=0.5u l=15u  $ about 40 kohm, bias corner far below 2.5 GHz
xmp1b b1 an vsw vdd sg13_lv_pmos w=4u l=0.13u  $ 2x nmos for a mid-rail trip point
xmn1b b1 an tail vss sg13_lv_nmos w=2u l=0.13u  $ gain at 3 GHz within the tail current
xrfb b1 an vss rhigh w=0.5u l=15u  $ about 40 kohm, bias corner far below 2.5 GHz

* second stage, copies of the first on the same rails
xmp2a a2 a1 vsw vdd sg13_lv_pmos w=4u l=0.13u  $ copy of the first stage, same trip point
xmn2a a2 a1 tail vss sg13_lv_nmos w=2u l=0.13u  $ copy of the first stage, same trip point
xmp2b b2 b1 vsw vdd sg13_lv_pmos w=4u l=0.13u  $ copy of the first stage, same trip point
xmn2b b2 b1 tail vss sg13_lv_nmos w=2u l=0.13u  $ copy of the first stage, same trip point

* The output follows inn. Side a is restored to the rails as well, and a cross-coupled pair
* between a3 and b3 sets each edge midway between the two sides. Side b alone lost a tenth of the
* duty cycle to the trip points of the stages, and at ss, -40 C and the top band a mismatch sample
* gave a 34 % clock that div8's first stage could not follow.
xmp3 b3 b2 vdd vdd sg13_lv_pmos w=3u l=0.13u  $ restores the rails ahead of the driver
xmn3 b3 b2 vss vss sg13_lv_nmos w=1.5u l=0.13u  $ restores the rails ahead of the driver
xmp3a a3 a2 vdd vdd sg13_lv_pmos w=3u l=0.13u  $ as b3
xmn3a a3 a2 vss vss sg13_lv_nmos w=1.5u l=0.13u  $ as b3
xmpxa b3 a3 vdd vdd sg13_lv_pmos w=1.5u l=0.13u  $ half the restoring inverter, pulls the edges together without holding them
xmnxa b3 a3 vss vss sg13_lv_nmos w=0.75u l=0.13u  $ half the restoring inverter
xmpxb a3 b3 vdd vdd sg13_lv_pmos w=1.5u l=0.13u  $ as xmpxa
xmnxb a3 b3 vss vss sg13_lv_nmos w=0.75u l=0.13u  $ as xmnxa

* output driver
xmp4 out b3 vdd vdd sg13_lv_pmos w=6u l=0.13u  $ sharp edges into 25 fF of clock load at ss
xmn4 out b3 vss vss sg13_lv_nmos w=3u l=0.13u  $ sharp edges into 25 fF of clock load at ss
xmp4a a4 a3 vdd vdd sg13_lv_pmos w=6u l=0.13u  $ dummy driver, same load on a3 as on b3
xmn4a a4 a3 vss vss sg13_lv_nmos w=3u l=0.13u  $ dummy driver, same load on a3 as on b3

* wire loads
xw1 ap vss cparasitic c=2f
xw2 an vss cparasitic c=2f
xw3 tail vss cparasitic c=2f
xw4 b2 vss cparasitic c=2f
xw5 b3 vss cparasitic c=2f
xw6 out vss cparasitic c=3f
.ends cml2cmos
