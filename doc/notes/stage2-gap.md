# Stage 2 gap and reverse current

Stage 2 keeps its output switches straight on the flying nodes, and 12.5 uA flows back from
vout through them in the gap at ff (efficiency at ff note). We tried to block that path with a
series PMOS on each flying node (xmsa, xmsb, 8/0.13 um), whose gate (ga, gb) is a capacitive
copy of the other input switch's gate, with 36/0.13 um input switches and 10 um transfer
resistors. It passed the block testbenches, the crossings and the drawn core's sign-off, but
failed the wakeup at the slow corner in the whole pump, so it was not kept.

The gate copy sits about 0.75 V over v2 from the fall of its own plate until the other input
switch turns on, and it is clamped to v2 by a PMOS gated by that input switch's gate while
that gate is low. The series switch is off through the gap after its own plate falls. While it
is off, the node between it and the output switch follows vout, not the flying node. In
regulation the flying node then sits 0.4 to 0.5 V plus its droop under vout, but at the
handover of a wake-up at ss the first transfers are large, the node that has delivered falls
deep under v2, and the output switch saw vout against it: 1.699 V gate-source on xmoa at
1.906 us, with a stage 2 junction forward for 7.3 ns from 1.882 us. A fix needs the node
between the switches held within vdd of its flying node while the series switch is off; it has
not been tried.

## Whole pump

One CI run (`bash .ci/run` on a clean clone) of the revision with the series switches, on the
extracted core, beside the present comparator:

| figure | tt | ss | ff |
| --- | --- | --- | --- |
| wake-up (us) | 2.160 | 2.913 | 1.709 |
| stress, wakeup (V) | 1.286 | **1.699** | 1.345 |
| forward bias, wakeup (ns) | 1.455 | **7.276** | 0.093 |
| stress, pdentry (V) | 1.286 | 1.269 | not run |
| output at 20 uA (V) | 2.802 | 2.799 | 2.806 |
| ripple at 20 uA and at no load (mV) | 72.1, 66.6 | 56.4, 50.2 | 100.0, 80.3 |
| efficiency at 20 uA (%) | 47.06 | 46.19 | 40.35 |
| no-load current (uA) | 8.23 | 6.04 | 14.07 |
| stress, steady (V) | 1.286 | 1.226 | 1.345 |

The efficiency at ff rose only from 40.0 to 40.35 %, far less than the 12.5 uA of reverse
current that the testbench estimate expected to remove. Where the rest went was not read from
the waveforms; the wider input switches add gate charge in the level shifts, and the estimate
took v2 from a stiff source. The wake-up is slower at every corner than without the series
switches (1.87, 2.31 and 1.57 us in the CI run of the comparator change), since the longer transfer
resistor passes less charge at each handover transfer.

## Block-level design

The figures below are from the block testbenches, before the whole-pump run. In them the
blocker is the series switch and the proposed cell is the stage 2 with it. The gap proposed
for the clockgen, measured from the fall of one plate to the rise of the other, was 21 ns at ss,
20 ns at tt and 19 ns at ff, each 20 % or more above the refill time of its corner at the
handover of a wake-up. The refill time is mostly booster delay: the input switch turns on 10.7
to 10.8 ns after its plate falls at every corner, and the switch itself then needs 1 to 5 ns.
The node droops most at ff, where the transfer is largest, so the ff refill is not shorter than
the ss one, and a gap that follows the refill comes out nearly flat over the corners.

## What was tried

- Series switch with its gate coupled from the inverted plate command (cn, dn) and clamped to
  v2 by a PMOS gated by the other input switch gate. It cut the reverse charge by 90 %, but the
  copy falls with the plate command, a fraction of a nanosecond before its node rises, while
  the clamp is already on. The copy undershot v2 by 0.21 V with a 4 um clamp and by 0.75 V
  with a 0.5 um one, and the series switch saw 1.47 V gate-drain at ff. Not kept.
- Series switch with its gate copied from the other input switch gate, alone (cap 4.4 or
  5.5 um). The copy rose 1.19 to 1.35 V over v2 and put 1.32 to 1.50 V between it and the drooped
  node at ff. Adding the equal capacitor to v2 brought the copy to 0.70 to 0.81 V, which is the
  design above.
- A wider input switch without a blocker, and a shorter gap without a blocker, are in the tables
  below. A gap of 6 to 8 ns at ff would bring the reverse current near its budget without a
  blocker, but only with a booster delay of 3.5 to 5.5 ns, and the node was then still
  refilling when the other plate rose, which put 1.36 V on the output switches (runs
  rev_ff_w24_g6_v22.35 and rev_ff_w24_g8_v22.35).

