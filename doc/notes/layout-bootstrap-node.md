# Booster bootstrap node

The booster's high-side gate hi is kicked one vdd down from v2 through the 150 fF bootstrap
capacitor, and every femtofarad of wiring on hi, or on the nodes that fight the kick, shortens
its swing. In the first cut of the new booster the capacitor sat above a channel of 18 tracks,
one for each net, and its top plate reached the hi track in the fifth row through 24 um of
TopMetal1. The extraction gave 20 fF on hi.

We changed the floorplan in three steps. Nets whose spans do not overlap now share a track,
which shrinks the booster's channel from 18 rows to 8, and a capacitor of 10 um side or less
drops to its track on a 1.7 um strap. A single capacitor now sits over the devices on its
top plate, not over the mean of both plates. Last, hi and p1 get their tracks first, next to
the device row, and the row above hi stays free over its span, since p1 moves against hi during
each kick and a long run of p1 beside hi counts about twice. The islands are also aligned on
their highest terminal (see the note on the level shift divider), which shortens the gate
risers on hi.

| floorplan | hi | p1 | hi swing, tt | hi swing, fast | supply current, fast |
| --- | --- | --- | --- | --- | --- |
| one track per net | 20.0 fF | 58.0 fF | | | |
| shared tracks, hi in the first row | 11.5 fF | 33.0 fF | 0.895 V | 0.774 V | -7.1 uA |
| hi and p1 in the first rows, clear row above hi | 11.0 fF | 30.0 fF | 0.908 V | 0.796 V | -4.8 uA |
| schematic | | | 1.063 V | 1.045 V | 0.57 uA |

The capacitances are the extracted wiring to every other net. The swings come from the booster
block bench on the extracted netlist. Removing the extracted wiring of one net at a time from
the second floorplan showed where the swing goes at tt: 0.105 V to hi, 0.063 V to p1, 0.032 V
to upb and 0.018 V to out. With all four removed the swing grows by 0.18 V, and with all wiring
removed by 0.2 V.

The output still swings from 0 to v2 at every corner, but it rises 1.1 to 2.4 ns after the
input against 0.5 to 1.1 ns in the schematic. At the fast corner the low level of hi leaves the
NMOS keeper xmkp partly on, so about 5 uA flows back into the vdd supply and the high level
sits 17 mV under v2. A swing near 1 V needs either a larger bootstrap capacitor or hi and p1 laid
out by hand next to it, and both are open.
