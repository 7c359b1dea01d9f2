loop on transistors, every analog block, started in lock
.include @HEADER@
.include @NETLIST@
.include @ROOT@/spice/coil.sp
.include @ROOT@/spice/opal_top.sp
.options klu method=trap reltol=1e-3 abstol=1e-12 vntol=1e-6 itl1=500 itl6=500

* supplies
vdd vdd 0 {vdd}
vcc vcc 0 {vcc}
vss vss 0 0

* logic outputs, held in lock with the chosen band
vb0 b0 0 @B0@
vb1 b1 0 @B1@
vb2 b2 0 @B2@
vvco_en vco_en 0 {vdd}
vdiv_en div_en 0 {vdd}
vcp_en cp_en_src 0 {vdd}
rcp_en cp_en_src cp_en 1k
vvwin_en vwin_en 0 {vdd}
vprech prech 0 0
vsel0 vsel0 0 {vdd}
vsel1 vsel1 0 0
vrestart restart_src 0 pwl(0 0 @TRESTART@ 0 '@TRESTART@+50p' {vdd})
rrestart restart_src restart 1k

* reference, 30 ps edges through 100 ohm; the free run feeds fb back in its place
vref ref_src 0 @REFSOURCE@
rref @REFNODE@ ref 100

xtop @TOPNODES@

* serializer clock load
xload_p outp vss cap_cmim w=7.3u l=7.3u
xload_n outn vss cap_cmim w=7.3u l=7.3u

* detector flops preset to their reset state, as in the settling run, and the filter to that run's locked state
.ic v(xtop.la)=@LA@ v(xtop.lb)=@LB@ v(xtop.cp)=@CP@ v(xtop.vctrl)=@VCTRL@ v(xtop.xfilter.@FILTER_NODE@)=@ZERO@
+ v(xtop.xpfd.uq)=0 v(xtop.xpfd.dq)=0 v(xtop.xpfd.uy)={vdd} v(xtop.xpfd.dy)={vdd}
.save v(ref) v(fb) v(xtop.vop) v(xtop.von) v(xtop.vctrl) v(xtop.cp) v(outp) v(outn) i(vdd) i(vcc)
@SAVES@
.tran 1p @TSTOP@ 0 @TMAX@
.control
run
wrdata loop_main.txt v(ref) v(fb) v(xtop.vop) v(xtop.von) v(xtop.vctrl) i(vdd) i(vcc)
@WRITES@
.endc
.end
