# Compact clockgen

`cells/clockgen_compact.sp` is a clockgen of 150 MOS devices against the 420 of `cells/clockgen.sp`,
which takes about half of the device evaluation of every whole-pump run. It passes its own
testbench (`benches/blocks/clockgen_compact.sp`) at tt, ss, ff and the four crossings, but it
does not yet work in the whole pump, so the pump still uses the 420-device cell.

## Design

The power-state logic leaves the cell. The enable synchroniser, the stage 2 park synchroniser
and the bypass switch command of the present clockgen belong to the sequencer, which will drive
two new pins of the pump:

| pin | contract |
| --- | --- |
| run | changes 2 to 10 ns after a falling clock edge; high, the state advances on both edges; low, the clock stops at the first gate and every output holds |
| park | same timing, only while run is high; high, q, qb, bl and br go low at the next fall of each plate; it must rise a clock cycle before a disable |
| bias_en | low resets the cell, every output low; falls only after run and rises while run is still low |

The bypass switch is then driven straight from the byp pin.

The cmp sample is a double-edge register on the gated clock. The state is two double-edge
registers, the stage 2 plate commands, on a clock 1.6 ns later. While cmp is sampled high the
commands swap on every edge, and while it is low both go low if they differed and high if they
were equal, which gives the hold of the present cell (one half period parked, then both plates
high). The stage 1 plates are latches that follow the commands while they differ. Each stage 2
side makes its booster input and its plate from the command through two starved inverters,
whose rise follows PMOS on-current into a cap_cmim: the booster input falls a delay D after the
command, and the plate rises a gap G after it. A hold entry takes the same path as any falling
plate, so its booster input falls D after its plate, as at a normal edge.

Kicks past the rails were worked down in the testbench at ff. The park device of each side sits
on the supply side of the command device, the register latch outputs and the register output
carry 3 fF cap_cmim units, and the latch forward inverters are 0.3/0.6 um. Below the command
device, the node between the two PMOS was kicked 142 mV over vdd and the park device saw 1.402 V
in the whole pump at ff.

## Testbench figures

`benches/blocks/clockgen_compact.sp`, gear at reltol 1e-4, with G from a 35 fF capacitor. The tt
and fast_wcs columns were run with a 1.9 ns park delay, the others with the 4 ns delay of the
cell as committed.

| figure | tt | ss | ff | slow_cold | fast_hot_low | slow_bcs | fast_wcs |
| --- | --- | --- | --- | --- | --- | --- | --- |
| gap G (ns) | 9.4 to 9.5 | 13.1 to 13.4 | 6.9 to 7.0 | 12.3 to 12.4 | 8.2 to 8.3 | 11.3 to 11.4 | 8.0 to 8.2 |
| delay D (ns) | 1.13 to 1.14 | 1.42 to 1.43 | 0.93 to 0.94 | | | | 1.01 to 1.02 |
| runts, hold rule violations | 0, 0 | 0, 0 | 0, 0 | 0, 0 | 0, 0 | 0, 0 | 0, 0 |
| supply current, toggling (uA) | 6.10 | 5.66 | 6.98 | | | | 7.68 |
| supply current, run low (nA) | 3.2 | 0.5 | 75.3 | | | | 75.3 |
| stress bound (V) | 1.315 | 1.266 | 1.338 | 1.270 | 1.216 | 1.273 | 1.332 |

The supply current is 3.5 times its 2 uA budget at ff, and the leakage with run low at ff is
75 nA against 50 nA. With G from a 65 fF capacitor (11.4 ns at ff, 22.4 ns at ss) the ss testbench
showed 6 hold rule violations.

## Whole-pump runs

Each is one `signoff sim signoff/tekstak.toml BENCH --corner C` outside CI, on a tree with the
compact cell wired into the pump, its pins driven as in the table above, the stage 2 with
series switches that was not kept (stage 2 gap note) and the comparator of this revision.

| run | G at ff | figures |
| --- | --- | --- |
| steady, ff | 4.3 ns | efficiency 46.30 %, ripple 78.6 and 129.9 mV, no-load current 12.3 uA, stress 1.402 V (park device), 842 s of wall time |
| wakeup, ff | 4.3 ns | wake-up 1.341 us, stress 1.402 V (park device) and 1.399 V on a stage 2 output switch (xmob), 510 s |
| steady, ff | 7 ns | efficiency 44.52 %, ripple 76.2 and 127.6 mV, stress 1.370 V on xmob, 1112 s |
| wakeup, ff | 7 ns | wake-up 1.346 us, stress 1.376 V on xmob, 1.362 V on stage 2 input switches 57 ns after the handover, 802 s |
| steady, tt | 7 ns | output 2.809 V, ripple 96.6 and 79.2 mV, efficiency 49.64 %, no-load current 5.94 uA, stress 1.285 V, 1124 s |
| wakeup, ss | 7 ns | wake-up 3.474 us, final mean 2.648 V, stress 2.706 V on a booster, 8.1 ns of forward bias at the handover |
| pdentry, ff | 7 ns | stress 1.924 V on a stage 2 input switch when bias_en falls, 1.409 V on xmob at 3.62 us |

The rate is the reason to go on with it: the wakeup at ff took 510 to 802 s for 7.5 us against
27 to 30 minutes in the last CI run, and tt efficiency rose from 45.2 to 49.6 %. Three faults
stand in the way:

- At ff, a short G raises efficiency but leaves the facing node drooped when the other plate
  rises (xmob), and a longer G lets more charge back through the half of the gap that the stage 2
  series switches do not block. Between 4.3 and 7 ns neither end met both rows.
- At ss the booster of u sat in contention through the wake-up: its bootstrapped gate hi stayed
  at 0.39 V from the power-down state while v2 rose to 1.73 V, so the restore device never
  turned on, and the first booster input edge after the park kicked hi to -0.69 V (1.83 V on
  the NMOS keeper). The final mean was 2.648 V. This was read from the waveform of the ss wakeup
  run, up to 2.2 us. Reading the netlist of the present clockgen, its booster inputs are high in
  power-down (park is low while bias_en is low) and fall when bias_en rises, and that falling
  edge restores hi to v2 at the start of every wake-up. The compact cell holds them low from
  power-down on, so hi is never restored. Booster inputs that are high while bias_en is low
  should cure it; this has not been simulated.
- When bias_en falls with stage 2 parked, the reset drops every plate at once and an input
  switch saw 1.924 V. Whether a plate that is already high at the reset causes it was not read.
