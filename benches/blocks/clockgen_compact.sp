Compact clockgen block testbench

* SUPPLIES
* The loads have their own supply, so i(vdd) is the block alone.
vdd vdd 0 {vdd}
vss vss 0 0
vload vload 0 {vdd}

* CLOCK
* Rising edges cross mid-rail at 10.25 ns plus multiples of 100 ns, falling edges 50 ns later.
vclk clks 0 pulse(0 {vdd} 10n 0.5n 0.5n 49.5n 100n)
rclk clks clk 200

* POWER STATE
* run and park change 2 or 10 ns after a falling clock edge, as a sequencer flip-flop would.
vbias biass 0 pwl(0 0 100n 0 100.5n {vdd} 5500n {vdd} 5500.5n 0)
rbias biass bias_en 200
vrun runs 0 pwl(0 0 262n 0 262.5n {vdd} 4270n {vdd} 4270.5n 0
+ 4770n 0 4770.5n {vdd} 5262n {vdd} 5262.5n 0)
rrun runs run 200
vpark parks 0 pwl(0 0 3262n 0 3262.5n {vdd} 3570n {vdd} 3570.5n 0
+ 3670n 0 3670.5n {vdd} 3762n {vdd} 3762.5n 0 5162n 0 5162.5n {vdd})
rpark parks park 200

* COMPARATOR
* Holds begin at the edges at 1860.25, 2860.25 and 3860.25 ns and end at 2160.25, 3060.25 and
* 4060.25 ns. Between 2410 and 2711 ns each cmp edge crosses mid-rail within 0.2 ns of a clock edge.
vcmp cmps 0 pwl(0 {vdd} 1830n {vdd} 1830.5n 0 2130n 0 2130.5n {vdd}
+ 2409.85n {vdd} 2410.35n 0 2460.15n 0 2460.65n {vdd}
+ 2509.9n {vdd} 2510.4n 0 2610.1n 0 2610.6n {vdd}
+ 2660.2n {vdd} 2660.7n 0 2709.8n 0 2710.3n {vdd}
+ 2830n {vdd} 2830.5n 0 3030n 0 3030.5n {vdd}
+ 3830n {vdd} 3830.5n 0 4030n 0 4030.5n {vdd})
rcmp cmps cmp 1k

* DEVICE
xdut vdd vss clk run park bias_en cmp p pb q qb bl br clockgen_compact

* LOADS
* The first inverter of a plate driver on each plate, a booster input on each booster input.
.subckt plate_input a vdd vss
xp y a vdd vdd sg13_lv_pmos w=8u l=0.13u ng=4
xn y a vss vss sg13_lv_nmos w=3.2u l=0.13u ng=2
.ends
.subckt booster_input a vdd vss
xp y a vdd vdd sg13_lv_pmos w=3u l=0.13u
xn y a vss vss sg13_lv_nmos w=2u l=0.13u
.ends
xlp p vload vss plate_input
xlpb pb vload vss plate_input
xlq q vload vss plate_input
xlqb qb vload vss plate_input
xlbl bl vload vss booster_input
xlbr br vload vss booster_input
xwp p vss cparasitic c=5f                              $ route to the stage 1 drivers
xwpb pb vss cparasitic c=5f
xwq q vss cparasitic c=5f
xwqb qb vss cparasitic c=5f
xwbl bl vss cparasitic c=5f
xwbr br vss cparasitic c=5f

.options method=gear reltol=1e-4
.tran 0.1n 5600n

.control
set num_threads=1
run

let vdd_v = mean(v(vdd))
let vh = vdd_v/2
let v20 = 0.4*vh
let v80 = 1.6*vh
let last = length(time) - 1
let prior = length(time) - 2
let step_time = time[1,$&last]
let errors = 0

