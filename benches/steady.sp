Tekstak steady state at 20 uA and at no load

* SUPPLY AND INPUTS
vdd vdd 0 {vdd}
vclk clksrc 0 pulse(0 {vdd} 20n 0.5n 0.5n 49.5n 100n)
rclk clksrc clk 200
vrefsrc refsrc 0 0.7
rref refsrc vref 10k
vtrim3 trim3 0 {vdd}
vtrim2 trim2 0 0
vtrim1 trim1 0 0
vtrim0 trim0 0 0
vpre pre 0 0
vrun run 0 pwl(0 0 5n 0 5.5n {vdd})
vbyp byp 0 0
vbias bias_en 0 {vdd}

* PUMP
.include cells/pump.sp
xpump vdd 0 vout clk vref trim0 trim1 trim2 trim3 pre run byp bias_en cmp pump

* LOAD
* 20 uA until the load step, then none. The ammeter carries the load current into the raw file.
xcload vout 0 cap_cmim w=182.6u l=182.6u
vload vout loadn 0
iload loadn 0 pwl(0 20u 6u 20u 6.01u 0)

* NEAR THE SETTLED STATE
* The run starts with every plate low and run released after 5 ns, so the clockgen starts
* from its reset state. Each capacitor starts at its settled voltage, top plate and model node alike.
.ic v(vout)=2.8 v(xcload.1)=2.8 v(xpump.v2)=2.38 v(xpump.xstage1.xcv2.1)=2.38
+ v(xpump.va)={vdd} v(xpump.xstage1.xc1a.1)={vdd} v(xpump.vb)={vdd}
+ v(xpump.xstage1.xc1b.1)={vdd} v(xpump.xstage2.vc)=2.38 v(xpump.xstage2.xc2a.1)=2.38
+ v(xpump.xstage2.vd)=2.38 v(xpump.xstage2.xc2b.1)=2.38 v(xpump.xstage2.xcres.1)=2.8
+ v(xpump.u)=1.4 v(xpump.xshiftu.xcls.1)=1.4 v(xpump.xshiftu.xcfix.1)=1.4 v(xpump.v)=1.4
+ v(xpump.xshiftv.xcls.1)=1.4 v(xpump.xshiftv.xcfix.1)=1.4 v(xpump.hiu)=2.38
+ v(xpump.xboostu.xchb.1)=2.38 v(xpump.xboostu.upb)={vdd} v(xpump.xboostu.twin)=1.18
+ v(xpump.xboostu.xcht.1)=1.18 v(xpump.hiv)=2.38 v(xpump.xboostv.xchb.1)=2.38
+ v(xpump.xboostv.upb)={vdd} v(xpump.xboostv.twin)=1.18 v(xpump.xboostv.xcht.1)=1.18
+ v(xpump.gpre)=2.38 v(xpump.xboostp.xchb.1)=2.38 v(xpump.xboostp.upb)={vdd}
+ v(xpump.xboostp.twin)=1.18 v(xpump.xboostp.xcht.1)=1.18 v(xpump.xprecharge.gbyp)=2.8
+ v(xpump.xprecharge.xcb.1)=2.8 v(xpump.xprecharge.bypb)={vdd} v(xpump.xdivide.tap0)=0.766
+ v(xpump.xdivide.xcap_top.1)=0.766 v(xpump.xdivide.xcap_mid.1)=0.766
+ v(xpump.xdivide.tap15)=0.652 v(xpump.xdivide.xcap_bottom.1)=0.652 v(xpump.fb)=0.7

.options method=gear reltol=2e-3 vntol=1e-4
.tran 1n 48u 0 5n uic

.control
set num_threads=1
set filetype=binary
save allv vdd#branch vload#branch
run
write pump.raw
.endc

.end
