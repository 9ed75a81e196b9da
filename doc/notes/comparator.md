# Comparator

The comparator is an NMOS pair (12/1 um each) with diode and cross-coupled PMOS loads, a
mirror second stage into a long NMOS sink pair, and two inverters to `out`. Its bias is an
rhigh resistor (14 segments of 300 um, about 12 MOhm) into a 0.5/2 um diode, and the tail
(10/2 um) takes 20 times that current, 2.3 uA at ff and 1.5 uA at tt. Hysteresis comes from
positive feedback. `out` and `outb` steer a small copy of the tail current (0.55/6.5 um source,
3 % of the tail) onto the side of the pair that won the last decision, so the other side must
overcome it before the output flips.

The first inverter is starved. Its NMOS leg runs through a 6/2 um device on nbias, which
passes at most 12 times the bias diode current (1.5 uA at ff). While bias_en is low, nbias is
clamped to vss and the starved leg is off, so `xpd_outb` holds `outb` low and `out` stays high.

| port | function |
| --- | --- |
| vdd, vss | core supply |
| inp | reference (vref in the pump) |
| inn | feedback (fb in the pump) |
| bias_en | bias on while high |
| out | high while inn is below the lower threshold, held high while bias_en is low |

## Current inside the pump

The pump drew 6.3 uA into the comparator at ff and 20 uA against 3.95 uA in the old block
testbench. A steady deck at ff with a 0 V source in the comparator's supply, 20 uA from the
start and 4 us of run, gave 6.34 uA over 1 to 4 us and 14 cmp cycles of about 245 ns. Reading
one cycle gives two causes:

- The old testbench took its current with fb 20 mV from vref. Inside the pump fb stays within
  15 mV of it, both halves of the second stage conduct, and the static current is 4.3 uA.
- On every rising edge of cmp, fb falls through the lower threshold at 60 to 160 mV/us. s2 then
  crossed the first inverter's input range over 20 to 30 ns, and the inverter (0.3/0.3 um PMOS
  against 0.6/0.13 um NMOS) and the 2/1 um output inverter behind it drew up to 78 uA. At
  4 MHz this was 2 uA on average. A DC sweep at ff showed the same window, with up to 13 uA
  through the first inverter while s2 sat between 0.5 and 1.0 V over 1.5 mV of input.

