# Resistor warnings in the whole-pump runs

Every whole-pump run prints one warning from the PDK's r3_cmc resistor model for each resistor
whose body sits high above its substrate terminal, for example:

    OSDI(debug) n.xpump.xstage2.x72.nr1: WARNING: V(i1,c) voltage is greater than specified by vmax

The model's third terminal is the substrate under the resistor, which every rppd and rhigh of
the pump ties to vss. In the wakeup run at ff the warning names:

| block | resistors | body voltage in regulation |
| --- | --- | --- |
| stage 2 | both rppd transfer resistors (xra, xrb) | vout, 2.8 V, up to the flying node's 3.6 V |
| level shifts | the top rhigh unit of the on-level divider (xru1) | v2, 2.4 to 2.5 V |
| divider | the top rhigh unit of the string | vout, 2.8 V |

The warning is the model's own check of its validity range. It was read from the run logs and
has not been compared with the PDK's voltage rating of a resistor to substrate. The datasheet must state these voltages against that rating.
