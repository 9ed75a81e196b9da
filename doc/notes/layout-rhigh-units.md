# Level shift divider in rhigh

Each of the seven divider units is the kit's rhigh PCell with the schematic's own parameters
(w = 0.5 um, l = 32.7 um, b = 1), so it has two 32.7 um legs and one bend, and its contacts sit
side by side at one end. The PCell draws EXTBlock and nSD itself, and at this width it draws a
contact bar, which the kit's deck accepts. The units stand upside down in one row with their
contacts towards the tracks and a substrate tie every 14 um, like an NMOS island. Magic
extracts each unit with the PCell's l and b, and each body as a floating node of about 6 fF to
the substrate, which carries no current.

In the first cut the level shift's only NMOS stood at the foot of the 34 um resistor row, so
its drain (out) and its source (tap) climbed the whole length of the resistors on Metal2. Islands
are now aligned on their highest terminal, so the NMOS sits level with the resistor contacts.

| net | first cut | aligned |
| --- | --- | --- |
| out | 10.7 fF | 7.2 fF |
| tap | 17.6 fF | 11.4 fF |
| in | 12.8 fF | 12.8 fF |

These are the extracted wiring capacitances to every other net, with the tracks already shared
(see the note on the booster's bootstrap node). The on level follows the tap's divider ratio,
and the extracted level shift gives 0.95 to 1.04 V against 0.96 to 1.05 V in the schematic.
