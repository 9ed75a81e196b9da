Comparator block testbench

* SUPPLY
vsupply vdd 0 {vdd}
vground vss 0 0

* REFERENCE
vref ref_source 0 0.7
rref ref_source inp 10k

* FEEDBACK INPUT
* The feedback input steps across vref with 20 mV of overdrive each way, then ramps at
* 1 mV/us both ways, so the delay adds less than 0.05 mV to either threshold.
vfb fb_source 0 pwl(0 0.68 5u 0.68 5.001u 0.72 10u 0.72 10.001u 0.68 12u 0.68 12.001u 0.685
+ 42u 0.715 72u 0.685 72.5u 0.685 72.501u 0.72)
rfb fb_source inn 50k
xfb_wire inn vss cparasitic c=10f

* ENABLE
venable enable_source 0 pwl(0 {vdd} 74u {vdd} 74.0005u 0)
renable enable_source bias_en 200

* DEVICE UNDER TEST
xdut vdd vss inp inn bias_en out comparator
xload out vss cparasitic c=30f

.options method=gear reltol=1e-4
.tran 2n 82u

.control
set num_threads=1
save v(out) v(inn) v(inp) v(vdd) i(vsupply)
run
let half = v(vdd)[0]/2
set half = $&half

meas tran fall_time trig v(inn) val=0.7 rise=1 targ v(out) val=$half fall=1
meas tran rise_time trig v(inn) val=0.7 fall=1 targ v(out) val=$half rise=1
let delay_fall_ns = fall_time*1e9
let delay_rise_ns = rise_time*1e9

meas tran trip_up_time when v(out)=$half fall=2
meas tran trip_down_time when v(out)=$half rise=2
meas tran trip_up find v(inn) at=$&trip_up_time
meas tran trip_down find v(inn) at=$&trip_down_time
meas tran vref_in find v(inp) at=$&trip_up_time
let hysteresis_mv = (trip_up - trip_down)*1e3
let offset_mv = ((trip_up + trip_down)/2 - vref_in)*1e3

meas tran idd_high avg i(vsupply) from=3u to=4.5u
meas tran idd_low avg i(vsupply) from=8u to=9.5u
let idd_ua = -(idd_high + idd_low)/2*1e6
meas tran idd_pd avg i(vsupply) from=80u to=82u
let idd_pd_na = -idd_pd*1e9
meas tran out_before_pd find v(out) at=73.9u
meas tran out_pd_v find v(out) at=82u
meas tran out_pd_min min v(out) from=76u to=82u

echo "delay_fall_ns = $&delay_fall_ns"
echo "delay_rise_ns = $&delay_rise_ns"
echo "trip_up_v = $&trip_up"
echo "trip_down_v = $&trip_down"
echo "hysteresis_mv = $&hysteresis_mv"
echo "offset_mv = $&offset_mv"
echo "idd_ua = $&idd_ua"
echo "idd_pd_na = $&idd_pd_na"
echo "out_before_pd_v = $&out_before_pd"
echo "out_pd_v = $&out_pd_v"
echo "out_pd_min_v = $&out_pd_min"
.endc
.end
