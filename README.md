# Tekstak

Tekstak is a charge-pump macro for a duty-cycled radio on IHP SG13G2. It boosts the 1.2 V
core supply to a trimmed 2.8 V rail that biases the chip's RF switches, and it wakes from
power-down in under 4 us. Every device is a thin-oxide sg13_lv MOS, a cap_cmim or an rhigh
resistor, and no MOS may see more than 1.35 V between any two of its gate, source and drain.

The pump stacks a cross-coupled doubler (stage 1, v2 = 2 vdd) under a 3 vdd stage with
PMOS-only switches (stage 2). The stage 2 input switches get their gate drive from a
push-pull booster that swings 0 to v2 and a capacitor level shift that moves it up by about
one vdd, with a resistive divider from v2 setting its on level. Every PMOS well comes from its
own dynamic bulk selector. A hysteretic comparator gates the clock against a 0.7 V reference
through a trimmed rhigh divider.

```
  clk  run byp bias_en  cmp              vref           trim[3:0]
   |    |   |    |       |                 |                 |
 +-v----v---v----v-------v--+  bl, br  +---v--------+  fb  +--v-------+
 | clockgen                 |--------->| comparator |<-----| divider  |<------+
 | double-edge cmp sample,  |          +-----+------+      +----------+       |
 | phase, hold, gap timers  |                | cmp                            |
 +--+--------+----------+---+                v                                |
    | p, pb  | q, qb    | bsw       +--------------+     +----------------+   |
 +--v-----+  |          |           | booster x2   |---->| levelshift x2  |   |
 | stage1 |  |          |           +--------------+     +-------+--------+   |
 | 2 vdd  |--+--------- | -- v2 --------------------->+----------v-------+    |
 +--------+             |                             | stage2   3 vdd   |----+--> vout
 +----------------------v---+                         +------------------+
 | precharge: pre-charge,   |--- v2, vout                 (50 pF and load outside)
 | bypass diode and switch  |<-- pre (through a booster)
 +--------------------------+
```

We use no linear feedback amplifier and no self-biased block. The loop is a hysteretic
comparator that holds the plates, so its ripple rows are its stability figures, and the
comparator bias is set by an rhigh resistor into a diode, which needs no start-up circuit.
Neither a stability row nor a start-up row therefore applies.

## Ports

| port | direction | function |
| --- | --- | --- |
| vdd, vss | supply | core supply, 1.14 to 1.26 V |
| vout | output | regulated 2.8 V rail, 50 pF of cap_cmim and up to 20 uA outside. The load is off in power-down and is applied from the wake command. With 20 uA drawn through power-down, the bypass diode's well is forward-biased beyond 0.4 V for longer than 2 ns at the slow corner's handover |
| clk | input | 10 MHz clock |
| vref | input | 0.7 V reference |
| trim0 to trim3 | input | output trim, code 8 nominal, a higher code raises vout by about 1 % |
| run | input | plates run while high; while low the clock stops, stage 2 is parked and stage 1 keeps its phase until bias_en falls too, then all plates are low |
| pre | input | pre-charge of v2 to vdd |
| byp | input | bypass switch from v2 to vout closed at once when high; stage 2 is parked while it is high, and the switch opens at the clock edge that starts stage 2 |
| bias_en | input | comparator bias, cmp forced high while low |
| cmp | output | high while the output is below its threshold |

The sequencer that will drive run, pre, byp and bias_en from en is not built yet, so the
benches drive these pins directly with real edges, in this order.

- A wake-up raises byp and bias_en first. Two clock periods (0.2 us) later pre falls and run
  rises, and byp falls ten clock periods after run. Changing the four pins together
  overstresses the stage 1 output switches.
- A wake-up needs the settled power-down state. One started 1 us after vdd has risen, with the
  pins in power-down, overstresses stage 1, because v2 and vout have not reached their
  pre-charged levels.
- Power-down entry lowers run and raises pre together, and holds bias_en high for at least
  2 us while the pre-charge brings v2 and vout down, then lowers bias_en. Lowering bias_en
  together with run leaves vout high while v2 falls, which overstresses the gate devices of the
  bypass switch in the pre-charge block.
