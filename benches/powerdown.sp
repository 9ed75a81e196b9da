Tekstak supply current in pre-charged power-down

* SUPPLY AND INPUTS
* The clock keeps running at the pin, as it does when the macro is disabled.
vdd vdd 0 {vdd}
vclk clksrc 0 pulse(0 {vdd} 20n 0.5n 0.5n 49.5n 100n)
rclk clksrc clk 200
vrefsrc refsrc 0 0.7
rref refsrc vref 10k
vtrim3 trim3 0 {vdd}
vtrim2 trim2 0 0
vtrim1 trim1 0 0
vtrim0 trim0 0 0
vbias bias_en 0 0
vpre pre 0 {vdd}
vrun run 0 0
vbyp byp 0 {vdd}

* PUMP
.include cells/pump.sp
xpump vdd 0 vout clk vref trim0 trim1 trim2 trim3 pre run byp bias_en cmp pump
xcload vout 0 cap_cmim w=182.6u l=182.6u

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
.tran 1n 3u 0 5n uic

.control
set num_threads=1
run
meas tran idd avg i(vdd) from=1u to=3u
let idd_ua = -idd * 1e6
echo "idd_ua = $&idd_ua"
.endc

.end
