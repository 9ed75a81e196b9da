# Stress and forward-bias census

Every device above 1.25 V between two of its terminals, and every junction forward beyond 0.4 V
for more than 1 ns, in the whole-pump benches on the extracted core. Each whole-pump bench
writes the list to census.txt in its run folder (`python3 benches/measure.py census --netlist
run.sp --from T`, in the post step of signoff/tekstak.toml). The counts and the ss section come
from the CI run of the comparator change, at reltol 1e-3 and trtol 1, on the 15 us steady deck;
the last two sections give the CI run of the stage 2 gap change and the CI run of the README
results, after the booster input change.
The tt and ff tables come from the CI run before it, whose circuit differed only in the
comparator. In the later run the worst figure of each bench at tt and ff is within 1 mV of the
earlier one, but the entries were not compared one by one. Steady and pdentry open their window at 1 us, wakeup at 50 ns.

The extracted netlists number the fingers of a device apart, so one schematic device appears
under several names. The device named here is the schematic device whose terminals the
extracted device has. The mechanism is given where it was read from the waveforms; "not read"
means that only the census line is known.

## Counts

| bench | tt | ss | ff |
| --- | --- | --- | --- |
| wakeup | 187 | 1 | 2048 |
| steady | 81 | 0 | 1806 |
| pdentry | 67 | 0 | 2023 |

No junction is forward beyond 0.4 V for more than 1 ns in any bench at any corner. The
longest intervals are 0.88 ns on the pre-charge well diode xdb3 at 4.68 us (pdentry, ss) and
0.87 ns on the well diode of the stage 2 output switch xmob at 1.90 us (wakeup, tt).

At ff the supply of 1.26 V is itself above 1.25 V, so every off device of every logic gate
enters the list once its supply is up; that is most of the ff count.

## Stress at tt

| bench | volts | pair | device | time | mechanism |
| --- | --- | --- | --- | --- | --- |
| wakeup | 1.289 | gd | stage 2 output switches xmoa, xmob | 3.25 us | not read |
| wakeup | 1.286 | gd | booster delay inverter xnb, xpb (node late) (u and v boosters) | 2.54, 6.44 us | not read |
| wakeup | 1.277 | gd | stage 2 input switch xmia | 6.43 us | hold entry, as at ff |
| wakeup | 1.274, 1.275 | gs, ds | stage 2 well selector xsd1, stage 1 plate driver xpa2 | 0.93 to 3.25 us | not read |
| steady | 1.289 | gd | stage 2 output switches xmoa, xmob | 13.85 us | not read |
| steady | 1.286 | gd | booster delay inverter xnb, xpb (node late) | 12.59, 14.44 us | not read |
| steady | 1.274 to 1.277 | gd, gs, ds | stage 2 input switch xmia, well selectors xsd1, xsd2 | 12.55 to 13.83 us | not read |
| pdentry | 1.285, 1.286 | gd | booster delay inverter xnb, xpb (node late) | 4.74, 5.19 us | not read |
| pdentry | 1.276 | gd | delay inverter of the pre-charge booster | 3.50 us | not read |
| pdentry | 1.272, 1.273 | gs, ds | clockgen phase latch at the bias edge, booster input PMOS xpa | 4.89, 9.50 us | not read |

## Stress at ss

One entry, in wakeup: the comparator's hysteresis switch xhyst_2 at 1.258 V gate-drain at
1.558 us, while its bias is still settling after bias_en rose at 0.5 us (the bias takes 1.5 us
at ss, comparator note); not read further. The worst figures elsewhere are 1.226 V (steady)
and 1.230 V (pdentry), each on a booster.

## Stress at ff

The entries above 1.30 V, 40 mV over the supply: 131 in wakeup, 69 in steady and 140 in
pdentry, of which 32, 31 and 43 are in the clockgen.

| bench | volts | pair | device | time | mechanism |
| --- | --- | --- | --- | --- | --- |
| wakeup | 1.355 | gd | stage 2 input switch xmia | 4.82 us | hold entry: the node that delivered after the restart falls while the level shift still holds the gate at its earlier high level (stage 2 hold note) |
| wakeup | 1.345 | gs | stage 2 input switch xmib | 2.57 us | hold entry, the other side |
| wakeup | 1.344, 1.345 | gd | booster delay inverter xnb, xpb (node late) | 1.88, 2.23 us | not read |
| wakeup | 1.331, 1.332 | ds | booster input inverter PMOS xpa and its clamp xclp | 2.58, 5.78 us | not read |
| wakeup | 1.321 | ds | stage 1 plate driver xpa2 | 0.92 us | not read; the stage 1 refill NMOS, 1.372 V at 20 um, is at 1.286 V (1.12 us) |
| wakeup | 1.31 to 1.32 | ds, gs, gd | clockgen booster input latches, delay and still gates, timer inverters | 1.02 to 7.42 us | not read |
| steady | 1.355 | gd | stage 2 input switch xmia | 13.92 us | hold entry |
| steady | 1.345 | gs | stage 2 input switch xmib | 12.17 us | hold entry |
| steady | 1.344 | gd | booster delay inverter xnb, xpb (node late) | 12.88, 14.38 us | not read |
| steady | 1.337 | ds | booster input inverter PMOS xpa and its clamp xclp | 4.88, 12.18 us | not read |
| steady | 1.30 to 1.32 | ds, gs, gd | clockgen booster input latches, delay and still gates, timer inverters, set gates | 4.93 to 14.22 us | not read |
| pdentry | 1.345 | gs | clockgen phase latch xphase.xlow, hold and input gates | 9.50 us | at the bias edge, not read |
| pdentry | 1.345 | gd | booster delay inverter xnb, xpb (node late) | 4.73, 4.98 us | not read |
| pdentry | 1.327 to 1.332 | gs, ds | booster restore xmkp, input PMOS xpa and clamp xclp | 4.68 to 4.98 us | not read |
| pdentry | 1.319 to 1.324 | ds | clockgen phase latch, pre-charge booster input PMOS | 3.50, 9.50 us | not read |

