Level shift block bench

* SUPPLIES
* v2 comes from stage 1 through its output switch, with the stage 1 reservoir beside it.
vv2 v2_source 0 {2*vdd}
rv2 v2_source v2 100
xcv2a v2 0 cap_cmim w=57.68u l=57.68u
xcv2b v2 0 cap_cmim w=57.68u l=57.68u

* BOOSTER OUTPUT
* A 0 to v2 swing through the booster's output resistance, high for 55 ns of each 100 ns
* period: the booster input is set with its plate command and cleared 5 ns after the plate falls.
vin in_source 0 pulse(0 {2*vdd} 32n 0.5n 0.5n 54.5n 100n)
rin in_source in 300

* DEVICE UNDER TEST
* The output drives the gate of one stage 2 input switch.
xdut 0 v2 in out levelshift
xswitch v2 out v2 v2 sg13_lv_pmos w=24u l=0.13u ng=12

.options method=gear reltol=1e-4
.tran 0.1n 1.5u

.control
set num_threads=1
save v(out) v(v2) v(in) vv2#branch
run

* LEVELS OF THE LAST PERIODS
* The off level is taken late in a high phase of in, the on level late in a low phase, and
* the same off level a microsecond earlier shows how far the output still moves.
meas tran off_out avg v(out) from=1.370u to=1.378u
meas tran off_v2 avg v(v2) from=1.370u to=1.378u
meas tran on_out avg v(out) from=1.410u to=1.418u
meas tran on_v2 avg v(v2) from=1.410u to=1.418u
meas tran early_out avg v(out) from=0.370u to=0.378u

* SUPPLY CURRENT
* Mean current drawn from v2 over ten whole periods once the levels have settled.
meas tran i_v2 avg i(vv2) from=0.5u to=1.5u
let on_drop_v = on_v2 - on_out
let off_rise_v = off_out - off_v2
let swing_v = off_out - on_out
let drift_mv = abs(off_out - early_out)*1000
echo "on_drop_v = $&on_drop_v"
echo "off_rise_v = $&off_rise_v"
echo "swing_v = $&swing_v"
echo "drift_mv = $&drift_mv"
let supply_ua = -i_v2*1e6
echo "supply_ua = $&supply_ua"
.endc
.end
