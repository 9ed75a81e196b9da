Booster block bench

* SUPPLIES
* v2 comes from stage 1 through its output switch, with the stage 1 reservoir beside it.
vsupply vdd 0 {vdd}
vground vss 0 0
vv2 v2_source 0 {2*vdd}
rv2 v2_source v2 100
xcv2a v2 0 cap_cmim w=57.68u l=57.68u
xcv2b v2 0 cap_cmim w=57.68u l=57.68u

* INPUT
* The clockgen's booster input through its output resistance, high for 61 ns of each 100 ns
* period: it is set with its plate command and cleared 11 ns after the plate falls.
vin in_source 0 pulse(0 {vdd} 20n 0.5n 0.5n 60.5n 100n)
rin in_source in 200

* DEVICE UNDER TEST
* The output drives a level shift, and the level shift one stage 2 input switch.
xdut vdd vss v2 in hi out booster
xshift vss v2 out gate levelshift
xswitch v2 gate v2 v2 sg13_lv_pmos w=24u l=0.13u ng=12

.options method=gear reltol=1e-4
.tran 0.1n 1.5u

.control
set num_threads=1
save v(out) v(hi) v(v2) v(in) v(vdd) i(vsupply)
run

* LEVELS AND EDGES OF THE LAST PERIODS
* The high level is taken late in a high phase of in, the low level late in a low phase.
meas tran high_out avg v(out) from=1.370u to=1.378u
meas tran high_v2 avg v(v2) from=1.370u to=1.378u
meas tran low_out avg v(out) from=1.410u to=1.418u
meas tran hi_low avg v(hi) from=1.370u to=1.378u
meas tran hi_high avg v(hi) from=1.410u to=1.418u
let in_half = mean(v(vdd))/2
let out_half = high_v2/2
meas tran rise_time trig v(in) val=$&in_half rise=14 targ v(out) val=$&out_half rise=14
meas tran fall_time trig v(in) val=$&in_half fall=14 targ v(out) val=$&out_half fall=14
meas tran idd avg i(vsupply) from=0.5u to=1.5u
let swing_v = high_out - low_out
let high_drop_mv = (high_v2 - high_out)*1000
let hi_swing_v = hi_high - hi_low
let delay_rise_ns = rise_time*1e9
let delay_fall_ns = fall_time*1e9
let idd_ua = -idd*1e6
echo "swing_v = $&swing_v"
echo "high_drop_mv = $&high_drop_mv"
echo "hi_swing_v = $&hi_swing_v"
echo "delay_rise_ns = $&delay_rise_ns"
echo "delay_fall_ns = $&delay_fall_ns"
echo "idd_ua = $&idd_ua"
.endc
.end
