# Stage 2 hold

A hold stops stage 2 while the sampled cmp is low. Three ways of holding were run on the
extracted core before the present one.

- Both plates held high. The node that was delivering when the burst ended kept delivering
  into vout through the whole hold, since holding a plate does not stop a transfer. At the
  restart it fell vdd below a level already 0.3 V under v2 + vdd while the facing node was
  still high, and the output switch between them saw vdd plus that droop: 1.50 V in the fast
  wake-up (7.32 us).
- Both plates held high, with the phase kept at the restart so that the plate raised for the
  hold fell first. The older node then delivered for one more half period and fell 0.39 V
  under v2. Refilling it drew v2 down by 0.2 V within the gap, and the tt wake-up showed
  1.38 V on the same switches (7.20 us).
- Both plates held low, as in the park. The stress was met, but both flying nodes then sat at
  v2 for the whole hold, 0.5 V under vout, and each output switch conducted back from vout
  through its resistor. The no-load supply current rose to 48 uA at tt and the efficiency at
  20 uA fell to 41 % (steady, all three corners below 45 %).

A hold now parks stage 2 for one half period and then raises both plates. At the edge that
begins the hold the high plate falls and its node is refilled to v2 in the gap. At the next
edge both plates rise after the gap, so both nodes stand fresh at v2 + vdd. Each output
switch then has its gate at the level of its own node, so neither delivers and neither
conducts back from vout, and at the restart the plate that falls leaves its node at v2. The
clockgen testbench checks both states of each hold: plates and booster inputs low through
the half period after the edge that begins it, and all four high from 90 ns after that edge
until the edge that ends it.

## Result and what is left

With this hold the steady and wakeup stress is met at tt (1.289 V, 1.289 V) and ss (1.225 V,
1.235 V) on the extracted core, and at ff a stage 2 input switch still saw 1.355 V gate-drain
at a hold entry in steady (13.92 us) and in wakeup (4.82 us), all in the CI run of the
comparator change: the node that delivered after the restart falls at the edge that begins the
hold, while the level shift still holds the switch gate at the node's earlier high level. This
is the fourth hold run at ff, and the row stayed in signoff/pending with 1.355 V as its best
figure. A longer transfer resistor, which would shrink the delivery and so the fall, had not
been run then. A slower comparator raised this figure to 1.378 V (comparator note).

Since the stage 2 gap change (hot-low supply note), with a booster delay of 3 to 4 ns at ff and
14 um transfer resistors, the input switches reach 1.317 V in steady and 1.318 V in wakeup at
ff, and the stress rows are met at the three corners (CI run of the stage 2 gap change, census
note). In the CI run of the README, with the short booster input inverter, they reach 1.317 V
in both.
