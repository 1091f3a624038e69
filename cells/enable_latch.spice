.subckt enable_latch set reset en vdd vss
* en is held low while reset is high, whatever set does
xa1 a1 reset vdd vdd sg13_lv_pmos w=1u l=0.13u $ series pair, twice nmos width
xa2 en enn a1 vdd sg13_lv_pmos w=1u l=0.13u $ series pair, twice nmos width
xa3 en reset vss vss sg13_lv_nmos w=0.5u l=0.13u $ logic
xa4 en enn vss vss sg13_lv_nmos w=0.5u l=0.13u $ logic

xb1 b1 set vdd vdd sg13_lv_pmos w=1u l=0.13u $ series pair, twice nmos width
xb2 enn en b1 vdd sg13_lv_pmos w=1u l=0.13u $ series pair, twice nmos width
xb3 enn set vss vss sg13_lv_nmos w=0.5u l=0.13u $ logic
xb4 enn en vss vss sg13_lv_nmos w=0.5u l=0.13u $ logic

xcw1 en vss cparasitic c=5f
xcw2 enn vss cparasitic c=2f
.ends
