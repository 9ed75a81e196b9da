.subckt stage2 vdd vss v2 vout q qb u v

* PLATE DRIVERS
xpc1 cn q vdd vdd sg13_lv_pmos w=8u l=0.13u ng=4       $ 5x fan-out to the last stage
xnc1 cn q vss vss sg13_lv_nmos w=3.2u l=0.13u ng=2
xpc2 plate_c cn vdd vdd sg13_lv_pmos w=36u l=0.18u ng=18  $ 5 ns edge into 40 pF, low leakage
xnc2 plate_c cn vss vss sg13_lv_nmos w=14u l=0.13u ng=7
xpd1 dn qb vdd vdd sg13_lv_pmos w=8u l=0.13u ng=4
xnd1 dn qb vss vss sg13_lv_nmos w=3.2u l=0.13u ng=2
xpd2 plate_d dn vdd vdd sg13_lv_pmos w=36u l=0.18u ng=18
xnd2 plate_d dn vss vss sg13_lv_nmos w=14u l=0.13u ng=7

* FLYING CAPACITORS
* Eight 5 pF units each, top plate on the flying node, bottom plate on the driven side.
xc2a1 vc plate_c cap_cmim w=57.68u l=57.68u
xc2a2 vc plate_c cap_cmim w=57.68u l=57.68u
xc2a3 vc plate_c cap_cmim w=57.68u l=57.68u
xc2a4 vc plate_c cap_cmim w=57.68u l=57.68u
xc2a5 vc plate_c cap_cmim w=57.68u l=57.68u
xc2a6 vc plate_c cap_cmim w=57.68u l=57.68u
xc2a7 vc plate_c cap_cmim w=57.68u l=57.68u
xc2a8 vc plate_c cap_cmim w=57.68u l=57.68u
xc2b1 vd plate_d cap_cmim w=57.68u l=57.68u
xc2b2 vd plate_d cap_cmim w=57.68u l=57.68u
xc2b3 vd plate_d cap_cmim w=57.68u l=57.68u
xc2b4 vd plate_d cap_cmim w=57.68u l=57.68u
xc2b5 vd plate_d cap_cmim w=57.68u l=57.68u
xc2b6 vd plate_d cap_cmim w=57.68u l=57.68u
xc2b7 vd plate_d cap_cmim w=57.68u l=57.68u
xc2b8 vd plate_d cap_cmim w=57.68u l=57.68u
xbpc plate_c vss cparasitic c=0.4p                     $ bottom plate to substrate, 1% of C2
xbpd plate_d vss cparasitic c=0.4p

* INPUT SWITCHES
* On only inside the low-side gap and the low half that follows it, with u or v about
* 1 V below v2. Ron x C2 of about 6 ns refills a node to v2 well inside the gap.
xmia vc u v2 wellc sg13_lv_pmos w=24u l=0.13u ng=12
xmib vd v v2 welld sg13_lv_pmos w=24u l=0.13u ng=12

* GATE KEEPERS
* A switch with its gate at v2 passes the node only while it sits above v2 + |Vtp|, and a
* diode behind it only raises the gate. The off level so follows the node through a hold of
* any length, while the falling edge is left to the level shift.
xkas vc v2 ka wellkas sg13_lv_pmos w=0.3u l=0.3u
xkad u u ka wellkad sg13_lv_pmos w=0.3u l=0.3u
xkbs vd v2 kb wellkbs sg13_lv_pmos w=0.3u l=0.3u
xkbd v v kb wellkbd sg13_lv_pmos w=0.3u l=0.3u

* OUTPUT SWITCHES
* Saturated with a full vdd of gate drive, each passes 2.5 to 5 pC in the window that follows
* the gap. The excess of v2 + vdd over vout drops here.
xmoa vc vd vout wello sg13_lv_pmos w=3u l=0.5u
xmob vd vc vout wellp sg13_lv_pmos w=3u l=0.5u

* BULK SELECTORS
xsc1 wellc v2 vc wellc sg13_lv_pmos w=0.5u l=0.13u
xsc2 wellc vc v2 wellc sg13_lv_pmos w=0.5u l=0.13u
xsd1 welld v2 vd welld sg13_lv_pmos w=0.5u l=0.13u
xsd2 welld vd v2 welld sg13_lv_pmos w=0.5u l=0.13u
xskas1 wellkas vc ka wellkas sg13_lv_pmos w=0.3u l=0.13u
xskas2 wellkas ka vc wellkas sg13_lv_pmos w=0.3u l=0.13u
xskad1 wellkad ka u wellkad sg13_lv_pmos w=0.3u l=0.13u
xskad2 wellkad u ka wellkad sg13_lv_pmos w=0.3u l=0.13u
xskbs1 wellkbs vd kb wellkbs sg13_lv_pmos w=0.3u l=0.13u
xskbs2 wellkbs kb vd wellkbs sg13_lv_pmos w=0.3u l=0.13u
xskbd1 wellkbd kb v wellkbd sg13_lv_pmos w=0.3u l=0.13u
xskbd2 wellkbd v kb wellkbd sg13_lv_pmos w=0.3u l=0.13u
xso1 wello vout vc wello sg13_lv_pmos w=0.5u l=0.13u
xso2 wello vc vout wello sg13_lv_pmos w=0.5u l=0.13u
xsp1 wellp vout vd wellp sg13_lv_pmos w=0.5u l=0.13u
xsp2 wellp vd vout wellp sg13_lv_pmos w=0.5u l=0.13u

* OUTPUT RESERVOIR
* Six 5 pF units, 30 pF.
xcres1 vout vss cap_cmim w=57.68u l=57.68u
xcres2 vout vss cap_cmim w=57.68u l=57.68u
xcres3 vout vss cap_cmim w=57.68u l=57.68u
xcres4 vout vss cap_cmim w=57.68u l=57.68u
xcres5 vout vss cap_cmim w=57.68u l=57.68u
xcres6 vout vss cap_cmim w=57.68u l=57.68u

* WIRE LOADS
xwc vc vss cparasitic c=60f
xwd vd vss cparasitic c=60f
xwo vout vss cparasitic c=80f
xwu u vss cparasitic c=5f
xwv v vss cparasitic c=5f

* WELL CAPACITANCE
* Each n-well is estimated at 10 fF to substrate, more under the wide switches. The model
* has no well junction of its own, so without it a selector's well floats on junction
* leakage alone whenever its two terminals are equal.
xcwellc wellc vss cparasitic c=60f
xcwelld welld vss cparasitic c=60f
xcwellkas wellkas vss cparasitic c=10f
xcwellkad wellkad vss cparasitic c=10f
xcwellkbs wellkbs vss cparasitic c=10f
xcwellkbd wellkbd vss cparasitic c=10f
xcwello wello vss cparasitic c=20f
xcwellp wellp vss cparasitic c=20f

.ends stage2
