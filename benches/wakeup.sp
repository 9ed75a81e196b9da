Tekstak wake-up from the pre-charged power-down at 20 uA

* SUPPLY AND INPUTS
* en at 0.5 us: bias, load and bypass switch on at once, pre-charge released and plates
* started two clock cycles later, stage 2 started ten cycles after that with the bypass switch
* opened.
vdd vdd 0 {vdd}
vclk clksrc 0 pulse(0 {vdd} 20n 0.5n 0.5n 49.5n 100n)
rclk clksrc clk 200
vrefsrc refsrc 0 0.7
rref refsrc vref 10k
vtrim3 trim3 0 {vdd}
vtrim2 trim2 0 0
vtrim1 trim1 0 0
vtrim0 trim0 0 0
vbiass biass 0 pwl(0 0 0.5u 0 0.5005u {vdd})
vpres pres 0 pwl(0 {vdd} 0.7u {vdd} 0.7005u 0)
vruns runs 0 pwl(0 0 0.7u 0 0.7005u {vdd})
vbyps byps 0 pwl(0 0 0.5u 0 0.5005u {vdd} 1.7u {vdd} 1.7005u 0)
rbias biass bias_en 200
rpre pres pre 200
rrun runs run 200
rbyp byps byp 200

* PUMP
.include cells/pump.sp
xpump vdd 0 vout clk vref trim0 trim1 trim2 trim3 pre run byp bias_en cmp pump

* LOAD
* 20 uA from en on, beside the 50 pF output capacitor. The ammeter carries the load current
* into the raw file.
xcload vout 0 cap_cmim w=182.6u l=182.6u
vload vout loadn 0
iload loadn 0 pwl(0 0 0.5u 0 0.51u 20u)

* The run starts from the operating point of the power-down state.
* Solver: gear at reltol 1e-3 with the truncation error held to trtol 1 (solver setting note).
.options method=gear reltol=1e-3 trtol=1 rshunt=1e12 gmin=1e-13
.tran 0.1n 7.5u 0 0.2n

.control
set num_threads=1
set filetype=binary
save allv vdd#branch vload#branch
run
write pump.raw
.endc

.end
