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
* every other node takes its operating-point value.
.ic v(vout)=2.8 v(xpump.v2)=2.38 v(xpump.va)={vdd} v(xpump.vb)={vdd}
+ v(xpump.xstage2.vc)=2.38 v(xpump.xstage2.vd)=2.38 v(xpump.u)=1.36 v(xpump.v)=1.36

* Solver: gear at reltol 1e-3 with the truncation error held to trtol 1 (solver setting note).
.options method=gear reltol=1e-3 trtol=1 rshunt=1e12 gmin=1e-13
.tran 0.1n 10u 0 0.2n

.control
set num_threads=1
set filetype=binary
save allv vdd#branch
run
write pump.raw
.endc

.end
