# Power-down operating point

The wakeup and powerdown benches start from the DC operating point of the power-down state.
That state is what a long power-down leaves behind, and it differs from the state just after
a disable in every node that was only held by a stored charge.

## Pre-charge held by a stored level

The pre-charge PMOS took its gate from the bootstrap node of a booster, which is kicked one
vdd below v2 when pre rises. At the operating point no kick exists, the gate sat at v2 and the
pre-charge was off: v2 settled at 1.094 V at tt on leakage alone.

We added a static keeper beside the pre-charge device. Its gate sits one NMOS diode above
ground while pre is high, so it holds v2 at vdd with about 1 V of gate drive for as long as
power-down lasts. A PMOS with its gate at vdd takes the keeper's gate to v2 as soon as v2
passes vdd + |Vtp|, so the keeper never sees more than about 1.15 V and is off in operation.
The same keeper ends every entry decay, which the booster-driven device alone stopped near
vdd + |Vtp|.

## Weak holds that went wrong

A first attempt held the bootstrap nodes with leakage-sized pull-downs made of four
80 um long NMOS in series. In transient the nodes between them reached 13 V, so we dropped
them rather than trust the model that far outside its measured lengths.

## Convergence at the slow corner

At ss, 1.14 V and -20 C the operating point failed outright (gmin and source stepping both
failed), because many nodes are held only by sub-picoampere leakage. ngspice's rshunt of 1 TOhm
to ground with gmin = 1e-13 converges at every corner. The shunt is a load of about 1 pA per
node, which is more than the real leakage at -20 C, so it pulls every weakly held node
towards ground. It showed us three such nodes, each of which now has a static level:

| node | at the slow operating point | now held by |
| --- | --- | --- |
| bypass switch gate | 0.70 V, then kicked to -0.28 V when byp rose | a two-diode chain from v2 that bounds the kick |
| stage 2 keeper middle node | 0.20 V, which would put 2.1 V on the keeper switch at wake-up | a weak diode from v2 |
| n-wells whose two terminals are equal | up to 0.45 V under them | a diode from each terminal into the well |

The shunt adds under 1 nA to the power-down current at the fast corner.
