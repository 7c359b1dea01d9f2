.subckt pfd ref fb en up upb dn dnb near vdd vss

* input buffers
xri1 refb ref vss vss sg13_lv_nmos w=0.5u l=0.13u  $ same buffer on both inputs, so the paths match
xri2 refb ref vdd vdd sg13_lv_pmos w=1u l=0.13u
xri3 rclk refb vss vss sg13_lv_nmos w=1u l=0.13u  $ sharp clock edge into the flop
xri4 rclk refb vdd vdd sg13_lv_pmos w=2u l=0.13u
xfi1 fbb fb vss vss sg13_lv_nmos w=0.5u l=0.13u
xfi2 fbb fb vdd vdd sg13_lv_pmos w=1u l=0.13u
xfi3 fclk fbb vss vss sg13_lv_nmos w=1u l=0.13u
xfi4 fclk fbb vdd vdd sg13_lv_pmos w=2u l=0.13u

* up flop
xua1 una rst vdd vdd sg13_lv_pmos w=1u l=0.13u  $ precharge path of the sense node
xua2 ux rclk una vdd sg13_lv_pmos w=1u l=0.13u
xua7 una rst vss vss sg13_lv_nmos w=0.3u l=0.13u  $ ties una low in reset, else rst couples it past vdd
xua9 ux rclk uk vss sg13_lv_nmos w=0.15u l=0.13u  $ holds ux low after reset; clocked, so precharge is free
xua10 uk uy vss vss sg13_lv_nmos w=0.15u l=0.13u  $ small, a set ux loses little charge
xua3 ux rst vss vss sg13_lv_nmos w=1u l=0.13u  $ fast reset of the sense node
xua4 uy ux vdd vdd sg13_lv_pmos w=3u l=0.13u  $ pulls the output node high on reset
xua5 uy rclk unb vss sg13_lv_nmos w=2u l=0.13u  $ series pair sets the clock-to-up delay
xua6 unb ux vss vss sg13_lv_nmos w=2u l=0.13u
xuk1 uy uq vdd vdd sg13_lv_pmos w=0.3u l=0.13u  $ keeper, holds a dead clock's state and clips the bump the ux precharge couples into uy
xuk2 uy uq vss vss sg13_lv_nmos w=0.22u l=0.5u  $ weak keeper
xuq1 uq uy vss vss sg13_lv_nmos w=2u l=0.13u
xuq2 uq uy vdd vdd sg13_lv_pmos w=4u l=0.13u

* dn flop, a copy of the up flop
xda1 dna rst vdd vdd sg13_lv_pmos w=1u l=0.13u  $ as the up flop
xda2 dx fclk dna vdd sg13_lv_pmos w=1u l=0.13u
xda7 dna rst vss vss sg13_lv_nmos w=0.3u l=0.13u  $ as the up flop
xda9 dx fclk dk vss sg13_lv_nmos w=0.15u l=0.13u  $ holds dx low after reset; clocked, so precharge is free
xda10 dk dy vss vss sg13_lv_nmos w=0.15u l=0.13u  $ small, a set dx loses little charge
xda3 dx rst vss vss sg13_lv_nmos w=1u l=0.13u
xda4 dy dx vdd vdd sg13_lv_pmos w=3u l=0.13u
xda5 dy fclk dnb1 vss sg13_lv_nmos w=2u l=0.13u
xda6 dnb1 dx vss vss sg13_lv_nmos w=2u l=0.13u
xdk1 dy dq vdd vdd sg13_lv_pmos w=0.3u l=0.13u  $ as the up flop
xdk2 dy dq vss vss sg13_lv_nmos w=0.22u l=0.5u  $ weak keeper
xdq1 dq dy vss vss sg13_lv_nmos w=2u l=0.13u
xdq2 dq dy vdd vdd sg13_lv_pmos w=4u l=0.13u