* GAP, DELAY AND ADVANCE
* A plate rise that follows a fall of the other plate within 30 ns is a swap, and its gap runs
* from that fall. A booster input fall runs from the fall of its plate within 20 ns before it.
* The advance runs from the last booster input rise within 50 ns before a plate rise.
let side = 0
while side < 2
  if side = 0
    set plate = q
    set other = qb
    set boost = bl
  else
    set plate = qb
    set other = q
    set boost = br
  end
  let rises = (v($plate)[1,$&last] gt vh) * (v($plate)[0,$&prior] le vh)
  let falls = (v($plate)[1,$&last] le vh) * (v($plate)[0,$&prior] gt vh)
  let other_falls = (v($other)[1,$&last] le vh) * (v($other)[0,$&prior] gt vh)
  let boost_rises = (v($boost)[1,$&last] gt vh) * (v($boost)[0,$&prior] le vh)
  let boost_falls = (v($boost)[1,$&last] le vh) * (v($boost)[0,$&prior] gt vh)
  let gap_min = 1000
  let gap_max = 0
  let gaps = 0
  let lead_min = 1000
  let leads = 0
  let count = floor(mean(rises)*length(rises) + 0.5)
  let k = 1
  while k <= count
    let t_rise = -1
    meas tran t_rise when v($plate)=$&vh rise=$&k
    if t_rise < 0
      let errors = errors + 1
      echo "error: rise $&k of $plate not found"
    else
      let t_from = t_rise - 30n
      let near = floor(mean(other_falls*(step_time gt t_from)*(step_time le t_rise))*length(step_time) + 0.5)
      if near > 0
        let t_fall = -1
        meas tran t_fall when v($other)=$&vh fall=last from=$&t_from to=$&t_rise
        if t_fall < 0
          let errors = errors + 1
          echo "error: fall of $other before rise $&k of $plate not found"
        else
          let gap = (t_rise - t_fall)*1e9
          if gap < gap_min
            let gap_min = gap
          end
          if gap > gap_max
            let gap_max = gap
          end
          let gaps = gaps + 1
        end
      end
      let t_from = t_rise - 50n
      let near = floor(mean(boost_rises*(step_time gt t_from)*(step_time le t_rise))*length(step_time) + 0.5)
      if near > 0
        let t_boost = -1
        meas tran t_boost when v($boost)=$&vh rise=last from=$&t_from to=$&t_rise
        if t_boost < 0
          let errors = errors + 1
          echo "error: rise of $boost before rise $&k of $plate not found"
        else
          let lead = (t_rise - t_boost)*1e9
          if lead < lead_min
            let lead_min = lead
          end
          let leads = leads + 1
        end
      end
    end
    let k = k + 1
  end
  let delay_min = 1000
  let delay_max = 0
  let delays = 0
  let entry_min = 1000
  let entry_max = 0
  let entries = 0
  let count = floor(mean(boost_falls)*length(boost_falls) + 0.5)
  let k = 1
  while k <= count
    let t_boost = -1
    meas tran t_boost when v($boost)=$&vh fall=$&k
    if t_boost < 0
      let errors = errors + 1
      echo "error: fall $&k of $boost not found"
    else
      let t_from = t_boost - 20n
      let near = floor(mean(falls*(step_time gt t_from)*(step_time le t_boost))*length(step_time) + 0.5)
      if near > 0
        let t_fall = -1
        meas tran t_fall when v($plate)=$&vh fall=last from=$&t_from to=$&t_boost
        if t_fall < 0
          let errors = errors + 1
          echo "error: fall of $plate before fall $&k of $boost not found"
        else
          let delay = (t_boost - t_fall)*1e9
          if delay < delay_min
            let delay_min = delay
          end
          if delay > delay_max
            let delay_max = delay
          end
          let delays = delays + 1
          foreach begin 1860.25e-9 2860.25e-9 3860.25e-9
            if (t_fall gt $begin) & (t_fall lt ($begin + 20e-9))
              if delay < entry_min
                let entry_min = delay
              end
              if delay > entry_max
                let entry_max = delay
              end
              let entries = entries + 1
            end
          end
        end
      end
    end
    let k = k + 1
  end
  if gaps < 20
    let errors = errors + 1
    echo "error: only $&gaps swaps of $plate"
  end
  if delays < 20
    let errors = errors + 1
    echo "error: only $&delays delays of $boost"
  end
  if leads < 20
    let errors = errors + 1
    echo "error: only $&leads advances of $boost"
  end
  if side = 0
    let gap_q_min = gap_min
    let gap_q_max = gap_max
    let delay_bl_min = delay_min
    let delay_bl_max = delay_max
    let lead_bl_min = lead_min
    let entry_bl_min = entry_min
    let entry_bl_max = entry_max
    let entries_q = entries
  else
    let gap_qb_min = gap_min
    let gap_qb_max = gap_max
    let delay_br_min = delay_min
    let delay_br_max = delay_max
    let lead_br_min = lead_min
    let entry_br_min = entry_min
    let entry_br_max = entry_max
    let entries_qb = entries
  end
  let side = side + 1
