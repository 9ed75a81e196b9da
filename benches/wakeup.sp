Tekstak wake-up from pre-charged power-down at 20 uA

* SUPPLY AND INPUTS
* en at 0.5 us: bias on at once, pre-charge and clock released two cycles later, bypass
* switch opened 1.5 us after that.
vdd vdd 0 {vdd}
vclk clksrc 0 pulse(0 {vdd} 20n 0.5n 0.5n 49.5n 100n)
rclk clksrc clk 200
vrefsrc refsrc 0 0.7
rref refsrc vref 10k
vtrim3 trim3 0 {vdd}
vtrim2 trim2 0 0
vtrim1 trim1 0 0
vtrim0 trim0 0 0
vbias bias_en 0 pwl(0 0 0.5u 0 0.5005u {vdd})
vpre pre 0 pwl(0 {vdd} 0.7u {vdd} 0.7005u 0)
vrun run 0 pwl(0 0 0.7u 0 0.7005u {vdd})
vbyp byp 0 pwl(0 {vdd} 2.2u {vdd} 2.2005u 0)

* PUMP
.include cells/pump.sp
xpump vdd 0 vout clk vref trim0 trim1 trim2 trim3 pre run byp bias_en cmp pump

* LOAD
xcload vout 0 cap_cmim w=182.6u l=182.6u
vload vout loadn 0
iload loadn 0 20u

* PRE-CHARGED POWER-DOWN
* Each capacitor starts at its power-down voltage, top plate and model node alike.
.ic v(vout)={vdd} v(xcload.1)={vdd} v(xpump.v2)={vdd} v(xpump.xstage1.xcv2.1)={vdd}
+ v(xpump.va)={vdd} v(xpump.xstage1.xc1a.1)={vdd} v(xpump.vb)={vdd}
+ v(xpump.xstage1.xc1b.1)={vdd} v(xpump.xstage2.vc)={vdd} v(xpump.xstage2.xc2a.1)={vdd}
+ v(xpump.xstage2.vd)={vdd} v(xpump.xstage2.xc2b.1)={vdd} v(xpump.xstage2.xcres.1)={vdd}
+ v(xpump.u)=0.2 v(xpump.xshiftu.xcls.1)=0.2 v(xpump.xshiftu.xcfix.1)=0.2 v(xpump.v)=0.2
+ v(xpump.xshiftv.xcls.1)=0.2 v(xpump.xshiftv.xcfix.1)=0.2 v(xpump.hiu)={vdd}
+ v(xpump.xboostu.xchb.1)={vdd} v(xpump.xboostu.upb)={vdd} v(xpump.hiv)={vdd}
+ v(xpump.xboostv.xchb.1)={vdd} v(xpump.xboostv.upb)={vdd} v(xpump.xboostp.twin)={vdd}
+ v(xpump.xboostp.xcht.1)={vdd} v(xpump.xboostp.up)={vdd} v(xpump.xdivide.tap0)=0.328
+ v(xpump.xdivide.xcap_top.1)=0.328 v(xpump.xdivide.xcap_mid.1)=0.328
+ v(xpump.xdivide.tap15)=0.279 v(xpump.xdivide.xcap_bottom.1)=0.279 v(xpump.fb)=0.3
+ v(cmp)={vdd}

.options method=gear reltol=2e-3 vntol=1e-4
.tran 1n 7.7u 0 5n uic

.control
set num_threads=1
set filetype=binary
save allv vdd#branch vload#branch
run
write pump.raw
.endc

.end
