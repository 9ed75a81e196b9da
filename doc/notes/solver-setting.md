# Solver setting of the whole-pump benches

Every whole-pump bench is one continuous ngspice run with gear integration, reltol = 1e-3,
trtol = 1, a largest step of 0.2 ns, rshunt = 1e12 and gmin = 1e-13 (powerdown: reltol =
1e-4 and no step bound, since nothing switches). The earlier setting, gear at reltol = 2e-3
with segment restarts, put the wake-up output 76 mV under the converged solution; the
restarts are gone.

## A stall that depended on the order of the equations

With ngspice's default trtol of 7, the wakeup deck at tt ran through in a run made outside
`signoff`, and stopped in `signoff run` at 5.625 us with 'timestep too small', naming clk.
The circuit was the same in both; only the header and the order of the subcircuits differed,
so the matrix was ordered differently. The stop fell 4.8 ns after a clock edge, while the
clockgen raised both stage 2 plate commands together at the start of a hold's second half
period, an ordinary switching event with no node outside its rails. Three variants of the
stopped deck were run from the start:

| variant | result | wall time, 7.5 us |
| --- | --- | --- |
| itl4 = 100 | stopped at the same time point | |
| trtol = 1 | ran through | 22 min |
| chgtol = 1e-16 | ran through | 26 min |
| largest step 0.1 ns | ran through | 23 min |

More Newton iterations per point did not help, and each tighter truncation setting ran
through, so the stop came from a step that the looser truncation control let grow into the
event. No fault of the circuit was found. The decks now use trtol = 1, the variant that ran
fastest; the three variants agree on the wake-up figures to 0.2 ns of wake time and 7 mV of
stress.

## Half the tolerance

Each bench was run once more at half its reltol, with everything else the same: the extracted
core, tt (powerdown at ff, where its row binds), one thread per run. These runs were made on an
earlier revision, with the 20 um stage 1 refill NMOS, the clockgen gap detector load below its
switch and a steady deck of 22 us, and the figures at reltol 1e-3 are those of that revision's
CI run. They have not been repeated on this revision. A figure may move
by no more than a tenth of its row's margin.

| bench | figure | reltol 1e-3 | reltol 5e-4 | moved | tenth of margin |
| --- | --- | --- | --- | --- | --- |
| wakeup | wake_us | 1.86273 | 1.86280 | 0.1 ns | 214 ns |
| wakeup | stress_v | 1.29001 | 1.29426 | 4.3 mV | 6.0 mV |
| wakeup | forward_ns | 0.883 | 0.881 | 0.002 ns | 0.112 ns |
| wakeup | final_v | 2.80472 | 2.80474 | 0.02 mV | 5.1 mV (accuracy) |
| steady | vout_20ua_v | 2.80495 | 2.80494 | 0.01 mV | 5.1 mV (accuracy) |
| steady | ripple_20ua_mv | 93.877 | 93.877 | 0.001 mV | 5.6 mV |
| steady | efficiency_pct | 45.772 | 45.778 | 0.006 % | 0.077 % |
| steady | vout_0ua_v | 2.81061 | 2.81060 | 0.01 mV | 4.5 mV (accuracy) |
| steady | ripple_0ua_mv | 70.015 | 70.010 | 0.005 mV | 8.0 mV |
| steady | idd_0ua_ua | 8.797 | 8.799 | 0.002 uA | 2.1 uA |
| steady | stress_v | 1.28785 | 1.28895 | 1.1 mV | 6.2 mV |
| steady | forward_ns | 0 | 0 | 0 | 0.2 ns |
| pdentry | stress_v | 1.29206 | 1.29229 | 0.2 mV | 5.8 mV |
| pdentry | forward_ns | 0.138 | 0.138 | 0.0002 ns | 0.186 ns |
| powerdown (1e-4, 5e-5) | idd_ua | 0.729755 | 0.729738 | 0.02 nA | 27 nA |

Every figure stays inside a tenth of its margin. The closest is the wake-up stress, 4.3 mV
against 6.0 mV; its worst device moved from a clockgen timer switch at 0.72 us (1.290 V) to
the same switch at the same time (1.294 V). The setting before trtol 1 (trtol 7) moved the
same figures by up to 5.1 mV of stress between reltol 1e-3 and 5e-4.

