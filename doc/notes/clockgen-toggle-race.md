# Clockgen toggle race and solver stalls

The phase flip-flop loads `phase XOR toggle`, so its output loops back to its own input. Its
two latches ran on the delayed clock and its inverse. During the slow edges of that clock
both were open at once, the loop oscillated and ngspice stopped with 'timestep too small'
a nanosecond or two after a clock edge. The phase flip-flop now runs on a non-overlapping
pair made by two cross-coupled NOR gates, so one latch closes before the other opens. The
sampling flip-flops have no such loop and keep the plain clock pair.

Two more features of the cell stalled the solver at the same place in the cycle:

- Weak long-channel inverters (the delay stages) were kicked up to 0.4 V past the rails by
  the fast edges around them. Each delay node now carries an NMOS and a PMOS gate capacitor.
- The edge restorers behind the delay chains were narrow long-channel inverters. Plain
  inverters in their place removed the stall in the clockgen testbench.

Whole-pump runs still stop at times that move with the solver tolerances, at clock edges, at
plate edges and at comparator decisions alike, so the cause is not one block. Wider devices
in every clockgen gate made it worse. The benches therefore run each deck in segments
(`benches/pump_run.py`). When a segment stops, the next one starts a nanosecond earlier from
the node voltages of that point, with its operating point setting the models' internal
nodes, and with the next of three gear settings. A restart with uic instead left the gate
nodes inside the models at 0 V and put 14 V on a delay stage for a few picoseconds, so the
first 50 ns of each run are also left out of the stress and junction figures.

## Later change

The stalls went away once the clockgen timers lost their regenerative detectors (see the
clockgen timers note). Every whole-pump bench is now one continuous run from its operating
point, and the segmented runner was removed.
