# Efficiency at low supply and high temperature

The locked corners never join the low supply with the high temperature. `make hotlow` runs the
whole pump at 1.14 V and 85 C with typical, slow and fast transistors (`benches/hotlow.toml`),
outside CI, and holds it to the specification's 45 % efficiency as a row of that file.

| crossing | MOS | vdd | temperature | resistors and capacitors |
| --- | --- | --- | --- | --- |
| tt_hot_low | tt | 1.14 V | 85 C | typical |
| slow_hot_low | ss | 1.14 V | 85 C | worst case |
| fast_hot_low | ff | 1.14 V | 85 C | best case |

The bench (`benches/supply.py`) runs the wakeup deck as it stands, with a 0 V ammeter in the vdd
pin of each block, and reads one raw file. The window runs over whole comparator cycles from
4 us, where the output has settled, to the end of the run at 7.5 us. Efficiency is 20 uA times
vout over the power from vdd, as in the steady bench. The current through the two stage 2
transfer resistors is taken from the voltage across them and the resistance of a copy of the
resistor in the deck, and split into its forward and its reverse part. The wake-up time, the
stress and the forward bias of the same run are printed as in the wakeup bench.

## Results

One `make hotlow` on the extracted core of each revision. The row is still missed, by 3.7 to
8.5 points, and stands in signoff/pending.

| figure | tt_hot_low, before | after | slow_hot_low, before | after | fast_hot_low, before | after |
| --- | --- | --- | --- | --- | --- | --- |
| efficiency at 20 uA (%) | 33.76 | 39.25 | 37.12 | 41.39 | 31.48 | 36.57 |
| supply current (uA) | 145.4 | 125.0 | 132.3 | 118.6 | 155.4 | 134.0 |
| stage 1 (uA) | 73.8 | 69.1 | 73.3 | 69.0 | 72.6 | 70.5 |
| stage 2 (uA) | 60.0 | 43.8 | 48.8 | 38.9 | 69.6 | 49.6 |
| clockgen (uA) | 6.50 | 7.07 | 5.76 | 6.38 | 7.23 | 7.97 |
| comparator (uA) | 2.73 | 2.74 | 2.19 | 2.21 | 3.34 | 3.38 |
| three boosters (uA) | 2.45 | 2.22 | 2.23 | 2.05 | 2.63 | 2.57 |
| forward through the transfer resistors (uA) | 47.2 | 65.9 | 36.7 | 56.8 | 56.7 | 76.1 |
| back through the transfer resistors (uA) | 26.5 | 23.7 | 16.1 | 14.8 | 35.7 | 33.4 |
| cmp high (%) | 83.3 | 64.9 | 85.0 | 64.9 | 76.2 | 62.2 |
| mean v2 (V) | 2.230 | 2.217 | 2.230 | 2.222 | 2.221 | 2.211 |
| mean vout (V) | 2.798 | 2.797 | 2.798 | 2.797 | 2.789 | 2.793 |
| wake-up (us) | 2.37 | 2.37 | 2.77 | 2.81 | 2.02 | 2.11 |
| stress (V) | 1.223 | 1.223 | 1.226 | 1.225 | 1.227 | 1.219 |
| forward bias (ns) | 0.11 | 0.11 | 0.18 | 0.18 | 0.08 | 0.08 |

The divider and the pre-charge take under 0.01 uA.

With the short booster input inverter and its MOS capacitors in all three boosters, one more
`make hotlow` gave 39.25, 41.31 and 36.50 % (tt_hot_low, slow_hot_low, fast_hot_low), from
125.0, 118.8 and 134.2 uA of supply. The three boosters draw 2.44, 2.24 and 2.77 uA, 0.2 uA more
than in the table, since their input stages now charge two MOS capacitors on every edge; the
worst stress is 1.206, 1.212 and 1.205 V.

## Cause

Stage 2 passed 1.7 to 2.7 times the net output forward, and the difference came back from vout
through the output switches. Read from the slow_hot_low waveform before the change (5.0 to
5.2 us), each plate was high for only 18 ns of its 50 ns half period, and the low-side gap
lasted 31 ns. Through the whole gap both flying nodes sat within 50 mV of v2 while vout was
0.57 V above it. At 85 C that is well above the threshold of the 4 um output switches, and each
carried 13 to 21 uA back from vout. The timers held the gap at 25 to 32 ns at every corner and
crossing, twice what the refill needs, and 31 ns at slow_hot_low. The same gap costs less
where v2 is higher, at 1.2 and 1.26 V, and at -20 C, where the threshold is higher.

