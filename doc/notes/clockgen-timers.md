# Clockgen with rhigh interval timers

The clockgen samples cmp on both clock edges into a double-edge register and updates two
double-edge state registers, the phase and the hold flag, on a copy of the clock delayed by
about 2 ns through an rhigh into a gate. Stage 1 takes p and pb straight from the phase.
Each stage 2 command is a NAND of the phase and the hold flag, and the hold flag passes four
inverters first, so at a restart it changes after the phase and neither command can glitch.
The plates q and qb and the booster inputs bl and br are set-reset latches. A plate is set
by the gap flag once its side is commanded high and cleared as soon as it is commanded low.
A booster input is set as soon as its plate is commanded high and cleared by the delay flag.

The gap and delay flags come from two interval timers, one started by each clock edge. In
each, an rhigh string of about 415 um is charged while the timer waits and discharged while
it runs. The gap is read at a tap at 55 % of the string by a ratioed NMOS detector, and the
delay at a tap at 37 % by a plain NOR. The rhigh sheet rises by a factor of 2.1 from the fast
to the slow corner, and the NMOS threshold rises with it, so a tap reaches the threshold at
nearly the same time at every corner. The tap ratios were chosen for the flattest figures.
Current-starved inverters, used before, drifted with the corner instead.

The clock is stopped at the first gate while run is low. Run is released through two
falling-edge stages on the delayed clock, so the outputs start at a falling edge that
follows a whole high phase, whether run rose in a high or a low phase or just before an
edge. The state registers stay in reset until just after that edge, so the first change is
pb rising, followed by qb one gap later. Run falling clears everything at once.

## Bench

`benches/blocks/clockgen.sp` loads p, pb, q and qb with the first plate driver inverter and
bl and br with a booster input, on a supply of their own. It releases run once in a high and
once in a low phase of the clock, runs bursts and three holds with restarts, places six cmp
edges within 0.2 ns of clock edges and drops run twice. Any measure that misses its event
makes the bench print an error and no figures.

Stress is bounded from the nets. The bench takes the highest voltage and the lowest of all
120 nets of the block over the run, and reports the larger of the highest voltage and vdd
less the lowest. This bounds |Vgs|, |Vgd| and |Vds| of any device whose other terminal is
within the rails.

## Results

The first four columns are with method=gear and reltol=1e-4, the last with reltol=1e-3.

| figure | limit | tt | slow | fast | slow, 1e-3 | fast, 1e-3 |
| --- | --- | --- | --- | --- | --- | --- |
| gap G, q side (ns) | 22 to 34 | 28.0 to 29.2 | 26.2 to 27.4 | 24.8 to 26.3 | 25.3 to 27.2 | 9.7 to 26.6 |
| gap G, qb side (ns) | 22 to 34 | 28.2 to 29.1 | 26.6 to 27.3 | 25.4 to 27.1 | 25.6 to 27.2 | 9.8 to 26.8 |
| delay D, bl (ns) | 9 to 15 | 10.9 to 11.8 | 11.5 to 12.3 | 10.2 to 11.1 | 11.1 to 12.3 | 10.0 to 11.2 |
| delay D, br (ns) | 9 to 15 | 10.8 to 11.9 | 11.3 to 12.3 | 10.3 to 11.2 | 10.9 to 12.3 | 9.4 to 11.1 |
| bl before q, least (ns) | 15 | 28.0 | 26.2 | 24.9 | 25.4 | 9.8 |
| br before qb, least (ns) | 15 | 28.1 | 26.4 | 25.3 | 25.4 | 9.7 |
| p and pb skew, largest (ns) | 0.5 | 0.12 | 0.16 | 0.09 | 0.16 | 0.10 |
| runt pulses | 0 | 0 | 0 | 0 | 0 | 0 |
| hold rule violations | 0 | 0 | 0 | 0 | 0 | 0 |
| supply current, toggling (uA) | 5 | 5.68 | 4.78 | 6.86 | 4.62 | 6.69 |
| supply current, run low (nA) | 50 at fast | 1.3 | 0.2 | 52.5 | 0.4 | 52.5 |
| stress bound (V) | 1.25 | 1.295 | 1.227 | 1.374 | 1.239 | 1.416 |
| highest net above vdd (mV) | | 89 | 74 | 109 | 99 | 156 |
| lowest net below vss (mV) | | 95 | 87 | 114 | 94 | 127 |

At tt with reltol=1e-3 ngspice stopped at 3362.8 ns with 'timestep too small' on node run,
so that column is missing.

The cell has 264 MOS devices with a total gate area of 12.9 um2, of which 2.4 um2 are the
two 8 um detector loads, and 7 rhigh pieces with about 900 um of length.

## Open points

The block does not yet meet these rows.

- The supply current while toggling is 5.7 uA at tt and 6.9 uA at fast. The plate and
  booster loads take about 1.7 uA of it and the two timers about 2 uA, of which half charges
  the rhigh strings. A single timer fed by the clock through the string, charging in one
  half period and discharging in the other, would save about 0.7 uA and is the next step.
- With run low at the fast corner the block leaks 52.5 nA against 50 nA. The output drivers
  and the timers leak most.
- Nets next to stacked devices and tgate latch nodes are kicked 75 to 110 mV past the rails
  with reltol=1e-4, so the stress bound is 1.295 V at tt. At the fast corner the supply of
  1.26 V alone is above the 1.25 V limit for any device that sees the full rail.
- The solver is not yet healthy. The figures above come from ngspice run directly with the
  corner's model libraries. Under `signoff sim` the same deck at tt with reltol=1e-4 stops
  with 'timestep too small' at 3641.8 ns, naming ckn, and ngspice run directly stops at tt
  with reltol=1e-3 at 3362.8 ns, naming run. Trials with wire loads on the input pins or
  without the detector cut devices stopped elsewhere, each time a few ns after a clock edge
  or at a timer decision, naming clk, run, ck or ckn. The fast run with reltol=1e-3 finishes
  but reports one gap of 9.7 ns, which has not been explained, and a timer decision at the
  wrong time is the likely cause.
- The port list has lost go, and `cells/pump.sp` and `cells/stage2.sp` still use it, so the
  whole-pump benches need those cells changed before they run again.
