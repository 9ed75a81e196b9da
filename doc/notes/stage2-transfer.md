# Stage 2 transfer size

With the low-side gap, stage 2 transfers only in the window between the gap and the next
edge, about 20 ns. The first output switches (3/0.5 um) were saturated with a full vdd of gate
drive, and their current differs about six times between the slow, cold and the fast, hot
corner. The fast corner transferred 8 pC per edge, which drooped the delivering node by
0.2 V and put 1.5 V on the input switch once the node fell.

The transfer now runs through a folded rppd resistor of about 3.7 kOhm in series with a 4 um
switch, so its size follows the sheet resistance (within 10 % over the corners) and the
headroom between the flying node and vout.

During the gap both flying nodes sit near v2 while vout is 0.35 to 0.6 V higher, so each
output switch sees that voltage from vout to its gate and conducts backwards weakly. We
measured the device alone at 0.1 to 20 uA for 0.4 to 0.6 V over the corners. This reverse
charge goes from vout to v2 and is pumped up again, so it costs efficiency rather than
output, and the efficiency row carries it.
