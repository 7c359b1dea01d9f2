.subckt pfd ref fb en prech up upb dn dnb near vdd vss

* input buffers
xri1 refb ref vss vss sg13_lv_nmos w=1u l=0.13u  $ same buffer on both inputs; twice the minimum area halves the delay mismatch
xri2 refb ref vdd vdd sg13_lv_pmos w=2u l=0.13u
xri3 rclk refb vss vss sg13_lv_nmos w=3u l=0.13u  $ sharp clock edge into the wider flop stack
xri4 rclk refb vdd vdd sg13_lv_pmos w=6u l=0.13u
xfi1 fbb fb vss vss sg13_lv_nmos w=1u l=0.13u
xfi2 fbb fb vdd vdd sg13_lv_pmos w=2u l=0.13u
xfi3 fclk fbb vss vss sg13_lv_nmos w=3u l=0.13u
xfi4 fclk fbb vdd vdd sg13_lv_pmos w=6u l=0.13u

* detector enable, en and not prech
xpe1 enx en vss vss sg13_lv_nmos w=0.5u l=0.13u  $ static while the loop runs, so minimum drive
xpe2 enx en vdd vdd sg13_lv_pmos w=1u l=0.13u
xpe3 act enx vss vss sg13_lv_nmos w=1u l=0.13u  $ nor, holds the flops in reset while prech is high
xpe4 act prech vss vss sg13_lv_nmos w=1u l=0.13u
xpe5 ap1 enx vdd vdd sg13_lv_pmos w=2u l=0.13u  $ act rises within about 0.1 ns of prech's fall, well before the next edges
xpe6 act prech ap1 vdd sg13_lv_pmos w=2u l=0.13u
xpe7 ap1 enx vss vss sg13_lv_nmos w=0.3u l=0.13u  $ holds the stack node while enx is high

* up flop
xua1 una rst vdd vdd sg13_lv_pmos w=1u l=0.13u  $ precharge path of the sense node
xua2 ux rclk una vdd sg13_lv_pmos w=1u l=0.13u
xua7 una rst vss vss sg13_lv_nmos w=0.3u l=0.13u  $ ties una low in reset, else rst couples it past vdd
xua9 ux rclk uk vss sg13_lv_nmos w=0.15u l=0.13u  $ holds ux low after reset; clocked, so precharge is free
xua10 uk uy vss vss sg13_lv_nmos w=0.15u l=0.13u  $ small, a set ux loses little charge
xua3 ux rst vss vss sg13_lv_nmos w=4.5u l=0.13u  $ fast reset of the sense node under the wide pull-up's gate
xua4 uy ux vdd vdd sg13_lv_pmos w=12u l=0.13u  $ pulls the output node high on reset, settled well inside the pulse
xua5 uy rclk unb vss sg13_lv_nmos w=9u l=0.13u  $ series pair sets the clock-to-up delay; wide, so uy reaches vss before the reset
xua6 unb ux vss vss sg13_lv_nmos w=9u l=0.13u
xuk1 uy uq vdd vdd sg13_lv_pmos w=0.3u l=0.13u  $ keeper, holds a dead clock's state and clips the bump the ux precharge couples into uy
xuk2 uy uq vss vss sg13_lv_nmos w=0.22u l=0.5u  $ weak keeper
xuq1 uq uy vss vss sg13_lv_nmos w=6u l=0.13u  $ drives the keeper, the drives' buffer and near's buffer, settled within the pulse
xuq2 uq uy vdd vdd sg13_lv_pmos w=12u l=0.13u

