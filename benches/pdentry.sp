Tekstak power-down entry, re-enable during the decay, and a second power-down

* SUPPLY AND INPUTS
* Running at no load until 1.5 us. Disable: the clock stops and pre-charge closes at once,
* while bias stays on and stage 2 stays parked so its flying nodes follow v2 down. Re-enable
* at 3.5 us from wherever the nodes are, stage 2 started at 4.5 us, disable again at 6 us and
* bias off at 9.5 us for the power-down state.
vdd vdd 0 {vdd}
vclk clksrc 0 pulse(0 {vdd} 20n 0.5n 0.5n 49.5n 100n)
rclk clksrc clk 200
vrefsrc refsrc 0 0.7
rref refsrc vref 10k
vtrim3 trim3 0 {vdd}
vtrim2 trim2 0 0
vtrim1 trim1 0 0
vtrim0 trim0 0 0
vruns runs 0 pwl(0 0 10n 0 10.5n {vdd} 1.5u {vdd} 1.5005u 0 3.5u 0 3.5005u {vdd} 6u {vdd} 6.0005u 0)
vbiass biass 0 pwl(0 {vdd} 9.5u {vdd} 9.5005u 0)
vpres pres 0 pwl(0 0 1.5u 0 1.5005u {vdd} 3.5u {vdd} 3.5005u 0 6u 0 6.0005u {vdd})
vbyps byps 0 pwl(0 0 3.5u 0 3.5005u {vdd} 4.5u {vdd} 4.5005u 0)
rrun runs run 200
rbias biass bias_en 200
rpre pres pre 200
rbyp byps byp 200

* PUMP
.include cells/pump.sp
xpump vdd 0 vout clk vref trim0 trim1 trim2 trim3 pre run byp bias_en cmp pump
xcload vout 0 cap_cmim w=182.6u l=182.6u

* RUNNING STATE
* The storage nodes are held at their settled levels while the operating point is found, and
* every other node takes its operating-point value. The clockgen's closed latches and the
* bypass switch gate are pinned as in the steady bench.
.ic v(vout)=2.8 v(xpump.v2)=2.38 v(xpump.va)={vdd} v(xpump.vb)={vdd}
+ v(xpump.xstage2.vc)=2.38 v(xpump.xstage2.vd)=2.38 v(xpump.u)=1.36 v(xpump.v)=1.36
+ v(xpump.xclock.xen1.x)=0 v(xpump.xclock.xen3.x)=0 v(xpump.xclock.xsample.xhigh.x)=0
+ v(xpump.xprecharge.gbyp)=2.8

* Solver: gear at reltol 1e-3 with the truncation error held to trtol 1 (solver setting note).
* The operating point's iteration limit is 1000: with the default of 100, gmin and source
* stepping both failed at the slow corner and ngspice fell back to a transient operating
* point. The limit sets how long the search may go on, not the solution.
.options method=gear reltol=1e-3 trtol=1 rshunt=1e12 gmin=1e-13 itl1=1000
.tran 0.1n 10u 0 0.2n

