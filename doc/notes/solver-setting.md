# Solver setting of the whole-pump benches

Every whole-pump bench is one continuous ngspice run with gear integration, reltol = 1e-3,
a largest step of 0.2 ns, rshunt = 1e12 and gmin = 1e-13 (powerdown: reltol = 1e-4 and no
step bound, since nothing switches). The earlier setting, gear at reltol = 2e-3 with
segment restarts, put the wake-up output 76 mV under the converged solution; the restarts are
gone, and the stalls that forced them came from the clockgen's regenerative detectors (the
clockgen toggle race note), which the circuit no longer has.

## Half the tolerance

Each bench was run once more at half its reltol, with everything else the same: the decks
of this revision, the extracted core, tt (powerdown at ff, where its row binds), one thread
per run. A figure may move by no more than a tenth of its row's margin.

| bench | figure | reltol 1e-3 | reltol 5e-4 | moved | tenth of margin |
| --- | --- | --- | --- | --- | --- |
| wakeup | wake_us | 1.86319 | 1.86272 | 0.5 ns | 214 ns |
| wakeup | stress_v | 1.29819 | 1.29305 | 5.1 mV | 5.2 mV |
| wakeup | forward_ns | 0.866 | 0.882 | 0.016 ns | 0.113 ns |
| wakeup | final_v | 2.80528 | 2.80476 | 0.5 mV | 5.1 mV (accuracy) |
| steady | vout_20ua_v | 2.80385 | 2.80506 | 1.2 mV | 5.2 mV (accuracy) |
| steady | ripple_20ua_mv | 93.15 | 93.84 | 0.7 mV | 5.7 mV |
| steady | efficiency_pct | 45.84 | 45.77 | 0.06 % | 0.08 % |
| steady | vout_0ua_v | 2.81068 | 2.81060 | 0.1 mV | 4.5 mV (accuracy) |
| steady | ripple_0ua_mv | 69.57 | 69.99 | 0.4 mV | 8.0 mV |
| steady | idd_0ua_ua | 8.755 | 8.794 | 0.04 uA | 2.1 uA |
| steady | stress_v | 1.29513 | 1.29119 | 3.9 mV | 5.5 mV |
| steady | forward_ns | 0 | 0 | 0 | 0.2 ns |
| pdentry | stress_v | 1.29039 | 1.28557 | 4.8 mV | 6.0 mV |
| pdentry | forward_ns | 0.135 | 0.138 | 0.003 ns | 0.186 ns |
| powerdown (1e-4, 5e-5) | idd_ua | 0.729755 | 0.729738 | 0.02 nA | 27 nA |

Every figure stays inside a tenth of its margin. Two come close: the wake-up stress moved
5.1 mV against 5.2 mV, and the efficiency 0.06 % against 0.08 %, because their margins at tt
are small (52 mV and 0.8 %). The stress figures all fell at the tighter setting, so the
chosen setting reads them a few millivolts high, not low.

The half-tolerance runs were made at tt only; the other corners were not repeated.

## Rate

At the chosen setting the whole pump with the extracted core runs at 84 to 120 s of CPU per
simulated microsecond on one thread: steady 22 us in 38 minutes at tt and 40 minutes at ff,
wakeup 7.5 us in 11 minutes at tt and 15 at ff, pdentry 10 us in 14 minutes at each corner.
These runs shared the 8 cores with up to five other runs of the same kind. The half-tolerance
runs took 15 to 45 % longer.
