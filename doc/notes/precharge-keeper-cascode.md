# Pre-charge keeper cascode at entry

The static keeper's gate gk is pulled to v2 while v2 is above vdd + |Vtp|. Its pull-down is a
cascode with its gate at vdd over a weak device gated by pre. At power-down entry pre rises
while v2 is still near 2.3 V, the weak device pulls the middle node down to about 0.65 V, and
the cascode saw gk minus that: 1.77 V in the tt pdentry run on the extracted core (1.5 us).

An NMOS follower from vdd, gated by gk, now holds the middle node near vdd while gk is above
vdd + Vtn, so the cascode sees gk - vdd, 1.2 V at most. Once v2 falls towards vdd the follower
turns off and the weak device takes gk down as before. The keeper still turns on at the end of
each entry decay, as the pdentry run shows.