* dn flop, a copy of the up flop
xda1 dna rst vdd vdd sg13_lv_pmos w=1u l=0.13u  $ as the up flop
xda2 dx fclk dna vdd sg13_lv_pmos w=1u l=0.13u
xda7 dna rst vss vss sg13_lv_nmos w=0.3u l=0.13u  $ as the up flop
xda9 dx fclk dk vss sg13_lv_nmos w=0.15u l=0.13u  $ holds dx low after reset; clocked, so precharge is free
xda10 dk dy vss vss sg13_lv_nmos w=0.15u l=0.13u  $ small, a set dx loses little charge
xda3 dx rst vss vss sg13_lv_nmos w=4.5u l=0.13u
xda4 dy dx vdd vdd sg13_lv_pmos w=12u l=0.13u
xda5 dy fclk dnb1 vss sg13_lv_nmos w=9u l=0.13u
xda6 dnb1 dx vss vss sg13_lv_nmos w=9u l=0.13u
xdk1 dy dq vdd vdd sg13_lv_pmos w=0.3u l=0.13u  $ as the up flop
xdk2 dy dq vss vss sg13_lv_nmos w=0.22u l=0.5u  $ weak keeper
xdq1 dq dy vss vss sg13_lv_nmos w=6u l=0.13u  $ as the up flop
xdq2 dq dy vdd vdd sg13_lv_pmos w=12u l=0.13u

* reset: nand of the flops' own reset taps, then nand with act
* The taps keep the gate's kickback off uy and uq, where it would slow the second flop's edge by an
* amount that grows with the first flop's lead and so raise the detector's gain near lock.
xrq1 uqr uy vss vss sg13_lv_nmos w=3u l=0.13u  $ reset tap, a fanout of about one into the nand
xrq2 uqr uy vdd vdd sg13_lv_pmos w=6u l=0.13u
xrq3 dqr dy vss vss sg13_lv_nmos w=3u l=0.13u
xrq4 dqr dy vdd vdd sg13_lv_pmos w=6u l=0.13u
* Each nand stack node is tied through an nmos to rstb, so it rests a threshold under vdd. Tied to vdd,
* the upper gate's rising edge lifted it to 1.46 V, and left floating, the falling gates pulled it under
* vss while rstb was high.
xra1 rstb uqr rn1 vss sg13_lv_nmos w=4.5u l=0.13u  $ two series pairs in opposite order, so either flop sees the same gate
xra2 rn1 dqr vss vss sg13_lv_nmos w=4.5u l=0.13u
xra3 rstb dqr rn2 vss sg13_lv_nmos w=4.5u l=0.13u
xra4 rn2 uqr vss vss sg13_lv_nmos w=4.5u l=0.13u
xra5 rstb uqr vdd vdd sg13_lv_pmos w=3u l=0.13u
xra6 rstb dqr vdd vdd sg13_lv_pmos w=3u l=0.13u
xra7 rn1 dy rstb vss sg13_lv_nmos w=0.3u l=0.13u  $ holds the stack node a threshold under rstb while dqr is low
xra8 rn2 uy rstb vss sg13_lv_nmos w=0.3u l=0.13u  $ holds the stack node a threshold under rstb while uqr is low
xrb1 rst rstb vdd vdd sg13_lv_pmos w=9u l=0.13u  $ the reset's rising edge sets the pulse, so the pull-up is wide
xrb2 rst act vdd vdd sg13_lv_pmos w=1.5u l=0.13u  $ holds both flops in reset while act is low
xrb3 rst rstb rn3 vss sg13_lv_nmos w=4.5u l=0.13u  $ releases the flops
xrb4 rn3 act vss vss sg13_lv_nmos w=4.5u l=0.13u

