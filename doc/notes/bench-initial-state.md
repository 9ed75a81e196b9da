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

## Operating point of the steady and pdentry benches at the slow corner

With the 20 fF capacitor on the pre-charge keeper's stack node drawn as a cap_cmim unit (a 55
mOhm series resistor and its own internal node) in place of a cparasitic, the steady and pdentry
operating points at ss, 1.14 V and -20 C failed: with the default iteration limit of the
operating point (itl1 = 100) dynamic gmin, true gmin and source stepping all failed, ngspice
fell back to a transient operating point, and figures.py failed both runs (in steady vout
started at 1.54 V and v2 at 1.12 V instead of their .ic of 2.76 and 2.38 V). The capacitor is
open at DC, so the solution is the same; only the search was short.

Fix: both decks raise the limit to itl1 = 1000. Dynamic gmin stepping then converges at ss,
and in each deck the operating point agrees within 1 mV with the one the cparasitic deck found
on every node but the stack node itself (20 against 24 mV). At tt and ff the operating point
of each deck is the same within 1 mV with and without the option (one 0.5 ns run of each deck,
read from the initial transient solution).
