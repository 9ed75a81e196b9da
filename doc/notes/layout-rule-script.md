# Layout rule script

`layout/rules.py` measures two rules of the SG13G2 layout rules on a drawn layout. They are LU.b from the section on latch-up and the wide-line spacing rules from the sections on Metal1, Metal(n=2-5) and TopMetal2. The script is meant to run in CI on the drawn core, which carries large MIM plates, wide supply lines and a few hundred MOS devices, and it takes well under a second on a synthetic layout of that size. It reads a GDS or OASIS file, flattens the chosen cell and needs only the klayout.db and numpy modules.

```
python3 layout/rules.py LAYOUT.gds [--cell TOP]
```

Without `--cell` the layout must have a single top cell.

## Layers

The derived layers follow the section on special layer configuration of the layout rules. Where the specification and the rule text word a layer differently, the rule text is used, and the distances are the specification's numbers, which agree with the rule tables.

| layer | derivation | GDS layers |
| --- | --- | --- |
| PWell | not (NWell or PWell:block), or PWell:drawing | 31/0, 46/21, 46/0 |
| nSD | not (pSD or nSD:block), or nSD:drawing | 14/0, 7/21, 7/0 |
| N+Activ | Activ and nSD | 1/0 |
| P+Activ | Activ and pSD | 1/0, 14/0 |
| substrate tie | the part of P+Activ in PWell | |
| N+ area | the part of N+Activ in PWell that is not itself a tie, one per merged polygon | |

The metals are the drawing layers Metal1 (8/0), Metal2 (10/0), Metal3 (30/0), Metal4 (50/0), Metal5 (67/0) and TopMetal2 (134/0), each merged. IND (27/0) marks the inductor areas.

## LU.b

Every point of an N+ area must lie within 20 um of a substrate tie, measured as a straight-line distance. For each N+ area we find its farthest point from the nearest tie edge by a branch-and-bound search. The area is cut into trapezoids, and each piece is bounded by the distance at its centre plus its radius. Pieces that cannot exceed both 20 um and the best point found so far are dropped, and the rest are halved across their longer extent. The search resolves half a grid step, so an area whose farthest point is exactly 20 um away passes. Most areas are cleared by one bound from the centre of their bounding box, and the search only runs near the limit.

A violation is reported at the farthest point with its distance. A cell that has N+ areas but no tie at all reports every area.

The kit's own KLayout deck flags an N+ area only when no part of it comes within 20 um of a tie. We measure every part, as the rule text asks, so a large area with one far corner is caught.

## Wide-line spacing

| rule | layer | line wider than (um) | parallel run above (um) | minimum space (um) |
| --- | --- | --- | --- | --- |
| M1.e | Metal1 | 0.3 | 1 | 0.22 |
| M1.f | Metal1 | 10 | 10 | 0.6 |
| Mn.e | Metal2 to Metal5 | 0.39 | 1 | 0.24 |
| Mn.f | Metal2 to Metal5 | 10 | 10 | 0.6 |
| TM2.bR | TopMetal2 | 5 | 50 | 5 |

The wide part of a layer is what survives shrinking it by half the width limit and growing it back, so a line exactly at the limit is not wide. Only the sides of the wide part that are metal edges count, and the joins between a wide part and narrower metal of the same polygon are ignored. Each side is paired with every facing metal edge closer than the minimum space, measured square to the side. The pairs on one side are joined where their projections touch or overlap, and a stretch longer than the run limit is a violation. A neighbour that jogs along a wide line therefore keeps its run. Notches within one polygon are checked like spaces between two polygons.

A gap between two wide lines is seen from both of its sides and is reported once. A gap that breaks both the 0.22 um or 0.24 um rule and the 0.6 um rule counts once under each rule. For TM2.bR the wide part is taken outside IND, as the note to that rule asks.

## Output

The script prints two figures and then one line per violation with the rule, the layer, the location in um and the measured value.

```
lu_b_violations = 1
wide_space_violations = 1
LU.b N+Activ at (22.100, 0.000) um: 20.100 um from the nearest substrate tie, limit 20 um
M1.e Metal1 at (0.415, 2.620) um: space 0.210 um over a run of 2.000 um beside a line wider than 0.3 um, minimum 0.22 um
```

| exit status | meaning |
| --- | --- |
| 0 | both counts are zero |
| 1 | at least one violation |
| 2 | the check could not run, with a message and no figures |

The script cannot run on a missing or unreadable file, a cell name that is not in the layout, a layout with more than one top cell when `--cell` is not given, or a cell with neither N+Activ nor any of the six metals. Such a layout never passes.

## In the build

`make rules` runs the script on the four drawn blocks and on the core after `make gds`, and
fails when any of them has a violation. `make test` runs it ahead of the sign-off. The drawn
core gives zero of both counts. The planted layout fault of the core configuration doubles the
spacing of the ties in each island, and the script then finds the far end of the booster's
NMOS island 21.9 um from its only tie.

## Limits

The script checks LU.b and the five spacing rules above and nothing else. It does not check LU.a, LU.c or LU.d, the plain space rules M1.b, Mn.b and TM2.b, the 45-degree rules or TopMetal1. A tie counts whether or not it is contacted or connected to ground, and an N+ area counts whatever its net. The kit's deck also removes the DigiSub boundary from PWell, which the rule text does not, and we follow the rule text. Filler, pin and text datatypes are not read. Along a side, a metal edge that lies behind a nearer neighbour can still join the run, because the pairs are not shielded.

The tests in `tests/test_rules.py` build small layouts with known answers and run in about a second.
