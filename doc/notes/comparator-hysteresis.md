# Comparator hysteresis

The first comparator took its hysteresis from a cross-coupled PMOS pair wider than the diode loads, as in the usual two-stage design. The window moved the wrong way over the corners. With the cross-coupled pair at 1.35 times the diode, we measured 4.9 mV at the slow corner, 3.4 mV at typical and 1.6 mV at the fast corner, and near a ratio of 1.2 it vanished at typical.

The cause is the drain voltage of the cross-coupled device at the trip point. It sits well below that of the diode it mirrors, so channel-length modulation and the onset of triode operation eat most of the intended ratio. The loss grows with current and with a lower PMOS threshold, which is why the fast corner lost the most.

We now set the window with positive feedback from the output:

- A small copy of the tail current is steered by `out` and its complement onto the input side that won the last decision, so the other side must overcome it before the output flips.
- The copy comes from a 0.55/5.4 um device. Its threshold is lower than that of the 2 um tail, so its share of the current falls with temperature and offsets the rising slope of the weak-inversion input pair.
- The cross-coupled pair stays at 0.6 of the diode loads. It adds gain and cannot latch.

| corner | hysteresis (mV) | delay at 20 mV (ns) |
| --- | --- | --- |
| slow (ss, 1.14 V, -20 C) | 4.72 | 28.3 |
| typical | 4.88 | 21.4 |
| fast (ff, 1.26 V, 85 C) | 5.43 | 17.3 |

Across 20 mismatch samples at typical the window stayed between 4.34 and 5.16 mV.

## Bias current

With its 150 um bias resistor the comparator draws 2.22 uA at tt and 3.95 uA at ff in its block
bench, and 6.3 uA at ff inside the pump (efficiency at ff note), against the architecture's
2 uA. Two longer resistors were run, one comparator block bench at each corner:

| bias resistor | supply current tt / ss / ff (uA) | delay at 20 mV, tt / ss / ff (ns) | hysteresis tt / ss / ff (mV) |
| --- | --- | --- | --- |
| 150 um (this revision) | 2.22 / 1.30 / 3.95 | 21.4 / 28.3 / 17.3 | 4.88 / 4.72 / 5.43 |
| 225 um | 1.57 / 0.91 / 2.84 | 26.5 / 36.3 / 20.8 | not read |
| 300 um | 1.22 / 0.70 / 2.24 | 31.2 / 43.8 / 23.9 | 4.97 / 4.97 / 5.28 |

The window does not move, since it is a ratio of two currents from the same bias, but the
delay at ss passes the architecture's 30 ns. Each was then run in the whole pump, one steady
run at tt and at ff and one wakeup run at ff on the extracted core, with the stage 1 refill
NMOS of this revision:

| bias resistor | efficiency tt / ff | ripple at 20 uA, tt / ff (mV) | ripple at no load, tt / ff (mV) | stress, steady / wakeup at ff |
| --- | --- | --- | --- | --- |
| 150 um | 45.17 / 39.97 % | 95.0 / 111.6 | 79.6 / 110.4 | 1.355 / 1.355 V |
| 225 um | 45.81 / 40.76 % | 92.3 / 137.4 | 97.7 / 110.4 | 1.379 / 1.379 V |
| 300 um | 47.03 / 41.39 % | 98.0 / 140.5 | 98.1 / 89.9 | 1.378 / 1.377 V |

The no-load ripple in this table comes from the single no-load cycle of the steady bench, which
depends on the bench's starting state (design review RC13), so it does not rank the
resistors. The efficiency gains far more than the microamp saved, which is worth about 0.4 points at tt.
The likely reason, not counted from the waveforms, is that a slower decision lets each burst
run on, so there are fewer holds, and each hold entry and restart costs charge. The ripple at
20 uA at ff comes within 10 mV of its 150 mV row, and the stage 2 hold entry at ff, where the
stress row is still open (stage 2 hold note), reaches 1.378 V; why it rises was not read from
the waveforms. The resistor stays at 150 um, and the efficiency at tt keeps its small margin.
