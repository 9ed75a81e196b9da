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

* INPUT SWITCHES
* On from one booster delay after their plate falls until it is commanded high again, with u
* or v about 1 V below v2. Ron x C2 of about 6 ns refills a node to v2 within the gap.
xmia vc u v2 wellc sg13_lv_pmos w=24u l=0.13u ng=12
xmib vd v v2 welld sg13_lv_pmos w=24u l=0.13u ng=12

* GATE KEEPERS
* A switch with its gate at v2 passes the node only while it sits above v2 + |Vtp|, and a
* diode behind it raises the gate quickly. A weak device across the diode lets the gate follow
* a node that sags during a long high phase, slowly enough that a falling edge, which the level
* shift handles, barely drags it.
xkas vc v2 ka wellkas sg13_lv_pmos w=0.3u l=0.3u
xkad u u ka wellkad sg13_lv_pmos w=0.3u l=0.3u
xkbs vd v2 kb wellkbs sg13_lv_pmos w=0.3u l=0.3u
xkbd v v kb wellkbd sg13_lv_pmos w=0.3u l=0.3u
xkaw u v2 ka wellkad sg13_lv_pmos w=0.15u l=2u           $ lets the off level follow a node that sags in a hold
xkbw v v2 kb wellkbd sg13_lv_pmos w=0.15u l=2u
xkaf ka ka v2 wellkaf sg13_lv_pmos w=0.15u l=1u          $ keeps the middle node near v2 in power-down
xkbf kb kb v2 wellkbf sg13_lv_pmos w=0.15u l=1u

* OUTPUT SWITCHES
* Each transfer is set by the rppd resistor in series, so the charge per transfer varies with
* the sheet resistance and the headroom only. A switch alone would pass six times as much at
* the fast corner as at the slow one.
xmoa vc vd xa wello sg13_lv_pmos w=4u l=0.13u ng=2
xmob vd vc xb wellp sg13_lv_pmos w=4u l=0.13u ng=2
xra xa vout vss rppd w=1u l=14u b=1                      $ 7.6 kOhm for the 38 ns window at the fast corner
xrb xb vout vss rppd w=1u l=14u b=1

* BULK SELECTORS
* Each well also has a diode from each terminal of its device. When both terminals sit equal
* for a long time, or rise together as v2 and vout do in a wake-up, neither selector device
* conducts, and the diodes keep the well within a few hundred mV of them.
xsc1 wellc v2 vc wellc sg13_lv_pmos w=0.5u l=0.13u
xsc2 wellc vc v2 wellc sg13_lv_pmos w=0.5u l=0.13u
xhc1 wellc wellc vc wellc sg13_lv_pmos w=0.3u l=0.13u
xhc2 wellc wellc v2 wellc sg13_lv_pmos w=0.3u l=0.13u
xsd1 welld v2 vd welld sg13_lv_pmos w=0.5u l=0.13u
xsd2 welld vd v2 welld sg13_lv_pmos w=0.5u l=0.13u
xhd1 welld welld vd welld sg13_lv_pmos w=0.3u l=0.13u
xhd2 welld welld v2 welld sg13_lv_pmos w=0.3u l=0.13u
xskas1 wellkas vc ka wellkas sg13_lv_pmos w=0.3u l=0.13u
xskas2 wellkas ka vc wellkas sg13_lv_pmos w=0.3u l=0.13u
xhkas1 wellkas wellkas ka wellkas sg13_lv_pmos w=0.3u l=0.13u
xhkas2 wellkas wellkas vc wellkas sg13_lv_pmos w=0.3u l=0.13u
xskad1 wellkad ka u wellkad sg13_lv_pmos w=0.3u l=0.13u
xskad2 wellkad u ka wellkad sg13_lv_pmos w=0.3u l=0.13u
xhkad1 wellkad wellkad u wellkad sg13_lv_pmos w=0.3u l=0.13u
xhkad2 wellkad wellkad ka wellkad sg13_lv_pmos w=0.3u l=0.13u
xskbs1 wellkbs vd kb wellkbs sg13_lv_pmos w=0.3u l=0.13u
xskbs2 wellkbs kb vd wellkbs sg13_lv_pmos w=0.3u l=0.13u
xhkbs1 wellkbs wellkbs kb wellkbs sg13_lv_pmos w=0.3u l=0.13u
xhkbs2 wellkbs wellkbs vd wellkbs sg13_lv_pmos w=0.3u l=0.13u
xskbd1 wellkbd kb v wellkbd sg13_lv_pmos w=0.3u l=0.13u
xskbd2 wellkbd v kb wellkbd sg13_lv_pmos w=0.3u l=0.13u
xhkbd1 wellkbd wellkbd v wellkbd sg13_lv_pmos w=0.3u l=0.13u
xhkbd2 wellkbd wellkbd kb wellkbd sg13_lv_pmos w=0.3u l=0.13u
xskaf1 wellkaf ka v2 wellkaf sg13_lv_pmos w=0.3u l=0.13u
xskaf2 wellkaf v2 ka wellkaf sg13_lv_pmos w=0.3u l=0.13u
xhkaf1 wellkaf wellkaf v2 wellkaf sg13_lv_pmos w=0.3u l=0.13u
xhkaf2 wellkaf wellkaf ka wellkaf sg13_lv_pmos w=0.3u l=0.13u
xskbf1 wellkbf kb v2 wellkbf sg13_lv_pmos w=0.3u l=0.13u
xskbf2 wellkbf v2 kb wellkbf sg13_lv_pmos w=0.3u l=0.13u
xhkbf1 wellkbf wellkbf v2 wellkbf sg13_lv_pmos w=0.3u l=0.13u
xhkbf2 wellkbf wellkbf kb wellkbf sg13_lv_pmos w=0.3u l=0.13u
xso1 wello xa vc wello sg13_lv_pmos w=0.5u l=0.13u
xso2 wello vc xa wello sg13_lv_pmos w=0.5u l=0.13u
xho1 wello wello vc wello sg13_lv_pmos w=0.3u l=0.13u
xho2 wello wello xa wello sg13_lv_pmos w=0.3u l=0.13u
xsp1 wellp xb vd wellp sg13_lv_pmos w=0.5u l=0.13u
xsp2 wellp vd xb wellp sg13_lv_pmos w=0.5u l=0.13u
xhp1 wellp wellp vd wellp sg13_lv_pmos w=0.3u l=0.13u
xhp2 wellp wellp xb wellp sg13_lv_pmos w=0.3u l=0.13u

* OUTPUT RESERVOIR
* Six 5 pF units, 30 pF.
xcres1 vout vss cap_cmim w=57.68u l=57.68u
xcres2 vout vss cap_cmim w=57.68u l=57.68u
xcres3 vout vss cap_cmim w=57.68u l=57.68u
xcres4 vout vss cap_cmim w=57.68u l=57.68u
xcres5 vout vss cap_cmim w=57.68u l=57.68u
xcres6 vout vss cap_cmim w=57.68u l=57.68u

.ends stage2