* complementary switch drives, from a buffer that keeps them off the reset path
* the pass gate stands in for one inverter delay, so up and upb cross together
xuc1 uqb uq vss vss sg13_lv_nmos w=4.5u l=0.13u  $ keeps the drives off uq; a fanout of about three, so every node settles within the pulse
xuc2 uqb uq vdd vdd sg13_lv_pmos w=9u l=0.13u
xuo1 uqb vdd ub1 vss sg13_lv_nmos w=3u l=0.13u  $ pass gate sized to one inverter's delay
xuo2 uqb vss ub1 vdd sg13_lv_pmos w=6u l=0.13u
xuo3 ub2 ub1 vss vss sg13_lv_nmos w=3u l=0.13u
xuo4 ub2 ub1 vdd vdd sg13_lv_pmos w=6u l=0.13u
xuo5 upb ub2 vss vss sg13_lv_nmos w=5.9u l=0.13u  $ fast fall, slow rise: widens the up switch's pulse by what the pmos switch loses
xuo6 upb ub2 vdd vdd sg13_lv_pmos w=3.6u l=0.13u
xuo7 ua1 uqb vss vss sg13_lv_nmos w=3u l=0.13u
xuo8 ua1 uqb vdd vdd sg13_lv_pmos w=6u l=0.13u
xuo9 ua2 ua1 vss vss sg13_lv_nmos w=3u l=0.13u
xuo10 ua2 ua1 vdd vdd sg13_lv_pmos w=6u l=0.13u
xuo11 up ua2 vss vss sg13_lv_nmos w=3u l=0.13u  $ 20 ps edges into the dump-side twin
xuo12 up ua2 vdd vdd sg13_lv_pmos w=6u l=0.13u
xdc1 dqb dq vss vss sg13_lv_nmos w=4.5u l=0.13u  $ as the up side
xdc2 dqb dq vdd vdd sg13_lv_pmos w=9u l=0.13u
xdo1 dqb vdd db1 vss sg13_lv_nmos w=3u l=0.13u  $ as the up side
xdo2 dqb vss db1 vdd sg13_lv_pmos w=6u l=0.13u
xdo3 db2 db1 vss vss sg13_lv_nmos w=3u l=0.13u
xdo4 db2 db1 vdd vdd sg13_lv_pmos w=6u l=0.13u
xdo5 dnb db2 vss vss sg13_lv_nmos w=3u l=0.13u  $ 20 ps edges into the 8 um pump switch
xdo6 dnb db2 vdd vdd sg13_lv_pmos w=6u l=0.13u
xdo7 da1 dqb vss vss sg13_lv_nmos w=3u l=0.13u
xdo8 da1 dqb vdd vdd sg13_lv_pmos w=6u l=0.13u
xdo9 da2 da1 vss vss sg13_lv_nmos w=3u l=0.13u
xdo10 da2 da1 vdd vdd sg13_lv_pmos w=6u l=0.13u
xdo11 dn da2 vss vss sg13_lv_nmos w=3u l=0.13u  $ as dnb
xdo12 dn da2 vdd vdd sg13_lv_pmos w=6u l=0.13u

* near's own copies of the flops' outputs, so its gates load neither the drives nor the reset
xnu1 uqn uq vss vss sg13_lv_nmos w=1.5u l=0.13u  $ edges as slow as near's gates had before, so the window and held's bumps stay as they were
xnu2 uqn uq vdd vdd sg13_lv_pmos w=3u l=0.13u
xnd1 dqn dq vss vss sg13_lv_nmos w=1.5u l=0.13u
xnd2 dqn dq vdd vdd sg13_lv_pmos w=3u l=0.13u
* near flag: the second flop up within a set delay of the first, read from the buffered copies
* part of the delay is a resistor and a capacitor, which move less over the corners than gates do;
* with gates alone the window doubled from ff to ss
xna1 busy uqn vdd vdd sg13_lv_pmos w=4u l=0.13u  $ nand of the buffered copies, rises with the first flop; wide, since gate delay here widens the window at ss
xna2 busy dqn vdd vdd sg13_lv_pmos w=4u l=0.13u
xna3 busy uqn nn1 vss sg13_lv_nmos w=1u l=0.13u  $ two pairs in opposite order, so either flop sees the same gate
xna4 nn1 dqn vss vss sg13_lv_nmos w=1u l=0.13u
xna5 busy dqn nn2 vss sg13_lv_nmos w=1u l=0.13u
xna6 nn2 uqn vss vss sg13_lv_nmos w=1u l=0.13u
xna7 nn1 dqn vdd vdd sg13_lv_pmos w=0.3u l=0.13u  $ holds the stack node while dqn is low
xna8 nn2 uqn vdd vdd sg13_lv_pmos w=0.3u l=0.13u  $ holds the stack node while uqn is low

