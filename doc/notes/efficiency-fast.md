# Efficiency at the fast corner

The steady run at ff gave 40.5 % at 20 uA against the 45 % row (extracted core, CI run of the
revision with the 20 um stage 1 refill NMOS), and gives 40.0 % with the 40 um one (CI run of
the README, stage 1 refill note). To see where
the supply current goes, one wakeup run at ff was made with a 0 V source in the vdd pin of
each block, and the last 1.75 us of the run (seven whole cmp cycles at 20 uA, settled) were
averaged. That window gives 40.6 %, close to the steady figure.

| block | supply current (uA) |
| --- | --- |
| stage 1 | 53.8 |
| stage 2 | 41.2 |
| clockgen | 6.8 |
| comparator | 6.3 |
| three boosters | 1.4 |
| divider, pre-charge | 0.01 |
| total | 109.5 |

A lossless 3 vdd pump would draw 60 uA for 20 uA out, and 45 % allows 98.8 uA at 1.26 V.

The current through the stage 2 transfer resistors was taken from the voltage across them.
Forward, they carry 33 uA on average. Backwards, from vout into the stage 2 flying nodes,
they carry 12.5 uA. This is the reverse conduction in the low-side gap (stage 2 transfer
note): both flying nodes sit near v2 while vout is 0.4 to 0.5 V higher, and at ff an output
switch with its gate at v2 is above threshold. Each microamp that returns to v2 must be
pumped through stage 2 again. If it costs as much supply current as it carries, which is an
estimate and was not run, removing it would bring the figure to about 46 %. With 0.4 to
0.5 V across it, the 4/0.13 um switch alone passes 18 to 51 uA at ff and 2.6 to 16 uA at tt
(device at its operating point, one run each).

## Runs

Both runs below had the 40 um stage 1 refill NMOS that was tried at the time and not kept
(stage 1 refill note).

| change | efficiency, wakeup at ff, last 1.75 us | reverse current | worst stress |
| --- | --- | --- | --- |
| none | 40.2 % | 12.8 uA | 1.355 V, stage 2 input switch at a hold entry |
| stage 2 output switches 6/0.3 um in place of 4/0.13 um | 41.0 % | 10.6 uA | 1.375 V, stage 2 at 1.93 us |

A longer channel cuts the reverse current by only a third, because the switch is above
threshold rather than below it, and the slower switch raised the stage 2 stress, so the change
was not kept. The reverse current scales with the length of the gap, which the timers hold at
about 26 ns at every corner, and with the threshold of the output switch. Neither a shorter
gap at ff nor an output switch that is held off through the gap had been tried at that point.

## Series switches and a compact clockgen

- Stage 2 with a series switch on each flying node, held off through the gap by a copy of the
  other input switch's gate (stage 2 gap note), gave 40.35 % at ff in a CI run, against an
  estimate of about 46 % from the stage 2 testbench, and it broke the ss wake-up (1.699 V on
  an output switch at the handover). Not kept.
- The compact clockgen of 150 devices gave 46.30 % at ff with a 4.3 ns gap and 44.52 % with
  a 7 ns gap, and 49.64 % at tt (compact clockgen note), but it is not yet in the pump.

## A starved comparator output

The comparator's first output inverter is now starved from its bias, and its bias resistor is
300 um. In its testbench, loaded and driven as in the pump, it takes 4.04 uA at ff against
6.62 uA before (comparator note). In the CI run of that change the efficiency at ff was
40.86 % against 40.0 %, and at tt 45.34 % against 45.17 %.

## A slower comparator

A comparator bias resistor of 300 um in place of 150 um gave 41.4 % at ff and 47.0 % at tt,
but raised the ff ripple at 20 uA to 140.5 mV and the ff stress to 1.378 V (comparator note).
It was not kept.

## A shorter gap

The gap is the time for the timer string to fall to the detector's threshold at tapg. Moving
tapg down the string, with the string's total length kept so the booster delay stays, was run
in the clockgen block bench at each corner (one run each, gap of q and qb, shortest to longest):

| timer resistors above and below tapg | gap, tt (ns) | gap, ss (ns) | gap, ff (ns) |
| --- | --- | --- | --- |
| 18 and 14.5 um (this revision) | 27.8 to 29.0 | not run | 26.2 to 27.2 |
| 20.5 and 12 um | 26.8 to 28.1 | 24.6 to 25.8 | 25.9 to 27.0 |
| 27 and 5.5 um | 23.2 to 24.5 | 16.8 to 18.0 | 24.2 to 25.2 |

The tap moves the gap most at ss and least at ff, where the detector's threshold is low and
its current high: the third setting took 2 ns off the ff gap, which would remove about
8 % of the reverse charge, while the ss gap fell to 16.8 ns, under the 22 ns end of its
budget, with the booster lead at 16.3 ns against its 15 ns. So the ff gap cannot come down
far enough to matter before the ss gap breaks its budget. The change was not kept and no
whole-pump run was made with it. The first row's ff figure is from the clockgen gap switch
note's run; its ss gap was not run on this revision.

## A gap that follows the refill

The gap now ends a refill time after the input switch turns on, from a weak PMOS charging a MOS
capacitor, and the stage 2 transfer resistors are 14 um long (hot-low supply note). The ff gap
is 11.8 to 12.8 ns in the clockgen testbench. In the CI run of that change the efficiency at ff
was 43.05 % against 40.86 %, and at tt 46.92 % against 45.34 %. With the short booster input
inverter and its MOS capacitors, the CI run of the README gives 43.00 % at ff and 46.85 % at tt.
The row is still missed at ff by 2.00 points.
