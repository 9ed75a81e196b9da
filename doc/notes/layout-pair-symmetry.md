# Mirrored switch pairs

The layout script places each device on the side of the flying capacitor that its drain or
source reaches, and the side spreads from the capacitor's plates through the internal nets. In
the first cut the stage 1 refill pair and output switches landed in the middle group in
netlist order, not mirrored. Their drains are va and vb, which are ports of stage 1, and the
side never spread through ports, so that supplies would not join a side.

We now let the plates of the paired capacitors start their sides even when they are ports, and
only the nets found after that must be internal. Every MOS of stage 1 and stage 2 now has a
side, and the two branches are mirror images about the axis of their capacitor array.