The load on `out` (the clockgen's 0.15/0.3 um inverter and 15 fF) takes about 0.1 uA at 4 MHz,
by calculation.

The testbench now carries three pump-like copies beside the one that measures delay and
thresholds. Each has its own supply source, its fb from a divider cell at code 8, vref
through 10 kOhm, and the clockgen's input on `out`. The vout waveforms are:

| copy | vout waveform | figure |
| --- | --- | --- |
| 20 uA | 2.775 to 2.869 V in 55 ns, back in 195 ns, 250 ns period, from the steady run at ff | idd_load_ua, 12 periods |
| no load | three 30 to 40 mV steps, then a linear decay over 10 us (100 kHz) | idd_burst_ua, 7 periods |
| slow | the same over 100 us (10 kHz) | idd_slow_ua, one period |

With the old cell the 20 uA copy draws 6.62 uA at ff, close to the 6.34 uA of the pump.

## What was tried

Each line is one run at ff of a shorter deck that holds the testbench's delay and threshold
copy and its 20 uA copy, without the two no-load copies.

- A starved first inverter (2/2 um on a 1/2 um diode) and a 0.6/0.3 um output inverter took
  the 20 uA copy from 6.62 to 4.85 uA with the delay unchanged (14.1 and 16.5 ns).
- A narrower input pair of the same area, 6/2 um and 4/3 um, was slower (18.1 and 19.9 ns
  falling) and widened the window to 7.0 and 8.8 mV, likely because the pair leaves weak
  inversion.
- The second stage sets most of the delay. Mirrors of 0.15 um cost 4.3 ns and saved 0.3 uA,
  and mirrors of 0.6 um saved 2 ns for 0.53 uA. With 0.2 um mirrors cmp of the 20 uA copy
  stopped toggling, and the cause was not read.
- A tail cut alone (8/2 um) saved 0.9 uA and cost 3.7 ns. A cross-coupled pair at 0.75 of the
  diode slowed both edges by 1.5 to 2.4 ns.
- The bias resistor was doubled with the diode halved (0.5/2 um), which keeps the tail near its
  old current at tt and ss and lowers it at ff. With the hysteresis source narrowed to 0.33/5.4 um
  to match, the window fell to 4.3, 3.5 and 2.8 mV at ff, tt and ss. A 0.55/6.5 um source, the
  width of the old one, restores 4.6 to 5.0 mV at every corner, and that is the cell.
- With the old 1/2 um diode and a 9/2 um tail, the 20 uA copy drew 4.23 uA with a rising delay
  of 17.9 ns, and 4.42 uA at 17.0 ns with 0.4 um mirrors.

Two longer bias resistors of the old cell were run earlier in the whole pump, one steady run at
tt and at ff and one wakeup run at ff each. They lowered the bias and slowed the comparator,
which is a different change from the one above:

| bias resistor, old cell | supply tt / ss / ff (uA) | delay tt / ss / ff (ns) | efficiency tt / ff | ripple at 20 uA, tt / ff (mV) | stress at ff, steady / wakeup |
| --- | --- | --- | --- | --- | --- |
| 150 um | 2.22 / 1.30 / 3.95 | 21.4 / 28.3 / 17.3 | 45.17 / 39.97 % | 95.0 / 111.6 | 1.355 / 1.355 V |
| 225 um | 1.57 / 0.91 / 2.84 | 26.5 / 36.3 / 20.8 | 45.81 / 40.76 % | 92.3 / 137.4 | 1.379 / 1.379 V |
| 300 um | 1.22 / 0.70 / 2.24 | 31.2 / 43.8 / 23.9 | 47.03 / 41.39 % | 98.0 / 140.5 | 1.378 / 1.377 V |

The slower comparator lets each burst run on, so the ff ripple at 20 uA came within 10 mV of its
150 mV limit. That is why the fast-corner delay of the cell must not grow.

## Results

Testbench figures come from `benches/blocks/comparator.sp` with the corner's libraries in a
header as `benches/crossings.py` writes it, one run per corner, schematic. Delay is at 20 mV
of overdrive through 50 kOhm, fall for a rising inn and rise for a falling one.

| figure | limit | old tt | old ss | old ff | tt | ss | ff |
| --- | --- | --- | --- | --- | --- | --- | --- |
| supply, 20 uA copy (uA) | 3.5 at ff, old at tt and ss | 3.30 | 1.71 | 6.62 | 2.44 | 1.68 | 4.04 |
| supply, no-load copy at 100 kHz (uA) | | not run | not run | 4.48 | 2.20 | 1.53 | 3.52 |
| supply, no-load copy at 10 kHz (uA) | | not run | not run | 4.36 | 2.19 | 1.53 | 3.49 |
| supply at 20 mV from vref (uA) | | 2.22 | 1.30 | 3.95 | 1.96 | 1.37 | 3.13 |
| delay, fall / rise (ns) | 17.3 at ff, 30 at ss | 21.4 / 20.8 | 28.3 / 27.9 | 17.3 / 16.2 | 19.0 / 19.6 | 22.8 / 22.4 | 15.7 / 17.3 |
| hysteresis (mV) | 4 to 6 | 4.88 | 4.72 | 5.43 | 4.59 | 4.60 | 4.97 |
| offset (mV) | | -0.58 | -0.50 | -0.58 | -0.76 | -0.49 | -1.23 |
| power-down supply (nA) | old | 0.41 | 0.14 | 14.0 | 0.38 | 0.20 | 12.2 |
| out in power-down (V) | vdd | 1.20 | 1.14 | 1.26 | 1.20 | 1.14 | 1.26 |

The 20 uA copy misses its 3.5 uA at ff by 0.54 uA. The old figures at tt and ss for the
20 uA copy come from the shorter deck of the list above, which holds the same copy, and the old
ff figures of the copies from the testbench before its shunt was added. The testbench's
`rshunt` adds 0.03 to 0.05 nA to the power-down figure. Without it the cell gave 0.35 nA at tt
and 0.150 nA at ss (one run each), so at ss the power-down supply is 7 pA above the old cell.

The input pair and the sink pair keep their sizes, so the offset sigma of 3 mV or less holds
and no mismatch run was made. The systematic offset at ff moved from -0.58 to -1.23 mV, which
lowers vout at code 8 by about 3 mV.

Stress was taken from one run at ff (the 20 uA copy with its divider for 3 us, bias_en low
from 3.2 to 4.2 us, then 1.8 us more), with `measure.stress` over the comparator's 29 MOS.
The largest value is 1.308 V (gate-source of `xbuffer1_n` as bias_en returns, with the starved
node 48 mV below vss), and 1.260 V while running. Every comparator net stays between -62 mV
(`foot`) and vdd + 38 mV (`s2`). The only added wire load on a stack node is 0.5 fF on `starve`.

## Crossings

`python3 benches/crossings.py benches/blocks/comparator.sp`, once:

| figure | slow_cold | fast_hot_low | slow_bcs | fast_wcs |
| --- | --- | --- | --- | --- |
| delay, fall / rise (ns) | 19.95 / 19.52 | 16.31 / 17.54 | 16.92 / 16.55 | 20.42 / 23.69 |
| hysteresis (mV) | 4.52 | 4.89 | 4.44 | 4.98 |
| offset (mV) | -0.42 | -1.08 | -0.35 | -1.55 |
| supply at 20 mV from vref (uA) | 1.65 | 2.82 | 2.11 | 2.02 |
| supply, 20 uA copy (uA) | 1.99 | 3.53 | 2.50 | 2.82 |
| supply, no-load copies at 100 and 10 kHz (uA) | 1.85, 1.85 | 3.14, 3.13 | 2.36, 2.36 | 2.30, 2.28 |
| power-down supply (nA) | 0.19 | 11.9 | 0.19 | 12.2 |
| out in power-down (V) | 1.14 | 1.14 | 1.14 | 1.26 |

Every run completed, and cmp followed fb in every copy. The fast_wcs crossing is the slowest at
23.7 ns, since worst-case rhigh lowers the bias with fast transistors.

## In the pump

From the CI run of the comparator change (extracted core), against the CI run of the revision before:

| figure | tt | ss | ff |
| --- | --- | --- | --- |
| efficiency at 20 uA | 45.34 % (45.17) | 46.36 % (46.6) | 40.86 % (40.0) |
| ripple at 20 uA | 94.4 mV (95.0) | 69.1 mV (71.3) | 111.3 mV (111.6) |
| no-load supply current | 8.75 uA (9.05) | 6.07 uA (5.99) | 14.70 uA (16.15) |
| wake-up | 1.87 us (1.87) | 2.31 us (2.32) | 1.57 us (1.57) |

The bias now settles more slowly. In a deck of its own with bias_en stepped at ss (comparator
alone, fb 10 mV under vref), nbias reached 90 % of its final level 1.52 us after the step,
against 0.43 us for the cell before. In the ss wakeup run the comparator's hysteresis switch
xhyst_2 saw 1.258 V gate-drain at 1.558 us, 1.06 us after bias_en rose, the only entry of that
run above 1.25 V (census note).

## Not run

- The supply current of the comparator inside the pump was not measured again with a source in
  its supply; the 4.04 uA above is from the pump-like testbench.
- The pump-like copies are open loop. Their vout waveforms are fixed, so a faster or slower
  decision does not change the burst as it would in the pump.
- The old cell was not run in the no-load copies at tt and ss.
- No mismatch run of the window was made on this cell. The old cell's window stayed between
  4.34 and 5.16 mV over 20 samples at tt.
