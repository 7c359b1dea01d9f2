.save v(cp_en) v(div_en) v(fb) v(near) v(outn) v(outp) v(prech) v(ref) v(restart) v(vcc) v(vco_en) v(vdd)
+ v(vhi) v(vlo) v(vsel0) v(vsel1) v(vss) v(vwin_en) v(xtop.clk25) v(xtop.cp) v(xtop.d1n) v(xtop.d1p)
+ v(xtop.d2n) v(xtop.d2p) v(xtop.dn) v(xtop.dnb) v(xtop.drv) v(xtop.ibuf) v(xtop.iconv) v(xtop.icp)
+ v(xtop.idiv1) v(xtop.idiv2) v(xtop.ivco) v(xtop.ivwin) v(xtop.la) v(xtop.lb) v(xtop.run) v(xtop.up)
+ v(xtop.upb) v(xtop.vbank) v(xtop.vbg) v(xtop.vctrl) v(xtop.von) v(xtop.vop) v(xtop.vph) v(xtop.vpl)
+ v(xtop.vpm) v(xtop.xbias.core_emit) v(xtop.xbias.cp_off) v(xtop.xbias.div_off) v(xtop.xbias.large_emit)
+ v(xtop.xbias.load) v(xtop.xbias.mirror) v(xtop.xbias.vco_off) v(xtop.xbias.vwin_off) v(xtop.xbuffer.a1n)
+ v(xtop.xbuffer.a1p) v(xtop.xbuffer.a2n) v(xtop.xbuffer.a2p) v(xtop.xbuffer.bd) v(xtop.xbuffer.e1)
+ v(xtop.xbuffer.e2) v(xtop.xbuffer.o1n) v(xtop.xbuffer.o1p) v(xtop.xbuffer.t1) v(xtop.xbuffer.t2)
+ v(xtop.xconv.a1) v(xtop.xconv.a2) v(xtop.xconv.a3) v(xtop.xconv.a4) v(xtop.xconv.an) v(xtop.xconv.ap)
+ v(xtop.xconv.b1) v(xtop.xconv.b2) v(xtop.xconv.b3) v(xtop.xconv.enb) v(xtop.xconv.sdio) v(xtop.xconv.stail)
+ v(xtop.xconv.tail) v(xtop.xconv.vsw) v(xtop.xdiv1.cn) v(xtop.xdiv1.cp) v(xtop.xdiv1.ed) v(xtop.xdiv1.ek1)
+ v(xtop.xdiv1.ek2) v(xtop.xdiv1.em1) v(xtop.xdiv1.em2) v(xtop.xdiv1.es1) v(xtop.xdiv1.es2) v(xtop.xdiv1.et1)
+ v(xtop.xdiv1.et2) v(xtop.xdiv1.mn) v(xtop.xdiv1.mp) v(xtop.xdiv1.sd) v(xtop.xdiv1.sk1) v(xtop.xdiv1.sk2)
+ v(xtop.xdiv1.sn) v(xtop.xdiv1.sp) v(xtop.xdiv1.st1) v(xtop.xdiv1.st2) v(xtop.xdiv1.tm) v(xtop.xdiv1.ts)
+ v(xtop.xdiv2.cn) v(xtop.xdiv2.cp) v(xtop.xdiv2.ed) v(xtop.xdiv2.ek1) v(xtop.xdiv2.ek2) v(xtop.xdiv2.em1)
+ v(xtop.xdiv2.em2) v(xtop.xdiv2.es1) v(xtop.xdiv2.es2) v(xtop.xdiv2.et1) v(xtop.xdiv2.et2) v(xtop.xdiv2.mn)
+ v(xtop.xdiv2.mp) v(xtop.xdiv2.sd) v(xtop.xdiv2.sk1) v(xtop.xdiv2.sk2) v(xtop.xdiv2.sn) v(xtop.xdiv2.sp)
+ v(xtop.xdiv2.st1) v(xtop.xdiv2.st2) v(xtop.xdiv2.tm) v(xtop.xdiv2.ts) v(xtop.xdiv8.ck) v(xtop.xdiv8.clkb)
+ v(xtop.xdiv8.clkd) v(xtop.xdiv8.gate_en) v(xtop.xdiv8.gate_enb) v(xtop.xdiv8.gate_enf) v(xtop.xdiv8.gb)
+ v(xtop.xdiv8.gm) v(xtop.xdiv8.n1) v(xtop.xdiv8.n2) v(xtop.xdiv8.n3) v(xtop.xdiv8.n4) v(xtop.xdiv8.nk)
+ v(xtop.xdiv8.ob) v(xtop.xdiv8.q1) v(xtop.xdiv8.q2) v(xtop.xdiv8.q3) v(xtop.xdiv8.rst) v(xtop.xdiv8.t1)
+ v(xtop.xdiv8.x) v(xtop.xdiv8.xb) v(xtop.xdiv8.xs2.cb) v(xtop.xdiv8.xs2.cd) v(xtop.xdiv8.xs2.m)
+ v(xtop.xdiv8.xs2.mb) v(xtop.xdiv8.xs2.mf) v(xtop.xdiv8.xs2.na) v(xtop.xdiv8.xs2.nb) v(xtop.xdiv8.xs2.s)
+ v(xtop.xdiv8.xs2.sf) v(xtop.xdiv8.xs3.cb) v(xtop.xdiv8.xs3.cd) v(xtop.xdiv8.xs3.m) v(xtop.xdiv8.xs3.mb)
+ v(xtop.xdiv8.xs3.mf) v(xtop.xdiv8.xs3.na) v(xtop.xdiv8.xs3.nb) v(xtop.xdiv8.xs3.s) v(xtop.xdiv8.xs3.sf)
+ v(xtop.xdiv8.y) v(xtop.xfilter.prechb) v(xtop.xfilter.zero) v(xtop.xpfd.act) v(xtop.xpfd.ap1)
+ v(xtop.xpfd.busy) v(xtop.xpfd.da1) v(xtop.xpfd.da2) v(xtop.xpfd.db1) v(xtop.xpfd.db2) v(xtop.xpfd.dk)
+ v(xtop.xpfd.dna) v(xtop.xpfd.dnb1) v(xtop.xpfd.dq) v(xtop.xpfd.dqb) v(xtop.xpfd.dx) v(xtop.xpfd.dy)
+ v(xtop.xpfd.enx) v(xtop.xpfd.f1) v(xtop.xpfd.f1n) v(xtop.xpfd.f2) v(xtop.xpfd.f2n) v(xtop.xpfd.f3)
+ v(xtop.xpfd.f3n1) v(xtop.xpfd.f3n2) v(xtop.xpfd.f4) v(xtop.xpfd.f4n) v(xtop.xpfd.f5n) v(xtop.xpfd.f6n)
+ v(xtop.xpfd.fbb) v(xtop.xpfd.fclk) v(xtop.xpfd.fq) v(xtop.xpfd.fqb) v(xtop.xpfd.held) v(xtop.xpfd.keep)
+ v(xtop.xpfd.nb1) v(xtop.xpfd.nck) v(xtop.xpfd.nearb) v(xtop.xpfd.nk1) v(xtop.xpfd.nk2) v(xtop.xpfd.nn1)
+ v(xtop.xpfd.nn2) v(xtop.xpfd.non1) v(xtop.xpfd.np1) v(xtop.xpfd.np2) v(xtop.xpfd.nr1) v(xtop.xpfd.nr2)
+ v(xtop.xpfd.rclk) v(xtop.xpfd.refb) v(xtop.xpfd.rn1) v(xtop.xpfd.rn2) v(xtop.xpfd.rn3) v(xtop.xpfd.rst)
+ v(xtop.xpfd.ua1) v(xtop.xpfd.ua2) v(xtop.xpfd.ub1) v(xtop.xpfd.ub2) v(xtop.xpfd.uk) v(xtop.xpfd.una)
+ v(xtop.xpfd.unb) v(xtop.xpfd.uq) v(xtop.xpfd.uqb) v(xtop.xpfd.ux) v(xtop.xpfd.uy) v(xtop.xpump.ain)
+ v(xtop.xpump.bd0) v(xtop.xpump.cpf) v(xtop.xpump.da) v(xtop.xpump.db) v(xtop.xpump.dc) v(xtop.xpump.dd)
+ v(xtop.xpump.dtn) v(xtop.xpump.dtp) v(xtop.xpump.enb) v(xtop.xpump.hx1) v(xtop.xpump.lx1) v(xtop.xpump.lx2)
+ v(xtop.xpump.mx1) v(xtop.xpump.mx2) v(xtop.xpump.nsd) v(xtop.xpump.nsrc) v(xtop.xpump.pb) v(xtop.xpump.pctl)
+ v(xtop.xpump.prechb) v(xtop.xpump.psd) v(xtop.xpump.psrc) v(xtop.xpump.qa) v(xtop.xpump.qc) v(xtop.xpump.qd)
+ v(xtop.xpump.qtn) v(xtop.xpump.qtp) v(xtop.xpump.rc1) v(xtop.xpump.rep) v(xtop.xpump.rns) v(xtop.xpump.rnsd)
+ v(xtop.xpump.rps) v(xtop.xpump.rpsd) v(xtop.xpump.run) v(xtop.xpump.runb) v(xtop.xpump.s0b)
+ v(xtop.xpump.s1b) v(xtop.xpump.selh) v(xtop.xpump.selhb) v(xtop.xpump.selm) v(xtop.xpump.selmb)
+ v(xtop.xpump.selp) v(xtop.xpump.selpb) v(xtop.xretime.cb) v(xtop.xretime.ckd) v(xtop.xretime.db)
+ v(xtop.xretime.m) v(xtop.xretime.mb) v(xtop.xretime.mf) v(xtop.xretime.na) v(xtop.xretime.s)
+ v(xtop.xretime.sb) v(xtop.xretime.sf) v(xtop.xvco.bi0) v(xtop.xvco.bi1) v(xtop.xvco.bi2) v(xtop.xvco.c7)
+ v(xtop.xvco.c8) v(xtop.xvco.cg) v(xtop.xvco.d0a) v(xtop.xvco.d0b) v(xtop.xvco.d1a) v(xtop.xvco.d1b)
+ v(xtop.xvco.d2a) v(xtop.xvco.d2b) v(xtop.xvco.dm) v(xtop.xvco.e) v(xtop.xvco.e10) v(xtop.xvco.e11)
+ v(xtop.xvco.e12) v(xtop.xvco.e4) v(xtop.xvco.e7) v(xtop.xvco.e8) v(xtop.xvco.e9) v(xtop.xvco.eg)
+ v(xtop.xvco.fd) v(xtop.xvco.g0) v(xtop.xvco.g1) v(xtop.xvco.g2) v(xtop.xvco.kd) v(xtop.xvco.m11)
+ v(xtop.xvco.m12) v(xtop.xvco.n0) v(xtop.xvco.n1) v(xtop.xvco.n2) v(xtop.xvco.nd) v(xtop.xvco.off0)
+ v(xtop.xvco.off1) v(xtop.xvco.off2) v(xtop.xvco.pm) v(xtop.xvco.s10) v(xtop.xvco.s11) v(xtop.xvco.s12)
+ v(xtop.xvco.s4) v(xtop.xvco.s7) v(xtop.xvco.s8) v(xtop.xvco.s9) v(xtop.xvco.te) v(xtop.xvco.ts)
+ v(xtop.xvco.u0a) v(xtop.xvco.u0b) v(xtop.xvco.u1a) v(xtop.xvco.u1b) v(xtop.xvco.u2a) v(xtop.xvco.u2b)
+ v(xtop.xvco.u3a) v(xtop.xvco.u3b) v(xtop.xvco.vf) v(xtop.xvco.vt) v(xtop.xvco.x0a) v(xtop.xvco.x0b)
+ v(xtop.xvco.x1a) v(xtop.xvco.x1b) v(xtop.xvco.x2a) v(xtop.xvco.x2b) v(xtop.xwin.bp) v(xtop.xwin.enb)
+ v(xtop.xwin.ha) v(xtop.xwin.hb) v(xtop.xwin.hm) v(xtop.xwin.hn1) v(xtop.xwin.ho) v(xtop.xwin.ht)
+ v(xtop.xwin.la) v(xtop.xwin.lb) v(xtop.xwin.lm) v(xtop.xwin.ln1) v(xtop.xwin.lo) v(xtop.xwin.lob)
+ v(xtop.xwin.lt)
