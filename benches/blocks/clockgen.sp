clockgen block bench

* SUPPLY AND CLOCK
vdd vdd 0 {vdd}
vss vss 0 0

* The clock is the sum of two equal trains, the second inverted and started at 3.01 us, so it stops low after 3.01 us.
vclka clka 0 pulse(0 {vdd} 10n 0.5n 0.5n 49.5n 100n)
vclkb clks clka pulse(0 {-vdd} 3010n 0.5n 0.5n 49.5n 100n)
rclk clks clk 200

* RUN AND COMPARATOR
vrun runs 0 pwl(0 0 300n 0 300.5n {vdd} 3500n {vdd} 3500.5n 0)
rrun runs run 200

* Clock edges cross 50% at 10.25 ns plus multiples of 50 ns. The low stretch from 1.23 to 1.63 us is the hold window,
* and from 2.01 us on every cmp edge but three lands within 0.2 ns of a clock edge.
vcmp cmps 0 pwl(0 {vdd}
+ 1230n {vdd} 1230.5n 0
+ 1630n 0 1630.5n {vdd}
+ 2010.1n {vdd} 2010.6n 0
+ 2160n 0 2160.5n {vdd}
+ 2310.15n {vdd} 2310.65n 0
+ 2459.9n 0 2460.4n {vdd}
+ 2560.35n {vdd} 2560.85n 0
+ 2609.85n 0 2610.35n {vdd}
+ 2700n {vdd} 2700.5n 0
+ 2730n 0 2730.5n {vdd}
+ 2809.95n {vdd} 2810.45n 0
+ 2860n 0 2860.5n {vdd})
rcmp cmps cmp 1k

* DEVICE AND LOADS
xdut vdd vss clk run cmp p pb q qb bl br go clockgen
xlp p vss cparasitic c=20f
xlpb pb vss cparasitic c=20f
xlq q vss cparasitic c=20f
xlqb qb vss cparasitic c=20f
xlbl bl vss cparasitic c=20f
xlbr br vss cparasitic c=20f
xlgo go vss cparasitic c=20f

.options method=gear reltol=1e-4
.tran 0.2n 3700n

.control
set num_threads=1
save v(p) v(pb) v(q) v(qb) v(bl) v(br) v(go) v(vdd) i(vdd)
run
let vh = mean(v(vdd))/2
let v10 = 0.2*vh
let v90 = 1.8*vh
let started = 350n
let stopped = 3490n
let last = length(time) - 1
let prior = length(time) - 2

* PAIR SKEW
* Each crossing of p or q is paired with the first crossing of its complement from 5 ns earlier on.
let skew_p_ns = 0
let skew_q_ns = 0
let dp = abs(v(p)[1,$&last] - v(p)[0,$&prior])
let dpb = abs(v(pb)[1,$&last] - v(pb)[0,$&prior])
let dq = abs(v(q)[1,$&last] - v(q)[0,$&prior])
let dqb = abs(v(qb)[1,$&last] - v(qb)[0,$&prior])
let step_time = time[1,$&last]
let window = (step_time gt started) * (step_time lt stopped)
let p_high = v(p) gt vh
let pb_high = v(pb) gt vh
let q_high = v(q) gt vh
let qb_high = v(qb) gt vh
let p_flips = abs(p_high[1,$&last] - p_high[0,$&prior])
let pb_flips = abs(pb_high[1,$&last] - pb_high[0,$&prior])
let q_flips = abs(q_high[1,$&last] - q_high[0,$&prior])
let qb_flips = abs(qb_high[1,$&last] - qb_high[0,$&prior])
let p_crossings = floor(mean(p_flips*window)*length(p_flips) + 0.5)
let q_crossings = floor(mean(q_flips*window)*length(q_flips) + 0.5)
let k = 1
while k <= p_crossings
  meas tran t_plate when v(p)=$&vh cross=$&k from=$&started
  let t_from = t_plate - 5n
  meas tran t_other when v(pb)=$&vh cross=1 from=$&t_from
  let skew = abs(t_other - t_plate)*1e9
  if skew > skew_p_ns
    let skew_p_ns = skew
  end
  let k = k + 1
end
let k = 1
while k <= q_crossings
  meas tran t_plate when v(q)=$&vh cross=$&k from=$&started
  let t_from = t_plate - 5n
  meas tran t_other when v(qb)=$&vh cross=1 from=$&t_from
  let skew = abs(t_other - t_plate)*1e9
  if skew > skew_q_ns
    let skew_q_ns = skew
  end
  let k = k + 1
end

