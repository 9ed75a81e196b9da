# Starting the whole-pump benches

The steady bench first started near the settled state from an operating point with .ic on
the main nodes. The operating point often failed and left NaN in every node, and with uic the
capacitor model's own internal node started at 0 V, so the reservoirs emptied into their
series resistor at the first step.

The decks now start with uic and set each capacitor's top plate and the model node behind
it. run is released 5 ns into the run, so the clockgen starts from its reset state with every
plate low and the first edge is a single rising one, as after a wake-up.

## Later change

The decks now start from a DC operating point with .ic on the storage nodes only, under the
solver options rshunt = 1e12 and gmin = 1e-13 (see the power-down operating point note), and
every other node, model nodes and wells included, takes its operating-point value. uic is no
longer used.