* complementary switch drives
* the pass gate stands in for one inverter delay, so up and upb cross together
xuo1 uq vdd ua1 vss sg13_lv_nmos w=1u l=0.13u  $ pass gate sized to one inverter's delay
xuo2 uq vss ua1 vdd sg13_lv_pmos w=2u l=0.13u
xuo3 ua2 ua1 vss vss sg13_lv_nmos w=1u l=0.13u
xuo4 ua2 ua1 vdd vdd sg13_lv_pmos w=2u l=0.13u
xuo5 up ua2 vss vss sg13_lv_nmos w=3u l=0.13u  $ 20 ps edges into the 16 um pump switch
xuo6 up ua2 vdd vdd sg13_lv_pmos w=6u l=0.13u
xuo7 ub1 uq vss vss sg13_lv_nmos w=1u l=0.13u
xuo8 ub1 uq vdd vdd sg13_lv_pmos w=2u l=0.13u
xuo9 ub2 ub1 vss vss sg13_lv_nmos w=1u l=0.13u
xuo10 ub2 ub1 vdd vdd sg13_lv_pmos w=2u l=0.13u
xuo11 upb ub2 vss vss sg13_lv_nmos w=3u l=0.13u  $ as up
xuo12 upb ub2 vdd vdd sg13_lv_pmos w=6u l=0.13u
xdo1 dq vdd da1 vss sg13_lv_nmos w=1u l=0.13u  $ as the up side
xdo2 dq vss da1 vdd sg13_lv_pmos w=2u l=0.13u
xdo3 da2 da1 vss vss sg13_lv_nmos w=1u l=0.13u
xdo4 da2 da1 vdd vdd sg13_lv_pmos w=2u l=0.13u
xdo5 dn da2 vss vss sg13_lv_nmos w=3u l=0.13u  $ 20 ps edges into the 8 um pump switch
xdo6 dn da2 vdd vdd sg13_lv_pmos w=6u l=0.13u
xdo7 db1 dq vss vss sg13_lv_nmos w=1u l=0.13u
xdo8 db1 dq vdd vdd sg13_lv_pmos w=2u l=0.13u
xdo9 db2 db1 vss vss sg13_lv_nmos w=1u l=0.13u
xdo10 db2 db1 vdd vdd sg13_lv_pmos w=2u l=0.13u
xdo11 dnb db2 vss vss sg13_lv_nmos w=3u l=0.13u  $ as dn
xdo12 dnb db2 vdd vdd sg13_lv_pmos w=6u l=0.13u

* reset: both up, or en low; the two gates and the flop's reset give the reset delay
xra1 both uq rn1 vss sg13_lv_nmos w=1.5u l=0.13u  $ nand of the two flops, wide to discharge rn1 too
xra2 rn1 dq vss vss sg13_lv_nmos w=1.5u l=0.13u  $ as xra1
xra3 both uq vdd vdd sg13_lv_pmos w=1u l=0.13u
xra4 both dq vdd vdd sg13_lv_pmos w=1u l=0.13u
xra5 rn1 dq vdd vdd sg13_lv_pmos w=1u l=0.13u  $ holds rn1 high while dq is low; as wide as xra1 to clip the uq bump
xrb1 rst both rn2 vss sg13_lv_nmos w=2u l=0.13u  $ nand with en, drives both flops
xrb2 rn2 en vss vss sg13_lv_nmos w=2u l=0.13u
xrb3 rst both vdd vdd sg13_lv_pmos w=3u l=0.13u  $ wide, wins back the delay of the rn1 tie
xrb4 rst en vdd vdd sg13_lv_pmos w=2u l=0.13u

