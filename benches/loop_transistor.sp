loop on transistors, every analog block, settled in lock before the reference is placed
.include @HEADER@
.include @NETLIST@
.include @ROOT@/spice/coil.sp
.include @ROOT@/spice/opal_top.sp
.options klu method=trap reltol=1e-3 abstol=1e-12 vntol=1e-6 itl1=500 itl6=500

* supplies
vdd vdd 0 {vdd}
vcc vcc 0 {vcc}
vss vss 0 0

* logic outputs, held in tracking with the chosen band
* The settle runs in tracking as well, since prech would hold cp at the vsel tap and not at the locked vctrl.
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

* reference
* Until the release the reference input copies fb, so the detector sees no phase error while the oscillator
* settles. The copy is ideal so that fb's load does not change at the release, which falls in fb's low phase
* where both inputs of the copy sit at 0 V.
vhold hold 0 1
vclock clock 0 pulse(0 {vdd} 1 30p 30p @HIGH@ @TREF@)
bref ref_src 0 v = v(hold) * v(fb) + (1 - v(hold)) * v(clock)
rref ref_src ref 100

xtop @TOPNODES@

* serializer clock load
xload_p outp vss cap_cmim w=7.3u l=7.3u
xload_n outn vss cap_cmim w=7.3u l=7.3u

* detector flops preset to their reset state, as in the settling run, and the filter to that run's locked state
.ic v(xtop.la)=@LA@ v(xtop.lb)=@LB@ v(xtop.cp)=@CP@ v(xtop.vctrl)=@VCTRL@ v(xtop.xfilter.@FILTER_NODE@)=@ZERO@
+ v(xtop.xpfd.uq)=0 v(xtop.xpfd.dq)=0 v(xtop.xpfd.uy)={vdd} v(xtop.xpfd.dy)={vdd}
.save v(ref) v(fb) v(clock) v(xtop.vop) v(xtop.von) v(xtop.vctrl) v(xtop.cp) v(xtop.up) v(xtop.dn) v(outp) v(outn)
+ i(vdd) i(vcc)
@SAVES@
.tran 1p @TSTOP@ 0 @TMAX@
.control
stop when time > @TLEARN@
run

* fb timing from its second and third edges, since the first after the restart comes late
meas tran learn_first when v(fb)=@HALF@ rise=2
meas tran learn_last when v(fb)=@HALF@ rise=3
let period = learn_last - learn_first
let now = time[length(time) - 1]
let next = learn_last + @HELD@ * period
while next - @LOWPHASE@ < now + 10p
  let next = next + period
end

* release in fb's low phase, reference on the next fb edge
let release = next - @LOWPHASE@
let start = next - @LEAD@
let finish = start + @TAIL@
echo release_time = $&release
echo first_reference = $&start
delete all
stop when time > $&release
resume
alter vhold dc = 0
alter @vclock[pulse] = [ 0 @VDD@ $&start 30p 30p @HIGH@ @TREF@ ]
delete all
stop when time > $&finish
resume
wrdata loop_main.txt v(ref) v(fb) v(xtop.vop) v(xtop.von) v(xtop.vctrl) i(vdd) i(vcc) v(clock) v(xtop.up) v(xtop.dn)
@WRITES@
.endc
.end
