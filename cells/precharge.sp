.subckt precharge vdd vss v2 vout pre gpre byp

* PRE-CHARGE
* Discharges v2 on entry and holds it at vdd through a wake-up's first cycles. Its gate comes
* from a booster and stays within vdd of v2.
xmp v2 gpre vdd wellp sg13_lv_pmos w=4u l=1u ng=2       $ about 60 uA at Vsg = vdd, an entry of a few us
xsp1 wellp vdd v2 wellp sg13_lv_pmos w=0.5u l=0.13u
xsp2 wellp v2 vdd wellp sg13_lv_pmos w=0.5u l=0.13u
xhp1 wellp wellp v2 wellp sg13_lv_pmos w=0.3u l=0.13u
xhp2 wellp wellp vdd wellp sg13_lv_pmos w=0.3u l=0.13u

* STATIC KEEPER
* The booster gate above is a stored level, right for entry and wake-up but gone after a long
* power-down. This keeper holds v2 at vdd statically. Its gate sits one diode above ground
* while pre is high and v2 is low, and the pull-up with its gate at vdd takes it to v2 as soon
* as v2 passes vdd + |Vtp|, so the keeper never sees more than about 1.15 V.
xmk v2 gk vdd wellk sg13_lv_pmos w=4u l=0.5u ng=2         $ refills vout and v2 to vdd in 0.2 us once byp closes
xku gk vdd v2 wellku sg13_lv_pmos w=1u l=0.13u
xkc gk vdd km vss sg13_lv_nmos w=0.15u l=0.13u
xks km pre kd vss sg13_lv_nmos w=0.15u l=2u             $ weak, so the pull-up wins above vdd + |Vtp|
xckd kd vss cap_cmim w=3.6u l=3.6u                 $ 20 fF, so the fall of pre cannot kick kd below ground
xkd kd kd vss vss sg13_lv_nmos w=0.3u l=0.13u
xkl km pre vdd vdd sg13_lv_pmos w=0.15u l=0.13u
xkf vdd gk km vss sg13_lv_nmos w=0.3u l=0.13u             $ holds km near vdd while gk is above it, so the cascode sees gk - vdd, not gk
xsk1 wellk vdd v2 wellk sg13_lv_pmos w=0.3u l=0.13u
xsk2 wellk v2 vdd wellk sg13_lv_pmos w=0.3u l=0.13u
xhk1 wellk wellk v2 wellk sg13_lv_pmos w=0.3u l=0.13u
xhk2 wellk wellk vdd wellk sg13_lv_pmos w=0.3u l=0.13u
xsku1 wellku gk v2 wellku sg13_lv_pmos w=0.3u l=0.13u
xsku2 wellku v2 gk wellku sg13_lv_pmos w=0.3u l=0.13u
xhku1 wellku wellku v2 wellku sg13_lv_pmos w=0.3u l=0.13u
xhku2 wellku wellku gk wellku sg13_lv_pmos w=0.3u l=0.13u

* BYPASS DIODE
xmd vout vout v2 welld sg13_lv_pmos w=4u l=0.13u ng=2
xsd1 welld vout v2 welld sg13_lv_pmos w=0.5u l=0.13u
xsd2 welld v2 vout welld sg13_lv_pmos w=0.5u l=0.13u
xhd1 welld welld v2 welld sg13_lv_pmos w=0.3u l=0.13u
xhd2 welld welld vout welld sg13_lv_pmos w=0.3u l=0.13u