end

* HOLD ENTRIES
* Each of the three long holds begins with one plate falling, and its booster input must
* follow after the same delay D as at a swap.
let entries = entries_q + entries_qb
if entries < 3
  let errors = errors + 1
  echo "error: only $&entries booster input falls found at the hold entries"
end
let entry_min = entry_bl_min
if entry_br_min < entry_min
  let entry_min = entry_br_min
end
let entry_max = entry_bl_max
if entry_br_max > entry_max
  let entry_max = entry_br_max
end

* STAGE 1 SKEW
* Every crossing of p is paired with a crossing of pb within 5 ns.
let p_flips = abs((v(p)[1,$&last] gt vh) - (v(p)[0,$&prior] gt vh))
let pb_flips = abs((v(pb)[1,$&last] gt vh) - (v(pb)[0,$&prior] gt vh))
let skew_max = 0
let pairs = 0
let count = floor(mean(p_flips)*length(p_flips) + 0.5)
let k = 1
while k <= count
  let t_p = -1
  meas tran t_p when v(p)=$&vh cross=$&k
  if t_p < 0
    let errors = errors + 1
    echo "error: crossing $&k of p not found"
  else
    let t_from = t_p - 5n
    let t_to = t_p + 5n
    let near = floor(mean(pb_flips*(step_time gt t_from)*(step_time le t_to))*length(step_time) + 0.5)
    if near > 0
      let t_pb = -1
      meas tran t_pb when v(pb)=$&vh cross=1 from=$&t_from to=$&t_to
      if t_pb < 0
        let errors = errors + 1
        echo "error: crossing of pb near crossing $&k of p not found"
      else
        let skew = abs(t_pb - t_p)*1e9
        if skew > skew_max
          let skew_max = skew
        end
        let pairs = pairs + 1
      end
    end
  end
  let k = k + 1
end
if pairs < 40
  let errors = errors + 1
  echo "error: only $&pairs crossings of p and pb paired"
end

* RUNT PULSES
* A runt is a pulse between mid-rail crossings shorter than 10 ns, or an excursion that
* crosses 20% or 80% of the supply without crossing mid-rail.
let runts = 0
foreach out p pb q qb bl br
  let mid = abs((v($out)[1,$&last] gt vh) - (v($out)[0,$&prior] gt vh))
  let low = abs((v($out)[1,$&last] gt v20) - (v($out)[0,$&prior] gt v20))
  let high = abs((v($out)[1,$&last] gt v80) - (v($out)[0,$&prior] gt v80))
  let count = floor(mean(mid)*length(mid) + 0.5)
  let partial = floor((mean(low) + mean(high) - 2*mean(mid))*length(mid)/2 + 0.5)
  let runts = runts + partial
  let t_last = -1
  meas tran t_last when v($out)=$&vh cross=1
  let k = 2
  while k <= count
    let t_next = -1
    meas tran t_next when v($out)=$&vh cross=$&k
    if t_next < 0
      let errors = errors + 1
      echo "error: crossing $&k of $out not found"
    else
      if (t_next - t_last) < 10n
        let runts = runts + 1
        echo "runt on $out at $&t_next"
      end
      let t_last = t_next
    end
    let k = k + 1
  end
end

* HOLD RULE
* From 20 ns after the edge that begins a hold to the next edge, both plates and both booster
* inputs are low. From 70 ns after it to the edge that ends the hold, all four are high.
let violations = 0
let k = 0
foreach begin 1860.25e-9 2860.25e-9 3860.25e-9
  if k = 0
    let finish = 2160.25e-9
  end
  if k = 1
    let finish = 3060.25e-9
  end
  if k = 2
    let finish = 4060.25e-9
  end
  let t_from = $begin + 20n
  let t_to = $begin + 48n
  foreach out q qb bl br
    let v_max = -1
    meas tran v_max max v($out) from=$&t_from to=$&t_to
    if v_max > vh
      let violations = violations + 1
    end
  end
  let t_from = $begin + 70n
  foreach out q qb bl br
    let v_min = -1
    meas tran v_min min v($out) from=$&t_from to=$&finish
    if v_min < vh
      let violations = violations + 1
    end
  end
  let k = k + 1
