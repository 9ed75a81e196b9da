# Metal1 area of the gate contacts

The first DRC run of the core found M1.d (Metal1 area of at least 0.09 um2) at every gate
contact. The gate contact of each MOS is a lone Metal1 pad under a Via1, and it was drawn at
0.21 by 0.29 um, the least that encloses the via, which is only 0.061 um2.

We now draw every Via1 pad 0.25 by 0.37 um. On the source and drain columns the pad merges
with the PCell's Metal1, and at the narrowest finger pitch of 0.51 um it still leaves 0.26 um
between columns.
