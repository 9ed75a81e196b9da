Stage 1 block bench

* SUPPLIES
vsupply vdd 0 {vdd}
vground vss 0 0

* PLATE COMMANDS
* The clockgen's p and pb at 10 MHz through its output resistance, both low for 1 ns at each edge.
vp p_source 0 pulse(0 {vdd} 10n 0.5n 0.5n 49n 100n)
rp p_source p 200
vpb pb_source 0 pulse(0 {vdd} 60.5n 0.5n 0.5n 49n 100n)
rpb pb_source pb 200

* DEVICE UNDER TEST AND LOAD
* Stage 2 and the boosters draw about 20 uA from v2 at full load, taken here as 30 uA.
xdut vdd vss p pb va vb v2 stage1
iload v2 0 30u

* v2 starts at 2 vdd, so the run needs only the droop to its load.
.ic v(v2)={2*vdd}
.options method=gear reltol=1e-4
.tran 0.1n 2u

.control
set num_threads=1
save v(v2) v(va) v(vb) v(vdd) i(vsupply)
run
meas tran v2_mean avg v(v2) from=1u to=2u
meas tran v2_early avg v(v2) from=0.5u to=1u
meas tran v2_low min v(v2) from=1u to=2u
meas tran v2_high max v(v2) from=1u to=2u
meas tran idd avg i(vsupply) from=1u to=2u
let v2_30ua_v = v2_mean
let drift_mv = (v2_mean - v2_early)*1000
let ripple_mv = (v2_high - v2_low)*1000
let efficiency_pct = 100*v2_mean*30u/(-idd*mean(v(vdd)))
echo "v2_30ua_v = $&v2_30ua_v"
echo "drift_mv = $&drift_mv"
echo "ripple_mv = $&ripple_mv"
echo "efficiency_pct = $&efficiency_pct"
.endc
.end
