clockgen block bench

* SUPPLIES
* The loads have their own supply, so i(vdd) is the block alone.
vdd vdd 0 {vdd}
vss vss 0 0
vload vload 0 {vdd}

* CLOCK
* Edges cross mid-rail at 10.25 ns plus multiples of 50 ns.
vclk clks 0 pulse(0 {vdd} 10n 0.5n 0.5n 49.5n 100n)
rclk clks clk 200

* RUN
* The first release falls in a high phase of the clock and the second in a low one. Both
* falls come 45 ns after an edge, when no output has just switched.
vrun runs 0 pwl(0 0 1237.3n 0 1237.8n {vdd} 4255n {vdd} 4255.5n 0
+ 4481.7n 0 4482.2n {vdd} 5355n {vdd} 5355.5n 0)
rrun runs run 200

* COMPARATOR
* Holds begin at 2860, 3860 and 4960 ns and end at 3260, 4060 and 5160 ns. Between 3400
* and 3720 ns every cmp edge crosses mid-rail within 0.2 ns of a clock edge.
vcmp cmps 0 pwl(0 {vdd} 2830n {vdd} 2830.5n 0 3230n 0 3230.5n {vdd}
+ 3409.85n {vdd} 3410.35n 0 3460.15n 0 3460.65n {vdd}
+ 3509.9n {vdd} 3510.4n 0 3610.1n 0 3610.6n {vdd}
+ 3660.2n {vdd} 3660.7n 0 3709.8n 0 3710.3n {vdd}
+ 3830n {vdd} 3830.5n 0 4030n 0 4030.5n {vdd}
+ 4930n {vdd} 4930.5n 0 5130n 0 5130.5n {vdd})
rcmp cmps cmp 1k

* DEVICE
vbyp byp vss 0
rbias runs bias_en 200
xdut vdd vss clk run byp bias_en cmp p pb q qb bl br bsw clockgen

* LOADS
.subckt plate_input a vdd vss
xp y a vdd vdd sg13_lv_pmos w=8u l=0.13u ng=4
xn y a vss vss sg13_lv_nmos w=3.2u l=0.13u ng=2
.ends
.subckt booster_input a vdd vss
xp y a vdd vdd sg13_lv_pmos w=3u l=0.13u
xn y a vss vss sg13_lv_nmos w=2u l=0.13u
xw a vss cparasitic c=5f
.ends
xlp p vload vss plate_input
xlpb pb vload vss plate_input
xlq q vload vss plate_input
xlqb qb vload vss plate_input
xlbl bl vload vss booster_input
xlbr br vload vss booster_input
xlbsw bsw vload vss booster_input

.options method=gear reltol=1e-4
.tran 1n 5450n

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

* GAP AND DELAY
* A plate rise that follows a fall of the other plate within 45 ns is a toggle, and its gap
* runs from that fall. A booster input fall that follows a fall of its plate within 30 ns
* runs from that fall. The booster advance runs from the last booster input rise within 50 ns of a
* plate rise. Events without a partner, as at a release or when a hold begins, are skipped.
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
      let t_from = t_rise - 45n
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
  let count = floor(mean(boost_falls)*length(boost_falls) + 0.5)
  let k = 1
  while k <= count
    let t_boost = -1
    meas tran t_boost when v($boost)=$&vh fall=$&k
    if t_boost < 0
      let errors = errors + 1
      echo "error: fall $&k of $boost not found"
    else
      let t_from = t_boost - 30n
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
        end
      end
    end
    let k = k + 1
  end
  if gaps < 20
    let errors = errors + 1
    echo "error: only $&gaps toggles of $plate"
  end
  if delays < 20
    let errors = errors + 1
    echo "error: only $&delays delays of $boost"
  end
  if leads < 20
    let errors = errors + 1
    echo "error: only $&leads leads of $boost"
  end
  if side = 0
    let gap_q_min = gap_min
    let gap_q_max = gap_max
    let delay_bl_min = delay_min
    let delay_bl_max = delay_max
    let lead_bl_min = lead_min
  else
    let gap_qb_min = gap_min
    let gap_qb_max = gap_max
    let delay_br_min = delay_min
    let delay_br_max = delay_max
    let lead_br_min = lead_min
  end
  let side = side + 1
end

* STAGE 1 SKEW
* Every crossing of p is paired with a crossing of pb within 5 ns. Only a release or run
* falling leaves p or pb to switch alone.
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
      end
      let t_last = t_next
    end
    let k = k + 1
  end
end

* HOLD RULE
* Through the half period after the clock edge that begins a hold, from 20 ns on, both plates
* and both booster inputs are low. From 90 ns after that edge until the edge that ends the
* hold, all four are high. The margins cover the largest delay and gap and the 2.5 ns from
* the clock edge to the plate command.
let violations = 0
foreach begin 2860.25n 3860.25n 4960.25n
  let t_from = $begin + 20n
  let t_to = $begin + 48n
  foreach out q qb bl br
    let v_max = -1
    meas tran v_max max v($out) from=$&t_from to=$&t_to
    if v_max > vh
      let violations = violations + 1
    end
  end
  let t_from = $begin + 90n
  let t_to = $begin + 200n
  foreach out q qb bl br
    let v_min = -1
    meas tran v_min min v($out) from=$&t_from to=$&t_to
    if v_min < vh
      let violations = violations + 1
    end
  end
end

* SUPPLY CURRENT
meas tran idd_toggle avg i(vdd) from=1700n to=2800n
meas tran idd_run_low avg i(vdd) from=300n to=1200n
let idd_toggle_ua = -1e6*idd_toggle
let idd_run_low_na = -1e9*idd_run_low

