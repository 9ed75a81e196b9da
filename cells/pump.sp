.subckt pump vdd vss vout clk vref trim0 trim1 trim2 trim3 pre run byp bias_en cmp

* CONTROL
xclock vdd vss clk run byp bias_en cmp p pb q qb bl br bsw clockgen
xcompare vdd vss vref fb bias_en cmp comparator
xdivide vdd vss vout trim0 trim1 trim2 trim3 fb divider

* STAGE 1
xstage1 vdd vss p pb va vb v2 stage1

* STAGE 2 GATE DRIVE
xboostu vdd vss v2 bl hiu bu booster
xshiftu vss v2 bu u levelshift
xboostv vdd vss v2 br hiv bv booster
xshiftv vss v2 bv v levelshift

* STAGE 2
xstage2 vdd vss v2 vout q qb u v stage2

* PRE-CHARGE AND BYPASS
xboostp vdd vss v2 pre gpre bp booster
xprecharge vdd vss v2 vout pre gpre bsw precharge

* WIRE LOADS
xwfb fb vss cparasitic c=15f
xwcmp cmp vss cparasitic c=10f
xwref vref vss cparasitic c=20f

.ends pump
