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

Whole-pump runs still stop at times that move with the solver tolerances. The benches
therefore run each deck with a short list of settings and keep the first that completes
(`benches/pump_run.py`).
