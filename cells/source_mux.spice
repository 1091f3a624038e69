.subckt source_mux sel teg4 teg8 peg4 peg8 tap4 tap8 vdd vss
* select inverter
xi1p seln sel vdd vdd sg13_lv_pmos w=0.3u l=1u $ static, low leakage
xi1n seln sel vss vss sg13_lv_nmos w=0.3u l=1u $ static, low leakage

* pass gates
xm1 tap4 sel teg4 vss sg13_lv_nmos w=2u l=0.5u $ about 3 kohm at 0.45 v, ss
xm2 tap8 sel teg8 vss sg13_lv_nmos w=2u l=0.5u $ about 3 kohm at 0.45 v, ss
xm3 tap4 seln peg4 vss sg13_lv_nmos w=2u l=0.5u $ about 3 kohm at 0.45 v, ss
xm4 tap8 seln peg8 vss sg13_lv_nmos w=2u l=0.5u $ about 3 kohm at 0.45 v, ss

* wire loads
xcw1 tap4 vss cparasitic c=5f
xcw2 tap8 vss cparasitic c=5f
xcw3 seln vss cparasitic c=2f
.ends
