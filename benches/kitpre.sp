Tekstak wake-up and power-down entry with pre driven by a kit cell

* SUPPLY AND INPUTS
* pre comes from a kit sg13g2_buf_1 on vdd, as the wake-up sequencer built from kit cells will
* drive it, with the cell's own edges (0.10 to 0.18 ns from 10 to 90 % at the three corners)
* in place of the other benches' ramp through 200 Ohm. en at 0.2 us: bias, load and bypass switch on at once, pre-charge released
* and plates started two clock cycles later. Disable at 1.2 us: the clock stops and pre-charge
* closes at once, as in the pdentry bench, so the rising edge of pre comes from the cell as well.
vdd vdd 0 {vdd}
vclk clksrc 0 pulse(0 {vdd} 20n 0.5n 0.5n 49.5n 100n)
rclk clksrc clk 200
vrefsrc refsrc 0 0.7
rref refsrc vref 10k
vtrim3 trim3 0 {vdd}
vtrim2 trim2 0 0
vtrim1 trim1 0 0
vtrim0 trim0 0 0
vbiass biass 0 pwl(0 0 0.2u 0 0.2005u {vdd})
vpres pres 0 pwl(0 {vdd} 0.4u {vdd} 0.4001u 0 1.2u 0 1.2001u {vdd})
vruns runs 0 pwl(0 0 0.4u 0 0.4005u {vdd} 1.2u {vdd} 1.2005u 0)
vbyps byps 0 pwl(0 0 0.2u 0 0.2005u {vdd})
rbias biass bias_en 200
xdrive pre pres vdd 0 sg13g2_buf_1
rrun runs run 200
rbyp byps byp 200

* PUMP
.include cells/pump.sp
xpump vdd 0 vout clk vref trim0 trim1 trim2 trim3 pre run byp bias_en cmp pump

* LOAD
* 20 uA from en on, beside the 50 pF output capacitor, through the same 0 V source as in the
* wakeup deck; this bench reads no current.
xcload vout 0 cap_cmim w=182.6u l=182.6u
vload vout loadn 0
iload loadn 0 pwl(0 0 0.2u 0 0.21u 20u)

* The run starts from the operating point of the power-down state.
* Solver: gear at reltol 1e-3 with the truncation error held to trtol 1 (solver setting note).
.options method=gear reltol=1e-3 trtol=1 rshunt=1e12 gmin=1e-13
.tran 0.1n 1.5u 0 0.2n

