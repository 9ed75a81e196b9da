# Capacitor units

A cap_cmim may cover at most 5625 um2 (MIM.g, 75 um square) and the PCell stops at 8 pF, so
the single 173 um flying capacitors of stage 1 failed DRC. They also could not be interleaved.

We now build every capacitor above 2 pF in stage 1 and stage 2 from one 5 pF unit of 57.68 um
square, repeated as separate instances, so the layout matches the schematic unit for unit. The
unit is 4.9997 pF at typical (1.5 fF/um2 and 40 aF/um of perimeter).

| capacitor | before | units | now |
| --- | --- | --- | --- |
| C1a, C1b | 45.025 pF | 9 | 44.997 pF |
| Cv2 | 10.001 pF | 2 | 9.999 pF |
| C2a, C2b | 40.026 pF | 8 | 39.998 pF |
| Cres | 30.014 pF | 6 | 29.998 pF |

Each flying pair is laid out as columns that alternate between its two branches. With uic a
unit without an initial condition on its model node starts empty. The pdentry bench, the only
pump bench that runs with uic, still names the model nodes of the former single capacitors
(xc1a.1 and the like), so its initial conditions no longer reach the units.
