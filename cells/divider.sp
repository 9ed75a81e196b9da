.subckt divider vdd vss vout trim0 trim1 trim2 trim3 fb

* TAP RATIOS
* Code k selects tap k. Each code step raises the output by 28 mV (1% of 2.8 V).
* code  trim3..0  fb/vout   vout at fb = 0.7 V
*    0  0000      0.27174   2.576
*    1  0001      0.26882   2.604
*    2  0010      0.26596   2.632
*    3  0011      0.26316   2.660
*    4  0100      0.26042   2.688
*    5  0101      0.25773   2.716
*    6  0110      0.25510   2.744
*    7  0111      0.25253   2.772
*    8  1000      0.25000   2.800
*    9  1001      0.24752   2.828
*   10  1010      0.24510   2.856
*   11  1011      0.24272   2.884
*   12  1100      0.24038   2.912
*   13  1101      0.23810   2.940
*   14  1110      0.23585   2.968
*   15  1111      0.23364   2.996

* STRING
xtop vout tap0 vss rhigh w=0.5u l=86.835u b=11
xstep0 tap0 tap1 vss rhigh w=0.5u l=4.110u
xstep1 tap1 tap2 vss rhigh w=0.5u l=4.020u
xstep2 tap2 tap3 vss rhigh w=0.5u l=3.935u
xstep3 tap3 tap4 vss rhigh w=0.5u l=3.850u
xstep4 tap4 tap5 vss rhigh w=0.5u l=3.770u
xstep5 tap5 tap6 vss rhigh w=0.5u l=3.690u
xstep6 tap6 tap7 vss rhigh w=0.5u l=3.615u
xstep7 tap7 tap8 vss rhigh w=0.5u l=3.540u
xstep8 tap8 tap9 vss rhigh w=0.5u l=3.470u
xstep9 tap9 tap10 vss rhigh w=0.5u l=3.400u
xstep10 tap10 tap11 vss rhigh w=0.5u l=3.330u
xstep11 tap11 tap12 vss rhigh w=0.5u l=3.265u
xstep12 tap12 tap13 vss rhigh w=0.5u l=3.200u
xstep13 tap13 tap14 vss rhigh w=0.5u l=3.140u
xstep14 tap14 tap15 vss rhigh w=0.5u l=3.080u
xbottom tap15 vss vss rhigh w=0.5u l=83.650u b=3

* COMPENSATION
* The three capacitors split vout in the same ratios as the string. The top and bottom
* ones are trimmed by +40 fF and -80 fF against the load of the selection tree.
xcap_top tap0 vout cap_cmim w=11.2u l=11.2u
xcap_mid tap0 tap15 cap_cmim w=43.67u l=43.67u
xcap_bottom tap15 vss cap_cmim w=16.02u l=16.02u

* The feed capacitor supplies the charge taken by the comparator input, whose Miller
* capacitance otherwise holds fb back by a third of the step for tens of ns.
xcap_feed fb vout cap_cmim w=3.11u l=3.11u

* BOTTOM PLATES
xplate_top vout vss cparasitic c=1.3f
xplate_mid tap15 vss cparasitic c=19.1f

* TRIM INVERTERS
xinvert0_p trimb0 trim0 vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xinvert0_n trimb0 trim0 vss vss sg13_lv_nmos w=0.15u l=0.13u
xbuffer0_p trimd0 trimb0 vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xbuffer0_n trimd0 trimb0 vss vss sg13_lv_nmos w=0.15u l=0.13u
xinvert1_p trimb1 trim1 vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xinvert1_n trimb1 trim1 vss vss sg13_lv_nmos w=0.15u l=0.13u
xbuffer1_p trimd1 trimb1 vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xbuffer1_n trimd1 trimb1 vss vss sg13_lv_nmos w=0.15u l=0.13u
xinvert2_p trimb2 trim2 vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xinvert2_n trimb2 trim2 vss vss sg13_lv_nmos w=0.15u l=0.13u
xbuffer2_p trimd2 trimb2 vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xbuffer2_n trimd2 trimb2 vss vss sg13_lv_nmos w=0.15u l=0.13u
xinvert3_p trimb3 trim3 vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xinvert3_n trimb3 trim3 vss vss sg13_lv_nmos w=0.15u l=0.13u
xbuffer3_p trimd3 trimb3 vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xbuffer3_n trimd3 trimb3 vss vss sg13_lv_nmos w=0.15u l=0.13u