end

* SUPPLY CURRENT
* Toggling: ten periods of plain bursts. Run low: bias_en high, clock stopped, settled.
meas tran idd_toggle avg i(vdd) from=700n to=1700n
meas tran idd_run_low avg i(vdd) from=4350n to=4750n
let idd_toggle_ua = -1e6*idd_toggle
let idd_run_low_na = -1e9*idd_run_low

* DEVICE STRESS
* Every device of the block sits between two of these nets or a net and a rail, so the
* highest net voltage and the largest drop of a net below vdd bound its |Vgs|, |Vgd| and
* |Vds| while its other terminal is within the rails.
set nodes = ( clk run park bias_en cmp p pb q )
set nodes = ( $nodes qb bl br xdut.ck xdut.ckb xdut.ckd xdut.ckdb xdut.differ )
set nodes = ( $nodes xdut.follow xdut.followb xdut.late xdut.parklate xdut.pbinv xdut.qbcmd xdut.qbcmdb xdut.qbcmdx )
set nodes = ( $nodes xdut.qbnextb xdut.qcmd xdut.qcmdb xdut.qnextb xdut.sample xdut.sampleb xdut.xfollowb.mid xdut.xgate.mid )
set nodes = ( $nodes xdut.xp.x xdut.xpb.x xdut.xregq.xh xdut.xregq.xl xdut.xregq.yh xdut.xregq.yl xdut.xregqb.xh xdut.xregqb.xl )
set nodes = ( $nodes xdut.xregqb.yh xdut.xregqb.yl xdut.xsample.xhigh.x xdut.xsample.xlow.x xdut.xsample.yhigh xdut.xsample.ylow xdut.xsideq.drive xdut.xsideq.driveb )
set nodes = ( $nodes xdut.xsideq.late1 xdut.xsideq.late2 xdut.xsideq.middle xdut.xsideq.platen xdut.xsideq.stack xdut.xsideq.xlate1.inner xdut.xsideq.xlate2.inner xdut.xsideq.xplaten.mid )
set nodes = ( $nodes xdut.xsideqb.drive xdut.xsideqb.driveb xdut.xsideqb.late1 xdut.xsideqb.late2 xdut.xsideqb.middle xdut.xsideqb.platen xdut.xsideqb.stack xdut.xsideqb.xlate1.inner )
set nodes = ( $nodes xdut.xsideqb.xlate2.inner xdut.xsideqb.xplaten.mid )
let net_high = vdd_v
let net_low = 0
foreach net $nodes
  let v_net = -10
  meas tran v_net max v($net) from=10n to=5600n
  if v_net > net_high
    let net_high = v_net
  end
  let v_net = 10
  meas tran v_net min v($net) from=10n to=5600n
  if v_net < net_low
    let net_low = v_net
  end
end
let stress = net_high
if (vdd_v - net_low) > stress
  let stress = vdd_v - net_low
end
let overshoot_mv = 1000*(net_high - vdd_v)
let undershoot_mv = -1000*net_low

if errors > 0
  echo "error: $&errors measures did not find their events"
else
  echo "gap_q_min_ns = $&gap_q_min"
  echo "gap_q_max_ns = $&gap_q_max"
  echo "gap_qb_min_ns = $&gap_qb_min"
  echo "gap_qb_max_ns = $&gap_qb_max"
  echo "delay_bl_min_ns = $&delay_bl_min"
  echo "delay_bl_max_ns = $&delay_bl_max"
  echo "delay_br_min_ns = $&delay_br_min"
  echo "delay_br_max_ns = $&delay_br_max"
  echo "delay_entry_min_ns = $&entry_min"
  echo "delay_entry_max_ns = $&entry_max"
  echo "advance_bl_min_ns = $&lead_bl_min"
  echo "advance_br_min_ns = $&lead_br_min"
  echo "skew_p_max_ns = $&skew_max"
  echo "runts = $&runts"
  echo "hold_violations = $&violations"
  echo "idd_toggle_ua = $&idd_toggle_ua"
  echo "idd_run_low_na = $&idd_run_low_na"
  echo "stress_v = $&stress"
  echo "overshoot_mv = $&overshoot_mv"
  echo "undershoot_mv = $&undershoot_mv"
end
.endc
.end
