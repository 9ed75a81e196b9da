# Block testbenches at the crossings

`make crossings` runs every block testbench once at four crossings of the ranges, outside CI.
Stage 1, stage 2, the booster and the level shift are taken from their extracted layouts,
the other blocks from their schematics.

| crossing | MOS | vdd | temperature | resistors and capacitors |
| --- | --- | --- | --- | --- |
| slow_cold | ss | 1.14 V | -20 C | typical |
| fast_hot_low | ff | 1.14 V | 85 C | best case |
| slow_bcs | ss | 1.14 V | -20 C | best case |
| fast_wcs | ff | 1.26 V | 85 C | worst case |

## Results

Against the rows of the drawn blocks (signoff/core.toml) and the checks the testbenches make:

| block | figure | limit | slow_cold | fast_hot_low | slow_bcs | fast_wcs |
| --- | --- | --- | --- | --- | --- | --- |
| levelshift | on level below v2 | 0.85 to 1.2 V | 0.943 | 0.940 | 0.938 | 1.049 |
| levelshift | off level above its node | 0.95 to 1.35 V | 1.159 | 1.125 | 1.146 | 1.271 |
| booster | output swing | 2.1 V | 2.279 | 2.278 | 2.278 | 2.519 |
| booster | hi swing | 0.7 V | 1.003 | 0.949 | 0.988 | 1.081 |
| stage1 | v2 at 30 uA | 2.15 V | 2.225 | 2.220 | 2.222 | 2.464 |
| stage2 | vout at 20 uA | 2.9 V | 3.010 | 2.953 | 3.024 | 3.231 |
| clockgen | low-side gap | | 13.5 to 14.6 ns | 12.4 to 13.6 ns | 12.5 to 13.4 ns | 13.8 to 15.4 ns |
| clockgen | booster input delay | | 4.2 to 5.5 ns | 2.7 to 4.0 ns | 3.2 to 4.3 ns | 4.8 to 6.6 ns |
| clockgen | runts, hold violations | none | 0, 0 | 0, 0 | 0, 0 | 0, 0 |
| clockgen | worst net stress | 1.35 V | 1.215 | 1.223 | 1.219 | 1.345 |
| comparator | hysteresis | | 4.52 mV | 4.89 mV | 4.44 mV | 4.98 mV |
| comparator | delay at 20 mV, fall and rise | | 19.9, 19.5 ns | 16.3, 17.5 ns | 16.9, 16.6 ns | 20.4, 23.7 ns |
| comparator | output in power-down | vdd | 1.14 | 1.14 | 1.14 | 1.26 |
| divider | worst fb error after a 50 mV step | | -6.8 % | -6.2 % | -8.5 % | +5.4 % |

The stage 2, clockgen and level shift rows are from `python3 benches/crossings.py` on the
timers whose gap follows the refill and the 14 um transfer resistors (hot-low supply note),
with the stage 2 and level shift testbenches driven with the clockgen's timing at the slow
corner (gap 16 ns, booster input cleared 5 ns after its plate falls). The stage 1 row is from
a run after its refill NMOS was widened to 40 um (stage 1 refill note); with 20 um it gave
2.227, 2.222, 2.224 and 2.466 V. The comparator rows were run again on the present cell
(comparator note). The booster rows are from `python3 benches/crossings.py
benches/blocks/booster.sp` on the booster with the short input inverter and its MOS capacitors;
the divider rows were not run again.

No crossing fails. The timers held the gap at 40.5 to 42.1 ns at fast_wcs before, with 47
runts and 9 hold violations, since they compensated the rhigh sheet against the NMOS
threshold, which holds only when both move the same way. Stage 2 alone gave 2.862 V at
fast_hot_low against its 2.9 V row with the 6.5 um resistors and the 28 ns gap. The whole pump
at that crossing and its two neighbours is in the hot-low supply note.
