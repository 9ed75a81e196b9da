# Power-down current at the fast corner

The first powerdown run gave 1.62 uA at ff, 1.26 V and 85 C against the 1 uA row. Two
causes dominated. The wide plate-driver PMOS devices (152 um at 0.13 um) leaked about
0.6 uA with the plates low, and the running clock toggled the clockgen input stages.

The last stage of each plate driver is now 0.18 um long, which cuts its leakage by three at a
small cost in edge time, and the clockgen gates the clock with run at its first gate. The
same bench now gives 0.69 uA.
