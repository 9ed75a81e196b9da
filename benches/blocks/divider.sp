Divider block testbench

.param code=8
.param bit0='code - 2*floor(code/2)'
.param bit1='floor(code/2) - 2*floor(code/4)'
.param bit2='floor(code/4) - 2*floor(code/8)'
.param bit3='floor(code/8)'
.param standby=0
.param level='standby ? vdd : 2.8 + 0.028*(code - 8)'

* SUPPLY
vsupply vdd 0 {vdd}
vground vss 0 0

* OUTPUT RAIL
* Each code runs at its own set point, so fb starts near vref as it does in regulation,
* and the 50 mV step with 2 ns edges is about one stage 2 transfer.
voutput output_source 0 pwl(0 {level} 100n {level} 102n {level + 0.05})
routput output_source vout 100

* TRIM
vtrim0 trim0_source 0 {vdd*bit0}
vtrim1 trim1_source 0 {vdd*bit1}
vtrim2 trim2_source 0 {vdd*bit2}
vtrim3 trim3_source 0 {vdd*bit3}
rtrim0 trim0_source trim0 1k
rtrim1 trim1_source trim1 1k
rtrim2 trim2_source trim2 1k
rtrim3 trim3_source trim3 1k

* DEVICE UNDER TEST
xdut vdd vss vout trim0 trim1 trim2 trim3 fb divider

* COMPARATOR LOAD
* The comparator has its own supply, so the supply figure is the divider alone.
vcomparator vdd_comparator 0 {vdd}
vref ref_source 0 0.7
rref ref_source vref 10k
xcomparator vdd_comparator vss vref fb vdd_comparator cmp comparator
xcmp_load cmp vss cparasitic c=30f

.options method=gear reltol=1e-4
.tran 0.5n 300n

.control
set num_threads=1
save v(vout) v(fb) i(voutput) i(vsupply)

foreach code 0 4 8 12 15
  alterparam code=$code
  reset
  run

  meas tran vout_dc find v(vout) at=95n
  meas tran fb_dc find v(fb) at=95n
  meas tran vout_late find v(vout) at=112n
  meas tran fb_high max v(fb) from=111n to=300n
  meas tran fb_low min v(fb) from=111n to=300n
  let ratio = fb_dc/vout_dc
  let setpoint = 0.7/ratio
  let fb_step = ratio*(vout_late - vout_dc)
  let over = (fb_high - fb_dc - fb_step)/fb_step*100
  let under = (fb_low - fb_dc - fb_step)/fb_step*100
  let error_pct = over
  if abs(under) > abs(over)
    let error_pct = under
  end
  echo "ratio_{$code} = $&ratio"
  echo "setpoint_{$code}_v = $&setpoint"
  echo "fb_error_{$code}_pct = $&error_pct"

  if $code = 8
    meas tran iout avg i(voutput) from=50n to=95n
    meas tran isupply avg i(vsupply) from=50n to=95n
    let iout_ua = -iout*1e6
    let idd_na = -isupply*1e9
    echo "iout_ua = $&iout_ua"
    echo "idd_na = $&idd_na"
  end
end

* STANDBY
* In power-down vout rests at vdd through the bypass switch, and the string stays connected.
alterparam code=8
alterparam standby=1
reset
run
meas tran istandby avg i(voutput) from=50n to=95n
let iout_standby_ua = -istandby*1e6
echo "iout_standby_ua = $&iout_standby_ua"
.endc
.end
