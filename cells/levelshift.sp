.subckt levelshift vss v2 in out

* COUPLING
* 0.87 of the booster swing reaches out. From the on level at 4/7 v2 the kick ends about
* 0.15 V under the flying node's high level, which keeps the input switch off and leaves it
* no more than vdd plus the transfer droop once its node has fallen.
xcls out in cap_cmim w=15.6u l=15.6u                   $ 375 fF against about 55 fF at out

* ON LEVEL
* Seven equal rhigh units (1.5 MOhm in all) divide v2 against the booster output, so the tap rests at 4/7 v2
* while in is low and at v2 while in is high. The NMOS joins out to the tap in the low state
* only, which sets the on level at 3/7 v2 below v2 (0.96 to 1.08 V over the corners) from the
* first edge of a wake-up on and corrects any drift of the stored level. With the tap at v2
* it is off and sees no more than vdd. The capacitors make the tap follow each booster edge
* in the same ratio, so the NMOS stays off while out is kicked.
xru1 v2 r1 vss rhigh w=0.5u l=32.7u b=1
xru2 r1 r2 vss rhigh w=0.5u l=32.7u b=1
xru3 r2 tap vss rhigh w=0.5u l=32.7u b=1
xrd1 tap r3 vss rhigh w=0.5u l=32.7u b=1
xrd2 r3 r4 vss rhigh w=0.5u l=32.7u b=1
xrd3 r4 r5 vss rhigh w=0.5u l=32.7u b=1
xrd4 r5 in vss rhigh w=0.5u l=32.7u b=1
xcta tap in cap_cmim w=8.3u l=8.3u                     $ 105 fF, 3/7 of the tap capacitance with the rhigh body
xctb tap v2 cap_cmim w=9.1u l=9.1u                     $ 126 fF
xml out v2 tap vss sg13_lv_nmos w=0.3u l=0.5u

.ends levelshift
