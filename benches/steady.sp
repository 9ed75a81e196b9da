Tekstak steady state at no load and at 20 uA

* SUPPLY AND INPUTS
* The clock enters through 200 Ohm with 0.5 ns edges and runs from the start. run is released
* 10 ns into the run with stage 2 enabled, so the first plate edge is a single rising one.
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
vruns runs 0 pwl(0 0 10n 0 10.5n {vdd})
rrun runs run 200
vbyp byp 0 0
vbias bias_en 0 {vdd}

* PUMP
.include cells/pump.sp
xpump vdd 0 vout clk vref trim0 trim1 trim2 trim3 pre run byp bias_en cmp pump

* LOAD
* None until the load step at 18 us, then 20 uA. A no-load cycle lasts about 14 us at tt, so
* the first two ends of a burst fall before the step. The ammeter carries the load current
* into the raw file.
xcload vout 0 cap_cmim w=182.6u l=182.6u
vload vout loadn 0
iload loadn 0 pwl(0 0 18u 0 18.01u 20u)

* NEAR THE SETTLED STATE
* The storage nodes are held at their settled levels while the operating point is found,
* and every other node, wells included, takes its operating-point value. Before release stage 2
* is parked, plates and booster inputs low, so each level shift output starts at its on level
* of 4/7 v2. vout starts 27 mV below the lower threshold at trim code 8, so the first burst
* begins at release.
.ic v(vout)=2.76 v(xpump.v2)=2.38 v(xpump.va)={vdd} v(xpump.vb)={vdd}
+ v(xpump.xstage2.vc)=2.38 v(xpump.xstage2.vd)=2.38 v(xpump.u)=1.36 v(xpump.v)=1.36

* Solver: gear at reltol 1e-3 with the truncation error held to trtol 1 (solver setting note).
.options method=gear reltol=1e-3 trtol=1 rshunt=1e12 gmin=1e-13
.tran 0.1n 22u 0 0.2n

.control
set num_threads=1
set filetype=binary
save allv vdd#branch vload#branch
run
write pump.raw
.endc

.end