## Runs

Every figure below comes from ngspice runs outside CI on the schematic, with the supplies,
plate commands, gate drive and load of `benches/blocks/stage2.sp` and the gap and booster delay
changed. Unless stated, vout is held at 2.80 V by a source (the regulated level), v2 is fed from
2 vdd through 100 Ohm, and the currents are taken over the last whole period of a 2 us run. The
reverse charge is the charge that flows from vout back into the transfer resistors, both
switches and both gaps of a period, divided by two.

### Refill time and input switch width

Time from the fall of a plate to the node being within 20 mV of v2, gap 28 ns, booster delay
11 ns, transfer resistor 6.5 um, no blocker (runs refill_C_wW_g28_d11):

| width | tt | ss | ff |
| --- | --- | --- | --- |
| 24 um | 14.13 ns | 12.12 ns | 15.51 ns |
| 36 um | 12.19 ns | 11.45 ns | 13.00 ns |
| 48 um | 11.69 ns | 11.20 ns | 12.04 ns |
| droop after the fall | 92 mV | 60 mV | 138 mV |

With 24 um, a booster delay of 3, 6 and 11 ns gives 6.73, 9.45 and 14.13 ns at tt, 4.38, 7.25 and
12.12 ns at ss, and 8.04, 10.80 and 15.51 ns at ff (runs refill_C_w24_g28_dD).

With the proposed cell at the proposed gaps (runs rec_reg_C_gG and rec_wake_C_gG, the latter
with vout held at 2 vdd as at the handover of a wake-up):

| corner | gap | refill, regulation | refill, handover | droop at handover | output switches at the next edge, handover |
| --- | --- | --- | --- | --- | --- |
| ss | 21 ns | 11.54 ns | 15.16 ns | 102 mV | 1.150 V |
| tt | 20 ns | 12.56 ns | 15.63 ns | 135 mV | 1.216 V |
| ff | 19 ns | 13.73 ns | 15.63 ns | 179 mV | 1.283 V |

Gaps of 14, 15 and 16 ns (ss, tt, ff), 20 % over the refill in regulation alone (12.39, 13.68
and 14.44 ns, runs blkC_C_gG_r10), were run first. There the handover refill took 17.3 ns at
ss and 16.5 ns at tt, longer than the gap, although the output switches stayed at 1.18 and
1.24 V (runs wake_C_r10.0).

### Gate charge of a wider input switch

`benches/blocks/levelshift.sp` with the real level shift and the switch width changed (runs
ls_C_wW). The charge is what the booster output delivers in one period.

| width | on level below v2, tt / ss / ff | off level above v2, tt / ss / ff | booster charge a period, tt / ss / ff |
| --- | --- | --- | --- |
| 24 um | 1.006 / 0.959 / 1.053 V | 1.228 / 1.185 / 1.262 V | 0.233 / 0.232 / 0.233 pC |
| 36 um | 1.006 / 0.959 / 1.053 V | 1.159 / 1.127 / 1.179 V | 0.259 / 0.255 / 0.261 pC |
| 48 um | 1.006 / 0.959 / 1.053 V | 1.094 / 1.073 / 1.102 V | 0.283 / 0.277 / 0.287 pC |
| 36 um with the gate copy | 1.006 / 0.959 / 1.053 V | 1.049 / 1.029 / 1.056 V | 0.299 / 0.295 / 0.302 pC |

The level shift couples through 375 fF, so every 12 um of switch width takes about 0.07 V off
the off level and adds about 0.025 pC a period. With the gate copy the off level keeps 80 mV over
its 0.95 V limit at ss. Both level shifts together draw 1.3 uA more from v2 than with 24 um, at
10 MHz of continuous pumping, which stage 1 pays at about twice that from vdd.

### Reverse charge and gap at ff

Input switch 24 um, transfer resistor 6.5 um, booster delay 11 ns or 2.5 ns under the gap where
that is shorter, v2 fed from 2.35 V so that vout sits 0.46 V over it (runs rev_ff_w24_gG_v22.35
and, with the proposed cell, revblk_ff_gG_r10.0):

