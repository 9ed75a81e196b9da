# Shapes off the 5 nm grid

DRC found Metal3 to TopMetal1, their vias and the MIM layers off the 5 nm drawing grid. The
width of a capacitor drop is a sixth of the unit side, the via arrays are centred in their
landing, and a single capacitor is centred over the devices on its top plate, so all three gave
coordinates between grid points.

We snap every shape that the script draws to the grid, and the origin of each capacitor column
as well. Widths and via pitches are on the grid already, so snapping the origin is enough for
the cuts of an array.