- A wake-up from the state that an entry leaves overstresses stage 1 and is open
  (wake_after_entry in signoff/pending).

## Blocks

Each block is one subcircuit in `cells/`, and `cells/pump.sp` joins them.

| block | ports | contents |
| --- | --- | --- |
| stage1 | vdd vss p pb va vb v2 | cross-coupled NMOS refill, PMOS output switches, C1a and C1b (45 pF each), plate drivers, Cv2 (10 pF) |
| stage2 | vdd vss v2 vout q qb u v | PMOS input switches with one-way gate keepers, PMOS output switches with rppd transfer resistors, C2a and C2b (40 pF each), plate drivers, Cres (30 pF) |
| booster | vdd vss v2 in hi out | 0 to v2 push-pull stage with break-before-make and keepers; hi is its bootstrapped high-side gate, v2 - vdd or v2 |
| levelshift | vss v2 in out | coupling capacitor, rhigh divider from v2 for the on level, NMOS from the divider tap |
| precharge | vdd vss v2 vout pre gpre byp | pre-charge PMOS gated by a booster, static keeper, bypass diode, 40 um bypass switch with its own gate bootstrap |
| clockgen | vdd vss clk run byp bias_en cmp p pb q qb bl br bsw | double-edge cmp sampling, phase and hold registers, gap and delay timers, park of stage 2, bypass switch command |
| comparator | vdd vss inp inn bias_en out | NMOS-input two-stage comparator with steered-current hysteresis, rhigh bias, starved first output inverter |
| divider | vdd vss vout trim0 trim1 trim2 trim3 fb | rhigh string, 16 taps, pass-gate tree, matched capacitors |

stage 1, stage 2, the booster and the level shift are drawn (`layout/core.py`), and the
whole-pump benches simulate them from their extracted netlists (capacitance), with the other
blocks as schematics with estimated wire and well loads.

`cells/clockgen_compact.sp` is a clockgen of 150 devices with run and park pins for the
sequencer. It passes its own testbench (`benches/blocks/clockgen_compact.sp`) but not yet the
whole pump, so the pump does not use it (compact clockgen note).

Stage 2 runs with a low-side gap. A falling plate drops its node, the input switch turns on
3 to 6.5 ns later and refills it to v2, and only then does the other plate rise, so the
cross-coupled devices see vdd plus whatever the refill left, not vdd plus the transfer. The gap
ends a refill time after the input switch turns on, timed by a PMOS charging a MOS capacitor,
and lasts 12 to 16 ns at the three corners. It is kept short because both output switches
pass charge back from vout while both nodes sit at v2, most of all at 1.14 V and 85 C. Stage 2
is parked (both plates low, both input switches on) while the bypass switch holds vout at v2
in a wake-up and while bias_en is high with run low during power-down entry. A hold parks
stage 2 for one half period and then raises both plates, so both nodes are fresh when the
burst restarts.

## Results

Every figure below comes from one `signoff run signoff/tekstak.toml`, run by `.ci/run` on a
clean clone with an empty HOME on 2026-12-26 (2191 s of wall time on 8 cores, exit 0, SIGNOFF
OPEN for the pump with every failure on the pending list and SIGNOFF PASS for the drawn
blocks), on the revision with the short booster input inverter; the commits after it change
only documents, comments and the reasons in signoff/pending. The whole-pump benches take stage 1, stage 2, the
boosters and the level shifts from their extracted layouts (capacitance only) and the
pre-charge, clockgen, comparator and divider from their schematics; every figure is one
continuous run from a physical start with gear at reltol 1e-3 and trtol 1 (solver setting
note). Steady runs 15 us with its step to 20 uA at 12 us. kitpre drives pre from a kit
sg13g2_buf_1, as the sequencer will, through a wake-up and an entry in 1.5 us; its stress row
judges the pump's devices, not the cell. Steady and pdentry open their stress and junction
windows at 1 us, wakeup and kitpre at 50 ns. Unmet rows stand in `signoff/pending` with their
reasons.