.control
set num_threads=1
set filetype=binary
* SAVED NETS
* Every net on a MOS terminal and the source currents that the figures read, not the
* model-internal nodes. Written by benches/savenets.py; edit that script, not this block.
save vdd#branch
save v(bias_en) v(byp) v(clk) v(cmp) v(pre) v(pres) v(run) v(trim0)
save v(trim1) v(trim2) v(trim3) v(vdd) v(vout) v(vref) v(xdrive.net1) v(xpump.bl)
save v(xpump.bp) v(xpump.br) v(xpump.bsw) v(xpump.bu) v(xpump.bv) v(xpump.fb) v(xpump.gpre) v(xpump.hiu)
save v(xpump.hiv) v(xpump.p) v(xpump.pb) v(xpump.q) v(xpump.qb) v(xpump.u) v(xpump.v) v(xpump.v2)
save v(xpump.va) v(xpump.vb) v(xpump.xboostp.dnx) v(xpump.xboostp.down) v(xpump.xboostp.ina) v(xpump.xboostp.late) v(xpump.xboostp.n1) v(xpump.xboostp.p1)
save v(xpump.xboostp.upb) v(xpump.xboostp.upx) v(xpump.xboostp.wellko) v(xpump.xboostp.wellp1) v(xpump.xboostp.wellp2) v(xpump.xboostp.wellr) v(xpump.xboostu.dnx) v(xpump.xboostu.down)
save v(xpump.xboostu.ina) v(xpump.xboostu.late) v(xpump.xboostu.n1) v(xpump.xboostu.p1) v(xpump.xboostu.upb) v(xpump.xboostu.upx) v(xpump.xboostu.wellko) v(xpump.xboostu.wellp1)
save v(xpump.xboostu.wellp2) v(xpump.xboostu.wellr) v(xpump.xboostv.dnx) v(xpump.xboostv.down) v(xpump.xboostv.ina) v(xpump.xboostv.late) v(xpump.xboostv.n1) v(xpump.xboostv.p1)
save v(xpump.xboostv.upb) v(xpump.xboostv.upx) v(xpump.xboostv.wellko) v(xpump.xboostv.wellp1) v(xpump.xboostv.wellp2) v(xpump.xboostv.wellr) v(xpump.xclock.b1b) v(xpump.xclock.b2)
save v(xpump.xclock.b3b) v(xpump.xclock.b4) v(xpump.xclock.biasb) v(xpump.xclock.blx) v(xpump.xclock.brx) v(xpump.xclock.bswn) v(xpump.xclock.bypb) v(xpump.xclock.ck)
save v(xpump.xclock.ckb) v(xpump.xclock.ckd) v(xpump.xclock.ckdb) v(xpump.xclock.ckn) v(xpump.xclock.cmpb) v(xpump.xclock.dbf) v(xpump.xclock.dbr) v(xpump.xclock.delay)
save v(xpump.xclock.dl1) v(xpump.xclock.dl2) v(xpump.xclock.dl3) v(xpump.xclock.dphi) v(xpump.xclock.en) v(xpump.xclock.en1b) v(xpump.xclock.en2) v(xpump.xclock.en3b)
save v(xpump.xclock.enb) v(xpump.xclock.ens) v(xpump.xclock.ensb) v(xpump.xclock.gap) v(xpump.xclock.gbf) v(xpump.xclock.gbr) v(xpump.xclock.hl1) v(xpump.xclock.hl2)
save v(xpump.xclock.hl3) v(xpump.xclock.holdb) v(xpump.xclock.holdl) v(xpump.xclock.holdoff) v(xpump.xclock.lk) v(xpump.xclock.low) v(xpump.xclock.offb) v(xpump.xclock.park)
save v(xpump.xclock.parke) v(xpump.xclock.parkn) v(xpump.xclock.parkr) v(xpump.xclock.pbn) v(xpump.xclock.phi) v(xpump.xclock.phib) v(xpump.xclock.pn) v(xpump.xclock.prev)
save v(xpump.xclock.prevb) v(xpump.xclock.qbn) v(xpump.xclock.qn) v(xpump.xclock.rk) v(xpump.xclock.row) v(xpump.xclock.rstb) v(xpump.xclock.runb) v(xpump.xclock.s)
save v(xpump.xclock.s2) v(xpump.xclock.s21b) v(xpump.xclock.s22) v(xpump.xclock.s23b) v(xpump.xclock.sb) v(xpump.xclock.still) v(xpump.xclock.xb1.back) v(xpump.xclock.xb1.x)
save v(xpump.xclock.xb1.xfwd.mid) v(xpump.xclock.xb2.back) v(xpump.xclock.xb2.x) v(xpump.xclock.xb2.xfwd.mid) v(xpump.xclock.xb3.back) v(xpump.xclock.xb3.x) v(xpump.xclock.xb3.xfwd.mid) v(xpump.xclock.xb4.back)
save v(xpump.xclock.xb4.x) v(xpump.xclock.xb4.xfwd.mid) v(xpump.xclock.xbl.mid) v(xpump.xclock.xbl.top) v(xpump.xclock.xblo.mid) v(xpump.xclock.xbr.mid) v(xpump.xclock.xbr.top) v(xpump.xclock.xbro.mid)
save v(xpump.xclock.xbswn.mid) v(xpump.xclock.xc) v(xpump.xclock.xckg.mid) v(xpump.xclock.xcn) v(xpump.xclock.xcs) v(xpump.xclock.xcsn) v(xpump.xclock.xd) v(xpump.xclock.xdelay.mid)
save v(xpump.xclock.xdn) v(xpump.xclock.xds) v(xpump.xclock.xdsn) v(xpump.xclock.xen1.back) v(xpump.xclock.xen1.x) v(xpump.xclock.xen1.xfwd.mid) v(xpump.xclock.xen2.back) v(xpump.xclock.xen2.x)
save v(xpump.xclock.xen2.xfwd.mid) v(xpump.xclock.xen3.back) v(xpump.xclock.xen3.x) v(xpump.xclock.xen3.xfwd.mid) v(xpump.xclock.xen4.back) v(xpump.xclock.xen4.x) v(xpump.xclock.xen4.xfwd.mid) v(xpump.xclock.xgap.mid)
save v(xpump.xclock.xhold.xhigh.back) v(xpump.xclock.xhold.xhigh.x) v(xpump.xclock.xhold.xhigh.xfwd.mid) v(xpump.xclock.xhold.xlow.back) v(xpump.xclock.xhold.xlow.x) v(xpump.xclock.xhold.xlow.xfwd.mid) v(xpump.xclock.xhold.yhigh) v(xpump.xclock.xhold.ylow)
save v(xpump.xclock.xlc.mid) v(xpump.xclock.xoff1.mid) v(xpump.xclock.xparke.mid) v(xpump.xclock.xparkn.mid) v(xpump.xclock.xparkr.mid) v(xpump.xclock.xpbg.mid) v(xpump.xclock.xpg.mid) v(xpump.xclock.xphase.xhigh.back)
save v(xpump.xclock.xphase.xhigh.x) v(xpump.xclock.xphase.xhigh.xfwd.mid) v(xpump.xclock.xphase.xlow.back) v(xpump.xclock.xphase.xlow.x) v(xpump.xclock.xphase.xlow.xfwd.mid) v(xpump.xclock.xphase.yhigh) v(xpump.xclock.xphase.ylow) v(xpump.xclock.xprev.xhigh.back)
save v(xpump.xclock.xprev.xhigh.x) v(xpump.xclock.xprev.xhigh.xfwd.mid) v(xpump.xclock.xprev.xlow.back) v(xpump.xclock.xprev.xlow.x) v(xpump.xclock.xprev.xlow.xfwd.mid) v(xpump.xclock.xprev.yhigh) v(xpump.xclock.xprev.ylow) v(xpump.xclock.xqbset.mid)
save v(xpump.xclock.xqbset.top) v(xpump.xclock.xqset.mid) v(xpump.xclock.xqset.top) v(xpump.xclock.xrc.mid) v(xpump.xclock.xs21.back) v(xpump.xclock.xs21.x) v(xpump.xclock.xs21.xfwd.mid) v(xpump.xclock.xs22.back)
save v(xpump.xclock.xs22.x) v(xpump.xclock.xs22.xfwd.mid) v(xpump.xclock.xs23.back) v(xpump.xclock.xs23.x) v(xpump.xclock.xs23.xfwd.mid) v(xpump.xclock.xs24.back) v(xpump.xclock.xs24.x) v(xpump.xclock.xs24.xfwd.mid)
save v(xpump.xclock.xsample.xhigh.back) v(xpump.xclock.xsample.xhigh.x) v(xpump.xclock.xsample.xlow.back) v(xpump.xclock.xsample.xlow.x) v(xpump.xclock.xsample.yhigh) v(xpump.xclock.xsample.ylow) v(xpump.xclock.xstill.mid) v(xpump.xclock.xtfall.cb)
save v(xpump.xclock.xtfall.ddone) v(xpump.xclock.xtfall.dsup) v(xpump.xclock.xtfall.far) v(xpump.xclock.xtfall.ramp) v(xpump.xclock.xtfall.tap) v(xpump.xclock.xtfall.top) v(xpump.xclock.xtrise.cb) v(xpump.xclock.xtrise.ddone)
save v(xpump.xclock.xtrise.dsup) v(xpump.xclock.xtrise.far) v(xpump.xclock.xtrise.ramp) v(xpump.xclock.xtrise.tap) v(xpump.xclock.xtrise.top) v(xpump.xclock.xxcn.mid) v(xpump.xclock.xxcn.top) v(xpump.xclock.xxcs1.mid)
save v(xpump.xclock.xxdn.mid) v(xpump.xclock.xxdn.top) v(xpump.xclock.xxds1.mid) v(xpump.xcompare.bias_enb) v(xpump.xcompare.foot) v(xpump.xcompare.hyst) v(xpump.xcompare.n1) v(xpump.xcompare.n2)
save v(xpump.xcompare.n3) v(xpump.xcompare.nbias) v(xpump.xcompare.outb) v(xpump.xcompare.rtop) v(xpump.xcompare.s2) v(xpump.xcompare.starve) v(xpump.xcompare.tail) v(xpump.xdivide.a0)
save v(xpump.xdivide.a1) v(xpump.xdivide.a2) v(xpump.xdivide.a3) v(xpump.xdivide.a4) v(xpump.xdivide.a5) v(xpump.xdivide.a6) v(xpump.xdivide.a7) v(xpump.xdivide.b0)
save v(xpump.xdivide.b1) v(xpump.xdivide.b2) v(xpump.xdivide.b3) v(xpump.xdivide.c0) v(xpump.xdivide.c1) v(xpump.xdivide.tap0) v(xpump.xdivide.tap1) v(xpump.xdivide.tap10)
save v(xpump.xdivide.tap11) v(xpump.xdivide.tap12) v(xpump.xdivide.tap13) v(xpump.xdivide.tap14) v(xpump.xdivide.tap15) v(xpump.xdivide.tap2) v(xpump.xdivide.tap3) v(xpump.xdivide.tap4)
save v(xpump.xdivide.tap5) v(xpump.xdivide.tap6) v(xpump.xdivide.tap7) v(xpump.xdivide.tap8) v(xpump.xdivide.tap9) v(xpump.xdivide.trimb0) v(xpump.xdivide.trimb1) v(xpump.xdivide.trimb2)
save v(xpump.xdivide.trimb3) v(xpump.xdivide.trimd0) v(xpump.xdivide.trimd1) v(xpump.xdivide.trimd2) v(xpump.xdivide.trimd3) v(xpump.xprecharge.b1) v(xpump.xprecharge.bypb) v(xpump.xprecharge.gbyp)
save v(xpump.xprecharge.gk) v(xpump.xprecharge.kd) v(xpump.xprecharge.km) v(xpump.xprecharge.welld) v(xpump.xprecharge.welldb1) v(xpump.xprecharge.welldb3) v(xpump.xprecharge.wellg1) v(xpump.xprecharge.wellg2)
save v(xpump.xprecharge.wellk) v(xpump.xprecharge.wellku) v(xpump.xprecharge.wellp) v(xpump.xprecharge.wells) v(xpump.xshiftu.tap) v(xpump.xshiftv.tap) v(xpump.xstage1.pan) v(xpump.xstage1.pbn)
save v(xpump.xstage1.plate_a) v(xpump.xstage1.plate_b) v(xpump.xstage1.wella) v(xpump.xstage1.wellb) v(xpump.xstage2.cn) v(xpump.xstage2.dn) v(xpump.xstage2.ka) v(xpump.xstage2.kb)
save v(xpump.xstage2.plate_c) v(xpump.xstage2.plate_d) v(xpump.xstage2.vc) v(xpump.xstage2.vd) v(xpump.xstage2.wellc) v(xpump.xstage2.welld) v(xpump.xstage2.wellkad) v(xpump.xstage2.wellkaf)
save v(xpump.xstage2.wellkas) v(xpump.xstage2.wellkbd) v(xpump.xstage2.wellkbf) v(xpump.xstage2.wellkbs) v(xpump.xstage2.wello) v(xpump.xstage2.wellp) v(xpump.xstage2.xa) v(xpump.xstage2.xb)
* END OF SAVED NETS
run
write pump.raw
.endc

.end
