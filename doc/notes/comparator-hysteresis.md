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
