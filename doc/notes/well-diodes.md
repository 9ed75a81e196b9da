# Wells that lag their terminals

Each PMOS well is set by a cross-coupled selector pair that picks the higher of its device's
two terminals. When the two terminals are equal, neither selector device conducts. That
happens for long stretches: hi sits at v2 while a booster's pull-up is off, a conducting
switch has both terminals at v2, and the bypass switch joins vout to v2 through a wake-up.
If both terminals then rise together, as v2 and vout do at about 1 V/us in a wake-up, the well
follows only through its own forward-biased junction. The first wake-up runs on the reworked
circuit showed 0.6 to 0.9 V of forward bias for up to 3.5 us on the restore devices, the
bypass devices, the pre-charge keeper and the stage 2 switches.

Each well now has a diode-connected PMOS from each of its device's terminals into the well.
A diode conducts only from its terminal into the well, so it never pulls the well below the
higher terminal, and it holds the well within a few hundred mV of a rising or static
terminal. The diodes also keep the wells in place at the operating point of the slow corner,
where the solver's shunt conductance pulled several of them 0.45 V under their terminals.
