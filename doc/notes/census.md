# Stress and forward-bias census

Every device above 1.25 V between two of its terminals, and every junction forward beyond
0.4 V for more than 1 ns, in the whole-pump benches on the extracted core. Each whole-pump
bench writes the list to census.txt in its run folder
(`python3 benches/measure.py census --netlist run.sp --from T`, in the post step of
signoff/tekstak.toml). The tables below come from the CI run of the README results, at
reltol 1e-3 and trtol 1. Steady and pdentry open their window at 1 us, wakeup at 50 ns.

The extracted netlists number the fingers of a device apart, so one schematic device appears
under several names. The device named here is the schematic device whose terminals the
extracted device has. The mechanism is given where it was read from the waveforms; "not read"
means that only the census line is known.

## Counts

| bench | tt | ss | ff |
| --- | --- | --- | --- |
| wakeup | 210 | 0 | 2025 |
| steady | 74 | 0 | 1784 |
| pdentry | 76 | 0 | 2058 |

No junction is forward beyond 0.4 V for more than 1 ns in any bench at any corner. The
longest intervals are 0.88 ns on the well diode of the stage 2 output switch xmob at 1.90 us
(wakeup, tt) and 0.87 ns on a pre-charge well diode at 4.68 us (pdentry, ss).

At ff the supply of 1.26 V is itself above 1.25 V, so every off device of every logic gate
enters the list once its supply is up; that is most of the ff count.

## Stress at tt

| bench | volts | pair | device | time | mechanism |
| --- | --- | --- | --- | --- | --- |
| wakeup | 1.289 | gd | stage 2 output switch xmob | 7.15 us | not read |
| wakeup | 1.288 | gs | stage 1 refill NMOS xma | 1.17 us | early-wake droop of the delivering stage 1 node, as at ff and smaller |
| wakeup | 1.286 | gd | booster late NMOS xnb (u and v boosters) | 2.89, 5.89 us | not read |
| wakeup | 1.279 | gd | stage 2 input switch xmia | 4.23 us | hold entry, as at ff |
| wakeup | 1.266 to 1.273 | gs, ds | stage 2 well selector xsd1, booster input PMOS xpa, stage 1 plate driver xpa2 | 0.70 to 4.19 us | not read |
| steady | 1.287 | gd | stage 2 output switch xmob | 18.25 us | not read |
| steady | 1.285, 1.286 | gd | booster late NMOS xnb | 19.19, 20.14 us | not read |
| steady | 1.254 to 1.272 | ds, gs, gd | booster input PMOS, stage 2 input switches, clockgen booster input latches | 7.39 to 21.22 us | not read |
| pdentry | 1.285 | gd | booster late NMOS xnb | 4.94, 5.19 us | not read |
| pdentry | 1.284 | gs | stage 1 refill NMOS xma | 3.53 us | droop after the re-enable |
| pdentry | 1.256 to 1.276 | gd, gs, ds | booster xnb and xpa, clockgen phase latch at the bias edge (9.50 us) | 3.50 to 9.50 us | not read |

## Stress at ss

None in any bench. The worst figures are 1.235 V (wakeup), 1.226 V (steady) and 1.230 V
(pdentry), each on a booster.

## Stress at ff

The entries above 1.30 V, 40 mV over the supply: 152 in wakeup, 67 in steady and 144 in
pdentry, of which 32, 31 and 43 are in the clockgen.

| bench | volts | pair | device | time | mechanism |
| --- | --- | --- | --- | --- | --- |
| wakeup | 1.372 | gs | stage 1 refill NMOS xma | 1.07 us | early-wake droop: the delivering node droops 0.6 V into v2, vout and the load capacitor and lands 0.27 V under vdd when its plate falls (stage 1 refill note) |
| wakeup | 1.356 | gd | stage 2 input switch xmia | 7.32 us | hold entry: the node that delivered after the restart falls while the level shift still holds the gate at its earlier high level (stage 2 hold note) |
| wakeup | 1.346 | gs | stage 2 input switch xmib | 2.57 us | hold entry, the other side |
| wakeup | 1.345 | gd | booster late NMOS xnb | 1.88, 2.23 us | not read |
| wakeup | 1.31 to 1.33 | ds, gd | booster input PMOS xpa, clockgen booster input latches, stage 2 output switch xmob, stage 1 plate driver xpa2 | 0.70 to 5.83 us | not read |
| steady | 1.354 | gs, gd | stage 2 input switches xmib, xmia | 18.32, 21.57 us | hold entry |
| steady | 1.343, 1.344 | gd | booster late NMOS xnb | 18.78, 19.53 us | not read |
| steady | 1.337 | ds | booster input PMOS xpa | 9.18, 9.23 us | not read |
| steady | 1.31 to 1.32 | ds, gs | clockgen booster input latches, still and delay gates, falling-edge timer inverter | 4.92 to 20.33 us | not read |
| pdentry | 1.361 | gs | stage 1 refill NMOS xma | 3.52 us | droop after the re-enable: the delivering node followed v2 down through the entry |
| pdentry | 1.344, 1.345 | gd | booster late NMOS xnb | 4.68, 4.83 us | not read |
| pdentry | 1.334 | gs, gd | clockgen inverter xxcs2 | 4.67 us | not read |
| pdentry | 1.31 to 1.33 | ds, gs, gd | booster xpa and restore xmkp, clockgen booster input latches and hold register, stage 2 xmob | 1.50 to 9.50 us | not read |

## What is left

The list is not empty. Above 1.35 V stand the stage 1 refill NMOS early in a fast wake-up and
after a fast re-enable, and the stage 2 input switches at a hold entry at ff; these are the
pending stress rows. The booster late NMOS at 1.345 V and the logic gates at ff sit within
10 mV of the limit, and their waveforms have not been read.
