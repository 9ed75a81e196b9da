# Buried layer under the n-well ties

The first DRC run on the new circuits failed NBL.a (nBuLay width of at least 1 um) with four
markers in two of the small n-wells of the stage 2 gate keepers. The kit's deck grows nBuLay
1 um inside every n-well that is wider than 3 um, and the ntap1 PCell draws its own 1.48 um
square of nBuLay around the tie. A keeper well 3.62 um high put the grown layer 1 um inside the
well edge and the tie's square 1.24 um inside it, so the two overlapped by only 0.48 by 0.74 um
and their union had a neck of 0.88 um.

We now widen every PMOS well until it reaches 1 um beyond the nBuLay of each of its ties. The
grown layer then covers the ties' squares and the union is a plain rectangle. The keeper wells
grew by 1 um on the tie side and by 0.9 um at the foot. The kit's deck, the LVS match and the
rule script are clean on all four blocks.
