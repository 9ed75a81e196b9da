Design review
=============

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - id
     - failing case
     - severity
     - fix, or reason for none
     - covering run
   * - DR1
     - A full charge-sharing transfer drops a stage 2 flying node to vout before its plate
       falls, so the stage 2 switches see 1.5 to 1.9 V.
     - fatal
     - Stage 2 breaks before it makes on the low side (RV2), and each transfer runs through
       an rppd resistor, so a node that has delivered is refilled to v2 before the facing
       node rises.
     - steady and wakeup, stress_v at every corner
   * - DR2
     - A stage 2 refill sags v2 by 0.2 V at ff, so the next stage 1 edge puts 1.43 V on its
       cross-coupled devices.
     - serious
     - C1 = 2 x 45 pF and Cv2 = 10 pF with the resistor-limited stage 2 transfer.
     - steady, stress_v at the fast corner
   * - DR3
     - A plate held high through power-down empties its capacitor, and the first edge then
       puts 2.4 V across the cross-coupled pair.
     - fatal
     - Every plate is low once run and bias_en are both low, so each capacitor holds vdd,
       and the first edge after release is a single rising one.
     - wakeup, stress_v
   * - DR4
     - At the handover from the bypass diode to stage 2, vout sits one Vsd below v2, so the
       stage 2 output switch sees about 1.8 V.
     - fatal
     - A 40 um bypass switch beside the diode holds vout at v2 while stage 2 is parked. It
       opens at the clock edge that starts stage 2, so vout is at v2 when the first plate
       rises.
     - wakeup at every corner, stress_v
   * - DR5
     - Cascodes with a fixed vdd gate leave their middle node floating, so the booster
       devices see 1.6 to 1.8 V.
     - fatal
     - Keepers hold both middle nodes, and a break-before-make gap lets the keeper of the side
       that turns off move out before the other side fires.
     - booster block bench on the extracted layout; steady and wakeup, stress_v
   * - DR6
     - A dead time between stage 1 plates turns the cross-coupled switches on backwards and
       costs 8 to 60 uA.
     - serious
     - Stage 1 plates are complementary and edge-matched. The gap is kept only in stage 2,
       where its reverse current through the output switches is a cost of its own.
     - steady, efficiency_pct at every corner
   * - DR7
     - If an input switch gate moves before its plate, vc - u reaches 1.45 V or u - vc
       1.85 V.
     - serious
     - Each booster input rises with its plate command, at least one gap before the plate,
       and falls a timed delay after its plate.
     - clockgen block bench (delay and booster advance); steady and wakeup, stress_v
   * - DR8
     - Gating whole clock periods gives two transfers per decision and up to 100 ns of wait.
     - serious
     - cmp is sampled on both clock edges.
     - steady, ripple_0ua_mv and ripple_20ua_mv at every corner
   * - DR9
     - Clocked logic that toggles in power-down costs 6.4 uA at ff.
     - fatal
     - The clockgen stops the clock at its first gate while run is low. The gate at the
       macro pin belongs to the sequencer, which is not built yet.
     - powerdown, idd_ua at the fast corner
   * - DR10
     - Power-down entry could not see when to return full pre-charge, and a gate pulled to
       0 V at v2 = 1.67 V sees 1.67 V.
     - serious
     - The pre-charge gate comes from a booster, one vdd below v2, and a static keeper with
       a protected gate ends the decay at vdd. The count that the sequencer will use is not
       built yet.
     - pdentry, stress_v and forward_ns (project rows)
   * - DR11
     - The steady and trim runs were shorter than one no-load burst cycle.
     - serious
     - The steady bench starts just under the lower threshold at no load and measures one
       whole no-load cycle, between the ends of the first two bursts, before a step to 20 uA
       at 12 us, in a run of 15 us. The trim bench's whole-pump run is the same deck.
     - steady at every corner; trim runs outside CI (signoff/pending)
   * - DR12
     - The two load means differ by 31 to 36 mV, so a code chosen from one load leaves
       50 mV of error.
     - minor
     - The trim search centres both loads and tries the neighbouring code when the centre
       misses by more than half a step.
     - trim, outside CI (signoff/pending)
   * - R1
     - Holding the plates does not stop a transfer, so a held node keeps delivering and the
       restart edge overstresses the output switches.
     - fatal
     - A hold parks stage 2 for one half period, then raises both plates, so both nodes are
       fresh and neither delivers. The two earlier holds and their failures are in the stage
       2 hold note.
     - steady and wakeup, stress_v at every corner
   * - R2
     - Ripple taken on the schematic would let a drawn core with skewed edges pass unseen.
     - serious
     - Every whole-pump bench takes stage 1, stage 2, the boosters and the level shifts from
       their extracted layouts.
     - steady at every corner, ripple rows
   * - R3
     - Charge trapped on the stage 2 capacitors after power-down entry puts about 1.8 V
       across the switches at the next wake-up.
     - serious
     - Stage 2 is parked through entry, so its nodes and input switch gates follow v2 down.
       A wake-up after a simulated entry is not run; the wakeup bench starts from the
       operating point of power-down.
     - pdentry, stress_v
   * - R4
     - The asynchronous clock gate can pass a runt pulse into the sequencer.
     - serious
     - Not built yet. The gate's enable will pass a latch that is transparent while clk is
       low.
     - listed in signoff/pending
   * - R5
     - A powered-down comparator that parks its output low reads as output good.
     - serious
     - The comparator forces cmp high while bias_en is low. The sequencer must reset its
       synchroniser high and ignore cmp until release.
     - comparator block bench; pgood listed in signoff/pending
   * - RC1
     - Wake-up at tt, 722 to 772 ns: the stage 2 input switch gate sat at 1.14 V with its node
       at 2.14 V and v2 at 1.39 V, so the switch conducted backwards into v2, the node fell
       to 0.57 V and the output switches saw 1.95 V. The off state rested on the level
       shift's stored charge.
     - fatal
     - The level shift sets its on level from a resistive divider of v2 on every low phase
       and kicks the gate to about 0.15 V under the node's high level, and a one-way keeper
       (a switch gated by v2 in series with a diode) holds the gate at its node's high level
       for as long as the node stays above v2 + abs(Vtp) (level shift on level note).
     - wakeup at every corner, stress_v; census in the census note
   * - RC2
     - Steady at ff after a no-load hold: the level shift output had decayed to 2.11 V with
       v2 at 2.26 V, and at the burst start the node returned charge to v2 and the next edge
       put 2.06 V on an output switch.
     - fatal
     - The one-way keeper holds the gate through a hold of any length, and a hold now refills
       both stage 2 nodes and raises both plates, so neither node delivers through the hold
       (stage 2 hold note). At ff a stage 2 input switch still saw 1.355 V gate-drain at a
       hold entry, where the level shift held its gate at the node's earlier high level while
       the node fell; with the shorter booster delay it reaches 1.317 V in steady (RD11).
     - steady at every corner, 12 us at no load before the step to 20 uA, stress_v and
       ripple_0ua_mv
   * - RC3
     - Current-limited output transfers cannot hold the stress budget during a fast
       wake-up and carry the wake-up charge at ss.
     - serious
     - Stage 2 breaks before it makes on the low side (a gap of about 27 ns at tt) and holds
       with both plates high, and a resistor in series with each output switch bounds the
       transfer. Stage 1 has no gap, and early in a fast wake-up its 20 um refill NMOS saw
       1.372 V; a series resistor made it worse, and the refill NMOS is now 40 um, 1.286 V,
       with stage 1's worst device at 1.321 V, at a cost of 0.4 points of efficiency at tt
       (stage 1 refill note). The stage 2 input switch at a hold entry, once 1.355 V at
       ff, reaches 1.317 V in wakeup (RD11).
     - wakeup at every corner, stress_v
   * - RC4
     - Clockgen stack nodes beside the current-starved delays were kicked about 0.3 V past
       the rails, 1.50 to 1.53 V drain-source at tt and ss.
     - serious
     - The delays are rhigh interval timers into plain gates, with no starved stacks and no
       positive feedback (clockgen timers note). The falling-edge timer switch, 1.359 V at
       ff, was mended as RC10. The largest clockgen figures left are 1.258 V at tt and
       1.345 V at ff, the latter on the phase latch at the bias edge of pdentry (census note).
     - clockgen block bench, stress; wakeup and steady census
   * - RC5
     - The level shift upper clamp (1.54 V), the booster restore pair and its selectors
       (1.52 V), the booster cascode (1.55 V at ss) and the bypass switch (1.51 V at ss)
       exceeded the limit.
     - serious
     - The level shift has no clamps (resistive on level), the booster restore is a
       cross-coupled pair driven from p1 and the old side is turned off first (booster
       cascode note), and the bypass switch closes two cycles before release with its gate
       kick bound by two diodes from v2 (bypass switch note). None of these devices is over
       1.30 V at tt or ss.
     - wakeup at every corner, stress_v; census
   * - RC6
     - Wells started at 0 V under uic, and several stayed forward through the whole
       power-down phase, hiding the design's own forward-bias intervals.
     - serious
     - The wakeup, powerdown and pdentry benches start from the DC operating point of the
       power-down state, and steady from an operating point with .ic on the storage nodes
       only (power-down operating point note). Each well has a diode from each of its
       device's terminals, so it cannot lag them (well diodes note).
     - wakeup, pdentry and steady at every corner, forward_ns
   * - RC7
     - The figures were not converged: gear at reltol 2e-3 put the wake-up vout 76 mV under
       the converged solution and moved the wake time by 4 %, and segment restarts gave
       different stress figures.
     - serious
     - Every bench is one continuous run with gear at reltol 1e-3, trtol 1 and a step of at
       most 0.2 ns. Runs at half that tolerance are recorded in the solver setting note.
     - solver setting note
   * - RC8
     - The accuracy rows printed no figure because no trim bench ran in CI.
     - serious
     - The trim bench exists (benches/trim.toml, make trim) and chooses each code from a
       block run of the stopped pump, with the same devices and so the same mismatch as the
       whole-pump run that confirms it. It does not run in CI: each corner and sample needs
       one or two whole-pump runs of 15 us, about 41 minutes each in a CI run, which would
       take CI near its 120 minute limit. A 2 ns step bound for those runs stopped the
       solver at ss and in two samples (trim runs note). Open, in signoff/pending.
     - trim, outside CI (trim runs note)
   * - RC9
     - Power-down current was 0.992 uA at ff against 1 uA, and wake-up 4.47 us at ss.
     - minor
     - Power-down current is now 0.730 uA at ff and wake-up 2.32 us at ss. Both moved with
       the circuit changes of the other rows; no change was made for them alone, and their
       shares were not measured apart.
     - powerdown at ff; wakeup at ss
   * - RV1
     - A frozen hold leaves the high stage 2 node joined to vout; the restart puts 2.24 V
       across an output switch at ff.
     - fatal
     - As R1. Holding both plates high as the plan proposed still failed, since the node that
       had delivered stood lower than the fresh one (stage 2 hold note).
     - steady at every corner, stress_v and ripple_0ua_mv
   * - RV2
     - Refill during the same edge cannot hold the stage 2 budget at ff.
     - serious
     - Low-side gap of about 27 ns from a timer after each clock edge. Stage 1 has no gap and
       keeps its droop by its share of the charge; early in a fast wake-up that share is too
       large for a 20 um refill NMOS, and the refill NMOS is now 40 um (stage 1 refill
       note).
     - steady and wakeup, stress_v; stage 1 devices named in the census
   * - RV3
     - A keeper gated by v2 drags the input switch gate down with its node.
     - serious
     - The keeper is a switch in series with a diode, so it only raises the gate, and the on
       level comes from a resistive divider from v2, not from clamps.
     - levelshift block bench at every corner: on level 0.946 V under v2 at ss, and 1.00 uA
       drawn from v2 by one level shift at ff (0.63 uA at tt). wakeup at ss, stress_v, and
       the input switch on level read from one run of the wakeup deck at ss on the extracted
       core: 0.63 to 0.71 V under v2 in the first 300 ns after release, with v2 near 1.0 V,
       0.93 V at 1.3 us and 1.01 V from 1.5 us on; wake-up took 2.27 us in that run
   * - RV4
     - Closing the bypass switch at power-down entry dumps vout into v2.
     - serious
     - The bypass switch is open through entry; only byp closes it.
     - pdentry, stress_v
   * - RV5
     - The current-limited route breaks ripple and wake-up at ss.
     - serious
     - Dropped. C1 and C2 keep their sizes, and a resistor in series with each stage 2
       output switch bounds the transfer at the fast corner.
     - wakeup at the slow corner; steady ripple rows
   * - RV6
     - The CPU time of the benches exceeds the 30 minute aim.
     - minor
     - Still open. The whole pump on the extracted core runs at about 125 to 170 s per
       simulated us at trtol 1, so steady, cut from 22 to 15 us, still takes about 42 minutes
       at each corner and sets the CI wall time of 2842 s. The trim search would take CI near
       its 120 minute limit and runs outside CI; a 2 ns step bound that would have made it
       cheaper stopped the solver at ss (ci_time and trim_in_ci in signoff/pending).
     - CI wall time, recorded in the README
   * - RC10
     - At each reset of a clockgen timer the long load device of the gap detector gave up
       its channel charge into the node under the switch, which rose 60 mV over vdd while
       the switch gate was still low: 1.359 V at ff in steady.
     - serious
     - The load device sits on the supply side of the switch (clockgen gap switch note).
     - clockgen testbench at ff; steady at ff, stress_v
   * - RC11
     - pdentry started from held levels with both plates low, so its first plate edge
       emptied a stage 1 node into vdd and pulled the plate under ground: 1.353 V on a plate
       driver at ff, 0.17 us into the run, a state no sequence of the pump produces.
     - minor
     - pdentry opens its window at 1 us, before the first entry at 1.5 us, as steady does;
       the wakeup bench covers the start from power-down (stage 1 refill note).
     - pdentry at every corner, stress_v
   * - RC12
     - At ff 12.5 uA of the 109.5 uA supply current at 20 uA is charge that flows back from
       vout through the stage 2 output switches in the low-side gap and is pumped again, so
       the efficiency was 40.5 % (40.0 % with the 40 um stage 1 refill NMOS).
     - serious
     - Open, in signoff/pending, after three changes that were run and not kept: a longer
       output switch cut the reverse current by a third and raised the stage 2 stress
       (efficiency at ff note), a slower comparator gave 41.4 % at ff with 140.5 mV of ripple
       (comparator note), and a timer tap that shortened the gap at ff by 2 ns took the ss
       gap under its budget (efficiency at ff note). Series switches that block the path
       broke the ss wake-up (RD5).
     - steady at ff, efficiency_pct; wakeup at ff with a source in each block's supply
   * - RC13
     - The steady bench's operating point has more than one solution: the clockgen's enable
       and sample registers are left free, and at two reltols they came out in opposite
       states, so the first burst and the no-load cycle after it differ (79.6 against
       93.6 mV of no-load ripple at tt).
     - serious
     - The steady and pdentry benches pin the closed enable latches (xen1, xen3) and the
       closed sample latch to the state that bias_en low leaves, with cmp sampled high
       (solver setting note).
     - steady at tt at reltol 1e-3 and 5e-4: every figure moved by less than a tenth of its margin
   * - RD1
     - At ff the supply at 20 uA is 109.5 uA, so the efficiency is 40.0 %: 12.5 uA flows
       back from vout through the stage 2 output switches in the gap, the comparator takes
       6.3 uA and the clockgen 6.8 uA.
     - serious
     - Open, in signoff/pending. The comparator's first output inverter is starved, which
       removes most of its crowbar current (4.04 against 6.62 uA at ff in its pump-like
       testbench, comparator note), and the stage 2 gap ends a refill time after the input
       switch turns on (RX1). Stage 2 series switches that block the reverse path were run and
       not kept (RD5), and the compact clockgen is not yet in the pump (RD2).
     - steady at ff, efficiency_pct: 43.00 %
   * - RD2
     - The clockgen has 420 MOS, half the CPU of a whole-pump run, and its rhigh timers give
       41 ns of gap and 47 runts with ff MOS and wcs resistors.
     - serious
     - The timers' gap now follows the refill, 13.8 to 15.4 ns with no runt at fast_wcs
       (crossings note). The device count is open, in signoff/pending (clockgen_compact). A
       clockgen of 150 MOS passes its testbench at the three corners and the four crossings
       and ran a wakeup at ff in 510 to 802 s against 27 to 30 minutes, but it failed the
       whole pump at ss and in pdentry (compact clockgen note).
     - compact clockgen testbench at tt, ss, ff and the crossings; its whole-pump runs
   * - RD3
     - The clockgen's internal stack nodes carry 5 fF of estimated wire load, which damps the
       kick that sets the logic's stress at ff.
     - serious
     - Open in the pump's clockgen. The compact clockgen carries 0.3 to 0.5 fF on its stack
       nodes, and its kicks were worked down to 75 mV at ff in its testbench.
     - compact clockgen testbench at ff, stress bound
   * - RD4
     - The PDK's standard cells break 1.35 V on their own at ff (a clocked flip-flop 1.434 V,
       a nand2 behind it 1.485 V), so a sequencer built from them fails the stress row.
     - fatal
     - Not built yet. The sequencer and the bench of its cells are listed in signoff/pending.
     - listed in signoff/pending
   * - RD5
     - A gap that follows the refill only halves the reverse current, and a shorter gap
       widens the transfer window, so the ff ripple reaches 156 to 162 mV.
     - serious
     - Open. Series switches held off by a copy of the other input switch's gate cut the
       reverse charge by about 80 % in the stage 2 testbench at the present gap, but at the
       ss handover their middle node followed vout while the flying node had fallen deep,
       1.699 V on an output switch (stage 2 gap note).
     - wakeup at ss in the CI run of the series-switch revision; stage 2 testbench at the
       crossings
   * - RD6
     - A comparator cut to 2 uA at ff would raise the ff ripple to about 174 mV.
     - serious
     - The comparator takes 4.04 uA at ff in a testbench that loads and drives it as the pump
       does, against 3.5 uA, with its ff delay at 15.7 and 17.3 ns against 17.3 and 16.2 ns
       before. Its bias takes 1.5 us to settle at ss against 0.43 us before (comparator note).
     - comparator testbench; steady at ff, ripple_20ua_mv: 96.6 mV
   * - RD7
     - The CPU sum leaves out the sequencer, the fault reruns and the neighbour codes of the
       trim search, about 72 to 83 minutes of CI.
     - serious
     - Open, in signoff/pending (ci_time, trim_in_ci). The rate waits on the compact
       clockgen (RD2).
     - CI wall time in the README: 2191 s
   * - RD8
     - 80 mV of droop, an input switch on level of up to 1.35 V and logic nodes 50 mV past
       each rail all pass the budgets and still break 1.35 V at ff.
     - serious
     - Open: the design does not yet sign at 1.33 V at ff (stress in steady and wakeup at ff
       in the README results).
     - census of steady, wakeup and pdentry at ff
   * - RD9
     - The 2 ns step bound is unproven, since half the reltol moved the tt no-load ripple by
       14 mV when the steady start had two solutions.
     - serious
     - The steady and pdentry benches pin the clockgen's closed enable and sample latches
       (RC13). The step bound stays at 0.2 ns.
     - steady at tt at reltol 1e-3 and 5e-4 (solver setting note): every figure moved by less than a tenth of its margin
   * - RD10
     - The wakeup runs took 27 to 30 minutes against a 40 minute time-out, and in a CI run
       sharing the machine with four more jobs they passed it and CI failed.
     - serious
     - Each whole-pump bench's time-out is at least twice its time in the last full CI run:
       steady 100, wakeup 70, pdentry 60 and kitpre 30 minutes.
     - CI run of the README
   * - RD11
     - At a hold entry at ff an input switch saw 1.355 V, since its node fell while the level
       shift still held its gate at the node's earlier high level.
     - serious
     - The booster delay is now 3 to 4 ns at ff, so the gate comes down soon after its node
       at a hold entry as at any edge. The input switches reach 1.317 V in steady and in
       wakeup at ff.
     - steady and wakeup at ff, census
   * - RD12
     - ngspice warns that the body of every rppd and rhigh in stage 2, the level shifts and
       the divider top exceeds the resistor model's vmax against its substrate terminal.
     - minor
     - The warnings are listed with the body voltages (resistor warnings note). The datasheet,
       not yet written, must state them against the PDK's rating.
     - wakeup run log at ff
   * - RX1
     - At 1.14 V and 85 C a 25 to 32 ns stage 2 gap let 16 to 36 uA flow back from vout:
       31.5 to 37.1 % efficiency.
     - serious
     - The gap ends a refill time after the input switch turns on; 14 um transfer resistors.
       36.5 to 41.3 %, pending.
     - make hotlow
   * - RS1
     - The pre-charge keeper's stack node kd relied on a 20 fF cparasitic, a capacitor that no
       layout holds and LVS cannot check.
     - minor
     - A 20 fF cap_cmim unit of 3.6 x 3.6 um.
     - wakeup, pdentry and powerdown at tt, slow and fast
   * - RK1
     - A kit cell's 0.1 ns edge on pre kicked the pre-charge booster's ina past a rail:
       1.393 V at fast.
     - serious
     - A short input inverter, and ina delayed by MOS capacitors inverted at either rail.
     - kitpre, stress_v at every corner

DR1 to DR12 come from reviewers who had only the specification and the plan and worked
concrete cases through it by reading the plan, R1 to R5 from a second reading of both, RC1 to
RC9 from the waveforms of the first whole-pump circuit, RV1 to RV6 from a reading of the changed
plan, RC10 to RC13 from later runs, RD1 to RD12 from the drawn core's CI run, its notes and a
reading of the plan changed after it, RX1 from whole-pump runs at the crossings of the supply
and temperature ranges, RS1 from a reading of the schematics, and RK1 from a wake-up with pre
driven by a kit cell. Figures come from the runs named in the README results table, all on the
extracted core, unless a row names another run.
