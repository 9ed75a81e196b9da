# Stage 1 refill device at the fast corner

Early in a fast wake-up the stage 1 refill NMOS saw 1.372 V between gate and drain (1.07 us,
extracted core). While the bypass joins vout to v2, the node that delivers shares its charge
with v2, vout and the load capacitor, 60 pF against the 45 pF flying capacitor, and droops by
0.6 V in one half period. When its plate falls it lands 0.27 V under vdd, while the facing
node has just been raised to 2 vdd. The refill NMOS between them has the raised node on its
gate and the low node on its drain, so it sees vdd plus that undershoot until it has refilled
the node, about 10 ns later. The plate edge itself is over in a fraction of a nanosecond,
because the plate only moves the flying node's own parasitic until the refill device
conducts. After a re-enable in pdentry the same device saw 1.363 V for the same reason: the
delivering node had followed v2 down through the entry.

The plates of a cross-coupled pair cannot be skewed to help. If the rising plate goes first, both
nodes are high together and each refill device empties its node into vdd. If the falling
plate goes first, the refill device stays off until the other node rises, and the undershoot grows.

## Runs

Each row is one wakeup and one pdentry run at ff on the extracted core, with the rest of the
circuit as it stood then.

| change | wakeup, stage 1 | wakeup, worst | pdentry, stage 1 | stage 1 block bench, ss |
| --- | --- | --- | --- | --- |
| none | 1.372 V at 1.07 us | 1.372 V | 1.363 V at 3.52 us | v2 2.230 V at 30 uA |
| 3.5 kOhm rppd in series with each output switch | 1.380 V at 0.92 us | 1.437 V, stage 2 at 4.55 us | 1.432 V at 3.52 us | 2.113 V, under the 2.15 V row |
| refill NMOS 40 um in place of 20 um | 1.321 V at 0.92 us | 1.363 V, clockgen gap switch | 1.353 V at 0.17 us | 2.228 V |
| refill NMOS 40 um and the clockgen gap switch note | 1.321 V at 0.92 us | 1.355 V, stage 2 hold entry | 1.353 V at 0.17 us | 2.228 V |

The resistor slowed the transfer, but it also kept the raised node at 2 vdd instead of letting
it share at once with v2, so the refill device saw more, and the block row at ss failed.

The wider refill NMOS refills the undershoot in half the time, and at ff neither the wake-up
nor the re-enable in pdentry reaches 1.35 V on stage 1 any more. Its gate and drain add
capacitance to both flying nodes, which costs efficiency at tt: 45.17 % at 20 uA with it
(steady deck of 15 us, extracted core) against 45.59 % without it (22 us deck, CI run of the
revision before), close to the 0.43 points that the two widths gave with the same 22 us deck
earlier. That leaves a small margin on the efficiency row at tt, which a slower comparator
would have widened at the price of the ff ripple and stress (comparator note). It is kept: the
same run set at ff, one steady, one wakeup and one pdentry run each, gave the figures below,
which the CI run of that revision repeated to the last digit:

| figure at ff | 20 um (CI run of the revision before, 22 us steady deck) | 40 um (15 us steady deck) |
| --- | --- | --- |
| stage 1 refill NMOS, wakeup | 1.372 V at 1.07 us | 1.286 V at 1.12 us |
| worst stage 1 device, wakeup | 1.372 V, refill NMOS | 1.321 V at 0.92 us, plate driver xpa2 |
| worst stress, wakeup | 1.372 V, stage 1 | 1.355 V, stage 2 hold entry |
| worst stress, pdentry | 1.361 V, stage 1 | 1.345 V, clockgen and booster |
| worst stress, steady | 1.354 V, stage 2 hold entry | 1.355 V, stage 2 hold entry |
| efficiency, steady | 40.5 % | 40.0 % |

so pdentry meets its row at ff and the stress rows at ff are left to the stage 2 hold entry
(stage 2 hold note).

With the wider refill NMOS, pdentry's worst figure came from the first plate edge of the run,
0.17 us after the start (1.353 V on a plate driver PMOS). The bench starts from held levels
with both plates low, v2 at 2.38 V and the flying nodes at vdd, so v2 flows into the flying
nodes until the first edge, and a node left above vdd is emptied into vdd and pulls its plate
90 mV under ground. No sequence of the pump produces that state, and the wakeup bench covers
the start from power-down, so pdentry now opens its stress and junction window at 1 us, as
steady does, before its first entry at 1.5 us.
