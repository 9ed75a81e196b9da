Design review
=============

The plan was reviewed before any circuit was drawn, by reviewers who had only the
specification and the plan and worked concrete cases through it by hand. A second reading of
the plan and the specification gave the cases R1 to R5. Each finding below names the case
that fails, its severity, what the design does about it and the run that shows it. Figures
come from the runs named in the README results table.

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
       falls, so stage 2 nodes swing from vout - vdd to v2 + vdd and the switches see 1.5 to
       1.9 V.
     - fatal
     - The stage 2 output switches are long and narrow (1.2/0.5 um), sized to run saturated
       and pass about 3 pC in a half period, so that the excess of v2 + vdd over vout drops
       across them. The steady run still shows 2.06 V on them at ff, so the bound does not
       hold at that corner yet (signoff/pending).
     - steady and wakeup, stress_v at every corner
   * - DR2
     - A stage 2 refill draws 6 pC from v2 and sags it by 0.2 V at ff, so the next stage 1
       edge puts 1.43 V on its cross-coupled devices.
     - serious
     - C1 = 2 x 45 pF and Cv2 = 10 pF with the bounded stage 2 transfer.
     - steady, stress_v at the fast corner
   * - DR3
     - A plate held high through power-down empties its capacitor, and the first edge then
       puts 2.4 V across the cross-coupled pair.
     - fatal
     - Every plate is low while run is low, so each capacitor holds vdd, and the first edge
       after release is a single rising one.
     - wakeup, stress_v
   * - DR4
     - At the handover from the bypass diode to stage 2, vout sits one Vsd below v2, so the
       stage 2 output switch sees about 1.8 V as its node rises at ss.
     - fatal
     - A bypass switch beside the diode holds vout at v2 until byp falls. Its gate is held
       at least v2 - 3 Vsd by a diode chain while on, and rests at max(v2, vout) when off.
       The wakeup run still shows up to 1.95 V on the stage 2 output switch at the first
       transfers after release (signoff/pending).
     - wakeup at every corner, stress_v
   * - DR5
     - Cascodes with a fixed vdd gate leave their middle node floating, so the booster
       devices see 1.6 to 1.8 V.
     - fatal
     - Keepers hold both middle nodes at vdd, and a break-before-make gap lets the keeper of
       the side that turns off move out to about vdd before the other side fires. The input
       device of each side is a sixth of its cascode, so the middle node only falls as fast
       as out follows. A booster testbench with an ideal v2, run while designing and not kept,
       showed every high-voltage device under 1.25 V at tt; the whole-pump runs still show forward bias on booster cascodes.
     - steady and wakeup, stress_v
   * - DR6
     - A dead time between stage 1 plates turns the cross-coupled switches on backwards and
       costs 8 to 60 uA, so efficiency falls to 37 to 46 %.
     - serious
     - Plates of a stage are complementary and edge-matched. The non-overlap is kept only
       for the booster inputs against their plates.
     - steady, efficiency_pct at every corner
   * - DR7
     - If an input switch gate moves before its plate, vc - u reaches 1.45 V or u - vc
       1.85 V.
     - serious
     - The booster inputs come from a cross-coupled NAND generator, each high (switch off)
       from before its plate rises until after it falls.
     - steady and wakeup, stress_v
   * - DR8
     - Gating whole clock periods gives two transfers per decision and up to 100 ns of wait,
       about 150 to 178 mV of ripple at ff.
     - serious
     - cmp is sampled on both clock edges and the plates hold their phase, so one decision
       costs at most one extra transfer.
     - steady, ripple_0ua_mv and ripple_20ua_mv at every corner
   * - DR9
     - Clocked logic that toggles in power-down costs 6.4 uA at ff.
     - fatal
     - The clock is stopped at the macro pin by a static gate that en opens. The gate is
       part of the sequencer, which is not built yet. Until then the powerdown bench runs
       the clock into the pump, and the clockgen stops it at its first gate while run is low.
     - powerdown, idd_ua at the fast corner
   * - DR10
     - Power-down entry could not see when to return full pre-charge, and a gate pulled to
       0 V at v2 = 1.67 V sees 1.67 V.
     - serious
     - The pre-charge gate comes from a booster, so it sits one vdd below v2 and never sees
       more than vdd. The entry is therefore soft by itself and ends near v2 = vdd + |Vtp|.
       The remaining decay to vdd is not sequenced yet.
     - pdentry, stress_v and forward_ns
   * - DR11
     - The steady and trim runs were shorter than one no-load burst cycle.
     - serious
     - Both benches start near the settled state and measure whole cycles between rising
       edges of cmp, two for steady and one for each trim run. A steady run too short for
       two no-load cycles prints no no-load figures.
     - steady; trim is written but not run in CI (signoff/pending)
   * - DR12
     - The two load means differ by 31 to 36 mV, so a code chosen from one load leaves
       50 mV of error.
     - minor
     - The trim search centres both loads and tries the neighbouring code when the centre
       misses by more than half a step.
     - trim, vout_0ua_v and vout_20ua_v, not run in CI yet (signoff/pending)
   * - R1
     - Holding the plates does not stop a transfer. The raised stage 2 node keeps
       discharging into vout until it equals vout, 26 pC instead of 3.5 pC, and the next
       edge puts about 1.9 V on the cross-coupled gates.
     - fatal
     - The last stage of each stage 2 plate driver has split gates. While the sampled cmp
       is low the pull-up of the raised plate is off, so the plate follows its node down and
       the capacitor keeps its charge. On release the plate is first driven up again, and
       the phase moves one edge later.
     - steady, ripple and stress_v at every corner
   * - R2
     - The ripple rows are taken on the schematic, although the requirement binds the
       extracted core, so a drawn core with skewed edges could pass unseen.
     - serious
     - Not built yet. Once the core is drawn, steady runs at all three corners with the
       extracted core inside the whole pump, and both ripple figures come from that run.
     - listed in signoff/pending
   * - R3
     - Charge trapped on the stage 2 capacitors after power-down entry puts about 1.8 V
       across the switches at the next wake-up.
     - serious
     - Still open. u and v must be pulled down with v2 during entry, and wakeup must start
       from a simulated disable. pdentry disables, re-enables during the decay and disables
       again, but a wake-up from a completed entry is not simulated yet.
     - pdentry, stress_v; listed in signoff/pending
   * - R4
     - The asynchronous clock gate can pass a runt pulse into the sequencer when en rises
       just before a clock edge.
     - serious
     - Not built yet. The gate's enable will pass through a latch that is transparent while
       clk is low.
     - listed in signoff/pending
   * - R5
     - A powered-down comparator that parks its output low reads as output good, so pgood
       could rise at vout = 1.2 V.
     - serious
     - The comparator forces cmp high while bias_en is low. The sequencer, not built yet,
       must reset its synchroniser high and ignore cmp until the pump is released.
     - comparator block bench (out in power-down); pgood listed in signoff/pending