The half-tolerance runs were made at tt only; the other corners were not repeated.

## Half the tolerance, this revision

The three transient benches at tt were run once more at reltol 5e-4 on this revision (40 um
stage 1 refill NMOS, 15 us steady deck), with `signoff sim signoff/tekstak.toml B --corner tt`
and only the reltol of the deck changed, against the CI run of that revision:

| bench | figure | reltol 1e-3 | reltol 5e-4 | moved | tenth of margin |
| --- | --- | --- | --- | --- | --- |
| wakeup | wake_us | 1.86683 | 1.86686 | 0.03 ns | 213 ns |
| wakeup | stress_v | 1.28878 | 1.28826 | 0.5 mV | 6.1 mV |
| wakeup | forward_ns | 0.8718 | 0.8705 | 0.001 ns | 0.113 ns |
| wakeup | final_v | 2.80618 | 2.80618 | 0 | 5.0 mV (accuracy) |
| steady | vout_20ua_v | 2.80576 | 2.80509 | 0.7 mV | 5.0 mV (accuracy) |
| steady | ripple_20ua_mv | 95.048 | 94.084 | 1.0 mV | 5.5 mV |
| steady | efficiency_pct | 45.174 | 45.197 | 0.023 % | 0.017 % |
| steady | vout_0ua_v | 2.81339 | 2.81971 | 6.3 mV | 4.3 mV (accuracy) |
| steady | ripple_0ua_mv | 79.628 | 93.637 | 14.0 mV | 7.0 mV |
| steady | idd_0ua_ua | 9.054 | 8.948 | 0.11 uA | 2.1 uA |
| steady | stress_v | 1.28888 | 1.28831 | 0.6 mV | 6.1 mV |
| pdentry | stress_v | 1.28575 | 1.28777 | 2.0 mV | 6.4 mV |
| pdentry | forward_ns | 0.1380 | 0.1381 | 0.0001 ns | 0.186 ns |

Three steady figures move by more than a tenth of their margins: the no-load mean and ripple,
and the efficiency at 20 uA, whose margin at tt is only 0.17 %. Both steady decks were run
again outside signoff, keeping their raw files, and compared. The two runs do not start from
the same state. At reltol 1e-3 the operating point needed source stepping after both gmin
stepping methods failed, while at 5e-4 dynamic gmin stepping converged, and the clockgen's
enable and sample registers (xen1, xen2, xsample, sb) came out in opposite states at t = 0.
From there the first burst ended at 0.338 us against 0.320 us and peaked at 2.867 V against
2.881 V (0.375 us), and the no-load cycle ran to 7.31 us against 9.07 us. The no-load window
opens at the end of that first burst, so its peak and mean follow the start. The move comes
from the operating point of the bench, which has more than one solution while the clockgen
registers are left free, not from the integration. Both settings meet every row they judge,
but these figures stay on the pending list (steady_noload_convergence) until the bench pins
the registers' starting state and the half-tolerance run is made again.

## Half the tolerance, pinned start

The steady and pdentry benches now pin the clockgen's closed enable latches (xen1, xen3) and
its closed sample latch to the state that bias_en low leaves, with cmp sampled high. The steady
bench at tt was run at reltol 5e-4 with `signoff sim signoff/tekstak.toml steady --corner tt`
and only the reltol of the deck changed, against the CI run of that revision (reltol 1e-3), on
the same circuit:

| figure | reltol 1e-3 | reltol 5e-4 | moved | tenth of margin |
| --- | --- | --- | --- | --- |
| vout_20ua_v | 2.80743 | 2.80744 | 0.01 mV | 4.9 mV (accuracy) |
| ripple_20ua_mv | 94.377 | 94.390 | 0.013 mV | 5.6 mV |
| efficiency_pct | 45.3409 | 45.3450 | 0.004 % | 0.034 % |
| vout_0ua_v | 2.81320 | 2.81318 | 0.02 mV | 4.3 mV (accuracy) |
| ripple_0ua_mv | 79.993 | 79.989 | 0.004 mV | 7.0 mV |
| idd_0ua_ua | 8.748 | 8.752 | 0.004 uA | 2.1 uA |
| stress_v | 1.28880 | 1.28822 | 0.6 mV | 6.1 mV |

