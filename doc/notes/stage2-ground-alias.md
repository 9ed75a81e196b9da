# Stage 2 plate driver shorted by a node name

The first stage 2 cell drew 1.4 mA at no load and v2 sat at 1.85 V. The node that drives the
pull-down gate of plate d was named `gnd`, which ngspice treats as ground, so that gate was
tied low and plate d never rose while its pull-up fought the flying capacitor.

The gate nodes are now called `highc`, `lowc`, `highd` and `lowd`. We avoid `gnd` and `0` as
local node names in every cell.