* near flag clock: either flop up, delayed by the reset path and about 50 ps more
xna1 eith uq nn1 vdd sg13_lv_pmos w=2u l=0.13u  $ nor of the two flops
xna2 nn1 dq vdd vdd sg13_lv_pmos w=2u l=0.13u
xna3 eith uq vss vss sg13_lv_nmos w=1u l=0.13u
xna4 eith dq vss vss sg13_lv_nmos w=1u l=0.13u
xna5 nn1 dq vss vss sg13_lv_nmos w=1u l=0.13u  $ holds nn1 low while dq is high; as wide as xna4 to clip the uq bump
xne1 ne1 eith vss vss sg13_lv_nmos w=0.5u l=0.13u  $ five loaded stages stand in for the reset path, and 50 ps
xne2 ne1 eith vdd vdd sg13_lv_pmos w=1u l=0.13u
xne3 ne2 ne1 vss vss sg13_lv_nmos w=0.5u l=0.13u
xne4 ne2 ne1 vdd vdd sg13_lv_pmos w=1u l=0.13u
xne5 ne3 ne2 vss vss sg13_lv_nmos w=0.5u l=0.13u
xne6 ne3 ne2 vdd vdd sg13_lv_pmos w=1u l=0.13u
xne7 ne4 ne3 vss vss sg13_lv_nmos w=0.5u l=0.13u
xne8 ne4 ne3 vdd vdd sg13_lv_pmos w=1u l=0.13u
xne9 nck ne4 vss vss sg13_lv_nmos w=0.5u l=0.13u
xne10 nck ne4 vdd vdd sg13_lv_pmos w=1u l=0.13u
xnec1 ne1 vss cparasitic c=10f  $ trims the near window; light enough to pass a 200 ps pulse
xnec2 ne2 vss cparasitic c=10f  $ trims the near window
xnec3 ne3 vss cparasitic c=10f  $ trims the near window
xnec4 ne4 vss cparasitic c=10f  $ trims the near window
xnk1 nckb nck vss vss sg13_lv_nmos w=0.5u l=0.13u
xnk2 nckb nck vdd vdd sg13_lv_pmos w=1u l=0.13u
xnv1 enb en vss vss sg13_lv_nmos w=0.5u l=0.13u
xnv2 enb en vdd vdd sg13_lv_pmos w=1u l=0.13u

* near flop: samples "neither flop up"; en low clears it
xm1 eith nckb nm vss sg13_lv_nmos w=1u l=0.13u  $ master input gate, open while the clock is low
xm2 eith nck nm vdd sg13_lv_pmos w=2u l=0.13u
xm3 nmb nm nm1 vdd sg13_lv_pmos w=2u l=0.13u  $ nor with enb
xm4 nm1 enb vdd vdd sg13_lv_pmos w=2u l=0.13u
xm5 nmb nm vss vss sg13_lv_nmos w=0.5u l=0.13u
xm6 nmb enb vss vss sg13_lv_nmos w=0.5u l=0.13u
xm7 nmf nmb vss vss sg13_lv_nmos w=0.3u l=0.13u  $ weak feedback inverter
xm8 nmf nmb vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xm9 nmf nck nm vss sg13_lv_nmos w=0.3u l=0.13u  $ feedback gate, closed while the clock is high
xm10 nmf nckb nm vdd sg13_lv_pmos w=0.6u l=0.13u
xs1 nmb nck ns vss sg13_lv_nmos w=0.5u l=0.13u  $ slave input gate
xs2 nmb nckb ns vdd sg13_lv_pmos w=1u l=0.13u
xs3 nq ns ns1 vdd sg13_lv_pmos w=2u l=0.13u  $ nor with enb
xs4 ns1 enb vdd vdd sg13_lv_pmos w=2u l=0.13u
xs5 nq ns vss vss sg13_lv_nmos w=0.5u l=0.13u
xs6 nq enb vss vss sg13_lv_nmos w=0.5u l=0.13u
xs7 nqb nq vss vss sg13_lv_nmos w=0.5u l=0.13u
xs8 nqb nq vdd vdd sg13_lv_pmos w=1u l=0.13u
xs9 nqb nckb ns vss sg13_lv_nmos w=0.3u l=0.13u  $ slave feedback gate
xs10 nqb nck ns vdd sg13_lv_pmos w=0.6u l=0.13u
xso1 near nqb vss vss sg13_lv_nmos w=1u l=0.13u  $ drives the wire to the logic
xso2 near nqb vdd vdd sg13_lv_pmos w=2u l=0.13u

* wire loads
xw1 rclk vss cparasitic c=2f
xw2 fclk vss cparasitic c=2f
xw3 rst vss cparasitic c=3f
xw4 up vss cparasitic c=5f
xw5 upb vss cparasitic c=5f
xw6 dn vss cparasitic c=5f
xw7 dnb vss cparasitic c=5f
xw8 near vss cparasitic c=10f
.ends pfd