Every figure now stays inside a tenth of its margin, the no-load ripple and mean included,
which moved by 14 mV and 6.3 mV while the latches were free. The run at 5e-4 took 1857 s of
wall time beside a CI run. wakeup and pdentry were not run again at half the tolerance on this
revision; pdentry shares the pinned start.

## Pre from a kit cell

The kitpre deck drives pre from a kit sg13g2_buf_1, whose edges take 0.10 to 0.18 ns from 10 to
90 % at tt, slow and fast (the decks of the CI run of the README, run again with ngspice in a
copy of each run folder to keep the raw files), with the setting of the other decks. It was run at fast, where its row binds, with `signoff sim
signoff/tekstak.toml kitpre --corner fast` and once each with only the reltol or only the step
bound of the deck changed, on the circuit with the short booster input inverter and its MOS
capacitors:

| figure | reltol 1e-3, 0.2 ns | reltol 5e-4 | step at most 0.1 ns | largest move | tenth of margin |
| --- | --- | --- | --- | --- | --- |
| stress_v | 1.3279 | 1.3270 | 1.3279 | 0.9 mV | 2.2 mV |
| forward_ns | 0.0926 | 0.0920 | 0.0922 | 0.0006 ns | 0.19 ns |

Each run of 1.5 us took about 2.5 minutes of wall time.

## Rate

At trtol 1 the whole pump on the extracted core ran at about 125 s of CPU per simulated
microsecond in the 22 us steady runs of an earlier CI run (about 45 minutes of CPU each, read
from the process table). In the CI run of the README the 15 us steady runs took 31.8 to 32.8
minutes of wall time each, one thread each with up to eight runs on the 8 cores, about 130 s a
simulated microsecond; the shorter deck spends a larger share of its time pumping. The wakeup
runs (7.5 us) took 18.5 to 21.8 minutes and the pdentry runs 15.5 to 17.2 minutes in the same
CI run. In the CI run of the revision before, with the 0.5 um booster input inverter, steady
took 42.0 to 43.9 minutes; the cause of the difference was not measured.

## Largest step

The decks bound the step at 0.2 ns. A steady and a wakeup run at tt with a bound of 2 ns, all
else the same, took 1786 s of CPU and 890 s of wall time, against about 2750 s and 1300 s
of wall time in CI, because a
no-load hold is still resolved at about 2200 points a microsecond by the clockgen timers,
which run on every clock edge. The wakeup figures stayed within a tenth of their margins
(wake time 0.2 ns, stress 2.3 mV), but the steady efficiency moved from 45.772 % to 45.889 %,
more than a tenth of its 0.77 % margin at tt, so the bound stays at 0.2 ns.

## Trim

The trim search reads only the two mean outputs of its whole-pump run, so a larger step bound
was tried there to bring its cost down. One run of `signoff sim signoff/tekstak.toml trim
--corner tt --samples 0` at each of three settings, on a revision that differed from this one
only in its comparator bias resistor (300 um, comparator note), code 8 in each:

| setting | vout at no load | vout at 20 uA | wall time of the whole-pump run |
| --- | --- | --- | --- |
| reltol 1e-3, step at most 2 ns | 2.8209 V | 2.8039 V | 24 min |
| reltol 5e-4, step at most 1 ns (half) | 2.8208 V | 2.8024 V | 29 min |
| reltol 1e-3, step at most 0.2 ns (the steady run at tt, same deck) | 2.8209 V | 2.8025 V | 34 min |

At tt the means moved by 0.1 and 1.5 mV against half the tolerance, inside a tenth of their
margins (3.5 and 5.2 mV). The wall times are those of runs sharing the machine with seven to
eight others, one thread each. But in a CI run with the 2 ns bound, the whole-pump run stopped
with 'timestep too small' at vref at ss and in two of the mismatch samples (trim runs note), so
the setting is not used, and the trim runs keep the steady bench's 0.2 ns bound.