| row | bench | limit | tt | slow | fast | source | status |
| --- | --- | --- | --- | --- | --- | --- | --- |
| output at 20 uA, code 8 | steady | 2.66 to 2.94 V | 2.807 | 2.798 | 2.804 | extracted core | met |
| output at no load, code 8 | steady | (reported) | 2.807 | 2.813 | 2.804 | extracted core | reported |
| ripple at 20 uA | steady | 150 mV | 78.5 | 63.2 | 96.6 | extracted core | met |
| ripple at no load | steady | 150 mV | 53.7 | 58.0 | 65.6 | extracted core | met |
| efficiency at 20 uA | steady | at least 45 % | 46.85 | 46.57 | 43.00 | extracted core | unmet at fast, and at 1.14 V and 85 C (make hotlow) |
| no-load supply current | steady | 30 uA | 9.67 | 7.01 | 15.62 | extracted core | met (row at tt) |
| stress, steady | steady | 1.35 V | 1.263 | 1.213 | 1.341 | extracted core | met; unmet with ff at 1.26 V and -20 C (pending) |
| forward bias, steady | steady | 2 ns | 0.00 | 0.00 | 0.00 | extracted core | met |
| wake-up to 97 % at 20 uA | wakeup | 4 us | 1.91 | 2.55 | 1.61 | extracted core | met |
| output at the end of wake-up | wakeup | (reported) | 2.807 | 2.799 | 2.801 | extracted core | reported |
| stress, wake-up | wakeup | 1.35 V | 1.275 | 1.258 | 1.341 | extracted core | met; unmet with ff at 1.26 V and -20 C (pending) |
| forward bias, wake-up | wakeup | 2 ns | 0.24 | 0.40 | 0.09 | extracted core | met |
| stress, power-down entry | pdentry | 1.35 V (own row) | 1.262 | 1.270 | 1.345 | extracted core | met |
| forward bias, power-down entry | pdentry | 2 ns (own row) | 0.14 | 0.86 | 0.06 | extracted core | met |
| stress, pre from a kit cell | kitpre | 1.35 V (own row) | 1.275 | 1.255 | 1.328 | extracted core | met |
| power-down current | powerdown | 1 uA |  |  | 0.748 | extracted core | met |
| accuracy after trim | trim | 2.744 to 2.856 V | | | | | not run in CI (trim runs note) |
| model, sequencer, flow | | | | | | | not built |

The margins on the met binding rows are 133 mV of output at code 8, 1.57 points of efficiency
at ss, 75 mV of stress at tt, 92 mV at ss and 9 mV at ff, 53 mV of ripple at fast, 1.45 us of
wake-up at ss, 1.6 ns of forward bias and 0.25 uA of power-down current; pdentry's own stress
row is met at ff by 5 mV and kitpre's by 22 mV. The stretch rows are printed and gate nothing:
ripple of 75 mV is met at no load at every corner and at 20 uA at ss, and missed at 20 uA at tt
and ff, and 65 % efficiency at tt is missed. pdentry (entry, re-enable and a second entry) and
kitpre have rows of the project's own.

Against the CI run of the revision before, each booster's input inverter is 0.13 um long in
place of 0.5 um, and the delay of its copy of the input comes from two MOS capacitors with their
gates on the inverter's output, in place of two clamps whose gates sat on the rails. With pre
from a kit cell, that circuit put 1.393 V on the pre-charge booster at fast (kitpre, outside
CI). The stress at ff fell from 1.344 and 1.345 V to 1.341 V in steady and wakeup, now on the
stage 2 output switches xmoa and xmob, with the booster delay inverters at 1.287 V where they
were the worst devices before; at tt it fell from 1.286 V to 1.263, 1.275 and 1.262 V in steady,
wakeup and pdentry. The efficiency fell from 46.92, 46.63 and 43.05 % to 46.85, 46.57 and
43.00 %, since the input stages now charge their MOS capacitors on every edge, and the no-load
current at tt from 9.74 to 9.67 uA. The ripple, the wake-up and pdentry at ss and ff moved by at
most 1 mV, 0.01 us and 1 mV, and the power-down current from 0.746 to 0.748 uA.

