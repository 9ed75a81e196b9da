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
vbyp byp 0 0

* PUMP
.include cells/pump.sp
xpump vdd 0 vout clk vref trim0 trim1 trim2 trim3 pre run byp bias_en cmp pump
xcload vout 0 cap_cmim w=182.6u l=182.6u

* The run starts from the operating point of the power-down state.
.options method=gear reltol=1e-4 rshunt=1e12 gmin=1e-13
.tran 1n 3u

.control
set num_threads=1
run
meas tran idd avg i(vdd) from=1u to=3u
let idd_ua = -idd * 1e6
echo "idd_ua = $&idd_ua"
.endc

.end
