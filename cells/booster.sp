.subckt booster vdd vss v2 in hi out

* BREAK BEFORE MAKE
* Each edge first turns the old side off and lets the cascode gate of the new side reach
* out, and only then turns the new side on. The delayed copy of in sets that gap, about
* 0.3 ns at tt between the gate signals down and upb. A kit cell's 0.1 ns edge on in couples
* into ina through the input inverter's gate, so ina is held by a short inverter and delayed
* by gate capacitance that stays inverted whichever rail ina rests at.
xpa ina in vdd vdd sg13_lv_pmos w=0.22u l=0.13u         $ short: little channel charge to kick ina, and strong enough to hold it
xna ina in vss vss sg13_lv_nmos w=0.15u l=0.13u
xcl vss ina vss vss sg13_lv_nmos w=0.8u l=0.8u          $ inverted while ina is high, against a rising edge of in; with xclp it sets the delay of late
xclp vdd ina vdd vdd sg13_lv_pmos w=0.8u l=0.8u         $ inverted while ina is low, against a falling edge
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

* HIGH-SIDE GATE BOOTSTRAP
* hi swings between v2 - vdd and v2. The restore device returns it to v2 once p1 is back at
* vdd, and stays off while the pull-up is on, so the off state holds for any length of time
* and needs no edge after a power-down.
xchb hi upb cap_cmim w=14u l=14u                       $ 300 fF, ten times the load on hi with its wiring
xmr hi p1 v2 wellr sg13_lv_pmos w=0.5u l=0.13u          $ weak, so the kick wins

* PULL-DOWN
* Both cascode gates sit at vdd. In the gap before the pull-down fires, the pull-up keeper
* has already drawn out down to about vdd + |Vtp| through the PMOS cascode. The input device
* is then kept narrow, so n1 falls only as fast as out follows and the cascode never sees
* more than about 1.3 V. The keeper holds n1 at vdd while out is high.
xmn1 n1 down vss vss sg13_lv_nmos w=1u l=0.13u          $ a sixth of the cascode
xmn2 out vdd n1 vss sg13_lv_nmos w=6u l=0.13u ng=2
xmk n1 down vdd vdd sg13_lv_pmos w=2u l=0.13u           $ lifts out to vdd - Vtn in the gap

* PULL-UP
* The mirror image. The NMOS keeper holds p1 at vdd while hi is high, and the PMOS keeper
* does so while out is low, which also covers a v2 too low for the NMOS one.
xmp1 p1 hi v2 wellp1 sg13_lv_pmos w=2u l=0.13u          $ a sixth of the cascode
xmp2 out vdd p1 wellp2 sg13_lv_pmos w=12u l=0.13u ng=6
xmkp p1 hi vdd vss sg13_lv_nmos w=2u l=0.13u            $ draws out to vdd + |Vtp| in the gap
xmko vdd out p1 wellko sg13_lv_pmos w=0.5u l=0.13u

* BULK SELECTORS
* Each well also has a diode from each terminal of its device. When both terminals sit equal
* for a long time, or rise together as v2 and vout do in a wake-up, neither selector device
* conducts, and the diodes keep the well within a few hundred mV of them.
xsr1 wellr v2 hi wellr sg13_lv_pmos w=0.5u l=0.13u
xsr2 wellr hi v2 wellr sg13_lv_pmos w=0.5u l=0.13u
xhr1 wellr wellr hi wellr sg13_lv_pmos w=0.3u l=0.13u
xhr2 wellr wellr v2 wellr sg13_lv_pmos w=0.3u l=0.13u
xs11 wellp1 v2 p1 wellp1 sg13_lv_pmos w=0.5u l=0.13u
xs12 wellp1 p1 v2 wellp1 sg13_lv_pmos w=0.5u l=0.13u
xh11 wellp1 wellp1 p1 wellp1 sg13_lv_pmos w=0.3u l=0.13u
xh12 wellp1 wellp1 v2 wellp1 sg13_lv_pmos w=0.3u l=0.13u
xs21 wellp2 p1 out wellp2 sg13_lv_pmos w=0.5u l=0.13u
xs22 wellp2 out p1 wellp2 sg13_lv_pmos w=0.5u l=0.13u
xh21 wellp2 wellp2 out wellp2 sg13_lv_pmos w=0.3u l=0.13u
xh22 wellp2 wellp2 p1 wellp2 sg13_lv_pmos w=0.3u l=0.13u
xsko1 wellko p1 vdd wellko sg13_lv_pmos w=0.3u l=0.13u
xsko2 wellko vdd p1 wellko sg13_lv_pmos w=0.3u l=0.13u
xhko1 wellko wellko vdd wellko sg13_lv_pmos w=0.3u l=0.13u
xhko2 wellko wellko p1 wellko sg13_lv_pmos w=0.3u l=0.13u

.ends booster