.control
set num_threads=1
set filetype=binary
* SAVED NETS
* Every net on a MOS terminal and the source currents that the figures read, not the
* model-internal nodes. Written by benches/savenets.py; edit that script, not this block.
save vdd#branch
save v(bias_en) v(byp) v(clk) v(cmp) v(pre) v(run) v(trim0) v(trim1)
save v(trim2) v(trim3) v(vdd) v(vout) v(vref) v(xpump.bl) v(xpump.bp) v(xpump.br)
save v(xpump.bsw) v(xpump.bu) v(xpump.bv) v(xpump.fb) v(xpump.gpre) v(xpump.hiu) v(xpump.hiv) v(xpump.p)
save v(xpump.pb) v(xpump.q) v(xpump.qb) v(xpump.u) v(xpump.v) v(xpump.v2) v(xpump.va) v(xpump.vb)
save v(xpump.xboostp.dnx) v(xpump.xboostp.down) v(xpump.xboostp.ina) v(xpump.xboostp.late) v(xpump.xboostp.n1) v(xpump.xboostp.p1) v(xpump.xboostp.upb) v(xpump.xboostp.upx)
save v(xpump.xboostp.wellko) v(xpump.xboostp.wellp1) v(xpump.xboostp.wellp2) v(xpump.xboostp.wellr) v(xpump.xboostu.dnx) v(xpump.xboostu.down) v(xpump.xboostu.ina) v(xpump.xboostu.late)
save v(xpump.xboostu.n1) v(xpump.xboostu.p1) v(xpump.xboostu.upb) v(xpump.xboostu.upx) v(xpump.xboostu.wellko) v(xpump.xboostu.wellp1) v(xpump.xboostu.wellp2) v(xpump.xboostu.wellr)
save v(xpump.xboostv.dnx) v(xpump.xboostv.down) v(xpump.xboostv.ina) v(xpump.xboostv.late) v(xpump.xboostv.n1) v(xpump.xboostv.p1) v(xpump.xboostv.upb) v(xpump.xboostv.upx)
save v(xpump.xboostv.wellko) v(xpump.xboostv.wellp1) v(xpump.xboostv.wellp2) v(xpump.xboostv.wellr) v(xpump.xclock.b1b) v(xpump.xclock.b2) v(xpump.xclock.b3b) v(xpump.xclock.b4)
save v(xpump.xclock.biasb) v(xpump.xclock.blx) v(xpump.xclock.brx) v(xpump.xclock.bswn) v(xpump.xclock.bypb) v(xpump.xclock.ck) v(xpump.xclock.ckb) v(xpump.xclock.ckd)
save v(xpump.xclock.ckdb) v(xpump.xclock.ckn) v(xpump.xclock.cmpb) v(xpump.xclock.dbf) v(xpump.xclock.dbr) v(xpump.xclock.delay) v(xpump.xclock.dl1) v(xpump.xclock.dl2)
save v(xpump.xclock.dl3) v(xpump.xclock.dphi) v(xpump.xclock.en) v(xpump.xclock.en1b) v(xpump.xclock.en2) v(xpump.xclock.en3b) v(xpump.xclock.enb) v(xpump.xclock.ens)
save v(xpump.xclock.ensb) v(xpump.xclock.gap) v(xpump.xclock.gbf) v(xpump.xclock.gbr) v(xpump.xclock.hl1) v(xpump.xclock.hl2) v(xpump.xclock.hl3) v(xpump.xclock.holdb)
save v(xpump.xclock.holdl) v(xpump.xclock.holdoff) v(xpump.xclock.lk) v(xpump.xclock.low) v(xpump.xclock.offb) v(xpump.xclock.park) v(xpump.xclock.parke) v(xpump.xclock.parkn)
save v(xpump.xclock.parkr) v(xpump.xclock.pbn) v(xpump.xclock.phi) v(xpump.xclock.phib) v(xpump.xclock.pn) v(xpump.xclock.prev) v(xpump.xclock.prevb) v(xpump.xclock.qbn)
save v(xpump.xclock.qn) v(xpump.xclock.rk) v(xpump.xclock.row) v(xpump.xclock.rstb) v(xpump.xclock.runb) v(xpump.xclock.s) v(xpump.xclock.s2) v(xpump.xclock.s21b)
save v(xpump.xclock.s22) v(xpump.xclock.s23b) v(xpump.xclock.sb) v(xpump.xclock.still) v(xpump.xclock.xb1.back) v(xpump.xclock.xb1.x) v(xpump.xclock.xb1.xfwd.mid) v(xpump.xclock.xb2.back)
save v(xpump.xclock.xb2.x) v(xpump.xclock.xb2.xfwd.mid) v(xpump.xclock.xb3.back) v(xpump.xclock.xb3.x) v(xpump.xclock.xb3.xfwd.mid) v(xpump.xclock.xb4.back) v(xpump.xclock.xb4.x) v(xpump.xclock.xb4.xfwd.mid)
save v(xpump.xclock.xbl.mid) v(xpump.xclock.xbl.top) v(xpump.xclock.xblo.mid) v(xpump.xclock.xbr.mid) v(xpump.xclock.xbr.top) v(xpump.xclock.xbro.mid) v(xpump.xclock.xbswn.mid) v(xpump.xclock.xc)
save v(xpump.xclock.xckg.mid) v(xpump.xclock.xcn) v(xpump.xclock.xcs) v(xpump.xclock.xcsn) v(xpump.xclock.xd) v(xpump.xclock.xdelay.mid) v(xpump.xclock.xdn) v(xpump.xclock.xds)
save v(xpump.xclock.xdsn) v(xpump.xclock.xen1.back) v(xpump.xclock.xen1.x) v(xpump.xclock.xen1.xfwd.mid) v(xpump.xclock.xen2.back) v(xpump.xclock.xen2.x) v(xpump.xclock.xen2.xfwd.mid) v(xpump.xclock.xen3.back)
save v(xpump.xclock.xen3.x) v(xpump.xclock.xen3.xfwd.mid) v(xpump.xclock.xen4.back) v(xpump.xclock.xen4.x) v(xpump.xclock.xen4.xfwd.mid) v(xpump.xclock.xgap.mid) v(xpump.xclock.xhold.xhigh.back) v(xpump.xclock.xhold.xhigh.x)
save v(xpump.xclock.xhold.xhigh.xfwd.mid) v(xpump.xclock.xhold.xlow.back) v(xpump.xclock.xhold.xlow.x) v(xpump.xclock.xhold.xlow.xfwd.mid) v(xpump.xclock.xhold.yhigh) v(xpump.xclock.xhold.ylow) v(xpump.xclock.xlc.mid) v(xpump.xclock.xoff1.mid)
save v(xpump.xclock.xparke.mid) v(xpump.xclock.xparkn.mid) v(xpump.xclock.xparkr.mid) v(xpump.xclock.xpbg.mid) v(xpump.xclock.xpg.mid) v(xpump.xclock.xphase.xhigh.back) v(xpump.xclock.xphase.xhigh.x) v(xpump.xclock.xphase.xhigh.xfwd.mid)
save v(xpump.xclock.xphase.xlow.back) v(xpump.xclock.xphase.xlow.x) v(xpump.xclock.xphase.xlow.xfwd.mid) v(xpump.xclock.xphase.yhigh) v(xpump.xclock.xphase.ylow) v(xpump.xclock.xprev.xhigh.back) v(xpump.xclock.xprev.xhigh.x) v(xpump.xclock.xprev.xhigh.xfwd.mid)
save v(xpump.xclock.xprev.xlow.back) v(xpump.xclock.xprev.xlow.x) v(xpump.xclock.xprev.xlow.xfwd.mid) v(xpump.xclock.xprev.yhigh) v(xpump.xclock.xprev.ylow) v(xpump.xclock.xqbset.mid) v(xpump.xclock.xqbset.top) v(xpump.xclock.xqset.mid)
save v(xpump.xclock.xqset.top) v(xpump.xclock.xrc.mid) v(xpump.xclock.xs21.back) v(xpump.xclock.xs21.x) v(xpump.xclock.xs21.xfwd.mid) v(xpump.xclock.xs22.back) v(xpump.xclock.xs22.x) v(xpump.xclock.xs22.xfwd.mid)
save v(xpump.xclock.xs23.back) v(xpump.xclock.xs23.x) v(xpump.xclock.xs23.xfwd.mid) v(xpump.xclock.xs24.back) v(xpump.xclock.xs24.x) v(xpump.xclock.xs24.xfwd.mid) v(xpump.xclock.xsample.xhigh.back) v(xpump.xclock.xsample.xhigh.x)
save v(xpump.xclock.xsample.xlow.back) v(xpump.xclock.xsample.xlow.x) v(xpump.xclock.xsample.yhigh) v(xpump.xclock.xsample.ylow) v(xpump.xclock.xstill.mid) v(xpump.xclock.xtfall.cb) v(xpump.xclock.xtfall.ddone) v(xpump.xclock.xtfall.dsup)
save v(xpump.xclock.xtfall.far) v(xpump.xclock.xtfall.ramp) v(xpump.xclock.xtfall.tap) v(xpump.xclock.xtfall.top) v(xpump.xclock.xtrise.cb) v(xpump.xclock.xtrise.ddone) v(xpump.xclock.xtrise.dsup) v(xpump.xclock.xtrise.far)
save v(xpump.xclock.xtrise.ramp) v(xpump.xclock.xtrise.tap) v(xpump.xclock.xtrise.top) v(xpump.xclock.xxcn.mid) v(xpump.xclock.xxcn.top) v(xpump.xclock.xxcs1.mid) v(xpump.xclock.xxdn.mid) v(xpump.xclock.xxdn.top)
save v(xpump.xclock.xxds1.mid) v(xpump.xcompare.bias_enb) v(xpump.xcompare.foot) v(xpump.xcompare.hyst) v(xpump.xcompare.n1) v(xpump.xcompare.n2) v(xpump.xcompare.n3) v(xpump.xcompare.nbias)
save v(xpump.xcompare.outb) v(xpump.xcompare.rtop) v(xpump.xcompare.s2) v(xpump.xcompare.starve) v(xpump.xcompare.tail) v(xpump.xdivide.a0) v(xpump.xdivide.a1) v(xpump.xdivide.a2)
save v(xpump.xdivide.a3) v(xpump.xdivide.a4) v(xpump.xdivide.a5) v(xpump.xdivide.a6) v(xpump.xdivide.a7) v(xpump.xdivide.b0) v(xpump.xdivide.b1) v(xpump.xdivide.b2)
save v(xpump.xdivide.b3) v(xpump.xdivide.c0) v(xpump.xdivide.c1) v(xpump.xdivide.tap0) v(xpump.xdivide.tap1) v(xpump.xdivide.tap10) v(xpump.xdivide.tap11) v(xpump.xdivide.tap12)
save v(xpump.xdivide.tap13) v(xpump.xdivide.tap14) v(xpump.xdivide.tap15) v(xpump.xdivide.tap2) v(xpump.xdivide.tap3) v(xpump.xdivide.tap4) v(xpump.xdivide.tap5) v(xpump.xdivide.tap6)
save v(xpump.xdivide.tap7) v(xpump.xdivide.tap8) v(xpump.xdivide.tap9) v(xpump.xdivide.trimb0) v(xpump.xdivide.trimb1) v(xpump.xdivide.trimb2) v(xpump.xdivide.trimb3) v(xpump.xdivide.trimd0)
save v(xpump.xdivide.trimd1) v(xpump.xdivide.trimd2) v(xpump.xdivide.trimd3) v(xpump.xprecharge.b1) v(xpump.xprecharge.bypb) v(xpump.xprecharge.gbyp) v(xpump.xprecharge.gk) v(xpump.xprecharge.kd)
save v(xpump.xprecharge.km) v(xpump.xprecharge.welld) v(xpump.xprecharge.welldb1) v(xpump.xprecharge.welldb3) v(xpump.xprecharge.wellg1) v(xpump.xprecharge.wellg2) v(xpump.xprecharge.wellk) v(xpump.xprecharge.wellku)
save v(xpump.xprecharge.wellp) v(xpump.xprecharge.wells) v(xpump.xshiftu.tap) v(xpump.xshiftv.tap) v(xpump.xstage1.pan) v(xpump.xstage1.pbn) v(xpump.xstage1.plate_a) v(xpump.xstage1.plate_b)
save v(xpump.xstage1.wella) v(xpump.xstage1.wellb) v(xpump.xstage2.cn) v(xpump.xstage2.dn) v(xpump.xstage2.ka) v(xpump.xstage2.kb) v(xpump.xstage2.plate_c) v(xpump.xstage2.plate_d)
save v(xpump.xstage2.vc) v(xpump.xstage2.vd) v(xpump.xstage2.wellc) v(xpump.xstage2.welld) v(xpump.xstage2.wellkad) v(xpump.xstage2.wellkaf) v(xpump.xstage2.wellkas) v(xpump.xstage2.wellkbd)
save v(xpump.xstage2.wellkbf) v(xpump.xstage2.wellkbs) v(xpump.xstage2.wello) v(xpump.xstage2.wellp) v(xpump.xstage2.xa) v(xpump.xstage2.xb)
* END OF SAVED NETS
run
write pump.raw
.endc

.end
