# Stress and forward-bias census

Every device above 1.25 V between two of its terminals, and every junction forward beyond
0.4 V for more than 1 ns, in the whole-pump benches on the extracted core. The lists come from
`python3 benches/measure.py census --dir RUN --raw pump.raw --netlist run.sp --from 50n` on one
run of each bench at each corner, with the decks of this revision at reltol 1e-3 and ngspice's
default trtol of 7, the setting before trtol 1 was added (solver setting note). Steady opens
its stress and junction window at 1 us (STEADY_WINDOW in benches/figures.py), once the wells
have settled from the operating point; entries before 1 us are left out of the steady rows.

The extracted netlists number the fingers of a device apart (x0, x107 and so on), so one
schematic device appears under several names. The device named here is the schematic device
whose terminals the extracted device has. The mechanism is given where it was read from the
waveforms; "not read" means that only the census line is known.

## Forward bias

No junction is forward beyond 0.4 V for more than 1 ns in any bench at any corner. The
longest intervals are 0.87 ns on a stage 2 output switch well at 1.90 us (wakeup, tt) and
0.86 ns on a pre-charge diode at 4.68 us (pdentry, ss).

## Stress at tt

| bench | volts | pair | device | time | mechanism |
| --- | --- | --- | --- | --- | --- |
| wakeup | 1.298 | gs, gd | stage 2 output switch xmob and its well selector | 4.253 us | not read |
| wakeup | 1.293 | gs, gd | stage 1 refill NMOS xma and the facing PMOS | 1.225 us | early-wake droop of the delivering stage 1 node (as at ff, smaller) |
| wakeup | 1.290 | ds | clockgen booster input latch xbr.xp1 | 1.736 us | not read |
| wakeup | 1.280 | ds, gd | stage 2 input switch xmib side, well devices | 4.253 us | not read |
| wakeup | 1.278 | gd, gs | stage 2 input switch xmia and its well devices | 5.527 us | hold entry, as at ff |
| wakeup | 1.278 | gd | booster late inverter xpb, xnb (both boosters) | 0.875 us | not read |
| wakeup | 1.272, 1.269 | gd | clockgen timer switches xtrise.xgsw, xtfall.xgsw | 3.67, 3.92 us | not read |
| wakeup | 1.266, 1.264 | ds, gd, gs | booster input xpa, clamp xclp, xpb (three boosters) | 0.50, 0.70 us | at the enable edge (by its time; not read further) |
| wakeup | 1.252 | gs, gd | 86 stage 2 devices, plate drivers among them | 0.503 us | at the enable edge (by its time; not read further) |
| steady | 1.295 | gs, gd | stage 2 output switch xmob and its well selector | 19.553 us | not read |
| steady | 1.280 | ds | clockgen booster input latch xbl.xp1 | 19.136 us | not read |
| steady | 1.277 | ds | stage 2 input switch xmia and its well devices | 19.553 us | hold entry |
| steady | 1.276 | ds, gs, gd | stage 2 well diode and selectors of vc | 21.154 us | not read |
| steady | 1.273, 1.271 | gd | clockgen timer switches | 21.17, 19.32 us | not read |
| steady | 1.265, 1.261 | gs, gd | stage 2 input switches xmib, xmia | 20.83, 13.48 us | hold entry |
| steady | 1.262, 1.256 | gd, ds | booster late inverter and input | 13.44, 21.54 us | not read |
| pdentry | 1.290 | ds | clockgen booster input latch xbr.xp1 | 4.536 us | not read |
| pdentry | 1.288 | gs, gd | stage 1 refill NMOS xma | 3.525 us | early-wake droop after the re-enable |
| pdentry | 1.250 to 1.273 | gd, ds, gs | booster late inverters, inputs and clamps; clockgen timer switches and phase latch | 0.87 to 9.50 us | not read |

## Stress at ss

None in wakeup, steady or pdentry. The worst figures are 1.233 V (wakeup), 1.215 V (steady)
and 1.249 V (pdentry, stage 1 xma at 0.18 us).

