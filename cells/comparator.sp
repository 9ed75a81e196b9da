.subckt comparator vdd vss inp inn bias_en out

* ENABLE
xenable_p bias_enb bias_en vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xenable_n bias_enb bias_en vss vss sg13_lv_nmos w=0.15u l=0.13u

* BIAS
xbias_switch rtop bias_enb vdd vdd sg13_lv_pmos w=0.5u l=0.5u
xbias_res rtop nbias vss rhigh w=0.5u l=300u b=13  $ 14 segments, about 12 MOhm
xbias_diode nbias nbias vss vss sg13_lv_nmos w=0.5u l=2u  $ 0.12 uA at ff
xbias_clamp nbias bias_enb vss vss sg13_lv_nmos w=0.3u l=0.13u

* INPUT STAGE
* The footer cuts the tail leakage in power-down, which is tens of nA at ff and 85 C.
xtail tail nbias foot vss sg13_lv_nmos w=10u l=2u ng=10  $ 2.3 uA at ff, 1.5 uA at tt
xfooter foot bias_en vss vss sg13_lv_nmos w=1u l=0.5u
xinput_p n1 inp tail vss sg13_lv_nmos w=12u l=1u ng=6  $ 12 um2 for the offset
xinput_n n2 inn tail vss sg13_lv_nmos w=12u l=1u ng=6

* LOADS
* The cross-coupled pair is 0.6 of the diode. It raises the gain and cannot latch.
xload_1 n1 n1 vdd vdd sg13_lv_pmos w=0.6u l=1u
xload_2 n2 n2 vdd vdd sg13_lv_pmos w=0.6u l=1u
xcross_1 n1 n2 vdd vdd sg13_lv_pmos w=0.36u l=1u
xcross_2 n2 n1 vdd vdd sg13_lv_pmos w=0.36u l=1u

* HYSTERESIS
* The output steers a small copy of the tail current onto the side that won. The long
* device runs at a lower threshold than the tail, and its falling share with temperature
* offsets the rising slope of the input pair, so the window stays near 5 mV.
xhyst_source hyst nbias vss vss sg13_lv_nmos w=0.55u l=6.5u  $ 3 % of the tail
xhyst_1 n1 out hyst vss sg13_lv_nmos w=0.3u l=0.13u
xhyst_2 n2 outb hyst vss sg13_lv_nmos w=0.3u l=0.13u

* OUTPUT STAGE
* The sink pair is long and strongly inverted to keep its share of the offset small.
xmirror_2 n3 n2 vdd vdd sg13_lv_pmos w=0.36u l=1u
xmirror_1 s2 n1 vdd vdd sg13_lv_pmos w=0.36u l=1u
xsink_diode n3 n3 vss vss sg13_lv_nmos w=0.3u l=3u
xsink s2 n3 vss vss sg13_lv_nmos w=0.3u l=3u

* POWER-DOWN
xpd_1 n1 bias_en vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xpd_2 n2 bias_en vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xpd_out s2 bias_en vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xpd_outb outb bias_enb vss vss sg13_lv_nmos w=0.15u l=0.13u

* BUFFER
* The first inverter is starved from nbias. Inside the pump fb falls through the lower
* threshold at about 60 mV/us, s2 then spends tens of ns near mid-rail, and a plain inverter
* there drew up to 80 uA of crowbar current at ff. The starved leg holds it to 1.5 uA.
xbuffer1_p outb s2 vdd vdd sg13_lv_pmos w=0.15u l=0.3u
xbuffer1_n outb s2 starve vss sg13_lv_nmos w=0.15u l=0.13u
xstarve starve nbias vss vss sg13_lv_nmos w=6u l=2u  $ 12 times the bias diode
xbuffer2_p out outb vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xbuffer2_n out outb vss vss sg13_lv_nmos w=0.3u l=0.13u

* WIRE LOADS
xwire_n1 n1 vss cparasitic c=2f
xwire_n2 n2 vss cparasitic c=2f
xwire_s2 s2 vss cparasitic c=1f
xwire_starve starve vss cparasitic c=0.5f
xwire_out out vss cparasitic c=2f

.ends comparator
