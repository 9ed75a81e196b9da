Comparator block testbench

* SUPPLIES
* Each comparator has its own supply source, so every current figure is that copy's alone.
* The load gates and the dividers' trim inverters run from vlogic.
vsupply vdd 0 {vdd}
vground vss 0 0
vlogic vdd_logic 0 {vdd}
vsupply_load vdd_load 0 {vdd}
vsupply_burst vdd_burst 0 {vdd}
vsupply_slow vdd_slow 0 {vdd}

* REFERENCE
vref ref_source 0 0.7
rref ref_source inp 10k
xref_wire inp vss cparasitic c=20f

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
ron on_source bias_on 200
von on_source 0 {vdd}

* DEVICE UNDER TEST
xdut vdd vss inp inn bias_en out comparator
xclockgen_input vdd_logic vss out clockgen_input

* PUMP-LIKE COPIES
* Each copy sees fb from its own divider at code 8, driven by a vout waveform taken from the
* pump, and drives the clockgen's input. At 20 uA (vout_load) the rise follows the transfers
* and the fall crosses the lower threshold at about 60 mV/us of fb, as in the steady run at ff.
* With no load, a burst of three transfers is followed by a slow decay, at 100 kHz (vout_burst)
* and at 10 kHz (vout_slow).
vout_load vout_load 0 pwl(0 2.775
+ 55n 2.869 70n 2.866 130n 2.803 250n 2.775
+ 305n 2.869 320n 2.866 380n 2.803 500n 2.775
+ 555n 2.869 570n 2.866 630n 2.803 750n 2.775
+ 805n 2.869 820n 2.866 880n 2.803 1000n 2.775
+ 1055n 2.869 1070n 2.866 1130n 2.803 1250n 2.775
+ 1305n 2.869 1320n 2.866 1380n 2.803 1500n 2.775
+ 1555n 2.869 1570n 2.866 1630n 2.803 1750n 2.775
+ 1805n 2.869 1820n 2.866 1880n 2.803 2000n 2.775
+ 2055n 2.869 2070n 2.866 2130n 2.803 2250n 2.775
+ 2305n 2.869 2320n 2.866 2380n 2.803 2500n 2.775
+ 2555n 2.869 2570n 2.866 2630n 2.803 2750n 2.775
+ 2805n 2.869 2820n 2.866 2880n 2.803 3000n 2.775
+ 3055n 2.869 3070n 2.866 3130n 2.803 3250n 2.775
+ 3305n 2.869 3320n 2.866 3380n 2.803 3500n 2.775
+ 3555n 2.869 3570n 2.866 3630n 2.803 3750n 2.775
+ 3805n 2.869 3820n 2.866 3880n 2.803 4000n 2.775)
vout_burst vout_burst 0 pwl(0 2.76 10n 2.8 50n 2.8 60n 2.84 100n 2.84 110n 2.87 10u 2.76 r=0)
vout_slow vout_slow 0 pwl(0 2.76 10n 2.8 50n 2.8 60n 2.84 100n 2.84 110n 2.87 100u 2.76 r=0)
xload_copy vdd_load vout_load fb_load ref_source bias_on cmp_load vdd_logic comparator_in_pump
xburst_copy vdd_burst vout_burst fb_burst ref_source bias_on cmp_burst vdd_logic comparator_in_pump
xslow_copy vdd_slow vout_slow fb_slow ref_source bias_on cmp_slow vdd_logic comparator_in_pump

.subckt comparator_in_pump vdd vout fb ref_source bias_en cmp vdd_logic
xdivide vdd_logic 0 vout 0 0 0 vdd_logic fb divider
xfb_wire fb 0 cparasitic c=15f
rref ref_source ref 10k
xref_wire ref 0 cparasitic c=20f
xcompare vdd 0 ref fb bias_en cmp comparator
xclockgen_input vdd_logic 0 cmp clockgen_input
.ends

* The clockgen samples cmp through one inverter of its own, 10 fF of pump wiring on cmp
* and 5 fF inside the clockgen.
.subckt clockgen_input vdd vss cmp
xinput_n cmpb cmp vss vss sg13_lv_nmos w=0.15u l=0.13u
xinput_p cmpb cmp vdd vdd sg13_lv_pmos w=0.3u l=0.18u
xwire_cmp cmp vss cparasitic c=15f
xwire_cmpb cmpb vss cparasitic c=1f
.ends

* The shunt lets the operating point of the four latching copies converge, which failed at
* tt or ss without it. It adds under 0.05 nA to the power-down figure at ss.
.options method=gear reltol=1e-4 rshunt=1e12
.tran 2n 112u

.control
set num_threads=1
save v(out) v(inn) v(inp) v(vdd) i(vsupply) i(vsupply_load) i(vsupply_burst) i(vsupply_slow)
save v(cmp_load) v(cmp_burst) v(cmp_slow)
run
let half = v(vdd)[0]/2
set half = $&half

* DELAY
meas tran fall_time trig v(inn) val=0.7 rise=1 targ v(out) val=$half fall=1
meas tran rise_time trig v(inn) val=0.7 fall=1 targ v(out) val=$half rise=1
let delay_fall_ns = fall_time*1e9
let delay_rise_ns = rise_time*1e9

* THRESHOLDS
meas tran trip_up_time when v(out)=$half fall=2
meas tran trip_down_time when v(out)=$half rise=2
meas tran trip_up find v(inn) at=$&trip_up_time
meas tran trip_down find v(inn) at=$&trip_down_time
meas tran vref_in find v(inp) at=$&trip_up_time
let hysteresis_mv = (trip_up - trip_down)*1e3
let offset_mv = ((trip_up + trip_down)/2 - vref_in)*1e3

* SUPPLY CURRENT
* The pump-like windows are whole periods of their vout waveforms. cmp must swing fully in
* each of them, or the comparator has not followed fb.
meas tran idd_high avg i(vsupply) from=3u to=4.5u
meas tran idd_low avg i(vsupply) from=8u to=9.5u
let idd_ua = -(idd_high + idd_low)/2*1e6
meas tran load_avg avg i(vsupply_load) from=1u to=4u
meas tran burst_avg avg i(vsupply_burst) from=2u to=72u
meas tran slow_avg avg i(vsupply_slow) from=0 to=100u
let idd_load_ua = -load_avg*1e6
let idd_burst_ua = -burst_avg*1e6
let idd_slow_ua = -slow_avg*1e6
meas tran load_low min v(cmp_load) from=1u to=4u
meas tran load_high max v(cmp_load) from=1u to=4u
meas tran slow_low min v(cmp_slow) from=0 to=100u
meas tran slow_high max v(cmp_slow) from=0 to=100u
let cmp_swing_v = min(load_high - load_low, slow_high - slow_low)
meas tran idd_pd avg i(vsupply) from=80u to=82u
let idd_pd_na = -idd_pd*1e9

* POWER-DOWN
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
echo "idd_load_ua = $&idd_load_ua"
echo "idd_burst_ua = $&idd_burst_ua"
echo "idd_slow_ua = $&idd_slow_ua"
echo "cmp_swing_v = $&cmp_swing_v"
echo "idd_pd_na = $&idd_pd_na"
echo "out_before_pd_v = $&out_before_pd"
echo "out_pd_v = $&out_pd_v"
echo "out_pd_min_v = $&out_pd_min"
.endc
.end
