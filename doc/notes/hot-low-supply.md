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

One `make hotlow` on the extracted core of this revision:

| figure | tt_hot_low | slow_hot_low | fast_hot_low |
| --- | --- | --- | --- |
| efficiency at 20 uA (%) | 33.76 | 37.12 | 31.48 |
| supply current (uA) | 145.4 | 132.3 | 155.4 |
| stage 1 (uA) | 73.8 | 73.3 | 72.6 |
| stage 2 (uA) | 60.0 | 48.8 | 69.6 |
| clockgen (uA) | 6.50 | 5.76 | 7.23 |
| comparator (uA) | 2.73 | 2.19 | 3.34 |
| three boosters (uA) | 2.45 | 2.23 | 2.63 |
| forward through the transfer resistors (uA) | 47.2 | 36.7 | 56.7 |
| back through the transfer resistors (uA) | 26.5 | 16.1 | 35.7 |
| cmp high (%) | 83.3 | 85.0 | 76.2 |
| mean v2 (V) | 2.230 | 2.230 | 2.221 |
| mean vout (V) | 2.798 | 2.798 | 2.789 |
| wake-up (us) | 2.37 | 2.77 | 2.02 |
| stress (V) | 1.223 | 1.226 | 1.227 |
| forward bias (ns) | 0.11 | 0.18 | 0.08 |

The divider and the pre-charge take under 0.01 uA. The row misses by 8 to 14 points.

Stage 2 passes 1.7 to 2.7 times the net output forward, and the difference comes back from
vout through the output switches. Read from the slow_hot_low waveform (5.0 to 5.2 us), each
plate is high for only 18 ns of its 50 ns half period, and the low-side gap lasts 31 ns. Through
the whole gap both flying nodes sit within 50 mV of v2 while vout is 0.57 V above it. At 85 C that
is well above the threshold of the 4 um output switches, and each carries 13 to 21 uA back from
vout. Charge that flows back must be lifted by a plate again, whether it returns to v2 through
an input switch or waits on its flying node, so every microamp of it costs stage 2 a microamp
of supply. The same gap costs less where v2 is higher, at 1.2 and 1.26 V, and at -20 C,
where the threshold is higher.
