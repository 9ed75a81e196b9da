.subckt booster vdd vss v2 in hi out

* BREAK BEFORE MAKE
* Each edge first turns the old side off and lets the cascode gate of the new side reach
* out, and only then turns the new side on. The delayed copy of in sets that gap (about
* 0.5 ns at tt).
xpa ina in vdd vdd sg13_lv_pmos w=0.3u l=0.5u
xna ina in vss vss sg13_lv_nmos w=0.15u l=0.5u
xcl ina vss vss vss sg13_lv_nmos w=1u l=1u              $ keeps in's edge from kicking ina past the rails
xclp ina vdd vdd vdd sg13_lv_pmos w=1u l=1u
xpb late ina vdd vdd sg13_lv_pmos w=1u l=0.13u
xnb late ina vss vss sg13_lv_nmos w=0.5u l=0.13u
xpn1 dnx in vdd vdd sg13_lv_pmos w=3u l=0.13u ng=2     $ NOR: pull-down on after both are low
xpn2 down late dnx vdd sg13_lv_pmos w=3u l=0.13u ng=2
xnn1 down in vss vss sg13_lv_nmos w=0.6u l=0.13u
xnn2 down late vss vss sg13_lv_nmos w=0.6u l=0.13u
xpu1 upb in vdd vdd sg13_lv_pmos w=1.5u l=0.13u        $ NAND: pull-up on after both are high
xpu2 upb late vdd vdd sg13_lv_pmos w=1.5u l=0.13u
xnu1 upb in upx vss sg13_lv_nmos w=1.2u l=0.13u
xnu2 upx late vss vss sg13_lv_nmos w=1.2u l=0.13u
xpv up upb vdd vdd sg13_lv_pmos w=1u l=0.13u
xnv up upb vss vss sg13_lv_nmos w=0.5u l=0.13u

* HIGH-SIDE GATE BOOTSTRAP
* hi and twin swing between v2 - vdd and v2 in opposite phase. The cross-coupled restore
* pair holds the high one at v2. From power-up both sit at v2, which leaves the pull-up
* off until the first edge of in.
xchb hi upb cap_cmim w=10u l=10u                       $ 150 fF, ten times the pull-up gate
xcht twin up cap_cmim w=7u l=7u                       $ 73 fF, two small gates
xmr hi twin v2 wellr sg13_lv_pmos w=1u l=0.13u
xmt twin hi v2 wellt sg13_lv_pmos w=0.5u l=0.13u

* LOW-LEVEL CLAMP
* A kicked low level stays where the kick left it while v2 moves, so the diode chain from v2
* lifts hi and twin to at least v2 - 3 Vsd. Without it a static booster sees 1.7 V during
* wake-up.
xdc1 c1 c1 v2 welld1 sg13_lv_pmos w=0.5u l=0.5u
xdc2 c2 c2 c1 welld2 sg13_lv_pmos w=0.5u l=0.5u
xdch hi hi c2 welldh sg13_lv_pmos w=0.5u l=0.5u
xdct twin twin c2 welldt sg13_lv_pmos w=0.5u l=0.5u

* PULL-DOWN
* Both cascode gates sit at vdd. In the gap before the pull-down fires, the pull-up keeper
* has already drawn out down to about vdd + |Vtp| through the PMOS cascode. The input device
* is then kept narrow, so n1 falls only as fast as out follows and the cascode never sees
* more than about 1.3 V. The keeper holds n1 at vdd while out is high.
xmn1 n1 down vss vss sg13_lv_nmos w=1u l=0.13u          $ a sixth of the cascode
xmn2 out vdd n1 vss sg13_lv_nmos w=6u l=0.13u ng=2
xmk n1 down vdd vdd sg13_lv_pmos w=2u l=0.13u           $ lifts out to vdd - Vtn in the gap

* PULL-UP
* The mirror image, with the keeper holding p1 at vdd while out is low.
xmp1 p1 hi v2 wellp1 sg13_lv_pmos w=2u l=0.13u          $ a sixth of the cascode
xmp2 out vdd p1 wellp2 sg13_lv_pmos w=12u l=0.13u ng=6
xmkp p1 hi vdd vss sg13_lv_nmos w=2u l=0.13u            $ draws out to vdd + |Vtp| in the gap

* BULK SELECTORS
xsr1 wellr v2 hi wellr sg13_lv_pmos w=0.5u l=0.13u
xsr2 wellr hi v2 wellr sg13_lv_pmos w=0.5u l=0.13u
xst1 wellt v2 twin wellt sg13_lv_pmos w=0.5u l=0.13u
xst2 wellt twin v2 wellt sg13_lv_pmos w=0.5u l=0.13u
xsd11 welld1 v2 c1 welld1 sg13_lv_pmos w=0.5u l=0.13u
xsd12 welld1 c1 v2 welld1 sg13_lv_pmos w=0.5u l=0.13u
xsd21 welld2 c1 c2 welld2 sg13_lv_pmos w=0.5u l=0.13u
xsd22 welld2 c2 c1 welld2 sg13_lv_pmos w=0.5u l=0.13u
xsdh1 welldh c2 hi welldh sg13_lv_pmos w=0.5u l=0.13u
xsdh2 welldh hi c2 welldh sg13_lv_pmos w=0.5u l=0.13u
xsdt1 welldt c2 twin welldt sg13_lv_pmos w=0.5u l=0.13u
xsdt2 welldt twin c2 welldt sg13_lv_pmos w=0.5u l=0.13u
xs11 wellp1 v2 p1 wellp1 sg13_lv_pmos w=0.5u l=0.13u
xs12 wellp1 p1 v2 wellp1 sg13_lv_pmos w=0.5u l=0.13u
xs21 wellp2 p1 out wellp2 sg13_lv_pmos w=0.5u l=0.13u
xs22 wellp2 out p1 wellp2 sg13_lv_pmos w=0.5u l=0.13u

* WIRE LOADS
xwo out vss cparasitic c=20f
xwh hi vss cparasitic c=5f

* WELL CAPACITANCE
* Each n-well is estimated at 10 fF to substrate, more under the wide switches. The model
* has no well junction of its own, so without it a selector's well floats on junction
* leakage alone whenever its two terminals are equal.
xcwellr wellr vss cparasitic c=10f
xcwellt wellt vss cparasitic c=10f
xcwelld1 welld1 vss cparasitic c=10f
xcwelld2 welld2 vss cparasitic c=10f
xcwelldh welldh vss cparasitic c=10f
xcwelldt welldt vss cparasitic c=10f
xcwellp1 wellp1 vss cparasitic c=15f
xcwellp2 wellp2 vss cparasitic c=30f

.ends booster
