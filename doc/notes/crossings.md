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
| levelshift | on level below v2 | 0.85 to 1.2 V | 0.940 | 0.938 | 0.935 | 1.047 |
| levelshift | off level above its node | 0.95 to 1.35 V | 1.163 | 1.130 | 1.150 | 1.275 |
| booster | output swing | 2.1 V | 2.279 | 2.278 | 2.278 | 2.519 |
| booster | hi swing | 0.7 V | 1.001 | 0.946 | 0.985 | 1.079 |
| stage1 | v2 at 30 uA | 2.15 V | 2.225 | 2.220 | 2.222 | 2.464 |
| stage2 | vout at 20 uA | 2.9 V | 2.962 | **2.862** | 2.970 | 3.132 |
| clockgen | low-side gap | | 22.3 to 23.4 ns | 25.1 to 26.3 ns | 18.4 to 19.2 ns | **40.5 to 42.1 ns** |
| clockgen | booster input delay | | 10.3 to 11.6 ns | 9.6 to 10.8 ns | 9.0 to 10.1 ns | 15.0 to 16.8 ns |
| clockgen | runts, hold violations | none | 0, 0 | 0, 0 | 0, 0 | **47, 9** |
| clockgen | worst net stress | 1.35 V | 1.225 | 1.223 | 1.241 | 1.345 |
| comparator | hysteresis | | 4.52 mV | 4.89 mV | 4.44 mV | 4.98 mV |
| comparator | delay at 20 mV, fall and rise | | 19.9, 19.5 ns | 16.3, 17.5 ns | 16.9, 16.6 ns | 20.4, 23.7 ns |
| comparator | output in power-down | vdd | 1.14 | 1.14 | 1.14 | 1.26 |
| divider | worst fb error after a 50 mV step | | -6.8 % | -6.2 % | -8.5 % | +5.4 % |

The stage 1 row is from `python3 benches/crossings.py benches/blocks/stage1.sp`, run again
after its refill NMOS was widened to 40 um (stage 1 refill note); with 20 um it gave 2.227,
2.222, 2.224 and 2.466 V. The comparator rows were run again on the present cell (comparator
note). A stage 2 with series switches, which was not kept (stage 2 gap note), gave 3.006, 2.926,
3.017 and 3.215 V. The other rows were not run again.

Two crossings fail, and both stand in the pending list.

- The clockgen timers compensate the rhigh sheet against the NMOS threshold, which holds
  when both move the same way, as they do over the corners. With fast transistors against
  worst-case resistors both lengthen the gap, to 41 ns of a 50 ns half period. Stage 2 then
  has about 6 ns to transfer, and the plates show runts. The testbench's hold windows also
  assume a gap under 40 ns, so part of the nine hold violations is that window.
- Stage 2 alone, with fast transistors at 1.14 V and 85 C, gives 2.862 V at 20 uA against
  the 2.9 V of its block row. The whole pump has not been run at this crossing.
