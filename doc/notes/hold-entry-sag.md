# Node sag at hold entry

When a burst ends, the node that is high keeps delivering until the other plate rises one gap
later, so it gives about one and a half transfers and sags by up to 0.3 V at the fast corner.
The one-way keeper had set the input switch gate to the node's level before the sag, so when
the node fell at the restart the gate stood vdd plus the sag above it (1.5 V on the input
switch). A weak device across the keeper's diode now lets the gate follow the node down
during a hold, with a time constant of about 150 ns, which is too slow to drag the gate on a
5 ns falling edge.

A hold now refreshes both nodes before it holds them (see the stage 2 hold note), so this sag
no longer reaches a restart. The weak device stays in the drawn stage 2.