* NARROWEST PLATE PULSE
let pulse_min_ns = 1000
let k = 2
meas tran t_last when v(p)=$&vh cross=1 from=$&started
while k <= p_crossings
  meas tran t_plate when v(p)=$&vh cross=$&k from=$&started
  let width = (t_plate - t_last)*1e9
  if width < pulse_min_ns
    let pulse_min_ns = width
  end
  let t_last = t_plate
  let k = k + 1
end

* BOOSTER MARGINS
* For every high pulse of a plate, the booster input must be high 3 ns before the plate leaves 10% and stay high until 3 ns after it is back below 10%.
let margin_bl_ns = 1000
let margin_br_ns = 1000
let window = step_time gt 290n
let q_pulses = floor(mean(q_flips*window)*length(q_flips)/2 + 0.5)
let qb_pulses = floor(mean(qb_flips*window)*length(qb_flips)/2 + 0.5)
let k = 1
while k <= q_pulses
  meas tran t_up when v(q)=$&v10 rise=$&k from=290n
  meas tran t_down when v(q)=$&v10 fall=$&k from=290n
  meas tran t_high when v(bl)=$&v90 rise=last from=290n to=$&t_up
  meas tran t_low when v(bl)=$&v90 fall=1 from=$&t_down
  meas tran bl_min min v(bl) from=$&t_up to=$&t_down
  let margin = (t_up - t_high)*1e9
  if (t_low - t_down)*1e9 < margin
    let margin = (t_low - t_down)*1e9
  end
  if bl_min < v90
    let margin = -1
  end
  if margin < margin_bl_ns
    let margin_bl_ns = margin
  end
  let k = k + 1
end
let k = 1
while k <= qb_pulses
  meas tran t_up when v(qb)=$&v10 rise=$&k from=290n
  meas tran t_down when v(qb)=$&v10 fall=$&k from=290n
  meas tran t_high when v(br)=$&v90 rise=last from=290n to=$&t_up
  meas tran t_low when v(br)=$&v90 fall=1 from=$&t_down
  meas tran br_min min v(br) from=$&t_up to=$&t_down
  let margin = (t_up - t_high)*1e9
  if (t_low - t_down)*1e9 < margin
    let margin = (t_low - t_down)*1e9
  end
  if br_min < v90
    let margin = -1
  end
  if margin < margin_br_ns
    let margin_br_ns = margin
  end
  let k = k + 1
end
let both_low = (v(bl) lt vh) * (v(br) lt vh)
meas tran booster_low integ both_low from=310n to=$&stopped
let booster_low_ns = booster_low*1e9

* RELEASE AND HOLD
* Plate edges are counted as 50% crossings, and the plate travel in supply steps catches a runt that stays short of 50%.
let flips = p_flips + pb_flips + q_flips + qb_flips
let travel = (dp + dpb + dq + dqb) / (2*vh)
let window = (step_time gt 290n) * (step_time lt 355n)
let release_edges = mean(flips*window)*length(flips)
let window = (step_time gt 1295n) * (step_time lt 1675n)
let hold_edges = mean(flips*window)*length(flips)
let hold_travel = mean(travel*window)*length(travel)
meas tran release_p max v(p) from=290n to=355n
meas tran release_q max v(q) from=290n to=355n
let release_pq_mv = 1000*(release_p + release_q)
let outputs = v(p) + v(pb) + v(q) + v(qb) + v(bl) + v(br) + v(go)
meas tran reset_sum max outputs from=50n to=300n
let reset_max_mv = 1000*reset_sum

* SUPPLY CURRENT
meas tran idd_run avg i(vdd) from=410n to=1210n
meas tran idd_stop avg i(vdd) from=3200n to=3490n
meas tran idd_reset avg i(vdd) from=60n to=260n
let idd_ua = -1e6*idd_run
let idd_stop_na = -1e9*idd_stop
let idd_reset_ua = -1e6*idd_reset

echo "skew_p_ns = $&skew_p_ns"
echo "skew_q_ns = $&skew_q_ns"
echo "margin_bl_ns = $&margin_bl_ns"
echo "margin_br_ns = $&margin_br_ns"
echo "booster_low_ns = $&booster_low_ns"
echo "pulse_min_ns = $&pulse_min_ns"
echo "release_edges = $&release_edges"
echo "release_pq_mv = $&release_pq_mv"
echo "reset_max_mv = $&reset_max_mv"
echo "hold_edges = $&hold_edges"
echo "hold_travel = $&hold_travel"
echo "idd_ua = $&idd_ua"
echo "idd_reset_ua = $&idd_reset_ua"
echo "idd_stop_na = $&idd_stop_na"
.endc
.end