* The flop's data rises with the second flop and is then held while busy or nck is high. The
* raw pulse ends with the reset, and at ff, 125 C and 1.14 V it fell before the flop had taken
* it, so near read low at zero offset.
xnb1 np1 uqn vdd vdd sg13_lv_pmos w=3u l=0.13u  $ nor of the buffered copies, rises with the second flop; two pairs in opposite order
xnb2 held dqn np1 vdd sg13_lv_pmos w=3u l=0.13u
xnb3 np2 dqn vdd vdd sg13_lv_pmos w=3u l=0.13u
xnb4 held uqn np2 vdd sg13_lv_pmos w=3u l=0.13u
xnb5 held uqn nb1 vss sg13_lv_nmos w=1u l=0.13u
xnb6 held dqn nb1 vss sg13_lv_nmos w=1u l=0.13u
xnb9 nb1 keep vss vss sg13_lv_nmos w=2u l=0.13u  $ opens the pull-down while keep is low
xnb10 held keep vdd vdd sg13_lv_pmos w=0.3u l=0.5u  $ weak, holds held high after the flops reset without hastening its rise
xnb7 np1 uqn vss vss sg13_lv_nmos w=0.3u l=0.13u  $ holds the stack node while uqn is high
xnb8 np2 dqn vss vss sg13_lv_nmos w=0.3u l=0.13u  $ holds the stack node while dqn is high
xnk1 keep held nk1 vss sg13_lv_nmos w=0.5u l=0.13u  $ keep falls once held is up and busy or nck is high
xnk2 nk1 busy vss vss sg13_lv_nmos w=0.5u l=0.13u
xnk3 nk1 nck vss vss sg13_lv_nmos w=0.5u l=0.13u
xnk4 keep held vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xnk5 nk2 busy vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xnk6 keep nck nk2 vdd sg13_lv_pmos w=0.5u l=0.13u
* With busy and nck both high, nk2 sits between two off pmos and their rising gates lifted it to
* 1.43 V. It is tied to keep in both of keep's states, by an nmos while keep is pulled low and by a
* pmos while held is low and keep is high.
xnk7 nk2 busy keep vss sg13_lv_nmos w=0.15u l=0.13u  $ tie while keep is low
xnk8 nk2 held keep vdd sg13_lv_pmos w=0.15u l=0.13u  $ tie while keep is high

* delay to the sampling edge
xne1 nr1 busy vss vss sg13_lv_nmos w=2u l=0.13u  $ drives the rc stage hard, for the same reason
xne2 nr1 busy vdd vdd sg13_lv_pmos w=4u l=0.13u
xnr1 nr1 nr2 vss rppd w=1u l=11.5u  $ about 3 kohm, trimmed for a window of 56 to 97 ps over the corners and crossings
xnc1 nr2 vss cap_cmim w=2.4u l=2.4u  $ about 9 fF
xne3 nck nr2 vss vss sg13_lv_nmos w=1u l=0.13u  $ drives three flop gates and the keep gate
xne4 nck nr2 vdd vdd sg13_lv_pmos w=2u l=0.13u