* DEVICE STRESS
* Every device of the block sits between two of these nets or a net and a rail, so the
* highest net voltage and the largest drop of a net below vdd bound its |Vgs|, |Vgd| and
* |Vds| as long as its other terminal is within the rails.
set nodes = ( xdut.b1b xdut.b2 xdut.b3b xdut.b4 xdut.biasb xdut.blx xdut.brx xdut.bswn xdut.bypb xdut.ck )
set nodes = ( $nodes xdut.ckb xdut.ckd xdut.ckdb xdut.ckn xdut.cmpb xdut.dbf xdut.dbr xdut.delay xdut.dl1 xdut.dl2 )
set nodes = ( $nodes xdut.dl3 xdut.dphi xdut.en xdut.en1b xdut.en2 xdut.en3b xdut.enb xdut.ens xdut.ensb xdut.gap )
set nodes = ( $nodes xdut.gbf xdut.gbr xdut.hl1 xdut.hl2 xdut.hl3 xdut.holdb xdut.holdl xdut.holdoff xdut.lk xdut.low )
set nodes = ( $nodes xdut.offb xdut.park xdut.parke xdut.parkn xdut.parkr xdut.pbn xdut.phi xdut.phib xdut.pn xdut.prev )
set nodes = ( $nodes xdut.prevb xdut.qbn xdut.qn xdut.rk xdut.row xdut.rstb xdut.runb xdut.s xdut.s2 xdut.s21b )
set nodes = ( $nodes xdut.s22 xdut.s23b xdut.sb xdut.still xdut.xb1.back xdut.xb1.x xdut.xb1.xfwd.mid xdut.xb2.back xdut.xb2.x xdut.xb2.xfwd.mid )
set nodes = ( $nodes xdut.xb3.back xdut.xb3.x xdut.xb3.xfwd.mid xdut.xb4.back xdut.xb4.x xdut.xb4.xfwd.mid xdut.xbl.mid xdut.xbl.top xdut.xblo.mid xdut.xbr.mid )
set nodes = ( $nodes xdut.xbr.top xdut.xbro.mid xdut.xbswn.mid xdut.xc xdut.xckg.mid xdut.xcn xdut.xcs xdut.xcsn xdut.xd xdut.xdelay.mid )
set nodes = ( $nodes xdut.xdn xdut.xds xdut.xdsn xdut.xen1.back xdut.xen1.x xdut.xen1.xfwd.mid xdut.xen2.back xdut.xen2.x xdut.xen2.xfwd.mid xdut.xen3.back )
set nodes = ( $nodes xdut.xen3.x xdut.xen3.xfwd.mid xdut.xen4.back xdut.xen4.x xdut.xen4.xfwd.mid xdut.xgap.mid xdut.xhold.xhigh.back xdut.xhold.xhigh.x xdut.xhold.xhigh.xfwd.mid xdut.xhold.xlow.back )
set nodes = ( $nodes xdut.xhold.xlow.x xdut.xhold.xlow.xfwd.mid xdut.xhold.yhigh xdut.xhold.ylow xdut.xlc.mid xdut.xoff1.mid xdut.xparke.mid xdut.xparkn.mid xdut.xparkr.mid xdut.xpbg.mid )
set nodes = ( $nodes xdut.xpg.mid xdut.xphase.xhigh.back xdut.xphase.xhigh.x xdut.xphase.xhigh.xfwd.mid xdut.xphase.xlow.back xdut.xphase.xlow.x xdut.xphase.xlow.xfwd.mid xdut.xphase.yhigh xdut.xphase.ylow xdut.xprev.xhigh.back )
set nodes = ( $nodes xdut.xprev.xhigh.x xdut.xprev.xhigh.xfwd.mid xdut.xprev.xlow.back xdut.xprev.xlow.x xdut.xprev.xlow.xfwd.mid xdut.xprev.yhigh xdut.xprev.ylow xdut.xqbset.mid xdut.xqbset.top xdut.xqset.mid )
set nodes = ( $nodes xdut.xqset.top xdut.xrc.mid xdut.xs21.back xdut.xs21.x xdut.xs21.xfwd.mid xdut.xs22.back xdut.xs22.x xdut.xs22.xfwd.mid xdut.xs23.back xdut.xs23.x )
set nodes = ( $nodes xdut.xs23.xfwd.mid xdut.xs24.back xdut.xs24.x xdut.xs24.xfwd.mid xdut.xsample.xhigh.back xdut.xsample.xhigh.x xdut.xsample.xlow.back xdut.xsample.xlow.x xdut.xsample.yhigh xdut.xsample.ylow )
set nodes = ( $nodes xdut.xstill.mid xdut.xtfall.cb xdut.xtfall.ddone xdut.xtfall.dsup xdut.xtfall.far xdut.xtfall.ramp xdut.xtfall.tap xdut.xtfall.top xdut.xtrise.cb xdut.xtrise.ddone )
set nodes = ( $nodes xdut.xtrise.dsup xdut.xtrise.far xdut.xtrise.ramp xdut.xtrise.tap xdut.xtrise.top xdut.xxcn.mid xdut.xxcn.top xdut.xxcs1.mid xdut.xxdn.mid xdut.xxdn.top )
set nodes = ( $nodes xdut.xxds1.mid )
let net_high = vdd_v
let net_low = 0
foreach net $nodes
  let v_net = -10
  meas tran v_net max v($net) from=10n to=5450n
  if v_net > net_high
    let net_high = v_net
  end
  let v_net = 10
  meas tran v_net min v($net) from=10n to=5450n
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
  echo "lead_bl_min_ns = $&lead_bl_min"
  echo "lead_br_min_ns = $&lead_br_min"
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
