.subckt stage1 vdd vss p pb va vb v2

* PLATE DRIVERS
* Two-stage taper from the clockgen's 20 fF output. The last stage sets plate edges of about 5 ns into 45 pF.
xpa1 pan p vdd vdd sg13_lv_pmos w=8u l=0.13u ng=4      $ 5x fan-out to the last stage
xna1 pan p vss vss sg13_lv_nmos w=3.2u l=0.13u ng=2
xpa2 plate_a pan vdd vdd sg13_lv_pmos w=40u l=0.18u ng=20  $ 5 ns edge on C1a, about 50 nA leakage at ff 85 C
xna2 plate_a pan vss vss sg13_lv_nmos w=16u l=0.13u ng=8
xpb1 pbn pb vdd vdd sg13_lv_pmos w=8u l=0.13u ng=4
xnb1 pbn pb vss vss sg13_lv_nmos w=3.2u l=0.13u ng=2
xpb2 plate_b pbn vdd vdd sg13_lv_pmos w=40u l=0.18u ng=20
xnb2 plate_b pbn vss vss sg13_lv_nmos w=16u l=0.13u ng=8

* FLYING CAPACITORS
* Nine 5 pF units each, top plate on the flying node, bottom plate on the driven side.
xc1a1 va plate_a cap_cmim w=57.68u l=57.68u
xc1a2 va plate_a cap_cmim w=57.68u l=57.68u
xc1a3 va plate_a cap_cmim w=57.68u l=57.68u
xc1a4 va plate_a cap_cmim w=57.68u l=57.68u
xc1a5 va plate_a cap_cmim w=57.68u l=57.68u
xc1a6 va plate_a cap_cmim w=57.68u l=57.68u
xc1a7 va plate_a cap_cmim w=57.68u l=57.68u
xc1a8 va plate_a cap_cmim w=57.68u l=57.68u
xc1a9 va plate_a cap_cmim w=57.68u l=57.68u
xc1b1 vb plate_b cap_cmim w=57.68u l=57.68u
xc1b2 vb plate_b cap_cmim w=57.68u l=57.68u
xc1b3 vb plate_b cap_cmim w=57.68u l=57.68u
xc1b4 vb plate_b cap_cmim w=57.68u l=57.68u
xc1b5 vb plate_b cap_cmim w=57.68u l=57.68u
xc1b6 vb plate_b cap_cmim w=57.68u l=57.68u
xc1b7 vb plate_b cap_cmim w=57.68u l=57.68u
xc1b8 vb plate_b cap_cmim w=57.68u l=57.68u
xc1b9 vb plate_b cap_cmim w=57.68u l=57.68u

* CROSS-COUPLED NMOS REFILL
* The source sits at vdd, so body effect costs a third of the drive, hence the width.
xma va vb vdd vss sg13_lv_nmos w=40u l=0.13u ng=20     $ Ron x C1 about 1.5 ns: a node left under vdd by its plate edge refills twice as fast as at 20 um (stage 1 refill note)
xmb vb va vdd vss sg13_lv_nmos w=40u l=0.13u ng=20

* OUTPUT SWITCHES
* Kept narrow so that one transfer stays bounded while v2 starts from vdd.
xpoa va vb v2 wella sg13_lv_pmos w=6u l=0.13u ng=3
xpob vb va v2 wellb sg13_lv_pmos w=6u l=0.13u ng=3

* BULK SELECTORS
* Each well also has a diode from each terminal of its device. When both terminals sit equal
* for a long time, or rise together as v2 and vout do in a wake-up, neither selector device
* conducts, and the diodes keep the well within a few hundred mV of them.
xsa1 wella v2 va wella sg13_lv_pmos w=0.5u l=0.13u
xsa2 wella va v2 wella sg13_lv_pmos w=0.5u l=0.13u
xha1 wella wella va wella sg13_lv_pmos w=0.3u l=0.13u
xha2 wella wella v2 wella sg13_lv_pmos w=0.3u l=0.13u
xsb1 wellb v2 vb wellb sg13_lv_pmos w=0.5u l=0.13u
xsb2 wellb vb v2 wellb sg13_lv_pmos w=0.5u l=0.13u
xhb1 wellb wellb vb wellb sg13_lv_pmos w=0.3u l=0.13u
xhb2 wellb wellb v2 wellb sg13_lv_pmos w=0.3u l=0.13u

* V2 RESERVOIR
* Two 5 pF units, 10 pF.
xcv21 v2 vss cap_cmim w=57.68u l=57.68u
xcv22 v2 vss cap_cmim w=57.68u l=57.68u

.ends stage1
