.subckt stage2 vdd vss v2 vout q qb u v go

* PLATE DRIVERS
* The last stage has split gates. While go is low the pull-up of a raised plate is off and
* the plate floats, so the held flying capacitor follows vout down without giving up its
* charge. The low plate stays driven.
xpc0 nc1 q vdd vdd sg13_lv_pmos w=2u l=0.13u
xpc1 nc1 go vdd vdd sg13_lv_pmos w=2u l=0.13u
xnc0 nc1 q nc0 vss sg13_lv_nmos w=1.6u l=0.13u
xnc1 nc0 go vss vss sg13_lv_nmos w=1.6u l=0.13u
xpc2 nc2 nc1 vdd vdd sg13_lv_pmos w=8u l=0.13u ng=4
xnc2 nc2 nc1 vss vss sg13_lv_nmos w=3.2u l=0.13u ng=2
xpc3 highc nc2 vdd vdd sg13_lv_pmos w=12u l=0.13u ng=6   $ drives the 36u pull-up gate in 1 ns
xnc3 highc nc2 vss vss sg13_lv_nmos w=5u l=0.13u ng=2
xpc4 cn1 q vdd vdd sg13_lv_pmos w=2u l=0.13u
xnc4 cn1 q vss vss sg13_lv_nmos w=0.8u l=0.13u
xpc5 cn2 cn1 vdd vdd sg13_lv_pmos w=6u l=0.13u ng=3
xnc5 cn2 cn1 vss vss sg13_lv_nmos w=2.4u l=0.13u
xpc6 lowc cn2 vdd vdd sg13_lv_pmos w=6u l=0.13u ng=3
xnc6 lowc cn2 vss vss sg13_lv_nmos w=2.4u l=0.13u
xpcp plate_c highc vdd vdd sg13_lv_pmos w=36u l=0.18u ng=18  $ 5 ns edge into 40 pF, low leakage
xncp plate_c lowc vss vss sg13_lv_nmos w=14u l=0.13u ng=7

xpd0 nd1 qb vdd vdd sg13_lv_pmos w=2u l=0.13u
xpd1 nd1 go vdd vdd sg13_lv_pmos w=2u l=0.13u
xnd0 nd1 qb nd0 vss sg13_lv_nmos w=1.6u l=0.13u
xnd1 nd0 go vss vss sg13_lv_nmos w=1.6u l=0.13u
xpd2 nd2 nd1 vdd vdd sg13_lv_pmos w=8u l=0.13u ng=4
xnd2 nd2 nd1 vss vss sg13_lv_nmos w=3.2u l=0.13u ng=2
xpd3 highd nd2 vdd vdd sg13_lv_pmos w=12u l=0.13u ng=6
xnd3 highd nd2 vss vss sg13_lv_nmos w=5u l=0.13u ng=2
xpd4 dn1 qb vdd vdd sg13_lv_pmos w=2u l=0.13u
xnd4 dn1 qb vss vss sg13_lv_nmos w=0.8u l=0.13u
xpd5 dn2 dn1 vdd vdd sg13_lv_pmos w=6u l=0.13u ng=3
xnd5 dn2 dn1 vss vss sg13_lv_nmos w=2.4u l=0.13u
xpd6 lowd dn2 vdd vdd sg13_lv_pmos w=6u l=0.13u ng=3
xnd6 lowd dn2 vss vss sg13_lv_nmos w=2.4u l=0.13u
xpdp plate_d highd vdd vdd sg13_lv_pmos w=36u l=0.18u ng=18
xndp plate_d lowd vss vss sg13_lv_nmos w=14u l=0.13u ng=7

* FLYING CAPACITORS
xc2a vc plate_c cap_cmim w=163.3u l=163.3u            $ 40 pF, droop of 3.5 pC is 88 mV
xc2b vd plate_d cap_cmim w=163.3u l=163.3u
xbpc plate_c vss cparasitic c=0.4p                     $ bottom plate to substrate, 1% of C2
xbpd plate_d vss cparasitic c=0.4p

* INPUT SWITCHES
* Gate drive from the level shift: about v2 - 1 V on, at least vc - |Vtp| off.
xmia vc u v2 wellc sg13_lv_pmos w=12u l=0.13u ng=6     $ 300 ohm, refills 3.5 pC in 15 ns
xmib vd v v2 welld sg13_lv_pmos w=12u l=0.13u ng=6

* OUTPUT SWITCHES
* Deliberately weak and long. Saturated with about 0.8 V across, each passes about 3 pC in
* a 50 ns half period, so the excess of v2 + vdd over vout drops here and never across C2.
xmoa vc vd vout wello sg13_lv_pmos w=1.2u l=0.5u
xmob vd vc vout wellp sg13_lv_pmos w=1.2u l=0.5u

* BULK SELECTORS
xsc1 wellc v2 vc wellc sg13_lv_pmos w=0.5u l=0.13u
xsc2 wellc vc v2 wellc sg13_lv_pmos w=0.5u l=0.13u
xsd1 welld v2 vd welld sg13_lv_pmos w=0.5u l=0.13u
xsd2 welld vd v2 welld sg13_lv_pmos w=0.5u l=0.13u
xso1 wello vout vc wello sg13_lv_pmos w=0.5u l=0.13u
xso2 wello vc vout wello sg13_lv_pmos w=0.5u l=0.13u
xsp1 wellp vout vd wellp sg13_lv_pmos w=0.5u l=0.13u
xsp2 wellp vd vout wellp sg13_lv_pmos w=0.5u l=0.13u

* OUTPUT RESERVOIR
xcres vout vss cap_cmim w=141.4u l=141.4u              $ 30 pF, one transfer moves vout 44 mV

* WIRE LOADS
xwc vc vss cparasitic c=60f
xwd vd vss cparasitic c=60f
xwo vout vss cparasitic c=80f

* WELL CAPACITANCE
* Each n-well is estimated at 10 fF to substrate, more under the wide switches. The model
* has no well junction of its own, so without it a selector's well floats on junction
* leakage alone whenever its two terminals are equal.
xcwellc wellc vss cparasitic c=40f
xcwelld welld vss cparasitic c=40f
xcwello wello vss cparasitic c=20f
xcwellp wellp vss cparasitic c=20f

.ends stage2
