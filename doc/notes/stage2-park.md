# Stage 2 parked until the handover

The input switch MP2 of stage 2 needs a gate swing from at least its flying node's high level
less |Vtp| (off) to about 1 V below v2 (on). The booster gives a swing of v2 and the level
shift passes about nine tenths of it. With v2 at vdd, early in a wake-up, that is about 1 V
against the 1.6 V needed, so no stored level can serve both states. The first circuit ran
stage 2 from release and MP2 conducted backwards into v2 (the wake-up case at 722 ns).

Stage 2 is now parked while byp is high: both plates low, both booster inputs low, so MP2 is
on and each flying node follows v2 as stage 1 raises it, while the bypass switch holds vout at
v2. byp falls at the handover, ten clock cycles after release, when v2 is within about 0.2 V
of 2 vdd at the slow corner, and stage 2 starts with a single rising plate. The clockgen takes
byp through two falling-edge stages, so the park ends just after a clock edge and the first
plate waits for that half period's gap.

The same park serves power-down entry. With run low and bias_en still high, the plates stop
and both input switches stay on, so the stage 2 capacitors and the input switch gates come
down with v2. The charge that entry used to leave on them is gone.