## After the stage 2 gap change

In the CI run of the gap change the counts were 144, 1 and 2051 in wakeup, 26, 0 and 1823 in
steady and 59, 3 and 2088 in pdentry (tt, ss, ff). Nothing passes 1.35 V at any corner. The
worst entries at ff are the booster delay inverters xnb and xpb (node late, gate to drain),
1.344 V in steady and 1.345 V in wakeup and pdentry, and in pdentry the clockgen phase latch at
the bias edge, 1.345 V at 9.50 us. The stage 2 output switches xmoa and xmob reach 1.342 V
(14.64 us in steady, 6.74 us in wakeup) and the input switches 1.317 V in steady and 1.318 V in
wakeup; none of these waveforms has been read. At tt the worst entry of each bench is the
booster delay inverter at 1.286 V. At ss the one entry in wakeup is the comparator's hysteresis
switch, 1.258 V at 1.558 us, as before; steady has none, and pdentry three, all on the inverter
xxcs2 of the stage 2 plate set gate in the clockgen, 1.269 V at 4.68 us.

## After the booster input change

Each booster's input inverter is now 0.13 um long and its output ina carries two MOS
capacitors, so a kit cell's edge on pre no longer kicks ina past a rail. In the CI run of the
README results the counts are 83, 1 and 2050 in wakeup, 14, 0 and 1823 in steady, 40, 3 and
2087 in pdentry and 81, 1 and 1716 in kitpre (tt, ss, ff). Nothing passes 1.35 V at any corner,
and nothing passes 1.30 V at tt or ss. At ff 85, 52, 110 and 45 entries lie above 1.30 V in
wakeup, steady, pdentry and kitpre, of which 22, 22, 46 and 21 are in the clockgen.

| bench | volts | pair | device | time | mechanism |
| --- | --- | --- | --- | --- | --- |
| steady, ff | 1.341 | gs, gd | stage 2 output switches xmoa, xmob | 14.64 us | not read |
| steady, ff | 1.317 | ds | stage 2 input switch xmia | 14.64 us | not read |
| wakeup, ff | 1.341 | gs, gd | stage 2 output switches xmoa, xmob | 7.44 us | not read |
| wakeup, ff | 1.321 | ds | stage 1 plate driver xpa2 | 0.92 us | not read |
| wakeup, ff | 1.317 | ds | stage 2 input switch xmia | 7.44 us | not read |
| pdentry, ff | 1.345 | gs | clockgen phase latch xphase.xlow | 9.50 us | at the bias edge, not read |
| pdentry, ff | 1.333 | gd | clockgen gap gate xgap | 6.00 us | not read |
| pdentry, ff | 1.328 | gs | booster restore keeper xmkp | 4.73 us | not read |
| kitpre, ff | 1.328 | gs, ds | pre-charge booster xpu2, xpb (node late) | 1.20 us | at the rising edge of pre, not read further |
| steady, tt | 1.263 | gs, gd | stage 2 output switches xmoa, xmob | 14.59 us | not read |
| wakeup, tt | 1.275 | ds | stage 1 plate driver xpa2 | 0.93 us | not read |
| pdentry, tt | 1.262 | gs, ds | pre-charge booster xpu2, xpb (node late) | 1.50 us | at the rising edge of pre, not read further |
| kitpre, tt | 1.275 | ds | stage 1 plate driver xpa2 | 0.63 us | not read |

The booster delay inverters, 1.344 and 1.345 V at ff in the run of the gap change, reach 1.286
and 1.287 V in steady and wakeup. At ss the entries are the comparator's hysteresis switch
(1.258 V in wakeup, 1.255 V in kitpre) and the clockgen inverter xxcs2 in pdentry (1.270 V), as
before. No junction is forward beyond 0.4 V for more than 1 ns.

## What is left

With fast transistors at 1.26 V and -20 C, outside CI, the stage 2 output switches xmoa and xmob
reach 1.356 V in steady and 1.355 V in wakeup, and the stress rows stand in signoff/pending
(crossing_stress_fast_cold). At the ff corner the output switches sit 9 mV and the clockgen
phase latch 5 mV under the limit, and their waveforms have not been read.
