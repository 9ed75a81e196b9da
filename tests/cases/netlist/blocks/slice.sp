.include leaf.sp

.subckt slice vdd vss vout clk params: gain=1
xstage2 vdd vss clk vout
+ stage
xc1 vc vss cap_cmim w=10u l=10u
.ends slice
