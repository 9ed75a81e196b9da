# Clockgen booster margin

## What failed

The first cut of the clockgen met every rule except the booster timing. At tt the clockgen bench gave a margin of 2.2 ns for bl against q and 2.3 ns for br against qb, short of the 3 ns that the booster inputs need on each side of a plate pulse.

## Cause

Two things shortened the rising side. The plate delay was a single pair of slow inverters, and the restoring inverter behind it had a weak PMOS, so it switched well below mid-rail. On the slow ramp of the chain that made the rising plate edge about 2 ns earlier than the falling one. The run delay that holds qb back after release had the same restorer and gave the same short margin.

## Fix

The restorer now switches near mid-rail (PMOS at 0.2 um length against an NMOS at 0.5 um), so rising and falling edges see the same delay. The slow inverters are balanced as well (NMOS 5 um, PMOS 2 um long, both 0.15 um wide). The plate delay and the run delay use two of them, and each side of the non-overlap loop uses four, so the gap stays about twice the plate delay and both margins grow together. Their delay hardly moves between the corners because the slow corner is also the cold one.

With these changes the clockgen bench gives margins between 4.5 and 5.3 ns at tt, slow and fast.

## Later change

The slow inverters were later replaced by current-starved ones with gate capacitors on their
outputs, because the weak long-channel inverters were kicked past the rails and stalled the
whole-pump runs (see clockgen-toggle-race.md). The clockgen testbench now gives booster
margins of 1.38 and 1.27 ns at tt, 1.98 and 1.84 ns at slow and 1.13 and 0.99 ns at fast,
short of the 3 ns the booster inputs were meant to have. The starved devices have not been
retuned yet.

The current-starved stages were later replaced by two timers that run after each clock edge.
The clockgen testbench (schematic, tt) now gives a low-side gap of 27.6 to 28.8 ns, a booster
input delay of 10.6 to 12.0 ns and a booster advance of 27.2 ns, well past the 3 ns the booster inputs
need.