* SELECTION TREE
* trim0
xpass0_0_0n tap0 trimb0 a0 vss sg13_lv_nmos w=0.5u l=0.13u
xpass0_0_0p tap0 trimd0 a0 vdd sg13_lv_pmos w=1u l=0.13u
xpass0_0_1n tap1 trimd0 a0 vss sg13_lv_nmos w=0.5u l=0.13u
xpass0_0_1p tap1 trimb0 a0 vdd sg13_lv_pmos w=1u l=0.13u
xpass0_1_0n tap2 trimb0 a1 vss sg13_lv_nmos w=0.5u l=0.13u
xpass0_1_0p tap2 trimd0 a1 vdd sg13_lv_pmos w=1u l=0.13u
xpass0_1_1n tap3 trimd0 a1 vss sg13_lv_nmos w=0.5u l=0.13u
xpass0_1_1p tap3 trimb0 a1 vdd sg13_lv_pmos w=1u l=0.13u
xpass0_2_0n tap4 trimb0 a2 vss sg13_lv_nmos w=0.5u l=0.13u
xpass0_2_0p tap4 trimd0 a2 vdd sg13_lv_pmos w=1u l=0.13u
xpass0_2_1n tap5 trimd0 a2 vss sg13_lv_nmos w=0.5u l=0.13u
xpass0_2_1p tap5 trimb0 a2 vdd sg13_lv_pmos w=1u l=0.13u
xpass0_3_0n tap6 trimb0 a3 vss sg13_lv_nmos w=0.5u l=0.13u
xpass0_3_0p tap6 trimd0 a3 vdd sg13_lv_pmos w=1u l=0.13u
xpass0_3_1n tap7 trimd0 a3 vss sg13_lv_nmos w=0.5u l=0.13u
xpass0_3_1p tap7 trimb0 a3 vdd sg13_lv_pmos w=1u l=0.13u
xpass0_4_0n tap8 trimb0 a4 vss sg13_lv_nmos w=0.5u l=0.13u
xpass0_4_0p tap8 trimd0 a4 vdd sg13_lv_pmos w=1u l=0.13u
xpass0_4_1n tap9 trimd0 a4 vss sg13_lv_nmos w=0.5u l=0.13u
xpass0_4_1p tap9 trimb0 a4 vdd sg13_lv_pmos w=1u l=0.13u
xpass0_5_0n tap10 trimb0 a5 vss sg13_lv_nmos w=0.5u l=0.13u
xpass0_5_0p tap10 trimd0 a5 vdd sg13_lv_pmos w=1u l=0.13u
xpass0_5_1n tap11 trimd0 a5 vss sg13_lv_nmos w=0.5u l=0.13u
xpass0_5_1p tap11 trimb0 a5 vdd sg13_lv_pmos w=1u l=0.13u
xpass0_6_0n tap12 trimb0 a6 vss sg13_lv_nmos w=0.5u l=0.13u
xpass0_6_0p tap12 trimd0 a6 vdd sg13_lv_pmos w=1u l=0.13u
xpass0_6_1n tap13 trimd0 a6 vss sg13_lv_nmos w=0.5u l=0.13u
xpass0_6_1p tap13 trimb0 a6 vdd sg13_lv_pmos w=1u l=0.13u
xpass0_7_0n tap14 trimb0 a7 vss sg13_lv_nmos w=0.5u l=0.13u
xpass0_7_0p tap14 trimd0 a7 vdd sg13_lv_pmos w=1u l=0.13u
xpass0_7_1n tap15 trimd0 a7 vss sg13_lv_nmos w=0.5u l=0.13u
xpass0_7_1p tap15 trimb0 a7 vdd sg13_lv_pmos w=1u l=0.13u

* trim1
xpass1_0_0n a0 trimb1 b0 vss sg13_lv_nmos w=0.5u l=0.13u
xpass1_0_0p a0 trimd1 b0 vdd sg13_lv_pmos w=1u l=0.13u
xpass1_0_1n a1 trimd1 b0 vss sg13_lv_nmos w=0.5u l=0.13u
xpass1_0_1p a1 trimb1 b0 vdd sg13_lv_pmos w=1u l=0.13u
xpass1_1_0n a2 trimb1 b1 vss sg13_lv_nmos w=0.5u l=0.13u
xpass1_1_0p a2 trimd1 b1 vdd sg13_lv_pmos w=1u l=0.13u
xpass1_1_1n a3 trimd1 b1 vss sg13_lv_nmos w=0.5u l=0.13u
xpass1_1_1p a3 trimb1 b1 vdd sg13_lv_pmos w=1u l=0.13u
xpass1_2_0n a4 trimb1 b2 vss sg13_lv_nmos w=0.5u l=0.13u
xpass1_2_0p a4 trimd1 b2 vdd sg13_lv_pmos w=1u l=0.13u
xpass1_2_1n a5 trimd1 b2 vss sg13_lv_nmos w=0.5u l=0.13u
xpass1_2_1p a5 trimb1 b2 vdd sg13_lv_pmos w=1u l=0.13u
xpass1_3_0n a6 trimb1 b3 vss sg13_lv_nmos w=0.5u l=0.13u
xpass1_3_0p a6 trimd1 b3 vdd sg13_lv_pmos w=1u l=0.13u
xpass1_3_1n a7 trimd1 b3 vss sg13_lv_nmos w=0.5u l=0.13u
xpass1_3_1p a7 trimb1 b3 vdd sg13_lv_pmos w=1u l=0.13u

* trim2
xpass2_0_0n b0 trimb2 c0 vss sg13_lv_nmos w=0.5u l=0.13u
xpass2_0_0p b0 trimd2 c0 vdd sg13_lv_pmos w=1u l=0.13u
xpass2_0_1n b1 trimd2 c0 vss sg13_lv_nmos w=0.5u l=0.13u
xpass2_0_1p b1 trimb2 c0 vdd sg13_lv_pmos w=1u l=0.13u
xpass2_1_0n b2 trimb2 c1 vss sg13_lv_nmos w=0.5u l=0.13u
xpass2_1_0p b2 trimd2 c1 vdd sg13_lv_pmos w=1u l=0.13u
xpass2_1_1n b3 trimd2 c1 vss sg13_lv_nmos w=0.5u l=0.13u
xpass2_1_1p b3 trimb2 c1 vdd sg13_lv_pmos w=1u l=0.13u

* trim3
xpass3_0_0n c0 trimb3 fb vss sg13_lv_nmos w=0.5u l=0.13u
xpass3_0_0p c0 trimd3 fb vdd sg13_lv_pmos w=1u l=0.13u
xpass3_0_1n c1 trimd3 fb vss sg13_lv_nmos w=0.5u l=0.13u
xpass3_0_1p c1 trimb3 fb vdd sg13_lv_pmos w=1u l=0.13u

.ends divider