* near flop: six-nand edge-triggered flop that samples held on nck
xf11 f1 f4 f1n vss sg13_lv_nmos w=1u l=0.13u  $ nand2 stages of the flop, minimum for speed
xf12 f1n f2 vss vss sg13_lv_nmos w=1u l=0.13u
xf13 f1 f4 vdd vdd sg13_lv_pmos w=1u l=0.13u
xf14 f1 f2 vdd vdd sg13_lv_pmos w=1u l=0.13u
xf15 f1n f2 vdd vdd sg13_lv_pmos w=0.3u l=0.13u  $ holds the stack node while f2 is low
xf21 f2 nck f2n vss sg13_lv_nmos w=1u l=0.13u  $ as f1
xf22 f2n f1 vss vss sg13_lv_nmos w=1u l=0.13u
xf23 f2 nck vdd vdd sg13_lv_pmos w=1u l=0.13u
xf24 f2 f1 vdd vdd sg13_lv_pmos w=1u l=0.13u
xf25 f2n f1 vdd vdd sg13_lv_pmos w=0.3u l=0.13u  $ holds the stack node while f1 is low
xf31 f3 nck f3n1 vss sg13_lv_nmos w=1.5u l=0.13u  $ nand3, three-high stack
xf32 f3n1 f2 f3n2 vss sg13_lv_nmos w=1.5u l=0.13u
xf33 f3n2 f4 vss vss sg13_lv_nmos w=1.5u l=0.13u
xf34 f3 nck vdd vdd sg13_lv_pmos w=1u l=0.13u
xf35 f3 f2 vdd vdd sg13_lv_pmos w=1u l=0.13u
xf36 f3 f4 vdd vdd sg13_lv_pmos w=1u l=0.13u
xf37 f3n1 f2 vdd vdd sg13_lv_pmos w=0.3u l=0.13u  $ holds the stack node while f2 is low
xf38 f3n2 f4 vdd vdd sg13_lv_pmos w=0.3u l=0.13u  $ holds the stack node while f4 is low
xf39 f3n1 vss vdd vdd sg13_lv_pmos w=0.15u l=0.5u  $ always on and weak; held outlasts the reset, and f3n1 was otherwise left floating above vdd
xf41 f4 f3 f4n vss sg13_lv_nmos w=1u l=0.13u  $ as f1
xf42 f4n held vss vss sg13_lv_nmos w=1u l=0.13u
xf43 f4 f3 vdd vdd sg13_lv_pmos w=1u l=0.13u
xf44 f4 held vdd vdd sg13_lv_pmos w=1u l=0.13u
xf45 f4n held vdd vdd sg13_lv_pmos w=0.3u l=0.13u  $ holds the stack node while held is low
xf51 fq f2 f5n vss sg13_lv_nmos w=1u l=0.13u  $ output latch
xf52 f5n fqb vss vss sg13_lv_nmos w=1u l=0.13u
xf53 fq f2 vdd vdd sg13_lv_pmos w=1u l=0.13u
xf54 fq fqb vdd vdd sg13_lv_pmos w=1u l=0.13u
xf55 f5n fqb vdd vdd sg13_lv_pmos w=0.3u l=0.13u  $ holds the stack node while fqb is low
xf61 fqb f3 f6n vss sg13_lv_nmos w=1u l=0.13u  $ output latch
xf62 f6n fq vss vss sg13_lv_nmos w=1u l=0.13u
xf63 fqb f3 vdd vdd sg13_lv_pmos w=1u l=0.13u
xf64 fqb fq vdd vdd sg13_lv_pmos w=1u l=0.13u
xf65 f6n fq vdd vdd sg13_lv_pmos w=0.3u l=0.13u  $ holds the stack node while fq is low

* near output: act low clears it
xno1 nearb fq non1 vss sg13_lv_nmos w=1u l=0.13u  $ nand with act
xno2 non1 act vss vss sg13_lv_nmos w=1u l=0.13u
xno3 nearb fq vdd vdd sg13_lv_pmos w=1u l=0.13u
xno4 nearb act vdd vdd sg13_lv_pmos w=1u l=0.13u
xno5 non1 act vdd vdd sg13_lv_pmos w=0.3u l=0.13u  $ holds the stack node while act is low
xso1 near nearb vss vss sg13_lv_nmos w=1u l=0.13u  $ drives the wire to the logic
xso2 near nearb vdd vdd sg13_lv_pmos w=2u l=0.13u

* wire loads
xw1 rclk vss cparasitic c=2f
xw2 fclk vss cparasitic c=2f
xw3 rst vss cparasitic c=3f
xw9 act vss cparasitic c=2f
xw4 up vss cparasitic c=5f
xw5 upb vss cparasitic c=5f
xw6 dn vss cparasitic c=5f
xw7 dnb vss cparasitic c=5f
xw8 near vss cparasitic c=10f
.ends pfd
