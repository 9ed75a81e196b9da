Stage 2 block bench

* SUPPLIES
* v2 comes from stage 1 through its output switch, with the stage 1 reservoir beside it.
vsupply vdd 0 {vdd}
vground vss 0 0
vv2 v2_source 0 {2*vdd}
rv2 v2_source v2 100
xcv2a v2 0 cap_cmim w=57.68u l=57.68u
xcv2b v2 0 cap_cmim w=57.68u l=57.68u

* PLATE COMMANDS
* As the clockgen drives them through its output resistance: each side is commanded high for
* 50 ns of each 100 ns period, and its plate rises one gap later and falls with the command.
* The gap is the clockgen's at the slow corner (16 ns), the longest of the three corners, since
* the bench's row is the output at 20 uA.
vq q_source 0 pulse(0 {vdd} 48n 0.5n 0.5n 33.5n 100n)
rq q_source q 200
vqb qb_source 0 pulse(0 {vdd} 98n 0.5n 0.5n 33.5n 100n)
rqb qb_source qb 200

* GATE DRIVE
* Each booster output is high from its command to 5 ns after its plate falls and reaches the
* input switch gate through a coupling capacitor like the level shift's. A 2 MOhm bleed to
* 1.1 v2 stands in for the level shift's restore.
vbu bu_source 0 pulse(0 {2*vdd} 32n 0.5n 0.5n 54.5n 100n)
rbu bu_source bu 300
xcu u bu cap_cmim w=15.6u l=15.6u
vbv bv_source 0 pulse(0 {2*vdd} 82n 0.5n 0.5n 54.5n 100n)
rbv bv_source bv 300
xcv v bv cap_cmim w=15.6u l=15.6u
vcentre centre 0 {2.2*vdd}
ru u centre 2meg
rv v centre 2meg

* DEVICE UNDER TEST AND LOAD
* The 50 pF outside the macro and the full 20 uA load.
xdut vdd vss v2 vout q qb u v stage2
xcload vout 0 cap_cmim w=182.6u l=182.6u
iload vout 0 20u

* vout starts near its loaded level and each gate at its on level, so the run needs only the
* last of the settling.
.ic v(vout)={2*vdd + 0.72} v(u)={8*vdd/7} v(v)={8*vdd/7}
.options method=gear reltol=1e-4
.tran 0.1n 2u

.control
set num_threads=1
save v(vout) v(v2) v(u) v(vdd) i(vsupply) i(vv2)
run
meas tran vout_mean avg v(vout) from=1u to=2u
meas tran vout_early avg v(vout) from=0.5u to=1u
meas tran vout_low min v(vout) from=1u to=2u
meas tran vout_high max v(vout) from=1u to=2u
meas tran u_on avg v(u) from=1.910u to=1.918u
meas tran u_off avg v(u) from=1.870u to=1.878u
meas tran v2_mean avg v(v2) from=1u to=2u
let vout_20ua_v = vout_mean
let drift_mv = (vout_mean - vout_early)*1000
let ripple_mv = (vout_high - vout_low)*1000
let gate_on_v = v2_mean - u_on
let gate_off_v = u_off - v2_mean
echo "vout_20ua_v = $&vout_20ua_v"
echo "drift_mv = $&drift_mv"
echo "ripple_mv = $&ripple_mv"
echo "gate_on_v = $&gate_on_v"
echo "gate_off_v = $&gate_off_v"
.endc
.end
