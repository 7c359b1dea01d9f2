.subckt cml2cmos inp inn out en iconv vcc vdd vss
* bias mirror and enable
xmdio iconv iconv sdio vss sg13_lv_nmos w=1u l=0.5u  $ long diode for mirror accuracy
xmdon sdio vdd vss vss sg13_lv_nmos w=2u l=0.13u  $ matches the enable switch
xmtail tail iconv stail vss sg13_lv_nmos w=8u l=0.5u  $ 8x mirror, about 0.2 mA shared tail
xmten stail en vss vss sg13_lv_nmos w=2u l=0.13u  $ enable switch

* The first stage runs from a switched rail, and when disabled a1 and b1 are set to
* opposite rails: with the tail off alone the self-biased inverters would float near
* mid-rail and the second stage would conduct.
xmei1 enb en vdd vdd sg13_lv_pmos w=0.3u l=0.13u  $ minimum inverter
xmei2 enb en vss vss sg13_lv_nmos w=0.15u l=0.13u  $ minimum inverter
xmhead vsw enb vdd vdd sg13_lv_pmos w=8u l=0.13u  $ small drop at the 0.2 mA tail current
xmdec vss vsw vss vss sg13_lv_nmos w=4u l=2u  $ about 70 fF of local decoupling
xmoffa a1 enb vss vss sg13_lv_nmos w=0.3u l=0.13u  $ holds a1 low when disabled, out goes low
xmoffb b1 en vdd vdd sg13_lv_pmos w=0.3u l=0.13u  $ holds b1 high when disabled

* The input is ac coupled so that no sg13_lv gate sees the vcc-level common mode.
xcp inp ap cap_cmim w=6u l=6u  $ 54 fF, ten times the first-stage gate
xcn inn an cap_cmim w=6u l=6u  $ 54 fF, ten times the first-stage gate

* first stage, self-biased pair on a shared tail
xmp1a a1 ap vsw vdd sg13_lv_pmos w=2u l=0.13u  $ 2x nmos for a mid-rail trip point
xmn1a a1 ap tail vss sg13_lv_nmos w=1u l=0.13u  $ gain at 2.5 GHz within the tail current
xrfa a1 ap vss rhigh w=0.5u l=15u  $ about 40 kohm, bias corner far below 2.5 GHz
xmp1b b1 an vsw vdd sg13_lv_pmos w=2u l=0.13u  $ 2x nmos for a mid-rail trip point
xmn1b b1 an tail vss sg13_lv_nmos w=1u l=0.13u  $ gain at 2.5 GHz within the tail current
xrfb b1 an vss rhigh w=0.5u l=15u  $ about 40 kohm, bias corner far below 2.5 GHz

* second stage
xmp2a a2 a1 vdd vdd sg13_lv_pmos w=2u l=0.13u  $ drives the output stage at ss
xmn2a a2 a1 vss vss sg13_lv_nmos w=1u l=0.13u  $ drives the output stage at ss
xmp2b b2 b1 vdd vdd sg13_lv_pmos w=2u l=0.13u  $ same load as side a
xmn2b b2 b1 vss vss sg13_lv_nmos w=1u l=0.13u  $ same load as side a

* Cross-coupled inverters at half strength tie a2 and b2 together, so the edges follow
* the differential crossing and the duty cycle stays near 50 %.
xmpxa b2 a2 vdd vdd sg13_lv_pmos w=1u l=0.13u  $ half of the second stage
xmnxa b2 a2 vss vss sg13_lv_nmos w=0.5u l=0.13u  $ half of the second stage
xmpxb a2 b2 vdd vdd sg13_lv_pmos w=1u l=0.13u  $ half of the second stage
xmnxb a2 b2 vss vss sg13_lv_nmos w=0.5u l=0.13u  $ half of the second stage

* output driver
xmp3 out a2 vdd vdd sg13_lv_pmos w=4u l=0.13u  $ 25 fF of clock load at ss
xmn3 out a2 vss vss sg13_lv_nmos w=2u l=0.13u  $ 25 fF of clock load at ss

* wire loads
xw1 ap vss cparasitic c=2f
xw2 an vss cparasitic c=2f
xw3 tail vss cparasitic c=2f
xw4 a2 vss cparasitic c=2f
xw5 b2 vss cparasitic c=2f
xw6 out vss cparasitic c=3f
.ends cml2cmos
