# Bypass switch through a wake-up

Three faults of the bypass switch turned up in the wake-up runs.

- At the operating point of power-down, vout rests a threshold under v2 on the bypass diode
  (0.73 to 1.07 V over the corners). Closing the bypass switch at release pulled v2 under vdd,
  and the first stage 1 edges then put 1.41 V on its output switches. byp now rises with en,
  two cycles before release, and the pre-charge keeper (4 um now) refills vout and v2 to vdd
  in that time.
- A weak restore of the switch gate to v2, gated by the pre-charge keeper's gate, fought the
  kick that turns the switch on and won at the fast corner. We removed it and bound the kick
  with a two-diode chain from v2 instead of three diodes, which had let the gate go to -0.28 V
  at the slow corner.
- At the fast corner v2 rises at 2 V/us and vout lagged more than a threshold behind. The
  device that rests the gate at v2 when vout is low then turned on and switched the bypass off,
  and vout stayed 0.5 V under v2 until the handover (1.66 V on a stage 2 output switch). That
  device is now 0.15/4 um, too weak to undo the kick within a wake-up.

The stuck bypass gate was also why the slow corner first settled at 2.49 V: after the
handover its gate stayed 0.6 V under vout and the switch returned vout's charge to v2.

Three more faults showed up once the wake-up ran on the extracted core at all corners.

- At the fast corner the diode chain leaves the switch only 0.4 to 0.6 V of gate drive, and
  the 10 um switch let vout lag v2 by 0.24 to 0.31 V. The stage 2 output switch that is off
  at the first edge sees vdd plus that lag, 1.55 V (1.90 us). The switch is now 40 um wide,
  with a 600 fF bootstrap capacitor to keep the kick at six times its gate.
- byp opened the switch at once, but stage 2 started only after two falling clock edges, and
  in between vout sagged under the load while v2 kept rising. The clockgen now gives the
  switch its own command, bsw, which follows byp up at once and falls at the same clock edge
  that ends the park of stage 2.
- The well of the switch trailed v2 by a diode drop while both terminals rose together, 0.45
  V of forward bias for 40 ns at the slow corner. A small PMOS gated like the switch now ties
  the well to v2 while the switch is on, and the diodes into the well are 3 um wide. The
  diodes of the gate chain's wells were widened to 2 um for the same reason, after the kick
  that turns the switch off left one of them 0.45 V under its terminal for 11 ns.