| gap | reverse charge a gap | charge a transfer | with blocker, reverse a gap | with blocker, a transfer |
| --- | --- | --- | --- | --- |
| 6 ns | 0.343 pC | 7.85 pC | not run | not run |
| 8 ns | 0.454 pC | 7.57 pC | not run | not run |
| 10 ns | 0.557 pC | 7.28 pC | 0.049 pC | 5.12 pC |
| 14 ns | 0.738 pC | 6.67 pC | 0.055 pC | 4.65 pC |
| 18 ns | 0.849 pC | 6.02 pC | 0.107 pC | 4.18 pC |
| 22 ns | 0.940 pC | 5.35 pC | not run | not run |
| 26 ns | 1.020 pC | 4.66 pC | 0.191 pC | 3.21 pC |

With v2 fed from 2 vdd (2.51 V), the reverse charge without blocker is 2 to 4 times smaller
(0.148 pC at 6 ns, 0.261 pC at 26 ns), so the figure depends strongly on how far v2 sags under
load in the whole pump.

The average reverse current at 20 uA out is estimated by scaling the 12.5 uA of the efficiency
note, taken at a gap of about 26 ns, with the ratio of reverse charge to net charge per edge from
the table. This assumes that the whole pump sits near the bench's v2, and it leaves out the
half period that each hold entry parks stage 2 with both plates low, which the blocker does not
cover. Neither has been checked in a whole-pump run.

| gap at ff | without blocker | with blocker |
| --- | --- | --- |
| 26 ns | 12.5 uA | 2.8 uA |
| 18 ns | 7.3 uA | 1.2 uA |
| 14 ns | 5.6 uA | 0.5 uA |
| 10 ns | 3.7 uA | 0.4 uA |
| 8 ns | 2.8 uA | not run |
| 6 ns | 2.0 uA | not run |

### Transfer size, output and stress with the proposed cell

Charge per transfer in regulation against the cell before (runs refill_C_w24_g28_d11,
wakeold_C_g28, rec_reg_C_gG and rec_wake_C_gG):

| corner | before, 28 ns gap | proposed | before, handover | proposed, handover |
| --- | --- | --- | --- | --- |
| ss | 2.68 pC | 2.40 pC | 4.83 pC | 4.29 pC |
| tt | 3.78 pC | 3.51 pC | not run | 5.20 pC |
| ff | 5.10 pC | 4.89 pC | 6.50 pC | 6.24 pC |

The 6.5 um resistor gave 7.12 pC at ff in a 16 ns gap (run blkC_ff_g16_r6.5). With v2 at
2.34 V the proposed cell moves 4.06 pC at ff against 4.66 pC before, and its reverse charge is
0.119 pC a gap, about 1.3 uA at 20 uA out on the scale above (run rec_rev_ff_g19). The handover
transfer at ss is 11 % smaller than before, so the stage 2 part of a wake-up at ss will be
somewhat slower. The whole-pump wakeup bench has not been run.

Open-loop vout at 20 uA with 50 pF, as the block testbench runs it but at the proposed gaps
(runs rec_load_C_gG): 3.077 V at ss, 3.260 V at tt and 3.438 V at ff, with 33.0, 45.9 and
45.7 mV of ripple. The blocker raises the open-loop level by 0.1 to 0.3 V, because the reverse
current that it removes was a large part of the loss at these levels.

Largest voltages read on the stage 2 nodes in the ff runs of the proposed cell: 1.30 V between
the flying nodes, 1.28 V from a flying node to its series switch gate, 1.26 V from the middle
node to that gate, and 1.20 V on the input switches. These are node differences, not a census
of every device, which the whole-pump runs give.

## Drawn core

`signoff run signoff/core.toml -j 2` on the drawn core with this cell gave SIGNOFF PASS: DRC,
LVS and extraction of all four blocks and every block row met. The stage 2 block testbench,
still at its 28 ns gap, gave 3.123 V at tt, 2.994 V at slow and 3.226 V at fast (extracted,
limit 2.9 V). `python3 benches/crossings.py benches/blocks/stage2.sp` on the new extraction gave:

| crossing | vout at 20 uA |
| --- | --- |
| slow_cold | 3.006 V |
| fast_hot_low | 2.926 V |
| slow_bcs | 3.017 V |
| fast_wcs | 3.215 V |

fast_hot_low, which gave 2.862 V with the cell before, now meets the 2.9 V of its row.

The testbench's stand-in for the level shift (375 fF and a 2 MOhm bleed) gives the input switch
only 0.73 to 0.76 V of gate drive on the extraction of this cell, against about 1.1 V before,
because the wider switch and the gate copy load it more. The real level shift holds its on
level at 3/7 v2 (gate charge table above), so that testbench understates the drive.
The level shift testbench still loads its output with a 24 um switch and no gate copy. The
whole-pump benches (steady, wakeup, pdentry) have not been run with this cell.