## Stress at ff

The fast corner's supply of 1.26 V already exceeds 1.25 V, so every off device of every
logic gate enters the list once its supply reaches 1.26 V: 2025 entries in wakeup, 1890 in
steady and 2071 in pdentry, of which 1016 to 1137 are in the clockgen and 32 in the divider's
pass gates. The entries above 1.30 V, 40 mV over the supply, are these.

| bench | volts | pair | device | time | mechanism |
| --- | --- | --- | --- | --- | --- |
| wakeup | 1.376 | gs, gd | stage 1 refill NMOS xma and the facing PMOS | 1.073 us | early-wake droop: the delivering stage 1 node droops 0.6 V while v2 is far below 2 vdd and falls 0.24 V under vdd at the next edge |
| wakeup | 1.356 | gd, gs | stage 2 input switch xmia and its well devices | 6.825 us | hold entry: the node that delivered after the restart falls while the level shift still holds the gate at the node's earlier high level |
| wakeup | 1.346 | gs, gd | stage 2 input switch xmib and its well devices | 2.574 us | hold entry, the other side |
| wakeup | 1.347, 1.342 | gd | clockgen timer switches | 4.17, 0.72 us | not read |
| wakeup | 1.343, 1.338 | ds | clockgen booster input latches xbr.xp1, xbl.xp1 | 1.53, 3.03 us | not read |
| wakeup | 1.334, 1.327, 1.318 | gd, ds, gs | booster late inverter, input and clamp (three boosters) | 0.50 to 0.87 us | at the enable edge (by its time; not read further) |
| wakeup | 1.323 | gs, gd | stage 2 output switch xmob | 1.950 us | not read |
| wakeup | 1.300 to 1.326 | ds, gd, gs | clockgen gates: still, gap and delay timers, phase, hold and sample registers, plate latches | 0.72 to 7.47 us | not read |
| wakeup | 1.303 | gs | booster restore xmkp | 1.93, 1.98 us | not read |
| steady | 1.355 | gd, gs | stage 2 input switch xmia and its well devices | 21.574 us | hold entry |
| steady | 1.354 | gs, gd | stage 2 input switch xmib and its well devices | 18.325 us | hold entry, the other side |
| steady | 1.349, 1.339 | gd | clockgen timer switches | 20.17, 4.92 us | not read |
| steady | 1.338, 1.324 | ds | clockgen booster input latches | 18.53, 17.93 us | not read |
| steady | 1.300 to 1.319 | ds, gd, gs | clockgen gates, booster late inverters and inputs | 4.92 to 20.67 us | not read |
| pdentry | 1.364 | gs, gd | stage 1 refill NMOS xma | 3.524 us | early-wake droop after the re-enable |
| pdentry | 1.343, 1.335 | gd | clockgen timer switches | 3.52, 4.97 us | not read |
| pdentry | 1.335 | gs | booster restore xmkp | 4.68, 4.73 us | not read |
| pdentry | 1.327, 1.316 | gs, gd, ds | stage 2 output switch xmob, its well selector and diode | 4.75 us | not read |
| pdentry | 1.300 to 1.330 | ds, gd, gs | clockgen gates, booster late inverters, inputs and clamps | 0.07 to 9.50 us | not read |

## What is left

The list is not empty. Three cases pass 1.35 V, all at ff, and stand in signoff/pending: the
stage 1 refill NMOS early in a wake-up or re-enable, and the stage 2 input switches at a hold
entry. At trtol 1 the CI steady run at ff also put the clockgen's falling-edge timer switch
over the limit (1.359 V at 18.82 us, against 1.349 V in the run above); no census was taken
from that run. At ff every logic gate sits above 1.25 V on its supply alone, so the list can only
empty there with a lower threshold on the logic or a lower supply, neither of which the
specification allows; the entries between 1.30 and 1.35 V are 40 to 90 mV of edge overshoot
on that supply and have not been read one by one.