Charge that flows back must be lifted by a plate again, whether it returns to v2 through an
input switch or waits on its flying node. In the stage 2 testbench at fast_hot_low (v2 from a
2.22 V source through 100 Ohm, vout held at 2.8 V), an input switch turned on only from 3 to
11 ns after its plate fell moved less charge to vout for more supply than the gated switch of
the cell, 23.2 against 28.2 uA out for 78.0 against 70.7 uA from vdd at a 26 ns gap.

## The change

- The gap ends a refill time after the input switch turns on, not at a fixed time. Each clockgen
  timer's delay flag now starts a weak PMOS charging a 2.5/2.5 um NMOS capacitor, and the gap
  flag falls when that node crosses an inverter's threshold, so the part of the gap after the
  switch turns on follows PMOS drive, as the refill does. The booster delay is 3 to 6.5 ns
  and the gap 12 to 16 ns at the corners.
- The stage 2 transfer resistors are 14 um long in place of 6.5 um, so a transfer in the wider
  window after the short gap is no larger at the fast corner than before.

Clockgen testbench, gap from the fall of one plate to the rise of the other and runts, before
and after (crossings of `make crossings`, run by the same script):

| case | gap before (ns) | gap after (ns) | runts and hold violations after |
| --- | --- | --- | --- |
| tt | 27.8 to 29.0 | 12.2 to 13.5 | 0, 0 |
| ss | 26.4 to 27.6 | 14.4 to 15.6 | 0, 0 |
| ff | 26.2 to 27.2 | 11.8 to 12.8 | 0, 0 |
| tt_hot_low | 28.9 to 30.2 | 14.6 to 15.9 | 0, 0 |
| slow_hot_low | 31.2 to 32.5 | 17.7 to 19.1 | 0, 0 |
| fast_hot_low | 25.3 to 26.4 | 12.4 to 13.6 | 0, 0 |
| fast_wcs | 40.5 to 42.1 | 13.8 to 15.4 | 0, 0 |

## What is left

At fast_hot_low the comparator now calls for the plates 62 % of the time, and most of the back
current flows while stage 2 is parked for a half period at a hold entry, both nodes at v2 and
both output switches with their gates at v2. In a 300 ns window of the fast_hot_low waveform of
the first attempt below (5.0 to 5.3 us), 6.3 of the 6.5 pC that flowed back flowed with both
plates low: 60 ns in the park of one hold entry and about 10 ns at each of two normal edges. A
hold that parks for one gap instead of a half period would remove most of it, but it gives the
booster of the plate that falls an input pulse of 4 to 6 ns (second attempt below).

## Attempts

One `make hotlow` and the steady, wakeup, pdentry and powerdown benches at tt, slow and fast
(`signoff sim`) for each, on the extracted core.

1. The gap from a MIM capacitor of 5 x 5 um (gap 9.4 ns at ff, 12 ns at tt, 16 ns at ss) and
   12 um transfer resistors. Efficiency 40.03, 42.07 and 37.09 % at the three crossings, 48.33 %
   at tt and 44.28 % at fast in steady. At fast the output switches saw 1.368 V 0.13 us after
   the step to 20 uA, because the node that had just delivered was refilled while v2 itself
   sagged by 0.12 V, and the fast wakeup run stopped at 1.126 us with 'timestep too small' at
   clk, as the delay flag of a timer fell. Not kept.
2. The first attempt with 14 um resistors and a hold that raises both plates once the gap has
   run out, instead of a half period later. The booster input of the plate that fell was low
   for only 4 to 6 ns, the booster's bootstrapped gate was kicked above v2, and its NMOS keeper
   saw 1.94 to 2.09 V. Efficiency fell to 27.2, 30.3 and 24.5 %. Not kept.
3. The first attempt with the NMOS capacitor, which lengthens the fast gap to 12 ns, and 14 um
   resistors (the change above). Kept. Its pdentry run at slow did not find its operating
   point and started from a transient one, with vout at 1.88 V instead of 2.8 V, and at the
   re-enable the bypass switch's gate selectors saw 1.418 V. The steady run at slow of the
   first attempt had not found its operating point either. The steady and pdentry benches now
   hold the bypass switch gate at vout while the operating point is found, and a run whose
   operating point did not converge fails.