The accuracy rows need the trim search, which runs outside CI (trim_in_ci in signoff/pending).
On the revision before the comparator change, at tt and in its eight mismatch samples (one
`signoff sim benches/trim.toml trim --corner tt --samples 8`) every run met both rows after
trim: 2.797 to 2.818 V at no load and 2.792 to 2.810 V at 20 uA, with codes 7 to 9; before trim
the 20 uA mean spread with a sigma of 13.5 mV. ss and ff, one `signoff sim benches/trim.toml
trim --corner C` each, chose code 8 and gave 2.813 and 2.815 V at no load and 2.801 and
2.803 V at 20 uA (trim runs note). The search has not been run on this revision.

Against the schematic (`signoff sim signoff/tekstak.toml steady --corner C --schematic`, one
run at each corner outside CI, on the revision before the clockgen gap switch was moved, with
the extracted figures of that revision's CI run in parentheses), where the four drawn blocks come from their schematics, which
carry no estimated wire, well or bottom-plate loads since the blocks were drawn: at tt the
ripple was 97.8 and 72.2 mV (extracted 93.9 and 70.0), the efficiency 51.7 % (45.8 %) and the
stress 1.375 V (1.288 V); at ff 106.4 and 117.1 mV (112.6 and 111.9), 44.1 % (40.3 %) and
1.404 V (1.359 V). The ripple moves by 3 to 6 %. The efficiency differs by 13 % at tt and 9 %
at ff: the extracted blocks carry the bottom-plate and wiring capacitance of the flying
capacitors and their drivers, which is charged and discharged on every edge and which the
schematics lack. The schematic stress is higher, on the upper device of a stacked NMOS pair in
a booster (xnu1, drain-source, 19.2 to 19.4 us), 7 % at tt and 3 % at ff; its waveform has not
been read. The schematic run at ss stopped at its operating point ('timestep too small') and
gave no figures.

In this CI run, with one thread a run and up to eight runs on the 8 cores, steady took 31.8 to
32.8 minutes of wall time at each corner, wakeup 18.5 to 21.8, pdentry 15.5 to 17.2 and kitpre
2.8 to 3.0, and they set the CI wall time of 2191 s against the architecture's aim of 30
minutes (ci_time in signoff/pending). The CI run of the revision before took 2957 s, with
steady at 42.0 to 43.9 minutes; why the runs are shorter now was not measured. A compact
clockgen of 150 devices, which ran a wakeup at ff in 510 to 802 s against 27 to 30 minutes on
an earlier revision, is built but not yet in the pump (compact clockgen note).

## Use

The sign-off tool `signoff` must be installed on the machine; it is the project's sign-off,
and only a run whose last line reads SIGNOFF PASS is signed off. ngspice 45 with the IHP
SG13G2 kit under `$PDK_ROOT`, KLayout with its Python module, and Python 3 with NumPy and pytest
are needed as well.

Run the main job, the whole pump at the typical corner, which prints its figures:

    make main

Run the tests, which are the project's own tests and `signoff run` on every configuration:

    make test

`make gds` draws stage 1, stage 2, the booster and the level shift from their netlists into
`build/gds`, and `make rules` measures LU.b and the wide-line spacing rules on them with
`layout/rules.py`. `make test` runs both before the sign-off, and `signoff/core.toml` holds the
drawn blocks to DRC, LVS and their block benches on the extracted netlists.

`make bench BENCH=wakeup CORNER=slow` runs one bench at one corner while designing. After a
change of the schematics, `python3 benches/savenets.py` rewrites the block of saved nets in the
whole-pump decks (a test fails while a block is out of date). Items
that are not met or not built yet are listed, with their reasons, in `signoff/pending`.

Three longer runs stay outside CI. `make trim CORNER=tt SAMPLES=8` runs the trim search of one
corner and its mismatch samples (`benches/trim.toml`), and `make crossings` extracts the drawn
blocks and runs every block testbench at the crossings of the supply, temperature and process
ranges. `make hotlow` runs the whole pump at 1.14 V and 85 C with typical, slow and fast
transistors (`benches/hotlow.toml`), holds its efficiency at 20 uA to the specification's
45 % and splits its supply current by block. Their results are recorded in
`doc/notes/trim-runs.md`, `doc/notes/crossings.md` and `doc/notes/hot-low-supply.md`.
