# Clockgen gap detector switch

The gap detector of each clockgen timer had its switch PMOS (gate db) on the supply and its
8 um load PMOS (gate at ground) below it, between gsup and gdone. In the steady run at ff the
switch saw 1.359 V gate-drain (18.82 us). The clockgen testbench at ff, with the whole-pump
solver setting, showed the same event at each reset of the timer: when cb rose and the reset
NMOS pulled gdone from 1.2 V to ground, the long load device gave up its channel charge
into gsup, which rose to 1.31 to 1.32 V, 60 mV over vdd, while db was still low and dipped
to -0.04 V. The switch then had 1.36 V from gate to drain.

The load device now sits on the supply side, with its source on vdd, and the switch sits
between it and gdone. The node between them is held at vdd by the load while the switch is
off, and the channel charge goes to the supply. The detector current and the gap are
unchanged.

| clockgen testbench at ff, ngspice run directly with the ff model libraries, reltol 1e-3, trtol 1, step up to 0.2 ns | before | after |
| --- | --- | --- |
| gap switch, largest of gs, gd, ds, falling-edge timer | 1.362 V | 1.265 V |
| gap switch, rising-edge timer | 1.358 V | 1.282 V |
| gap, q side | 26.06 to 27.11 ns | 26.17 to 27.22 ns |
| supply current, toggling | 8.26 uA | 8.24 uA |
| stress bound from the nets | 1.354 V | 1.354 V |

The bound from the nets did not move, so another net of the block still reaches 94 mV over
vdd at ff. Which device that is has not been read from the testbench.

In the CI run after the change the steady figures at tt moved more than the change was
expected to move them: ripple at no load 80.2 mV against 70.0 mV, no-load current 9.09 uA
against 8.80 uA and efficiency 45.59 % against 45.77 %. The waveforms of the two runs have
not been compared, so whether the move comes from the switch or from the no-load cycle that
the window happens to hold is not known.
