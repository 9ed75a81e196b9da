.subckt levelshift v2 in out

* COUPLING DIVIDER
* The fixed capacitor to v2 swamps the gate load, so out swings 0.85 of the booster swing
* (2 V at tt) and rests between the clamps instead of being cut by them.
xcls out in cap_cmim w=14u l=14u                       $ 294 fF
xcfix out v2 cap_cmim w=5u l=5u                        $ 38 fF

* LOWER CLAMP
* Three diodes from v2 hold the on level near v2 - 3 Vsd, about 1 V at the small current
* that flows here.
xdl1 x1 x1 v2 welll1 sg13_lv_pmos w=1u l=0.3u
xdl2 x2 x2 x1 welll2 sg13_lv_pmos w=1u l=0.3u
xdl3 out out x2 welll3 sg13_lv_pmos w=1u l=0.3u

* UPPER CLAMP
* Three diodes to v2 bound the off level at about v2 + 1.3 V.
xdu1 y1 y1 out wellu1 sg13_lv_pmos w=1u l=0.3u
xdu2 y2 y2 y1 wellu2 sg13_lv_pmos w=1u l=0.3u
xdu3 v2 v2 y2 wellu3 sg13_lv_pmos w=1u l=0.3u

* BULK SELECTORS
xsl11 welll1 x1 v2 welll1 sg13_lv_pmos w=0.5u l=0.13u
xsl12 welll1 v2 x1 welll1 sg13_lv_pmos w=0.5u l=0.13u
xsl21 welll2 x2 x1 welll2 sg13_lv_pmos w=0.5u l=0.13u
xsl22 welll2 x1 x2 welll2 sg13_lv_pmos w=0.5u l=0.13u
xsl31 welll3 out x2 welll3 sg13_lv_pmos w=0.5u l=0.13u
xsl32 welll3 x2 out welll3 sg13_lv_pmos w=0.5u l=0.13u
xsu11 wellu1 y1 out wellu1 sg13_lv_pmos w=0.5u l=0.13u
xsu12 wellu1 out y1 wellu1 sg13_lv_pmos w=0.5u l=0.13u
xsu21 wellu2 y2 y1 wellu2 sg13_lv_pmos w=0.5u l=0.13u
xsu22 wellu2 y1 y2 wellu2 sg13_lv_pmos w=0.5u l=0.13u
xsu31 wellu3 v2 y2 wellu3 sg13_lv_pmos w=0.5u l=0.13u
xsu32 wellu3 y2 v2 wellu3 sg13_lv_pmos w=0.5u l=0.13u

* WIRE LOAD
xwo out 0 cparasitic c=10f

* WELL CAPACITANCE
* Each n-well is estimated at 10 fF to substrate, more under the wide switches. The model
* has no well junction of its own, so without it a selector's well floats on junction
* leakage alone whenever its two terminals are equal.
xcwelll1 welll1 0 cparasitic c=10f
xcwelll2 welll2 0 cparasitic c=10f
xcwelll3 welll3 0 cparasitic c=10f
xcwellu1 wellu1 0 cparasitic c=10f
xcwellu2 wellu2 0 cparasitic c=10f
xcwellu3 wellu3 0 cparasitic c=10f

.ends levelshift
