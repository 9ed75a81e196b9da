# Memory of the steady run

With `save allv` every whole-pump deck kept 3518 vectors, of which 3032 were the internal
nodes that the kit's MOS model adds to each device (gate, source and noise nodes) and the
internal nodes of the resistor model. A 22 us steady run held about 4 GB while it ran, and the
`write` at its end took the process to 11 to 12.6 GB for a few seconds (read from the process
size of a steady run at tt). In a CI run the three corners finished within three minutes of
each other, two writes met on the 24 GB machine, and the kernel killed the steady run at the
slow corner.

The decks now save only the nets on MOS terminals and the source currents that the figures
read, 347 vectors, listed in a block that `benches/savenets.py` writes from the schematic
and a test keeps current. The extracted blocks keep the schematic's net names, so the list
matched the extracted netlist of each deck net for net (345 nets). A 0.3 us wake-up run with
the new block held 100 MB, and the stress census read every device from it.
