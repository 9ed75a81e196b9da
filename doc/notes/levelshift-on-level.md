# Level shift on level

The level shift moves the booster's 0 to v2 swing up to the input switch gate u. Its stored
charge sets both the on and the off level, and every version of it met one of three faults.

## Faults met

- The gate keeper alone (a diode from the flying node to u) also lifted u in the park, where
  the flying node sits at v2. u then rested at v2 - |Vtp|, the first kick put the off level
  0.5 V above the flying node and the on level stayed 0.5 V under v2, too weak to refill the
  node. We put a switch with its gate at v2 in series with the diode, so the keeper acts only
  while the node is above v2 + |Vtp|.
- A three-diode clamp from v2 set the park level. It drops 0.65 V at the fast corner and
  1.33 to 1.45 V at the slow one, so the first kick put u 1.5 to 1.68 V above the fallen node
  at the fast corner, and the parked gate saw 1.45 V at the slow one. No clamp of diodes fits
  the window of 0.9 to 1.35 V below v2 at every corner.
- A plain keeper from the node to u drags u down with its node on every falling edge, as the
  plan's review foresaw.

## Fix

Seven equal rhigh units divide v2 against the booster output. The tap rests at 4/7 v2 while
the booster output is low and at v2 while it is high, and an NMOS with its gate at v2 joins u
to the tap in the low state only. That sets the on level at 3/7 v2 below v2 (0.96 to 1.08 V
over the corners) by a ratio of equal resistors, from the first edge of a wake-up on. With the
tap at v2 the NMOS is off and sees no more than vdd. Two capacitors make the tap follow every
booster edge in the same ratio, so the NMOS stays off while u is kicked. The coupling of 0.87
puts the kicked off level about 0.15 V under the flying node's high level, which keeps MP2 off
and leaves it no more than vdd plus the transfer droop once its node has fallen.

The one-way keeper holds u at its node through a hold of any length. A weak device across
its diode lets u follow a node that sags during a long high phase, and slowly enough that a
falling edge barely drags it.

The divider draws v2/1.5 MOhm while the booster output is low, about 1.6 uA at vdd over both
sides at full load and nothing in power-down, where the booster inputs are high.