* BYPASS SWITCH
* The gate rests at max(v2, vout) through its own selector pair, and byp pulls it down
* through a bootstrap capacitor. While the switch is on, a two-diode chain lifts the gate with
* v2, so the switch never sees more than about 1 V as v2 rises. At the fast corner the chain
* leaves the gate only 0.4 to 0.6 V below v2, and the switch is sized for that drive.
xpb bypb byp vdd vdd sg13_lv_pmos w=4u l=0.13u          $ 2 ns edge into the bootstrap capacitor
xnb bypb byp vss vss sg13_lv_nmos w=2u l=0.13u
xcb gbyp bypb cap_cmim w=20u l=20u                     $ 600 fF, six times the switch gate with its overlap
xdb1 b1 b1 v2 welldb1 sg13_lv_pmos w=1u l=0.3u          $ on level no lower than v2 - 2 Vsd, 0.6 to 0.95 V
xdb3 gbyp gbyp b1 welldb3 sg13_lv_pmos w=1u l=0.3u
xmg1 gbyp vout v2 wellg1 sg13_lv_pmos w=0.15u l=4u     $ very weak, so a lagging vout in a fast wake-up cannot open the switch
xmg2 gbyp v2 vout wellg2 sg13_lv_pmos w=0.3u l=0.5u
xms vout gbyp v2 wells sg13_lv_pmos w=40u l=0.13u ng=10 $ under 0.1 V at 150 uA of wake-up current with the fast-corner gate drive
xts wells gbyp v2 wells sg13_lv_pmos w=1u l=0.13u       $ ties the well to v2, the higher end, while the switch is on
xsg11 wellg1 v2 gbyp wellg1 sg13_lv_pmos w=0.5u l=0.13u
xsg12 wellg1 gbyp v2 wellg1 sg13_lv_pmos w=0.5u l=0.13u
xhg11 wellg1 wellg1 gbyp wellg1 sg13_lv_pmos w=0.3u l=0.13u
xhg12 wellg1 wellg1 v2 wellg1 sg13_lv_pmos w=0.3u l=0.13u
xsg21 wellg2 vout gbyp wellg2 sg13_lv_pmos w=0.5u l=0.13u
xsg22 wellg2 gbyp vout wellg2 sg13_lv_pmos w=0.5u l=0.13u
xhg21 wellg2 wellg2 gbyp wellg2 sg13_lv_pmos w=0.3u l=0.13u
xhg22 wellg2 wellg2 vout wellg2 sg13_lv_pmos w=0.3u l=0.13u
xsb11 welldb1 v2 b1 welldb1 sg13_lv_pmos w=0.5u l=0.13u
xsb12 welldb1 b1 v2 welldb1 sg13_lv_pmos w=0.5u l=0.13u
xhb11 welldb1 welldb1 b1 welldb1 sg13_lv_pmos w=2u l=0.13u     $ wide, so the well trails the kick that turns the switch off by less than 0.4 V
xhb12 welldb1 welldb1 v2 welldb1 sg13_lv_pmos w=2u l=0.13u
xsb31 welldb3 b1 gbyp welldb3 sg13_lv_pmos w=0.5u l=0.13u
xsb32 welldb3 gbyp b1 welldb3 sg13_lv_pmos w=0.5u l=0.13u
xhb31 welldb3 welldb3 gbyp welldb3 sg13_lv_pmos w=2u l=0.13u
xhb32 welldb3 welldb3 b1 welldb3 sg13_lv_pmos w=2u l=0.13u
xss1 wells vout v2 wells sg13_lv_pmos w=2u l=0.13u
xss2 wells v2 vout wells sg13_lv_pmos w=2u l=0.13u
xhs1 wells wells v2 wells sg13_lv_pmos w=3u l=0.13u     $ wide, so the well trails a rising vout by less than 0.4 V
xhs2 wells wells vout wells sg13_lv_pmos w=3u l=0.13u

* WELL CAPACITANCE
* Each n-well is estimated at 10 fF to substrate, more under the wide switches. The model
* has no well junction of its own, so without it a selector's well floats on junction
* leakage alone whenever its two terminals are equal.
xcwellp wellp vss cparasitic c=10f
xcwellk wellk vss cparasitic c=10f
xcwellku wellku vss cparasitic c=10f
xcwelld welld vss cparasitic c=10f
xcwelldb1 welldb1 vss cparasitic c=10f
xcwelldb3 welldb3 vss cparasitic c=10f
xcwellg1 wellg1 vss cparasitic c=10f
xcwellg2 wellg2 vss cparasitic c=10f
xcwells wells vss cparasitic c=60f

.ends precharge
